* ============================================================================
* savor_bias.spice  Constant-gm reference, mirrors and V_CM_IF divider
* ============================================================================

.subckt savor_bias vdd vss ibuf iif vcm vmix

* Beta multiplier. The core runs in weak inversion, where its current follows kT/(q R)
* and spans about 2:1 over the corners against 3:1 in strong inversion.
xcorediode       nb       nb       vss      vss      sky130_fd_pr__nfet_01v8      w=10 l=1 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58                         $ reference diode, weak inversion at 5 uA
xcoresource      pb       nb       ns       vss      sky130_fd_pr__nfet_01v8      w=10 l=1 m=40 ad=2.9 as=2.9 pd=20.58 ps=20.58                         $ 4x, ln 4 sets the gm ratio
xrcore           ns       vss      vss               sky130_fd_pr__res_high_po    w=1.41 l=44.78                                                        $ 10.6 kohm, 5 uA at tt
xcoremirror      nb       pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                               $ mirror unit, 5 uA
xcorediodep      pb       pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference outputs
xoutbuffer       ibuf     pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58                           $ 4x, 20 uA
xoutifamp        iif      pb       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Start-up. xstartpull holds st high while nb is low, and xstartkick then
* pushes current from pb into nb. Once the core runs, xstartsense pulls st to
* vss and xstartkick is cut off.
xstartpull       st       vss      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42                          $ weak pull-up, about 1 uA
xstartsense      st       nb       vss      vss      sky130_fd_pr__nfet_01v8      w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58                          $ 2 uA from the core overpowers xstartpull
xstartkick       pb       st       nb       vss      sky130_fd_pr__nfet_01v8      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58                             $ start-up kick into the diodes

* bias line decoupling
xdecappb         vdd      pb       vdd      vdd      sky130_fd_pr__pfet_01v8      w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58                             $ MOS decoupling, about 0.8 pF to vdd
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
xcvcmbottom      vcm      vss                        sky130_fd_pr__cap_mim_m3_1   w=41.8 l=41.8                                                         $ 3.5 pF, 0.6 us with the 126 kohm source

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
xcvmixbottom     vmix     vss                        sky130_fd_pr__cap_mim_m3_1   w=41.8 l=41.8                                                         $ 3.5 pF

* estimated wire loads
cw_pb          pb     vss  20f
cw_nb          nb     vss  10f
cw_ibuf        ibuf   vss  50f
cw_iif         iif    vss  50f
cw_vcm         vcm    vss  30f
cw_vmix        vmix   vss  30f

.ends savor_bias
