* ============================================================================
* chain_circuit.spice  Receiver, sources and port states of the chain
* ============================================================================

* The deck that includes this sets rf_hz and lo_hz.

.include $ROOT/netlist/savor_rx.spice

.param term_on=0 short_on=0 sample_on=0 dc_reading=0
.param emf=0.065

* vdd and lo_vdd from one 1.8 V rail, each pin behind its own package model.
* vsupply carries both, so its current is the receiver's whole supply power.
vsupply   supply 0       dc {vdd}
lsupply   supply supply_l 1n
rsupply   supply_l vdd   0.5
llosupply supply lo_supply_l 1n
rlosupply lo_supply_l lo_vdd 0.5

* stimulus, -25 dBm incident at the port
vgen      gen 0          dc 0 sin(0 {emf} {rf_hz})
rgen      gen rfin       {50 + dc_reading*1e12}
iohm      0 rfin         dc {dc_reading*0.2m}

* LO, 0 dBm into 50 ohm
vlo       lo_gen 0       dc 0 sin(0 0.6325 {lo_hz})
rlo       lo_gen lo      50

* control pins, top gain code
vlo_en    lo_en_gen 0    dc {vdd}
rlo_en    lo_en_gen lo_en 1k
vg10      g10_gen 0      dc 0
rg10      g10_gen g10    1k
vg20      g20_gen 0      dc {vdd}
rg20      g20_gen g20    1k
vterm     term_gen 0     dc {vdd*term_on}
rterm     term_gen term_en 1k

* port: short with current sense, electrode with or without sample
vshort    port short_n   dc 0
rshort    short_n 0      {1e-6 + (1-short_on)*1e12}
relectrode port electrode 5
celectrode electrode 0   {100f + sample_on*100f}
rsample   electrode 0    {2k + (1-sample_on)*1e12}

* IF load
cifp      ifp 0          1p
cifn      ifn 0          1p
rif       ifp ifn        10k

xrx rfin port lo lo_en ifp ifn g10 g20 term_en vdd 0 lo_vdd 0 savor_rx

.include $ROOT/bench/lo_start.spice
