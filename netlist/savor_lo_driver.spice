* ============================================================================
* savor_lo_driver.spice  Inverter-chain LO driver with enable and decoupling
* ============================================================================

.subckt savor_lo_driver lo lo_en lop lon vdd vss

* ---------------------------------------------------------------------------
* Input termination and coupling
* ---------------------------------------------------------------------------
xrterm lo   vss  vss  sky130_fd_pr__res_high_po  w=5.73 l=5.8 m=8   $ 50 ohm, wide to swamp heads
xccpl  lo   in   sky130_fd_pr__cap_mim_m3_1  w=50 l=50          $ 5 pF, corner below 10 MHz

* ---------------------------------------------------------------------------
* Enable
* ---------------------------------------------------------------------------
xmnen  enb  lo_en vss  vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58  $ logic rate only
xmpen  enb  lo_en vdd  vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15          ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic rate only

* ---------------------------------------------------------------------------
* Self-biased input stage
* ---------------------------------------------------------------------------
* Low-Vt devices are used here and in the next stage because regular ones
* self-bias into subthreshold at ss_cold and give no gain at 2 GHz.
* With lo_en low the input is pulled to vss and the feedback resistor carries
* vdd/100 kohm while parked.
xmn1   a    in    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15        ad=0.435 as=0.435 pd=3.58 ps=3.58  $ gain at 2 GHz from -3 dBm
xmp1   a    in    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35        ad=1.305 as=1.305 pd=9.58 ps=9.58  $ trip point near vdd/2
xrfb   a    in   vss  sky130_fd_pr__res_high_po  w=0.35 l=100              $ 100 kohm, Miller input about 20 kohm
xmpd   in   enb   vss  vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15          ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds input against +3 dBm

* ---------------------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------------------
xmnc   c    a     vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15        ad=0.435 as=0.435 pd=3.58 ps=3.58  $ replica of first stage, same trip
xmpc   c    a     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35        ad=1.305 as=1.305 pd=9.58 ps=9.58  $ replica of first stage, same trip
xmn2   b    c     vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15          ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives one NAND input
xmp2   b    c     vdd  vdd  sky130_fd_pr__pfet_01v8     w=3 l=0.15          ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives one NAND input

* ---------------------------------------------------------------------------
* Split with enable gating
* ---------------------------------------------------------------------------
* The lop path gates b with a NAND and the lon path gates c with a NOR. The
* NOR's slower pull-up offsets the extra inversion of the second stage.
xmpna  p1   b     vdd  vdd  sky130_fd_pr__pfet_01v8     w=2.59 l=0.15       ad=0.7511 as=0.7511 pd=5.76 ps=5.76  $ trimmed for 50% duty at tt
xmpnb  p1   lo_en vdd  vdd  sky130_fd_pr__pfet_01v8     w=2.59 l=0.15       ad=0.7511 as=0.7511 pd=5.76 ps=5.76  $ trimmed for 50% duty at tt
xmnna  p1   b     x1   vss  sky130_fd_pr__nfet_01v8     w=1.4 l=0.15        ad=0.406 as=0.406 pd=3.38 ps=3.38  $ series pair, doubled
xmnnb  x1   lo_en vss  vss  sky130_fd_pr__nfet_01v8     w=1.4 l=0.15        ad=0.406 as=0.406 pd=3.38 ps=3.38  $ series pair, doubled
xmpra  n1   c     y1   vdd  sky130_fd_pr__pfet_01v8     w=4.2 l=0.15        ad=1.218 as=1.218 pd=8.98 ps=8.98  $ series pair, doubled
xmprb  y1   enb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=4.2 l=0.15        ad=1.218 as=1.218 pd=8.98 ps=8.98  $ series pair, doubled
xmnra  n1   c     vss  vss  sky130_fd_pr__nfet_01v8     w=0.7 l=0.15        ad=0.203 as=0.203 pd=1.98 ps=1.98  $ parallel pull-down
xmnrb  n1   enb   vss  vss  sky130_fd_pr__nfet_01v8     w=0.7 l=0.15        ad=0.203 as=0.203 pd=1.98 ps=1.98  $ parallel pull-down

* ---------------------------------------------------------------------------
* Matched output chains
* ---------------------------------------------------------------------------
xmnp2  p2   p1    vss  vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15          ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fanout about 3
xmpp2  p2   p1    vdd  vdd  sky130_fd_pr__pfet_01v8     w=6 l=0.15          ad=1.74 as=1.74 pd=12.58 ps=12.58  $ fanout about 3
xmnn2  n2   n1    vss  vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15          ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fanout about 3
xmpn2  n2   n1    vdd  vdd  sky130_fd_pr__pfet_01v8     w=6 l=0.15          ad=1.74 as=1.74 pd=12.58 ps=12.58  $ fanout about 3
xmnp3  lop  p2    vss  vss  sky130_fd_pr__nfet_01v8     w=6 l=0.15          ad=1.74 as=1.74 pd=12.58 ps=12.58  $ two switch gates, about 50 ps edges
xmpp3  lop  p2    vdd  vdd  sky130_fd_pr__pfet_01v8     w=18 l=0.15         ad=5.22 as=5.22 pd=36.58 ps=36.58  $ two switch gates, about 50 ps edges
xmnn3  lon  n2    vss  vss  sky130_fd_pr__nfet_01v8     w=6 l=0.15          ad=1.74 as=1.74 pd=12.58 ps=12.58  $ two switch gates, about 50 ps edges
xmpn3  lon  n2    vdd  vdd  sky130_fd_pr__pfet_01v8     w=18 l=0.15         ad=5.22 as=5.22 pd=36.58 ps=36.58  $ two switch gates, about 50 ps edges

* ---------------------------------------------------------------------------
* Cross-coupled edge alignment
* ---------------------------------------------------------------------------
xmnx1a n1   p1    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about a third of the stage
xmpx1a n1   p1    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15       ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ about a third of the stage
xmnx1b p1   n1    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about a third of the stage
xmpx1b p1   n1    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15       ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ about a third of the stage
xmnx2a n2   p2    vss  vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58  $ about a third of the stage
xmpx2a n2   p2    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.5 l=0.15        ad=0.435 as=0.435 pd=3.58 ps=3.58  $ about a third of the stage
xmnx2b p2   n2    vss  vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58  $ about a third of the stage
xmpx2b p2   n2    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.5 l=0.15        ad=0.435 as=0.435 pd=3.58 ps=3.58  $ about a third of the stage
xmnx3a lon  lop   vss  vss  sky130_fd_pr__nfet_01v8     w=1.5 l=0.15        ad=0.435 as=0.435 pd=3.58 ps=3.58  $ about a third of the stage
xmpx3a lon  lop   vdd  vdd  sky130_fd_pr__pfet_01v8     w=4.5 l=0.15        ad=1.305 as=1.305 pd=9.58 ps=9.58  $ about a third of the stage
xmnx3b lop  lon   vss  vss  sky130_fd_pr__nfet_01v8     w=1.5 l=0.15        ad=0.435 as=0.435 pd=3.58 ps=3.58  $ about a third of the stage
xmpx3b lop  lon   vdd  vdd  sky130_fd_pr__pfet_01v8     w=4.5 l=0.15        ad=1.305 as=1.305 pd=9.58 ps=9.58  $ about a third of the stage

* ---------------------------------------------------------------------------
* Supply decoupling
* ---------------------------------------------------------------------------
xmdec  vss  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=5 l=2 m=650  ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 52 pF, short l for low ESR

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cw_in   in   vss  3f
cw_a    a    vss  3f
cw_b    b    vss  3f
cw_c    c    vss  3f
cw_p1   p1   vss  3f
cw_n1   n1   vss  3f
cw_p2   p2   vss  5f
cw_n2   n2   vss  5f
cw_lop  lop  vss  10f
cw_lon  lon  vss  10f

.ends savor_lo_driver
