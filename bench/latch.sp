SAVOR latch check: operating point started with the IF outputs at vdd
* ============================================================================
* latch.sp  IF common mode from a high start, LO absent
* ============================================================================

.include $ROOT/netlist/savor_rx.spice

vsupply   vdd 0          dc {vdd}

* stimulus off, LO absent but enabled, top gain code
rgen      rfin 0         50
rlo       lo 0           50
vlo_en    lo_en 0        dc {vdd}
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

* start the IF amplifier and the mixer nodes at vdd
.nodeset v(ifp)={vdd} v(ifn)={vdd} v(xrx.mixp)={vdd} v(xrx.mixn)={vdd} v(xrx.bufp)={vdd} v(xrx.bufn)={vdd}

.include $ROOT/bench/lo_start.spice

.control
set num_threads=1
op
let if_cm_v = (v(ifp) + v(ifn))/2
let vcm_v = v(xrx.vcm)
let offset_mv = abs(if_cm_v - vcm_v)*1e3
echo "if_cm_v = $&if_cm_v"
echo "vcm_v = $&vcm_v"
echo "latch_offset_mv = $&offset_mv"
let ibuf_v = v(xrx.ibuf)
let iif_v = v(xrx.iif)
echo "ibuf_v = $&ibuf_v"
echo "iif_v = $&iif_v"
.endc

.end
