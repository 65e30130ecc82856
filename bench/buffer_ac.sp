SAVOR buffer alone: gain, common-mode conversion and reverse isolation
* ============================================================================
* buffer_ac.sp  Buffer AC figures with bridge source and mixer load
* ============================================================================

.include $ROOT/netlist/savor_mixer.spice

.param dm=1 cm=0 back=0

vsupply   vdd 0          dc {vdd}
vvcm      vcm 0          dc {0.3*vdd}
vsum      sum 0          dc {0.3*vdd}
ibias     vdd bias       dc 20u

* bridge seen from the buffer, Rb parallel Rref and Ra parallel 50 ohm
vgenp     genp 0         dc 0 ac {(dm/2 + cm)*(1-back)}
vgenn     genn 0         dc 0 ac {(cm - dm/2)*(1-back)}
rsourcep  genp inp       16.8
rsourcen  genn inn       16.8

xbuffer   inp inn outp outn vdd 0 bias  savor_buffer

* mixer with the LO parked, lop at vdd and lon at vss
vlop      lop 0          dc {vdd}
vlon      lon 0          dc 0
xmixer    outp outn lop lon ifp ifn vcm 0  savor_mixer

* IF amplifier input resistors into its virtual ground
xrinputp  ifp  sum  0   sky130_fd_pr__res_high_po  w=1.41 l=7.47  $ 2 kohm
xrinputn  ifn  sum  0   sky130_fd_pr__res_high_po  w=1.41 l=7.47

* reverse drive, the LO residue at the mixer side, open unless back=1
vbackp    backp 0        dc {0.3*vdd} ac {back/2}
vbackn    backn 0        dc {0.3*vdd} ac {-back/2}
rbackp    backp outp     {1e12 - back*(1e12 - 45)}
rbackn    backn outn     {1e12 - back*(1e12 - 45)}

.control
set num_threads=1

* differential drive
ac lin 3 1g 2g 0.5g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_db = db(gain[2])
let core = (v(xbuffer.loadp) - v(xbuffer.loadn))/(v(xbuffer.gatep) - v(xbuffer.gaten))
let core_gain_db = db(core[2])
echo "gain_db = $&gain_db"
echo "core_gain_db = $&core_gain_db"

* common-mode drive
alterparam dm=0
alterparam cm=1
reset
ac lin 3 1g 2g 0.5g
let conversion = (v(outp) - v(outn))/(0.5*(v(inp) + v(inn)))
let cm_to_dm_db = db(abs(conversion[2]) + 1e-15) - db(ac1.gain[2])
echo "cm_to_dm_db = $&cm_to_dm_db"

* drive at the outputs, inputs on the bridge
alterparam cm=0
alterparam back=1
reset
ac lin 3 1g 2g 0.5g
let isolation = (v(outp) - v(outn))/(v(inp) - v(inn))
let isolation_db = db(isolation[2])
echo "isolation_db = $&isolation_db"
.endc

.end
