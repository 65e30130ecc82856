SAVOR supply: five supply tones to the differential IF, 1 GHz LO
* ============================================================================
* supply.sp  Supply rejection with the LO running
* ============================================================================

.include $ROOT/netlist/savor_rx.spice

* Five 5 mV tones on the 1.8 V rail, which feeds vdd and lo_vdd, every
* supply and ground pin behind its package model
vsupply   rail 0         dc {vdd}
vtone1    tone1 rail     dc 0 sin(0 5m 1meg)
vtone2    tone2 tone1    dc 0 sin(0 5m 2meg)
vtone5    tone5 tone2    dc 0 sin(0 5m 5meg)
vtone10   tone10 tone5   dc 0 sin(0 5m 10meg)
vtone20   supply tone10  dc 0 sin(0 5m 20meg)
.include $ROOT/bench/package.spice

* stimulus off behind 50 ohm
rgen      rfin 0         50

* LO, 0 dBm into 50 ohm at 1 GHz
vlo       lo_gen 0       dc 0 sin(0 0.6325 1g)
rlo       lo_gen lo      50

* control pins, top gain code, as the control logic holds them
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

.include $ROOT/bench/lo_start.spice

* The 40 ps step ceiling moved the figure by 0.13 dB against 20 ps at ss_cold
* and took 120 s of CPU against 309 s on the extracted receiver.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ifp) v(ifn) v(vdd) v(xrx.vcm) v(xrx.lop) v(xrx.lon)
tran 50p 1.2u 0 40p
linearize v(ifp) v(ifn) v(vdd) v(xrx.vcm) v(xrx.lop) v(xrx.lon)
wrdata supply_tones.txt v(ifp) v(ifn) v(vdd) v(xrx.vcm) v(xrx.lop) v(xrx.lon)
.endc

.end
