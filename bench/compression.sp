SAVOR compression: lowest gain code, short and open, stepped stimulus
* ============================================================================
* compression.sp  Input 1 dB compression at the test port
* ============================================================================

.include $ROOT/netlist/savor_rx.spice

.param short_on=1
.param emf=0.116

* vdd and lo_vdd from one 1.8 V rail, each pin behind its own package model
vsupply   supply 0       dc {vdd}
lsupply   supply supply_l 1n
rsupply   supply_l vdd   0.5
llosupply supply lo_supply_l 1n
rlosupply lo_supply_l lo_vdd 0.5

* stimulus
vgen      gen 0          dc 0 sin(0 {emf} 2.01g)
rgen      gen rfin       50

* LO, 0 dBm into 50 ohm
vlo       lo_gen 0       dc 0 sin(0 0.6325 2g)
rlo       lo_gen lo      50

* control pins, lowest gain code
vlo_en    lo_en_gen 0    dc {vdd}
rlo_en    lo_en_gen lo_en 1k
vg10      g10_gen 0      dc 0
rg10      g10_gen g10    1k
vg20      g20_gen 0      dc 0
rg20      g20_gen g20    1k
vterm     term_gen 0     dc 0
rterm     term_gen term_en 1k

* port: short with current sense, or open
vshort    port short_n   dc 0
rshort    short_n 0      {1e-6 + (1-short_on)*1e12}

* IF load
cifp      ifp 0          1p
cifn      ifn 0          1p
rif       ifp ifn        10k

xrx rfin port lo lo_en ifp ifn g10 g20 term_en vdd 0 lo_vdd 0 savor_rx

.include $ROOT/bench/lo_start.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* generator levels for about -20 to +6 dBm incident
set levels = ( 0.116 0.231 0.410 0.651 0.919 1.458 2.311 )

* short_on 1 is the short, 0 the open
foreach short_on 1 0
  alterparam short_on=$short_on
  foreach level $levels
    alterparam emf=$level
    reset
    save v(ifp) v(ifn) v(port) vshort#branch
    tran 5p 160n 0 10p
    linearize v(ifp) v(ifn) v(port) vshort#branch
    wrdata compression_{$short_on}_{$level}.txt v(ifp) v(ifn) v(port) vshort#branch
  end
end
.endc

.end
