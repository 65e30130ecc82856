* ============================================================================
* savor_if_amp.spice  Fully differential IF amplifier, 0/10/20 dB
* ============================================================================

* ============================================================================
* OTA with common-mode feedback and clamp
* ============================================================================

.subckt savor_if_core inp inn outp outn sensep sensen vcm vdd vss bias

* bias mirrors
xbiasdiode       bias     bias     vss      vss      sky130_fd_pr__nfet_01v8      w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                               $ receiving diode, 20 uA
xbiastail        pb       bias     vss      vss      sky130_fd_pr__nfet_01v8      w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                               $ 2x, 40 uA into the tail line
xbiasload        pq       bias     vss      vss      sky130_fd_pr__nfet_01v8      w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                               $ 1x, 20 uA into the load line
xtaildiode       pb       pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87                      $ tail line diode, low Vov for headroom
xloaddiode       pq       pq       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58                            $ load line diode
xfixsource       fl       pq       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58                            $ 1x, 20 uA into the fixed-load line
xfixdiode        fl       fl       vss      vss      sky130_fd_pr__nfet_01v8      w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                               $ same as the bias diode

* input pair
xtail            tail     pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5 nf=2 m=10 ad=1.74 as=1.74 pd=12.87 ps=12.87                 $ 10x, 400 uA tail
xinputp          xp       inp      tail     tail     sky130_fd_pr__pfet_01v8_lvt  w=60 l=0.5 nf=6 ad=10.2 as=10.2 pd=72.03 ps=72.03                     $ own well, headroom at vcm 0.49 V
xinputn          xn       inn      tail     tail     sky130_fd_pr__pfet_01v8_lvt  w=60 l=0.5 nf=6 ad=10.2 as=10.2 pd=72.03 ps=72.03
xloadp           xp       fl       vss      vss      sky130_fd_pr__nfet_01v8      w=11 l=1 nf=2 ad=2.39 as=2.39 pd=17.37 ps=17.37                        $ 5.5x, 110 uA from the fixed-load line
xloadn           xn       fl       vss      vss      sky130_fd_pr__nfet_01v8      w=11 l=1 nf=2 ad=2.39 as=2.39 pd=17.37 ps=17.37
xsteerp          xp       cmc      vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=5 l=0.5 nf=2 ad=1.09 as=1.09 pd=8.33 ps=8.33                        $ the CM loop's share, about 90 uA
xsteern          xn       cmc      vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=5 l=0.5 nf=2 ad=1.09 as=1.09 pd=8.33 ps=8.33

* output stage
xoutputp         outp     xp       vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=60 l=0.25 nf=6 ad=10.2 as=10.2 pd=72.03 ps=72.03                    $ gm for the second pole
xoutputn         outn     xn       vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=60 l=0.25 nf=6 ad=10.2 as=10.2 pd=72.03 ps=72.03
xsourcep         outp     pq       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35 m=36 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 36x, about 0.9 mA at its Vds
xsourcen         outn     pq       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35 m=36 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation
xrzerop          outp     zp       vss               sky130_fd_pr__res_high_po    w=5.73 l=4.01                                                         $ 300 ohm, moves the zero into the left half-plane
xrzeron          outn     zn       vss               sky130_fd_pr__res_high_po    w=5.73 l=4.01
xcmillerp        zp       xp                         sky130_fd_pr__cap_mim_m3_1   w=11.8 l=11.8                                                         $ 0.28 pF, sets the unity-gain frequency
xcmillern        zn       xn                         sky130_fd_pr__cap_mim_m3_1   w=11.8 l=11.8

* common-mode sense
xrsensep         sensep   sc       vss               sky130_fd_pr__res_high_po    w=0.35 l=39.3                                                         $ 40 kohm, light beside the 10 kohm load
xrsensen         sensen   sc       vss               sky130_fd_pr__res_high_po    w=0.35 l=39.3
xcsensep         sensep   sc                         sky130_fd_pr__cap_mim_m3_1   w=12 l=12                                                             $ 0.3 pF, bypasses the CM pair's gate capacitance
xcsensen         sensen   sc                         sky130_fd_pr__cap_mim_m3_1   w=12 l=12

* CM error amplifier. The five-transistor stage has a DC gain of about 35, which
* divides the mismatch of the loads and mirrors that it corrects. Rz and the lag
* capacitors bring its gain down to about 0.45 above 18 MHz, so the CM loop crosses
* near 100 MHz although it steers 40 % of the first-stage load current.
xcmtaila         tcm      pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87                      $ two 1x units, 80 uA shared
xcmtailb         tcm      pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xcmreference     da       vcm      tcm      tcm      sky130_fd_pr__pfet_01v8_lvt  w=48 l=1 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45                       $ 48 um2, 2 mV sigma, near weak inversion
xcmsense         cmc      sc       tcm      tcm      sky130_fd_pr__pfet_01v8_lvt  w=48 l=1 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45
xcmdiode         da       da       vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=8 l=2 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87                       $ mirror load, 16 um2, Vgs near the trims'
xcmmirror        cmc      da       vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=8 l=2 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xrlag            cmc      lag      vss               sky130_fd_pr__res_high_po    w=0.69 l=1.25                                                         $ 1.1 kohm, sets the CM loop gain above the lag zero
xclaga           lag      vss                        sky130_fd_pr__cap_mim_m3_1   w=22.57 l=22.57                                                       $ 8 x 1 pF, lag zero at 18 MHz
xclagb           lag      vss                        sky130_fd_pr__cap_mim_m3_1   w=22.57 l=22.57
xclagc           lag      vss                        sky130_fd_pr__cap_mim_m3_1   w=22.57 l=22.57
xclagd           lag      vss                        sky130_fd_pr__cap_mim_m3_1   w=22.57 l=22.57
xclage           lag      vss                        sky130_fd_pr__cap_mim_m3_1   w=22.57 l=22.57
xclagf           lag      vss                        sky130_fd_pr__cap_mim_m3_1   w=22.57 l=22.57
xclagg           lag      vss                        sky130_fd_pr__cap_mim_m3_1   w=22.57 l=22.57
xclagh           lag      vss                        sky130_fd_pr__cap_mim_m3_1   w=22.57 l=22.57

* Common-mode clamp. A 20 uA sink through two 30 kohm arms holds cs 0.3 V below the
* output common mode, and the clamp trips when cs passes vcm. It sinks the outputs
* directly, because the input pair is cut off when the inputs sit above its range.
xrclampp         sensep   cs       vss               sky130_fd_pr__res_high_po    w=0.35 l=29.23                                                        $ 30 kohm offset arm
xrclampn         sensen   cs       vss               sky130_fd_pr__res_high_po    w=0.35 l=29.23
xclampsink       cs       bias     vss      vss      sky130_fd_pr__nfet_01v8      w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                               $ 1x, 20 uA offset current
xclamptail       tcl      pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87                      $ 1x, 40 uA
xclampsense      vss      cs       tcl      tcl      sky130_fd_pr__pfet_01v8_lvt  w=20 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87                     $ wide for a sharp trip
xclampreference  kc       vcm      tcl      tcl      sky130_fd_pr__pfet_01v8_lvt  w=20 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
xclampleak       kc       bias     vss      vss      sky130_fd_pr__nfet_01v8      w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                               $ about 5 uA dead zone
xclampdiode      kc       kc       vss      vss      sky130_fd_pr__nfet_01v8      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58                             $ clamp mirror diode
xclampfix        fl       kc       vss      vss      sky130_fd_pr__nfet_01v8      w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58                             $ turns the fixed loads off while clamping
xclampp          outp     kc       vss      vss      sky130_fd_pr__nfet_01v8      w=4 l=0.5 m=25 ad=1.16 as=1.16 pd=8.58 ps=8.58                        $ 50x, 1.7 mA overpowers xsourcep
xclampn          outn     kc       vss      vss      sky130_fd_pr__nfet_01v8      w=4 l=0.5 m=25 ad=1.16 as=1.16 pd=8.58 ps=8.58                        $ 50x, 1.7 mA overpowers xsourcen


.ends savor_if_core

* ============================================================================
* Feedback network and gain decode
* ============================================================================

.subckt savor_if_network inp inn sump sumn outp outn g10 g20 vdd vss

* input resistors
xrinputp         inp      sump     vss               sky130_fd_pr__res_high_po    w=1.41 l=7.47                                                         $ 2 kohm
xrinputn         inn      sumn     vss               sky130_fd_pr__res_high_po    w=1.41 l=7.47

* Feedback strings. The switches only short taps, so no gain code opens the loop.
xrfeedp0         sump     ap1      vss               sky130_fd_pr__res_high_po    w=1.41 l=7.47                                                         $ 2 kohm, 0 dB
xrfeedp10        ap1      ap2      vss               sky130_fd_pr__res_high_po    w=1.41 l=17.54                                                        $ 4.32 kohm, adds to 10 dB
xrfeedp20a       ap2      ap3      vss               sky130_fd_pr__res_high_po    w=1.41 l=28.47                                                        $ 6.84 kohm, half of the 20 dB step
xrfeedp20b       ap3      outn     vss               sky130_fd_pr__res_high_po    w=1.41 l=28.47
xrfeedn0         sumn     an1      vss               sky130_fd_pr__res_high_po    w=1.41 l=7.47                                                         $ 2 kohm, 0 dB
xrfeedn10        an1      an2      vss               sky130_fd_pr__res_high_po    w=1.41 l=17.54                                                        $ 4.32 kohm, adds to 10 dB
xrfeedn20a       an2      an3      vss               sky130_fd_pr__res_high_po    w=1.41 l=28.47                                                        $ 6.84 kohm, half of the 20 dB step
xrfeedn20b       an3      outp     vss               sky130_fd_pr__res_high_po    w=1.41 l=28.47

* feedback capacitors
xcfeedp          sump     outn                       sky130_fd_pr__cap_mim_m3_1   w=5.0 l=5.0                                                           $ 50 fF, 160 MHz with 20 kohm
xcfeedn          sumn     outp                       sky130_fd_pr__cap_mim_m3_1   w=5.0 l=5.0

* tap switches
xshort10p        ap1      en0      outn     vss      sky130_fd_pr__nfet_01v8      w=30 l=0.15 nf=4 ad=5.44 as=5.44 pd=38.95 ps=38.95                    $ shorts the 10 and 20 dB segments, Ron small beside 2 kohm
xshort20p        ap2      en10     outn     vss      sky130_fd_pr__nfet_01v8      w=10 l=0.15 nf=2 ad=2.17 as=2.17 pd=15.87 ps=15.87                    $ shorts the 20 dB segments, small beside 6.3 kohm
xshort10n        an1      en0      outp     vss      sky130_fd_pr__nfet_01v8      w=30 l=0.15 nf=4 ad=5.44 as=5.44 pd=38.95 ps=38.95
xshort20n        an2      en10     outp     vss      sky130_fd_pr__nfet_01v8      w=10 l=0.15 nf=2 ad=2.17 as=2.17 pd=15.87 ps=15.87

* Gain decode. en0 is the NOR of g10 and g20 and en10 is g20 inverted, which lets g20
* win when both are high.
xnorpg10         dn       g10      vdd      vdd      sky130_fd_pr__pfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                            $ series pair, 2x
xnorpg20         en0      g20      dn       vdd      sky130_fd_pr__pfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorng10         en0      g10      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                       $ minimum
xnorng20         en0      g20      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp            en10     g20      vdd      vdd      sky130_fd_pr__pfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                            $ inverter, 2x
xinvn            en10     g20      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                       $ minimum


.ends savor_if_network

* ============================================================================
* IF amplifier
* ============================================================================

.subckt savor_if_amp inp inn outp outn g10 g20 vcm vdd vss bias
xcore  sump sumn outp outn outp outn vcm vdd vss bias     savor_if_core
xnet   inp  inn  sump sumn outp outn g10 g20 vdd vss      savor_if_network
.ends savor_if_amp
