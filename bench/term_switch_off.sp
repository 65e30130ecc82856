SAVOR termination switch: capacitance at port, off and on
* ============================================================================
* term_switch_off.sp  Switch admittance at port, 2.01 GHz
* ============================================================================

.param term_on=0

vsupply   vdd 0          dc {vdd}

* stimulus through the bridge arm
vgen      gen 0          dc 0 ac 1
rgen      gen rfin       50
rarm      rfin bridge    25
rref      rfin 0         76

* The buffer input is 103 fF beside about 10 kohm at 2 GHz (schematic, tt).
cbuffer   bridge 0       103f
rbuffer   bridge 0       10k

* electrode in air
relectrode bridge electrode 5
celectrode electrode 0   100f

* current sense into the switch alone
vsense    bridge port    dc 0

* control pin
vterm     term_gen 0     dc {vdd*term_on}
rterm     term_gen en    1k

xswitch port en 0 vdd savor_term_switch

.control
set num_threads=1

ac lin 1 2.01e9 2.01e9
let admittance = vsense#branch/v(port)
let c_off_ff = imag(admittance)/(2*pi*2.01e9)*1e15
echo "c_off_ff = $&c_off_ff"

alterparam term_on=1
reset
ac lin 1 2.01e9 2.01e9
let admittance_on = vsense#branch/v(port)
let c_on_ff = imag(admittance_on)/(2*pi*2.01e9)*1e15
let step_ff = c_on_ff - ac1.c_off_ff
echo "c_on_ff = $&c_on_ff"
echo "step_ff = $&step_ff"
.endc

.end
