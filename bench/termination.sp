SAVOR termination: return loss into the switch when on
* ============================================================================
* termination.sp  Termination switch return loss up to 2 GHz
* ============================================================================

vsupply   vdd 0          dc {vdd}
ven       en_gen 0       dc {vdd}
ren       en_gen en      1k
vport     port 0         dc 0 ac 1

xswitch port en 0 vdd savor_term_switch

.control
set num_threads=1
ac dec 40 1meg 2g
let impedance = -1/vport#branch
let reflection = (impedance - 50)/(impedance + 50)
let loss_db = -db(reflection)
let return_loss_db = vecmin(loss_db)
let dc_ohm = real(impedance[0])
echo "switch_dc_ohm = $&dc_ohm"
echo "return_loss_db = $&return_loss_db"
.endc

.end
