SAVOR directivity: coupler and buffer, matched load against a short
* ============================================================================
* directivity.sp  Raw directivity at the buffer outputs, LO parked
* ============================================================================

.include $ROOT/netlist/savor_rx.spice

.param short_on=1

vsupply   vdd 0          dc {vdd}

* stimulus
vgen      gen 0          dc 0 ac 1
rgen      gen rfin       50

* LO parked, lowest gain code
rlo       lo 0           50
vlo_en    lo_en 0        dc 0
vg10      g10 0          dc 0
vg20      g20 0          dc 0
vterm     term_en 0      dc 0

* port: short or 50 ohm
rport     port 0         {1e-6 + (1-short_on)*50}

* IF load
cifp      ifp 0          1p
cifn      ifn 0          1p
rif       ifp ifn        10k

xrx rfin port lo lo_en ifp ifn g10 g20 term_en vdd 0 vdd 0 savor_rx

.control
set num_threads=1

ac dec 40 100meg 2g
let short_out = v(xrx.bufp) - v(xrx.bufn)

alterparam short_on=0
reset
ac dec 40 100meg 2g
let load_out = v(xrx.bufp) - v(xrx.bufn)

* both curves for the datasheet plot
set wr_singlescale
set wr_vecnames
let short_mag = mag(ac1.short_out)
let load_mag = mag(load_out)
wrdata directivity_curves.txt short_mag load_mag

let ratio_db = db(ac1.short_out) - db(load_out)
let directivity_db = vecmin(ratio_db)
let coupling_db = vecmin(db(ac1.short_out))
echo "coupling_db = $&coupling_db"
echo "directivity_db = $&directivity_db"
.endc

.end
