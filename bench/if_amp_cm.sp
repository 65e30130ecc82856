SAVOR IF amplifier alone: output common mode, gain and supply current at the top code
* ============================================================================
* if_amp_cm.sp  IF amplifier common mode at the top code
* ============================================================================

.param signal=1m

vsupply   vdd 0          dc {vdd}
vvcm      vcm 0          dc {0.3*vdd}
ibias     vdd bias       dc 20u
vg10      g10 0          dc 0
vg20      g20 0          dc {vdd}

* mixer's bleed resistors and ring, to the mixer's own common-mode divider
vmix      mix 0          dc {0.3*vdd}
rbleedp   mix inp        50.05k
rbleedn   mix inn        50.05k

* 10 MHz test tone, 2 mV differential, through coupling capacitors
vtestp    testp 0        dc 0 sin(0 {signal} 10meg)
vtestn    testn 0        dc 0 sin(0 {-signal} 10meg)
ctestp    testp inp      1n
ctestn    testn inn      1n

xamp      inp inn outp outn g10 g20 vcm vdd 0 bias savor_if_amp

* IF load
cifp      outp 0         1p
cifn      outn 0         1p
rif       outp outn      10k

.options savecurrents

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* branch currents for the current density table
set filetype=ascii
op
write if_amp_op.raw
destroy all

save v(outp) v(outn) v(vcm) v(testp) v(testn) i(vsupply)
tran 0.5n 400n 0 0.5n
wrdata if_amp_cm.txt v(outp) v(outn) v(vcm) v(testp) v(testn) i(vsupply)
.endc

.end
