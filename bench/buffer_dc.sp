SAVOR buffer headroom: Vds - Vdsat of every buffer device
* ============================================================================
* buffer_dc.sp  Buffer operating point inside the receiver, LO parked
* ============================================================================

.include $ROOT/netlist/savor_rx.spice

* one 1.8 V rail, every supply and ground pin behind its package model
vsupply   supply 0       dc {vdd}
.include $ROOT/bench/package.spice

* stimulus off, LO parked
rgen      rfin 0         50
rlo       lo 0           50

* control pins, top gain code, as the control logic holds them
.include $ROOT/bench/control_cells.spice
xdrivelo_en   vss vss vss vdd vdd lo_en   sky130_fd_sc_hd__buf_2
xdriveg10     vss vss vss vdd vdd g10     sky130_fd_sc_hd__buf_2
xdriveg20     vdd vss vss vdd vdd g20     sky130_fd_sc_hd__buf_2
xdriveterm_en vss vss vss vdd vdd term_en sky130_fd_sc_hd__buf_2

* electrode in air at the port
relectrode port electrode 5
celectrode electrode vss 100f

* IF load
cifp      ifp vss        1p
cifn      ifn vss        1p
rif       ifp ifn        10k

xrx rfin port lo lo_en ifp ifn g10 g20 term_en vdd vss lo_vdd lo_vss savor_rx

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
