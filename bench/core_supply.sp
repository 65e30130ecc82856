SAVOR core supply: impedance between the chip's vdd and vss behind the package
* ============================================================================
* core_supply.sp  Core supply impedance seen on the chip, 0.05 to 3 GHz
* ============================================================================

.include $ROOT/netlist/savor_rx.spice

* one 1.8 V rail, every supply and ground pin behind its package model
vsupply   supply 0       dc {vdd}
.include $ROOT/bench/package.spice

* 1 A of AC current from the chip's vss into its vdd: v(vdd, vss) is the
* impedance in ohm
iprobe    vss vdd        dc 0 ac 1

* stimulus off behind 50 ohm, LO parked, open port
rgen      rfin 0         50
rlo       lo 0           50

* control pins, lowest gain code, as the control logic holds them
.include $ROOT/bench/control_cells.spice
xdrivelo_en   vdd vss vss vdd vdd lo_en   sky130_fd_sc_hd__buf_2
xdriveg10     vss vss vss vdd vdd g10     sky130_fd_sc_hd__buf_2
xdriveg20     vss vss vss vdd vdd g20     sky130_fd_sc_hd__buf_2
xdriveterm_en vss vss vss vdd vdd term_en sky130_fd_sc_hd__buf_2

* IF load, on the chip's vss
cifp      ifp vss        1p
cifn      ifn vss        1p
rif       ifp ifn        10k

xrx rfin port lo lo_en ifp ifn g10 g20 term_en vdd vss lo_vdd lo_vss savor_rx

.include $ROOT/bench/lo_start.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save vdd vss
ac dec 100 50meg 3g
let impedance = mag(v(vdd) - v(vss))
wrdata core_supply.txt impedance
.endc

.end
