* ============================================================================
* chain_circuit.spice  Receiver, sources and port states of the chain
* ============================================================================

* The deck that includes this sets rf_hz and lo_hz.

.include $ROOT/netlist/savor_rx.spice

.param term_on=0 short_on=0 sample_on=0 dc_reading=0
.param emf=0.065

* one 1.8 V rail, every supply and ground pin behind its package model.
* vsupply carries vdd and lo_vdd, so its current is the receiver's whole
* supply power.
vsupply   supply 0       dc {vdd}
.include $ROOT/bench/package.spice

* stimulus, -25 dBm incident at the port
vgen      gen 0          dc 0 sin(0 {emf} {rf_hz})
rgen      gen rfin       {50 + dc_reading*1e12}

* DC reading at rfin, taken against the chip's vss
iohm      vss rfin       dc {dc_reading*0.2m}

* LO, 0 dBm into 50 ohm
vlo       lo_gen 0       dc 0 sin(0 0.6325 {lo_hz})
rlo       lo_gen lo      50

* control pins, top gain code, as the control logic holds them
.include $ROOT/bench/control_cells.spice
vterm     term_state vss dc {vdd*term_on}
xdrivelo_en   vdd        vss vss vdd vdd lo_en   sky130_fd_sc_hd__buf_2
xdriveg10     vss        vss vss vdd vdd g10     sky130_fd_sc_hd__buf_2
xdriveg20     vdd        vss vss vdd vdd g20     sky130_fd_sc_hd__buf_2
xdriveterm_en term_state vss vss vdd vdd term_en sky130_fd_sc_hd__buf_2

* port: short with current sense, electrode with or without sample, all on
* the chip's vss
vshort    port short_n   dc 0
rshort    short_n vss    {1e-6 + (1-short_on)*1e12}
relectrode port electrode 5
celectrode electrode vss {100f + sample_on*100f}
rsample   electrode vss  {2k + (1-sample_on)*1e12}

* IF load
cifp      ifp vss        1p
cifn      ifn vss        1p
rif       ifp ifn        10k

xrx rfin port lo lo_en ifp ifn g10 g20 term_en vdd vss lo_vdd lo_vss savor_rx

.include $ROOT/bench/lo_start.spice
