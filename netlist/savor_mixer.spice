* ============================================================================
* savor_mixer.spice  Double-balanced passive nfet ring mixer
* ============================================================================

.subckt savor_mixer rfp rfn lop lon ifp ifn vcm vss

* ---------------------------------------------------------------------------
* Switch ring
* ---------------------------------------------------------------------------
* W = 10 um gives about 90 ohm at tt and 130 ohm at ss_cold, small against
* the 2 kohm IF load, for about 20 fF of gate per switch on the LO driver.
xmlp1  rfp  lop  ifp  vss  sky130_fd_pr__nfet_01v8  w=10 l=0.15 nf=2  ad=1.45 as=2.9 pd=10.58 ps=21.16
xmlp2  rfn  lop  ifn  vss  sky130_fd_pr__nfet_01v8  w=10 l=0.15 nf=2  ad=1.45 as=2.9 pd=10.58 ps=21.16
xmln1  rfp  lon  ifn  vss  sky130_fd_pr__nfet_01v8  w=10 l=0.15 nf=2  ad=1.45 as=2.9 pd=10.58 ps=21.16
xmln2  rfn  lon  ifp  vss  sky130_fd_pr__nfet_01v8  w=10 l=0.15 nf=2  ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---------------------------------------------------------------------------
* RF bleed to common mode
* ---------------------------------------------------------------------------
* The RF nodes sit behind the buffer's coupling capacitors and float when the
* LO is parked or absent. These hold them at vcm so a late LO cannot push the
* IF amplifier out of its input range (about 55 kohm at ff_hot).
xrbp   rfp  vcm  vss  sky130_fd_pr__res_high_po  w=0.35 l=60
xrbn   rfn  vcm  vss  sky130_fd_pr__res_high_po  w=0.35 l=60

* ---------------------------------------------------------------------------
* IF capacitor
* ---------------------------------------------------------------------------
* 2 pF across the IF pair returns the LO-rate products locally. With the LO
* running it sees the switched source rather than the 4 kohm load, so the IF
* pole stays far above 10 MHz.
xcif   ifp  ifn  sky130_fd_pr__cap_mim_m3_1  w=32 l=32

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cw_rfp  rfp  vss  5f
cw_rfn  rfn  vss  5f
cw_ifp  ifp  vss  5f
cw_ifn  ifn  vss  5f
cw_lop  lop  vss  10f
cw_lon  lon  vss  10f

.ends savor_mixer
