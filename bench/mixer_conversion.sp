SAVOR mixer alone: conversion from the buffer's output to the IF amplifier input
* ============================================================================
* mixer_conversion.sp  Mixer conversion, 2.01 GHz to 10 MHz
* ============================================================================

.param rf_amp=0.05

* LO as the driver delivers it, rail to rail at 2 GHz with 68 ps edges (10 to 90 %)
vlop      lop 0          pulse(0 {vdd} 0 85p 85p 165p 500p)
vlon      lon 0          pulse({vdd} 0 0 85p 85p 165p 500p)

* buffer output, 194 ohm of load resistors behind the 3 pF coupling capacitors
vsourcep  sourcep 0      dc 0 sin(0 {rf_amp/2} 2.01g)
vsourcen  sourcen 0      dc 0 sin(0 {-rf_amp/2} 2.01g)
rloadp    sourcep loadp  194
rloadn    sourcen loadn  194
ccouplep  loadp rfp      3p
ccouplen  loadn rfn      3p

* bias block's vmix divider, about 144 kohm with 5 pF
vvmix     vmix_source 0  dc {0.3*vdd}
rvmix     vmix_source vcm 144k
cvmix     vcm 0          5p

* IF amplifier input resistors into its virtual ground
vsum      sum 0          dc {0.3*vdd}
xinputp   ifp sum 0      sky130_fd_pr__res_high_po  w=1.41  l=7.47
xinputn   ifn sum 0      sky130_fd_pr__res_high_po  w=1.41  l=7.47

xmixer rfp rfn lop lon ifp ifn vcm 0 savor_mixer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ifp) v(ifn) v(sourcep) v(sourcen)

* A 2 ps step ceiling stalled ngspice on a pulse corner at 15.75 ns, so the
* ceiling is 5 ps.
tran 2p 50n 0 5p
linearize v(ifp) v(ifn) v(sourcep) v(sourcen)
wrdata mixer_conversion.txt v(ifp) v(ifn) v(sourcep) v(sourcen)
.endc

.end
