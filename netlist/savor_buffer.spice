* ============================================================================
* savor_buffer.spice  Cascoded degenerated differential RF buffer
* ============================================================================

.subckt savor_buffer inp inn outp outn vdd vss bias

* ----------------------------------------------------------------------------
* Reference current and mirrors
* ----------------------------------------------------------------------------
xreference  bias   bias   vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.25       ad=0.29  as=0.29  pd=2.58   ps=2.58    $ tail density
xmirror     pbias  bias   vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.25       ad=0.29  as=0.29  pd=2.58   ps=2.58    $ copies 20 uA
xpdiode     pbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=32  l=0.5  nf=2  ad=4.64  as=4.64  pd=32.6   ps=32.6    $ low density for headroom
xpgate      gbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=48  l=0.5  nf=4  ad=6.96  as=6.96  pd=49.2   ps=49.2    $ 30 uA into gate replica
xpcascode   cbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=48  l=0.5  nf=4  ad=6.96  as=6.96  pd=49.2   ps=49.2    $ 30 uA into cascode replica

* ----------------------------------------------------------------------------
* Replica bias
* ----------------------------------------------------------------------------
* The divider fixes the tail and pair drain levels as fractions of vdd, and the
* replicas add the pair and cascode Vgs at their own current density. A Vgs
* reference for the tail would sit near 0.65 V at ss_cold and leave the stack
* no room under 1.62 V.
xreplicapair     gbias  gbias  tailref   vss  sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ pair density
xreplicacascode  cbias  cbias  drainref  vss  sky130_fd_pr__nfet_01v8_lvt  w=8  l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ cascode density

xdividertop      vdd       drainref  vss  sky130_fd_pr__res_high_po  w=0.69  l=11   $ 5.7 kohm
xdividermid      drainref  tailref   vss  sky130_fd_pr__res_high_po  w=0.69  l=11.5 $ 6.0 kohm, pair drain room for 0.3 V of CM
xdividerbottom   tailref   vss       vss  sky130_fd_pr__res_high_po  w=0.69  l=4.9  $ 2.8 kohm, tail 0.36 V at ss_cold

* ----------------------------------------------------------------------------
* Input coupling and gate bias
* ----------------------------------------------------------------------------
xcoupleinp  inp    gatep  sky130_fd_pr__cap_mim_m3_1  w=27.4  l=27.4  $ 1.5 pF, 0.6 dB loss at 2 GHz
xcoupleinn  inn    gaten  sky130_fd_pr__cap_mim_m3_1  w=27.4  l=27.4
xrgatep     gbias  gatep  vss  sky130_fd_pr__res_high_po  w=0.35  l=10  $ 11 kohm
xrgaten     gbias  gaten  vss  sky130_fd_pr__res_high_po  w=0.35  l=10

* ----------------------------------------------------------------------------
* Differential pair and degeneration
* ----------------------------------------------------------------------------
xpairp      drainp  gatep  sourcep  vss  sky130_fd_pr__nfet_01v8_lvt  w=120  l=0.15  nf=12  ad=17.4  as=17.4  pd=123.5  ps=123.5  $ 15 uA/um
xpairn      drainn  gaten  sourcen  vss  sky130_fd_pr__nfet_01v8_lvt  w=120  l=0.15  nf=12  ad=17.4  as=17.4  pd=123.5  ps=123.5

* Each source has its own tail, so the degeneration drops no DC voltage and the
* pair keeps 0.35 V of drain room at ss_cold. The centre node is a virtual ground.
xrsourcep1  sourcep  centre  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.2  $ 141 ohm, four give 35 ohm
xrsourcep2  sourcep  centre  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.2
xrsourcep3  sourcep  centre  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.2
xrsourcep4  sourcep  centre  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.2
xrsourcen1  sourcen  centre  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.2
xrsourcen2  sourcen  centre  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.2
xrsourcen3  sourcen  centre  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.2
xrsourcen4  sourcen  centre  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.2

* Short tails keep the source node capacitance low for common-mode swing at 2 GHz
xtailp      sourcep  bias  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=72  l=0.25  nf=6  ad=10.44  as=10.44  pd=73.7  ps=73.7  $ 1.8 mA at tt
xtailn      sourcen  bias  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=72  l=0.25  nf=6  ad=10.44  as=10.44  pd=73.7  ps=73.7

* ----------------------------------------------------------------------------
* Cascodes and loads
* ----------------------------------------------------------------------------
xcascodep   loadp  cbias  drainp  vss  sky130_fd_pr__nfet_01v8_lvt  w=360  l=0.15  nf=36  ad=52.2  as=52.2  pd=370.4  ps=370.4  $ low Vgs for pair headroom
xcascoden   loadn  cbias  drainn  vss  sky130_fd_pr__nfet_01v8_lvt  w=360  l=0.15  nf=36  ad=52.2  as=52.2  pd=370.4  ps=370.4

xrloadp1    vdd  loadp  vss  sky130_fd_pr__res_high_po  w=5.73  l=2.3  $ 203 ohm, two give vdd - 0.18 V and keep the mixer out of compression
xrloadp2    vdd  loadp  vss  sky130_fd_pr__res_high_po  w=5.73  l=2.3
xrloadn1    vdd  loadn  vss  sky130_fd_pr__res_high_po  w=5.73  l=2.3
xrloadn2    vdd  loadn  vss  sky130_fd_pr__res_high_po  w=5.73  l=2.3

* ----------------------------------------------------------------------------
* Output coupling
* ----------------------------------------------------------------------------
* 3 pF a side as two units, since the kit's MIM stops at 30 um
xcoupleoutp1  loadp  outp  sky130_fd_pr__cap_mim_m3_1  w=27.4  l=27.4  $ 1.5 pF each
xcoupleoutp2  loadp  outp  sky130_fd_pr__cap_mim_m3_1  w=27.4  l=27.4
xcoupleoutn1  loadn  outn  sky130_fd_pr__cap_mim_m3_1  w=27.4  l=27.4
xcoupleoutn2  loadn  outn  sky130_fd_pr__cap_mim_m3_1  w=27.4  l=27.4

* ----------------------------------------------------------------------------
* Bias decoupling
* ----------------------------------------------------------------------------
xdecapgate     vss  gbias     vss  vss  sky130_fd_pr__nfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.6  ps=20.6  $ about 0.9 pF
xdecapcascode  vss  cbias     vss  vss  sky130_fd_pr__nfet_01v8  w=20  l=10  ad=5.8  as=5.8  pd=40.6  ps=40.6  $ cascode gates at RF ground
xdecaptail     vss  tailref   vss  vss  sky130_fd_pr__nfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.6  ps=20.6
xdecapdrain    vss  drainref  vss  vss  sky130_fd_pr__nfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.6  ps=20.6

.ends savor_buffer
