SAVOR leakage: LO at the test port, stimulus off
* ============================================================================
* leakage.sp  LO leakage into 50 ohm at the test port
* ============================================================================

.include $ROOT/netlist/savor_rx.spice

* Every supply and ground pin behind its own package model. An ideal ground
* hides the LO current's return through the coupler's references.
vsupply   supply 0       dc {vdd}
lsupply   supply supply_l 1n
rsupply   supply_l vdd   0.5
llosupply supply lo_supply_l 1n
rlosupply lo_supply_l lo_vdd 0.5
lground   0 ground_l     1n
rground   ground_l vss   0.5
lloground 0 lo_ground_l  1n
rloground lo_ground_l lo_vss 0.5

* stimulus off behind 50 ohm
rgen      rfin 0         50

* LO, 0 dBm into 50 ohm
vlo       lo_gen 0       dc 0 sin(0 0.6325 2g)
rlo       lo_gen lo      50

* control pins, top gain code
vlo_en    lo_en_gen 0    dc {vdd}
rlo_en    lo_en_gen lo_en 1k
vg10      g10_gen 0      dc 0
rg10      g10_gen g10    1k
vg20      g20_gen 0      dc {vdd}
rg20      g20_gen g20    1k
vterm     term_gen 0     dc 0
rterm     term_gen term_en 1k

* 50 ohm at the port
rport     port 0         50

* IF load
cifp      ifp 0          1p
cifn      ifn 0          1p
rif       ifp ifn        10k

xrx rfin port lo lo_en ifp ifn g10 g20 term_en vdd vss lo_vdd lo_vss savor_rx

.include $ROOT/bench/lo_start.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(port) v(xrx.lop) v(xrx.lon)
tran 5p 160n 0 10p
linearize v(port) v(xrx.lop) v(xrx.lon)
wrdata leakage_port.txt v(port) v(xrx.lop) v(xrx.lon)
.endc

.end
