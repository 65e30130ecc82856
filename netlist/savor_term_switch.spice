* ============================================================================
* savor_term_switch.spice  Switched 50 ohm port termination
* ============================================================================

.subckt savor_term_switch port en vss vdd

* ----------------------------------------------------------------------------
* Gate drive
* ----------------------------------------------------------------------------
xninv1  enb    en     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42  $ static load, minimum
xpinv1  enb    en     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26  $ twice nfet width
xninv2  drive  enb    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42  $ static load, minimum
xpinv2  drive  enb    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26  $ twice nfet width

* The gate resistor lets the gate follow the channel at RF, so the switch
* keeps its Cgd in series with Cgs and its on resistance stays linear.
xrgate  drive  gate   vss       sky130_fd_pr__res_high_po  w=0.35  l=10  $ about 11 kohm

* ----------------------------------------------------------------------------
* Series resistor and switch
* ----------------------------------------------------------------------------
* The resistor and the nfet split 50 ohm about evenly because their corner
* shifts then cancel (res high with a faster cold nfet, res low with a hot one).
xrterm1 port   mid    vss       sky130_fd_pr__res_high_po  w=5.73  l=0.55  $ 100 ohm, four give 25 ohm
xrterm2 port   mid    vss       sky130_fd_pr__res_high_po  w=5.73  l=0.55
xrterm3 port   mid    vss       sky130_fd_pr__res_high_po  w=5.73  l=0.55
xrterm4 port   mid    vss       sky130_fd_pr__res_high_po  w=5.73  l=0.55

xswitch mid    gate   vss  vss  sky130_fd_pr__nfet_01v8  w=32  l=0.15  nf=8  ad=4.64  as=4.64  pd=34.32  ps=34.32  $ 25 ohm on at tt

.ends savor_term_switch
