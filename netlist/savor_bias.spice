* ============================================================================
* savor_bias.spice  Constant-gm reference, mirrors and V_CM_IF divider
* ============================================================================

.subckt savor_bias vdd vss ibuf iif vcm vmix

* Beta multiplier. The core runs in weak inversion, where its current follows kT/(q R)
* and spans about 2:1 over the corners against 3:1 in strong inversion. The 1:4 pair
* and the mirrors are unit devices, each its own instance, so that each unit draws
* its own mismatch.
xcorediode1      nb       nb       vss      vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58                              $ reference diode unit, weak inversion at 0.5 uA
xcorediode2      nb       nb       vss      vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcorediode3      nb       nb       vss      vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcorediode4      nb       nb       vss      vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcorediode5      nb       nb       vss      vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcorediode6      nb       nb       vss      vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcorediode7      nb       nb       vss      vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcorediode8      nb       nb       vss      vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcorediode9      nb       nb       vss      vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcorediode10     nb       nb       vss      vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource1     pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58                              $ 40 units against 10, ln 4 sets the gm ratio
xcoresource2     pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource3     pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource4     pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource5     pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource6     pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource7     pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource8     pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource9     pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource10    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource11    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource12    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource13    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource14    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource15    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource16    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource17    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource18    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource19    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource20    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource21    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource22    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource23    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource24    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource25    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource26    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource27    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource28    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource29    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource30    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource31    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource32    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource33    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource34    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource35    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource36    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource37    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource38    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource39    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcoresource40    pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrcore           ns       vss      vss               sky130_fd_pr__res_high_po    w=1.41 l=44.78                                                        $ 10.6 kohm, 5 uA at tt
xcoremirror      nb       pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                               $ mirror unit, 5 uA
xcorediodep      pb       pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* row end dummies on the rows' gate lines, channels shorted
xcoredummy1      vss      nb       vss      vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58                              $ one at each end of the nfet row
xcoredummy2      vss      nb       vss      vss      sky130_fd_pr__nfet_01v8      w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmirrordummy1    vdd      pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                               $ one at each end of the pfet row
xmirrordummy2    vdd      pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference outputs
xoutbuffer1      ibuf     pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                               $ four units, 20 uA
xoutbuffer2      ibuf     pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutbuffer3      ibuf     pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutbuffer4      ibuf     pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutifamp1       iif      pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                               $ four units, 20 uA
xoutifamp2       iif      pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutifamp3       iif      pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutifamp4       iif      pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Start-up. xstartpull holds st high while nb is low, and xstartkick then
* pushes current from pb into nb. Once the core runs, xstartsense pulls st to
* vss and xstartkick is cut off.
xstartpull       st       vss      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42                          $ weak pull-up, about 1 uA
xstartsense      st       nb       vss      vss      sky130_fd_pr__nfet_01v8      w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58                          $ 2 uA from the core overpowers xstartpull
xstartkick       pb       st       nb       vss      sky130_fd_pr__nfet_01v8      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58                             $ start-up kick into the diodes

* bias line decoupling
xdecappb         vdd      pb       vdd      vdd      sky130_fd_pr__pfet_01v8      w=10 l=10 m=24 ad=2.9 as=2.9 pd=20.58 ps=20.58                        $ about 19 pF, holds pb to vdd so iif carries no supply ripple
xdecapnb         vss      nb       vss      vss      sky130_fd_pr__nfet_01v8      w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58                             $ MOS decoupling, nb line

* V_CM_IF divider, ten equal 60 kohm units, 7 above and 3 below
xrvcm1           vdd      dv1      vss               sky130_fd_pr__res_high_po    w=0.35 l=59.39                                                        $ 60 kohm unit, 3 uA at 1.8 V
xrvcm2           dv1      dv2      vss               sky130_fd_pr__res_high_po    w=0.35 l=59.39
xrvcm3           dv2      dv3      vss               sky130_fd_pr__res_high_po    w=0.35 l=59.39
xrvcm4           dv3      dv4      vss               sky130_fd_pr__res_high_po    w=0.35 l=59.39
xrvcm5           dv4      dv5      vss               sky130_fd_pr__res_high_po    w=0.35 l=59.39
xrvcm6           dv5      dv6      vss               sky130_fd_pr__res_high_po    w=0.35 l=59.39
xrvcm7           dv6      vcm      vss               sky130_fd_pr__res_high_po    w=0.35 l=59.39
xrvcm8           vcm      dv8      vss               sky130_fd_pr__res_high_po    w=0.35 l=59.39
xrvcm9           dv8      dv9      vss               sky130_fd_pr__res_high_po    w=0.35 l=59.39
xrvcm10          dv9      vss      vss               sky130_fd_pr__res_high_po    w=0.35 l=59.39

* The filter capacitance is split 3:7 between vdd and vss, the same as the divider,
* so vcm stays at 0.3 x vdd for supply ripple at every frequency.
xcvcmtop         vcm      vdd                        sky130_fd_pr__cap_mim_m3_1   w=27.4 l=27.4                                                         $ 1.5 pF
xcvcmbottom1     vcm      vss                        sky130_fd_pr__cap_mim_m3_1   w=29.4 l=29.4                                                         $ 1.75 pF, two give 3.5 pF, 0.6 us with the 126 kohm source
xcvcmbottom2     vcm      vss                        sky130_fd_pr__cap_mim_m3_1   w=29.4 l=29.4

* Mixer hold level, a second divider like the first. The mixer's bleed
* resistors carry the IF amplifier's common-mode offset as DC current, and on
* the 126 kohm vcm source that current pulled vcm 0.23 V low at ss_cold with
* mismatch. The bleeds therefore get their own reference.
xrvmix1          vdd      dm1      vss               sky130_fd_pr__res_high_po    w=0.35 l=59.39                                                        $ 60 kohm unit, as vcm
xrvmix2          dm1      dm2      vss               sky130_fd_pr__res_high_po    w=0.35 l=59.39
xrvmix3          dm2      dm3      vss               sky130_fd_pr__res_high_po    w=0.35 l=59.39
xrvmix4          dm3      dm4      vss               sky130_fd_pr__res_high_po    w=0.35 l=59.39
xrvmix5          dm4      dm5      vss               sky130_fd_pr__res_high_po    w=0.35 l=59.39
xrvmix6          dm5      dm6      vss               sky130_fd_pr__res_high_po    w=0.35 l=59.39
xrvmix7          dm6      vmix     vss               sky130_fd_pr__res_high_po    w=0.35 l=59.39
xrvmix8          vmix     dm8      vss               sky130_fd_pr__res_high_po    w=0.35 l=59.39
xrvmix9          dm8      dm9      vss               sky130_fd_pr__res_high_po    w=0.35 l=59.39
xrvmix10         dm9      vss      vss               sky130_fd_pr__res_high_po    w=0.35 l=59.39
xcvmixtop        vmix     vdd                        sky130_fd_pr__cap_mim_m3_1   w=27.4 l=27.4                                                         $ 1.5 pF
xcvmixbottom1    vmix     vss                        sky130_fd_pr__cap_mim_m3_1   w=29.4 l=29.4                                                         $ 1.75 pF, two give 3.5 pF
xcvmixbottom2    vmix     vss                        sky130_fd_pr__cap_mim_m3_1   w=29.4 l=29.4

.ends savor_bias
