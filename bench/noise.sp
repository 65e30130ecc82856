SAVOR noise estimate: .noise with the LO parked in each mixer state
* ============================================================================
* noise.sp  Noise estimate from .noise, LO parked, both states
* ============================================================================

* ngspice has no periodic noise analysis, so every figure of this bench is an
* estimate from .noise with the LO parked, in each of the mixer's two states.
* The estimate leaves out noise folded from the LO harmonics, the time
* variance of the switching mixer (its switched source resistance and the IF
* amplifier's noise gain with it), and flicker noise chopped by the mixer.

.include $ROOT/netlist/savor_rx.spice

.param lo_on=0 emf=0.065

* one 1.8 V rail, every supply and ground pin of each copy behind its own
* package model
vsupply   supply 0       dc {vdd}
.include $ROOT/bench/package.spice

* control pins: top gain code, switch off, LO parked except in the transient
.include $ROOT/bench/control_cells.spice
vlo_en    lo_en_state vss dc {vdd*lo_on}
xdrivelo_en   lo_en_state vss vss vdd vdd lo_en   sky130_fd_sc_hd__buf_2
xdriveg10     vss         vss vss vdd vdd g10     sky130_fd_sc_hd__buf_2
xdriveg20     vdd         vss vss vdd vdd g20     sky130_fd_sc_hd__buf_2
xdriveterm_en vss         vss vss vdd vdd term_en sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Receiver as built: lop high, lon low
* ----------------------------------------------------------------------------

* A short at the port, because the conversion gain that refers the noise to
* the port is defined with a short there. The electrode's 5 ohm would add
* little beside the 25 ohm bridge arms.

vgen      gen 0          dc 0 ac 1 sin(0 {emf*lo_on} 2.01g)
rgen      gen rfin       50
vlo       lo_gen 0       dc 0 sin(0 {0.6325*lo_on} 2g)
rlo       lo_gen lo      50
vshort    port short_n   dc 0
rshort    short_n vss    1e-6
cifp      ifp vss        1p
cifn      ifn vss        1p
rif       ifp ifn        10k

xrx rfin port lo lo_en ifp ifn g10 g20 term_en vdd vss lo_vdd lo_vss savor_rx

* ----------------------------------------------------------------------------
* Same blocks, LO driver outputs crossed at the mixer: lop low, lon high
* ----------------------------------------------------------------------------

* lo_en low reaches only one mixer state, and a running LO spends half of each
* period in the other, so a second copy is wired as savor_rx wires its blocks
* but with the driver's outputs crossed at the mixer. The copies share only
* ideal sources, so neither one's noise reaches the other's outputs. Its own
* lo_en stays low in the transient.

lsupply2   supply supply2_l    1n
rsupply2   supply2_l vdd2      0.5
llosupply2 supply lo_supply2_l 1n
rlosupply2 lo_supply2_l lo_vdd2 0.5
lground2   0 ground2_l         1n
rground2   ground2_l vss2      0.5
lloground2 0 lo_ground2_l      1n
rloground2 lo_ground2_l lo_vss2 0.5

xdrivelo_en2   vss2 vss2 vss2 vdd2 vdd2 lo_en2   sky130_fd_sc_hd__buf_2
xdriveg102     vss2 vss2 vss2 vdd2 vdd2 g102     sky130_fd_sc_hd__buf_2
xdriveg202     vdd2 vss2 vss2 vdd2 vdd2 g202     sky130_fd_sc_hd__buf_2
xdriveterm_en2 vss2 vss2 vss2 vdd2 vdd2 term_en2 sky130_fd_sc_hd__buf_2

vgen2     gen2 0         dc 0 ac 1
rgen2     gen2 rfin2     50
rlo2      lo2 0          50
vshort2   port2 short2_n dc 0
rshort2   short2_n vss2  1e-6
cifp2     ifp2 vss2      1p
cifn2     ifn2 vss2      1p
rif2      ifp2 ifn2      10k

xcoupler2 rfin2 port2 ref2 vss2                              savor_coupler
xterm2    port2 term_en2 vss2 vdd2                           savor_term_switch
xtermref2 ref2 vss2 vss2 vdd2                                savor_term_switch
xbuffer2  port2 ref2 bufp2 bufn2 vdd2 vss2 ibuf2             savor_buffer
xmixer2   bufp2 bufn2 lon2 lop2 mixp2 mixn2 vmix2 vss2       savor_mixer
xlo2      lo2 lo_en2 lop2 lon2 lo_vdd2 lo_vss2               savor_lo_driver
xifamp2   mixp2 mixn2 ifp2 ifn2 g102 g202 vcm2 vdd2 vss2 iif2 savor_if_amp
xbias2    vdd2 vss2 ibuf2 iif2 vcm2 vmix2                    savor_bias
xdecap2   vdd2 vss2                                          savor_decap

* ----------------------------------------------------------------------------
* Poly resistor noise check: one bridge unit carrying 10 uA
* ----------------------------------------------------------------------------

vcheck    check_ref 0    dc 0 ac 1
xcheck    check_ref check 0 sky130_fd_pr__res_high_po w=5.73 l=5.78
icheck    0 check        dc 10u

.include $ROOT/bench/lo_start.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* KLU gives wrong .noise results in this ngspice, so the run forces Sparse.
option sparse

* unit resistance from its DC drop
op
let check_ohm = v(check) / 10u
wrdata noise_check_op.txt check_ohm

* static gain from the buffer outputs to the IF, both states
ac lin 3 9.9meg 10.1meg
let buffer_parked = v(xrx.bufp) - v(xrx.bufn)
let if_parked = v(ifp) - v(ifn)
let buffer_crossed = v(bufp2) - v(bufn2)
let if_crossed = v(ifp2) - v(ifn2)
wrdata noise_gain_if.txt buffer_parked if_parked buffer_crossed if_crossed

* incident wave at the shorted port to the buffer outputs
ac lin 3 1.99g 2.01g
let wave_parked = (v(port) - v(vss) + 50 * i(vshort)) / 2
let buffer_parked = v(xrx.bufp) - v(xrx.bufn)
let wave_crossed = (v(port2) - v(vss2) + 50 * i(vshort2)) / 2
let buffer_crossed = v(bufp2) - v(bufn2)
wrdata noise_gain_rf.txt wave_parked buffer_parked wave_crossed buffer_crossed

* Each .noise ends in its integrated plot, and its densities are the plot before.
noise v(ifp,ifn) vgen lin 3 9.9meg 10.1meg
setplot previous
wrdata noise_if_parked.txt onoise_spectrum

noise v(ifp2,ifn2) vgen2 lin 3 9.9meg 10.1meg
setplot previous
wrdata noise_if_crossed.txt onoise_spectrum

* buffer output noise on both sides of a 2 GHz LO
noise v(xrx.bufp,xrx.bufn) vgen lin 3 1.99g 2.01g
setplot previous
wrdata noise_rf_parked.txt onoise_spectrum

noise v(bufp2,bufn2) vgen2 lin 3 1.99g 2.01g
setplot previous
wrdata noise_rf_crossed.txt onoise_spectrum

* check unit alone
noise v(check) vcheck lin 3 9.9meg 10.1meg
setplot previous
wrdata noise_check.txt onoise_spectrum

* conversion gain of the first copy, LO running, -25 dBm incident
alterparam lo_on=1
reset
save v(ifp) v(ifn) v(port) v(vss) vshort#branch
tran 5p 300n 0 10p
linearize v(ifp) v(ifn) v(port) v(vss) vshort#branch
wrdata noise_conversion.txt v(ifp) v(ifn) v(port) v(vss) vshort#branch
.endc

.end
