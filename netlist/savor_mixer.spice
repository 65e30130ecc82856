* ============================================================================
* savor_mixer.spice  Double-balanced passive nfet ring mixer
* ============================================================================

.subckt savor_mixer rfp rfn lop lon ifp ifn vcm vss

* ---------------------------------------------------------------------------
* Switch ring
* ---------------------------------------------------------------------------
* W = 20 um gives about 45 ohm at tt and 65 ohm at ss_cold. Narrower switches
* modulated their on resistance enough to cost 0.8 dB of compression at ss_cold.
xmlp1  rfp  lop  ifp  vss  sky130_fd_pr__nfet_01v8  w=20 l=0.15 nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
xmlp2  rfn  lop  ifn  vss  sky130_fd_pr__nfet_01v8  w=20 l=0.15 nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
xmln1  rfp  lon  ifn  vss  sky130_fd_pr__nfet_01v8  w=20 l=0.15 nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
xmln2  rfn  lon  ifp  vss  sky130_fd_pr__nfet_01v8  w=20 l=0.15 nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74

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
