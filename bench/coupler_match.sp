SAVOR coupler match: port and rfin match and coupling at 2 GHz, ref loaded
* ============================================================================
* coupler_match.sp  Coupler port source match, rfin match and coupling
* ============================================================================

.include $ROOT/netlist/savor_coupler.spice

.param drive_port=1 load_ohm=1e-6

* generator, 50 ohm
vgen      gen 0          dc 0 ac {1-drive_port}
rgen      gen rfin       50

* Buffer input and replica switch on ref, 135 fF in parallel with 9.1 kohm at
* 2 GHz, read from the receiver's schematic at tt (138 fF at ss_cold).
cload_ref ref 0          135f
rload_ref ref 0          9.1k

* test port: an ideal source reads its impedance, or a load
vport     port_drive 0   dc 0 ac {drive_port}
rport     port port_drive {load_ohm}

xcoupler rfin port ref 0 savor_coupler

.control
set num_threads=1

* port source match, rfin behind 50 ohm
ac lin 1 2g 2g
let port_ohm = -v(port)/vport#branch
let port_match_db = -db((port_ohm - 50)/(port_ohm + 50))
echo "port_match_db = $&port_match_db"

* rfin match, 50 ohm on the port
alterparam drive_port=0
alterparam load_ohm=50
reset
ac lin 1 2g 2g
let rfin_ohm = v(rfin)/(v(gen) - v(rfin))*50
let rfin_match_db = -db((rfin_ohm - 50)/(rfin_ohm + 50))
echo "rfin_match_db = $&rfin_match_db"

* coupling, port shorted
alterparam load_ohm=1e-6
reset
ac lin 1 2g 2g
let coupling_db = db((v(port) - v(ref))/v(rfin))
echo "coupling_db = $&coupling_db"
.endc

.end
