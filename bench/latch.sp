SAVOR latch check: operating point started with the IF outputs at vdd
* ============================================================================
* latch.sp  IF common mode from a high start, LO absent
* ============================================================================

.include $ROOT/netlist/savor_rx.spice

* one 1.8 V rail, every supply and ground pin behind its package model
vsupply   supply 0       dc {vdd}
.include $ROOT/bench/package.spice

* stimulus off, LO absent
rgen      rfin 0         50
rlo       lo 0           50

* control pins, LO enabled and top gain code, as the control logic holds them
.include $ROOT/bench/control_cells.spice
xdrivelo_en   vdd vss vss vdd vdd lo_en   sky130_fd_sc_hd__buf_2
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
