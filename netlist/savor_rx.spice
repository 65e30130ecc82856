* ============================================================================
* savor_rx.spice  SAVOR receiver top level
* ============================================================================

.subckt savor_rx rfin port lo lo_en ifp ifn g10 g20 term_en vdd vss lo_vdd lo_vss

* bridge and calibration load
xcoupler  rfin port ref vss                          savor_coupler
xterm     port term_en vss vdd                       savor_term_switch

* replica switch held off, so ref carries the off capacitance of port
xtermref  ref vss vss vdd                            savor_term_switch

* signal path
xbuffer   port ref bufp bufn vdd vss ibuf            savor_buffer
xmixer    bufp bufn lop lon mixp mixn vmix vss       savor_mixer
xifamp    mixp mixn ifp ifn g10 g20 vcm vdd vss iif  savor_if_amp

* LO driver on its own supply and ground. The LO termination's return and
* the driver's switching current stay off the vdd and vss that the coupler's
* references share.
xlo       lo lo_en lop lon lo_vdd lo_vss             savor_lo_driver

* references
xbias     vdd vss ibuf iif vcm vmix                  savor_bias

* damped decoupling of the core supply behind the package
xdecap    vdd vss                                    savor_decap

.ends savor_rx
