SAVOR directivity: coupler and buffer, matched load against a short
* ============================================================================
* directivity.sp  Raw directivity at the buffer outputs, LO parked
* ============================================================================

.include $ROOT/netlist/savor_rx.spice

.param short_on=1

* one 1.8 V rail, every supply and ground pin behind its package model
vsupply   supply 0       dc {vdd}
.include $ROOT/bench/package.spice

* stimulus
vgen      gen 0          dc 0 ac 1
rgen      gen rfin       50

* LO parked
rlo       lo 0           50

* control pins, lowest gain code, as the control logic holds them
.include $ROOT/bench/control_cells.spice
xdrivelo_en   vss vss vss vdd vdd lo_en   sky130_fd_sc_hd__buf_2
xdriveg10     vss vss vss vdd vdd g10     sky130_fd_sc_hd__buf_2
xdriveg20     vss vss vss vdd vdd g20     sky130_fd_sc_hd__buf_2
xdriveterm_en vss vss vss vdd vdd term_en sky130_fd_sc_hd__buf_2

* port: short or 50 ohm
rport     port vss       {1e-6 + (1-short_on)*50}

* IF load
cifp      ifp vss        1p
cifn      ifn vss        1p
rif       ifp ifn        10k

xrx rfin port lo lo_en ifp ifn g10 g20 term_en vdd vss lo_vdd lo_vss savor_rx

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
