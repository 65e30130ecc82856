* ============================================================================
* compression_circuit.spice  Receiver and sources of the compression benches
* ============================================================================

* The deck that includes this sets rf_hz and lo_hz.

.include $ROOT/netlist/savor_rx.spice

.param short_on=1
.param emf=0.116

* one 1.8 V rail, every supply and ground pin behind its package model
vsupply   supply 0       dc {vdd}
.include $ROOT/bench/package.spice

* stimulus
vgen      gen 0          dc 0 sin(0 {emf} {rf_hz})
rgen      gen rfin       50

* LO, 0 dBm into 50 ohm
vlo       lo_gen 0       dc 0 sin(0 0.6325 {lo_hz})
rlo       lo_gen lo      50

* control pins, lowest gain code, as the control logic holds them
.include $ROOT/bench/control_cells.spice
xdrivelo_en   vdd vss vss vdd vdd lo_en   sky130_fd_sc_hd__buf_2
xdriveg10     vss vss vss vdd vdd g10     sky130_fd_sc_hd__buf_2
xdriveg20     vss vss vss vdd vdd g20     sky130_fd_sc_hd__buf_2
xdriveterm_en vss vss vss vdd vdd term_en sky130_fd_sc_hd__buf_2

* Without a hint at the cells' inner nodes, the operating point on the
* schematic at ss_cold fell back to a transient one at every level.
.nodeset v(xdrivelo_en.a_27_47#)=0 v(xdriveg10.a_27_47#)={vdd}
+ v(xdriveg20.a_27_47#)={vdd} v(xdriveterm_en.a_27_47#)={vdd}

* port: short with current sense, or open, on the chip's vss
vshort    port short_n   dc 0
rshort    short_n vss    {1e-6 + (1-short_on)*1e12}

* IF load, on the chip's vss
cifp      ifp vss        1p
cifn      ifn vss        1p
rif       ifp ifn        10k

xrx rfin port lo lo_en ifp ifn g10 g20 term_en vdd vss lo_vdd lo_vss savor_rx

.include $ROOT/bench/lo_start.spice
