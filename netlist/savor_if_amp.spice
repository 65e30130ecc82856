* ============================================================================
* savor_if_amp.spice  Fully differential IF amplifier, 0/10/20 dB
* ============================================================================

* ============================================================================
* OTA with common-mode feedback and clamp
* ============================================================================

.subckt savor_if_core inp inn outp outn sensep sensen vcm vdd vss bias

* bias mirrors
xmb     bias   bias   vss    vss  sky130_fd_pr__nfet_01v8     w=2 l=1               ad=0.58 as=0.58 pd=4.58 ps=4.58 ; receiving diode, 20 uA
xmbp    pb     bias   vss    vss  sky130_fd_pr__nfet_01v8     w=4 l=1               ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x, 40 uA into the tail line
xmbq    pq     bias   vss    vss  sky130_fd_pr__nfet_01v8     w=2 l=1               ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1x, 20 uA into the load line
xmpb    pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2        ad=1.74 as=1.74 pd=12.87 ps=12.87 ; tail line diode, low Vov for headroom
xmpq    pq     pq     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35            ad=0.58 as=0.58 pd=4.58 ps=4.58 ; load line diode

* input pair
xmt     tail   pb     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 m=10   ad=1.74 as=1.74 pd=12.87 ps=12.87 ; 10x, 400 uA tail
xm1     xp     inp    tail   tail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6       ad=10.2 as=10.2 pd=72.03 ps=72.03 ; own well, headroom at vcm 0.49 V
xm2     xn     inn    tail   tail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6       ad=10.2 as=10.2 pd=72.03 ps=72.03 ; own well, headroom at vcm 0.49 V
xm3     xp     cmc    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=5         ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5x the CMFB diode, 200 uA
xm4     xn     cmc    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=5         ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5x the CMFB diode, 200 uA

* output stage
xm5     outp   xp     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=60 l=0.25 nf=6      ad=10.2 as=10.2 pd=72.03 ps=72.03 ; gm for the second pole
xm6     outn   xn     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=60 l=0.25 nf=6      ad=10.2 as=10.2 pd=72.03 ps=72.03 ; gm for the second pole
xm7     outp   pq     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=36       ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 36x, about 0.9 mA at its Vds
xm8     outn   pq     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=36       ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 36x, about 0.9 mA at its Vds

* Miller compensation
xrzp    outp   zp     vss         sky130_fd_pr__res_high_po   w=5.73 l=4.01                                  ; 300 ohm, moves the zero into the left half-plane
xrzn    outn   zn     vss         sky130_fd_pr__res_high_po   w=5.73 l=4.01                                  ; 300 ohm, moves the zero into the left half-plane
xccp    zp     xp                 sky130_fd_pr__cap_mim_m3_1  w=11.8 l=11.8                                  ; 0.28 pF, sets the unity-gain frequency
xccn    zn     xn                 sky130_fd_pr__cap_mim_m3_1  w=11.8 l=11.8                                  ; 0.28 pF, sets the unity-gain frequency

* common-mode sense and error amplifier
xrsp    sensep sc     vss         sky130_fd_pr__res_high_po   w=0.35 l=39.3                                  ; 40 kohm, light beside the 10 kohm load
xrsn    sensen sc     vss         sky130_fd_pr__res_high_po   w=0.35 l=39.3                                  ; 40 kohm, light beside the 10 kohm load
xrdg    tca    tcb    vss         sky130_fd_pr__res_high_po   w=0.35 l=9.09                                  ; 10 kohm, sets the common-mode loop gain
xmcta   tca    pb     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2        ad=1.74 as=1.74 pd=12.87 ps=12.87 ; 1x, 40 uA
xmctb   tcb    pb     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2        ad=1.74 as=1.74 pd=12.87 ps=12.87 ; 1x, 40 uA
xmca    da     vcm    tca    tca  sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=3       ad=2.32 as=2.32 pd=17.16 ps=17.16 ; same density as xm1
xmcb    cmc    sc     tcb    tcb  sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=3       ad=2.32 as=2.32 pd=17.16 ps=17.16 ; same density as xm1
xmda    da     da     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=1.97 l=0.5          ad=0.571 as=0.571 pd=4.52 ps=4.52 ; lvt, so Vds sits near xm3 at x
xmdb    cmc    cmc    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=1.97 l=0.5          ad=0.571 as=0.571 pd=4.52 ps=4.52 ; 1.97 um trims the output CM offset

* Common-mode clamp. A 20 uA sink through two 30 kohm arms holds cs 0.3 V below the
* output common mode, and the clamp trips when cs passes vcm. It sinks the outputs
* directly, because the input pair is cut off when the inputs sit above its range.
xrcp    sensep cs     vss         sky130_fd_pr__res_high_po   w=0.35 l=29.23                                 ; 30 kohm offset arm
xrcn    sensen cs     vss         sky130_fd_pr__res_high_po   w=0.35 l=29.23                                 ; 30 kohm offset arm
xmcs    cs     bias   vss    vss  sky130_fd_pr__nfet_01v8     w=2 l=1               ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1x, 20 uA offset current
xmkt    tcl    pb     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2        ad=1.74 as=1.74 pd=12.87 ps=12.87 ; 1x, 40 uA
xmka    vss    cs     tcl    tcl  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2       ad=4.35 as=4.35 pd=30.87 ps=30.87 ; wide for a sharp trip
xmkb    kc     vcm    tcl    tcl  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2       ad=4.35 as=4.35 pd=30.87 ps=30.87 ; wide for a sharp trip
xmkl    kc     bias   vss    vss  sky130_fd_pr__nfet_01v8     w=2 l=4               ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 5 uA dead zone
xmkd    kc     kc     vss    vss  sky130_fd_pr__nfet_01v8     w=2 l=0.5             ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clamp mirror diode
xmkp    outp   kc     vss    vss  sky130_fd_pr__nfet_01v8     w=2 l=0.5 m=50        ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 50x, 1.7 mA overpowers xm7
xmkn    outn   kc     vss    vss  sky130_fd_pr__nfet_01v8     w=2 l=0.5 m=50        ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 50x, 1.7 mA overpowers xm8

* estimated wire loads
cw_outp        outp   vss  20f
cw_outn        outn   vss  20f
cw_xp          xp     vss  5f
cw_xn          xn     vss  5f
cw_inp         inp    vss  5f
cw_inn         inn    vss  5f
cw_tail        tail   vss  5f
cw_pb          pb     vss  10f

.ends savor_if_core

* ============================================================================
* Feedback network and gain decode
* ============================================================================

.subckt savor_if_network inp inn sump sumn outp outn g10 g20 vdd vss

* input resistors
xrip    inp    sump   vss         sky130_fd_pr__res_high_po   w=1.41 l=7.47                                  ; 2 kohm
xrin    inn    sumn   vss         sky130_fd_pr__res_high_po   w=1.41 l=7.47                                  ; 2 kohm

* Feedback strings. The switches only short taps, so no gain code opens the loop.
xrap    sump   ap1    vss         sky130_fd_pr__res_high_po   w=1.41 l=7.47                                  ; 2 kohm, 0 dB
xrbp    ap1    ap2    vss         sky130_fd_pr__res_high_po   w=1.41 l=17.54                                 ; 4.32 kohm, adds to 10 dB
xrcp1   ap2    ap3    vss         sky130_fd_pr__res_high_po   w=1.41 l=28.47                                 ; 6.84 kohm, half of the 20 dB step
xrcp2   ap3    outn   vss         sky130_fd_pr__res_high_po   w=1.41 l=28.47                                 ; 6.84 kohm, half of the 20 dB step
xran    sumn   an1    vss         sky130_fd_pr__res_high_po   w=1.41 l=7.47                                  ; 2 kohm, 0 dB
xrbn    an1    an2    vss         sky130_fd_pr__res_high_po   w=1.41 l=17.54                                 ; 4.32 kohm, adds to 10 dB
xrcn1   an2    an3    vss         sky130_fd_pr__res_high_po   w=1.41 l=28.47                                 ; 6.84 kohm, half of the 20 dB step
xrcn2   an3    outp   vss         sky130_fd_pr__res_high_po   w=1.41 l=28.47                                 ; 6.84 kohm, half of the 20 dB step

* feedback capacitors
xcfp    sump   outn               sky130_fd_pr__cap_mim_m3_1  w=5.0 l=5.0                                    ; 50 fF, 160 MHz with 20 kohm
xcfn    sumn   outp               sky130_fd_pr__cap_mim_m3_1  w=5.0 l=5.0                                    ; 50 fF, 160 MHz with 20 kohm

* tap switches
xsbp    ap1    en0    outn   vss  sky130_fd_pr__nfet_01v8     w=30 l=0.15 nf=4      ad=5.44 as=5.44 pd=38.95 ps=38.95 ; shorts the 10 and 20 dB segments, Ron small beside 2 kohm
xscp    ap2    en10   outn   vss  sky130_fd_pr__nfet_01v8     w=10 l=0.15 nf=2      ad=2.17 as=2.17 pd=15.87 ps=15.87 ; shorts the 20 dB segments, small beside 6.3 kohm
xsbn    an1    en0    outp   vss  sky130_fd_pr__nfet_01v8     w=30 l=0.15 nf=4      ad=5.44 as=5.44 pd=38.95 ps=38.95 ; shorts the 10 and 20 dB segments, Ron small beside 2 kohm
xscn    an2    en10   outp   vss  sky130_fd_pr__nfet_01v8     w=10 l=0.15 nf=2      ad=2.17 as=2.17 pd=15.87 ps=15.87 ; shorts the 20 dB segments, small beside 6.3 kohm

* Gain decode. en0 is the NOR of g10 and g20 and en10 is g20 inverted, which lets g20
* win when both are high.
xdp1    dn     g10    vdd    vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15            ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, 2x
xdp2    en0    g20    dn     vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15            ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, 2x
xdn1    en0    g10    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15         ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xdn2    en0    g20    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15         ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xip     en10   g20    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15            ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter, 2x
xin     en10   g20    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15         ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum

* estimated wire loads
cw_sump        sump   vss  5f
cw_sumn        sumn   vss  5f
cw_en0         en0    vss  5f
cw_en10        en10   vss  5f

.ends savor_if_network

* ============================================================================
* IF amplifier
* ============================================================================

.subckt savor_if_amp inp inn outp outn g10 g20 vcm vdd vss bias
xcore  sump sumn outp outn outp outn vcm vdd vss bias     savor_if_core
xnet   inp  inn  sump sumn outp outn g10 g20 vdd vss      savor_if_network
.ends savor_if_amp
