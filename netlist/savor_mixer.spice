* ============================================================================
* savor_mixer.spice  Double-balanced passive nfet ring mixer
* ============================================================================

.subckt savor_mixer rfp rfn lop lon ifp ifn vcm vss

* ---------------------------------------------------------------------------
* Switch ring
* ---------------------------------------------------------------------------
* Narrower switches modulated their on resistance enough to cost 0.8 dB of
* compression at ss_cold.
xswitchp1  rfp  lop  ifp  vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=4  ad=2.9  as=4.35  pd=21.16  ps=31.74  $ 45 ohm at tt, 65 ohm at ss_cold
xswitchn1  rfn  lop  ifn  vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=4  ad=2.9  as=4.35  pd=21.16  ps=31.74
xswitchp2  rfp  lon  ifn  vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=4  ad=2.9  as=4.35  pd=21.16  ps=31.74
xswitchn2  rfn  lon  ifp  vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=4  ad=2.9  as=4.35  pd=21.16  ps=31.74

* ---------------------------------------------------------------------------
* RF bleed to common mode
* ---------------------------------------------------------------------------
* The RF nodes sit behind the buffer's coupling capacitors and float when the
* LO is parked or absent. These hold them at vcm so a late LO cannot push the
* IF amplifier out of its input range.
xbleedp1   rfp     bleedp  vss  sky130_fd_pr__res_high_po  w=0.35  l=30  $ two in series, about 55 kohm at ff_hot
xbleedp2   bleedp  vcm     vss  sky130_fd_pr__res_high_po  w=0.35  l=30
xbleedn1   rfn     bleedn  vss  sky130_fd_pr__res_high_po  w=0.35  l=30
xbleedn2   bleedn  vcm     vss  sky130_fd_pr__res_high_po  w=0.35  l=30

* ---------------------------------------------------------------------------
* IF capacitor
* ---------------------------------------------------------------------------
* 2 pF across the IF pair returns the LO-rate products locally. With the LO
* running it sees the switched source rather than the 4 kohm load, so the IF
* pole stays far above 10 MHz. The two units have their plates crossed, so
* ifp and ifn each carry one bottom plate.
xcapif1    ifp  ifn  sky130_fd_pr__cap_mim_m3_1  w=22.57  l=22.57  $ 1 pF, the kit limits a side to 30 um
xcapif2    ifn  ifp  sky130_fd_pr__cap_mim_m3_1  w=22.57  l=22.57

.ends savor_mixer
