SAVOR stability: IF amplifier loop gain at each code, LO parked
* ============================================================================
* stability.sp  Differential and common-mode loop gain, double injection
* ============================================================================

* The IF amplifier is built here from its core and network, as savor_if_amp
* builds it, with probes between the core outputs and all that they drive.

.include $ROOT/netlist/savor_if_amp.spice

.param inject=1 sign=-1 code_g10=0 code_g20=0

vsupply   vdd 0          dc {vdd}

* stimulus off, LO parked
rgen      rfin 0         50
rlo       lo 0           50
vlo_en    lo_en 0        dc 0
vg10      g10 0          dc {vdd*code_g10}
vg20      g20 0          dc {vdd*code_g20}

* electrode in air at the port
relectrode port electrode 5
celectrode electrode 0   100f

* receiver around the split IF amplifier
xcoupler  rfin port ref 0                            savor_coupler
xterm     port 0 0 vdd                               savor_term_switch
xtermref  ref 0 0 vdd                                savor_term_switch
xbuffer   port ref bufp bufn vdd 0 ibuf              savor_buffer
xmixer    bufp bufn lop lon mixp mixn vmix 0         savor_mixer
xlo       lo lo_en lop lon vdd 0                     savor_lo_driver
xbias     vdd 0 ibuf iif vcm vmix                    savor_bias
xnetwork  mixp mixn sump sumn outp outn g10 g20 vdd 0 savor_if_network
xcore     sump sumn corep coren outp outn vcm vdd 0 iif savor_if_core

* probes: series voltage toward the loads, shunt current into the core side
vprobep   outp corep     dc 0 ac {inject}
vproben   outn coren     dc 0 ac {inject*sign}
iprobep   0 corep        dc 0 ac {1-inject}
iproben   0 coren        dc 0 ac {(1-inject)*sign}

* IF load
cifp      outp 0         1p
cifn      outn 0         1p
rif       outp outn      10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* sign -1 drives the outputs apart (differential), +1 together (common mode)
foreach code 0 10 20
  if $code eq 10
    alterparam code_g10=1
  end
  if $code eq 20
    alterparam code_g10=0
    alterparam code_g20=1
  end
  foreach sign -1 1
    alterparam sign=$sign
    alterparam inject=1
    reset
    ac dec 40 1meg 10g
    set voltage_run = $curplot
    let voltage_return = v(corep)
    let voltage_forward = v(outp)
    alterparam inject=0
    reset
    ac dec 40 1meg 10g
    let voltage_return = {$voltage_run}.voltage_return
    let voltage_forward = {$voltage_run}.voltage_forward
    let current_probe = vprobep#branch
    wrdata stability_{$sign}_{$code}.txt voltage_return voltage_forward current_probe
    destroy all
  end
end
.endc

.end
