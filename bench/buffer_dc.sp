SAVOR buffer headroom: Vds - Vdsat of every buffer device
* ============================================================================
* buffer_dc.sp  Buffer operating point inside the receiver, LO parked
* ============================================================================

.include $ROOT/netlist/savor_rx.spice

vsupply   vdd 0          dc {vdd}

* stimulus off, LO parked, top gain code
rgen      rfin 0         50
rlo       lo 0           50
vlo_en    lo_en 0        dc 0
vg10      g10 0          dc 0
vg20      g20 0          dc {vdd}
vterm     term_en 0      dc 0

* electrode in air at the port
relectrode port electrode 5
celectrode electrode 0   100f

* IF load
cifp      ifp 0          1p
cifn      ifn 0          1p
rif       ifp ifn        10k

xrx rfin port lo lo_en ifp ifn g10 g20 term_en vdd 0 vdd 0 savor_rx

.control
set num_threads=1
op
let tail_v = v(xrx.xbuffer.sourcep)
let gate_v = v(xrx.xbuffer.gatep)
let supply_ma = -vsupply#branch*1e3
echo "tail_v = $&tail_v"
echo "gate_v = $&gate_v"
echo "supply_ma = $&supply_ma"

* saturation margin, Vds - Vdsat
let margin = abs(@m.xrx.xbuffer.xreference.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xbuffer.xreference.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_reference_v = $&margin"
let margin = abs(@m.xrx.xbuffer.xmirror.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xbuffer.xmirror.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_mirror_v = $&margin"
let margin = abs(@m.xrx.xbuffer.xreplicapair.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xbuffer.xreplicapair.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_replicapair_v = $&margin"
let margin = abs(@m.xrx.xbuffer.xreplicacascode.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xbuffer.xreplicacascode.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_replicacascode_v = $&margin"
let margin = abs(@m.xrx.xbuffer.xpairp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xbuffer.xpairp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_pairp_v = $&margin"
let margin = abs(@m.xrx.xbuffer.xpairn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xbuffer.xpairn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_pairn_v = $&margin"
let margin = abs(@m.xrx.xbuffer.xtailp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xbuffer.xtailp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_tailp_v = $&margin"
let margin = abs(@m.xrx.xbuffer.xtailn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xbuffer.xtailn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_tailn_v = $&margin"
let margin = abs(@m.xrx.xbuffer.xcascodep.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xbuffer.xcascodep.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_cascodep_v = $&margin"
let margin = abs(@m.xrx.xbuffer.xcascoden.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xbuffer.xcascoden.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_cascoden_v = $&margin"
let margin = abs(@m.xrx.xbuffer.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrx.xbuffer.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_pdiode_v = $&margin"
let margin = abs(@m.xrx.xbuffer.xpgate.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrx.xbuffer.xpgate.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_pgate_v = $&margin"
let margin = abs(@m.xrx.xbuffer.xpcascode.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrx.xbuffer.xpcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_pcascode_v = $&margin"
.endc

.end
