SAVOR startup: supply ramps and a late LO, top gain code
* ============================================================================
* startup.sp  Bias and IF common-mode settling after power-up
* ============================================================================

.include $ROOT/netlist/savor_rx.spice

.param ramp=1u lo_en_at=0 lo_en_edge=1u lo_amp=0.6325

* supply ramp on vdd and lo_vdd, every supply and ground pin behind its
* package model
vsupply   supply 0       pwl(0 0 {ramp} {vdd})
.include $ROOT/bench/package.spice

* stimulus off behind 50 ohm
rgen      rfin 0         50

* LO at 0.1 GHz
vlo       lo_gen 0       dc 0 sin(0 {lo_amp} 100meg)
rlo       lo_gen lo      50

* control pins from the control logic's cells: top code with the supply,
* LO enable as the case sets it
.include $ROOT/bench/control_cells.spice
vlo_en    lo_en_state vss pwl(0 0 {lo_en_at} 0 {lo_en_at + lo_en_edge} {vdd})
xdrivelo_en   lo_en_state vss vss vdd vdd lo_en   sky130_fd_sc_hd__buf_2
xdriveg10     vss         vss vss vdd vdd g10     sky130_fd_sc_hd__buf_2
xdriveg20     vdd         vss vss vdd vdd g20     sky130_fd_sc_hd__buf_2
xdriveterm_en vss         vss vss vdd vdd term_en sky130_fd_sc_hd__buf_2

* electrode in air at the port
relectrode port electrode 5
celectrode electrode vss 100f

* IF load
cifp      ifp vss        1p
cifn      ifn vss        1p
rif       ifp ifn        10k

xrx rfin port lo lo_en ifp ifn g10 g20 term_en vdd vss lo_vdd lo_vss savor_rx

* The runs with the LO take a 0.25 ns step limit, which ngspice finishes
* faster than 1 ns with a 0.1 GHz LO because it rejects fewer steps.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* 1 us ramp with the LO running
reset
save v(ifp) v(ifn) v(xrx.vcm) v(xrx.ibuf) v(xrx.iif)
tran 0.25n 15u 0 0.25n uic
linearize v(ifp) v(ifn) v(xrx.vcm) v(xrx.ibuf) v(xrx.iif)
wrdata startup_fast.txt v(ifp) v(ifn) v(xrx.vcm) v(xrx.ibuf) v(xrx.iif)

* 1 us ramp, LO enabled 5 us after it
alterparam lo_en_at=6u
alterparam lo_en_edge=0.1n
reset
save v(ifp) v(ifn) v(xrx.vcm) v(xrx.ibuf) v(xrx.iif)
tran 0.25n 15u 0 0.25n uic
linearize v(ifp) v(ifn) v(xrx.vcm) v(xrx.ibuf) v(xrx.iif)
wrdata startup_late_lo.txt v(ifp) v(ifn) v(xrx.vcm) v(xrx.ibuf) v(xrx.iif)

* 100 us ramp with no LO
alterparam ramp=100u
alterparam lo_en_at=1
alterparam lo_amp=0
reset
save v(ifp) v(ifn) v(xrx.vcm) v(xrx.ibuf) v(xrx.iif)
tran 10n 110u 0 20n uic
linearize v(ifp) v(ifn) v(xrx.vcm) v(xrx.ibuf) v(xrx.iif)
wrdata startup_slow.txt v(ifp) v(ifn) v(xrx.vcm) v(xrx.ibuf) v(xrx.iif)
.endc

.end
