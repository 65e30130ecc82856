SAVOR leakage: LO at the test port, stimulus off
* ============================================================================
* leakage.sp  LO leakage into 50 ohm at the test port
* ============================================================================

.include $ROOT/netlist/savor_rx.spice

* one 1.8 V rail, every supply and ground pin behind its package model
vsupply   supply 0       dc {vdd}
.include $ROOT/bench/package.spice

* stimulus off behind 50 ohm
rgen      rfin 0         50

* LO, 0 dBm into 50 ohm
vlo       lo_gen 0       dc 0 sin(0 0.6325 2g)
rlo       lo_gen lo      50

* control pins, top gain code, as the control logic holds them
.include $ROOT/bench/control_cells.spice
xdrivelo_en   vdd vss vss vdd vdd lo_en   sky130_fd_sc_hd__buf_2
xdriveg10     vss vss vss vdd vdd g10     sky130_fd_sc_hd__buf_2
xdriveg20     vdd vss vss vdd vdd g20     sky130_fd_sc_hd__buf_2
xdriveterm_en vss vss vss vdd vdd term_en sky130_fd_sc_hd__buf_2

* 50 ohm at the port, on the chip's vss
rport     port vss       50

* IF load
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
save v(port) v(vss) v(xrx.lop) v(xrx.lon)
tran 5p 160n 0 10p
linearize v(port) v(vss) v(xrx.lop) v(xrx.lon)
wrdata leakage_port.txt v(port) v(vss) v(xrx.lop) v(xrx.lon)
.endc

.end
