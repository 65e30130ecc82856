* ============================================================================
* savor_lo_driver.spice  Low-Vt inverter-chain LO driver with enable
* ============================================================================

.subckt savor_lo_driver lo lo_en lop lon vdd vss

* ---------------------------------------------------------------------------
* Input termination and coupling
* ---------------------------------------------------------------------------
xrterm           lo       vss      vss               sky130_fd_pr__res_high_po    w=5.73 l=5.8 m=8                                                      $ 50 ohm, wide to swamp heads
xccouple1        lo       in                         sky130_fd_pr__cap_mim_m3_1   w=22.57 l=22.57                                                       $ 1 pF each, the kit limits a side to 30 um
xccouple2        lo       in                         sky130_fd_pr__cap_mim_m3_1   w=22.57 l=22.57

* ---------------------------------------------------------------------------
* Enable
* ---------------------------------------------------------------------------
xnenable         enb      lo_en    vss      vss      sky130_fd_pr__nfet_01v8      w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                        $ logic rate only
xpenable         enb      lo_en    vdd      vdd      sky130_fd_pr__pfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Self-biased input stage
* ---------------------------------------------------------------------------
* The feedback resistor is kept near 30 kohm and the coupling capacitor at
* 2 pF to shorten the settling of the input bias, which the duty cycle
* follows. It still takes about 50 ns after a change of LO level.
xninput          a        in       vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                        $ gain at 2 GHz from -3 dBm
xpinput          a        in       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=5.25 l=0.35 ad=1.5225 as=1.5225 pd=11.08 ps=11.08                   $ ratio 3.5 evens large-signal edges
xrfeedback       a        in       vss               sky130_fd_pr__res_high_po    w=0.35 l=30                                                           $ about 30 kohm
xnparkinput      in       enb      vss      vss      sky130_fd_pr__nfet_01v8      w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                            $ holds input against +3 dBm

* ---------------------------------------------------------------------------
* Gain stages
* ---------------------------------------------------------------------------
* Stage b is an exact copy of the input stage and is DC coupled, so it rests
* at the trip point that the feedback resistor sets on a.
xnstageb         b        a        vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                        $ copy of input stage
xpstageb         b        a        vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=5.25 l=0.35 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xnstagec         c        b        vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ last small-signal stage, drives the larger stage d
xpstagec         c        b        vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58                         $ ratio 4 evens rise and fall
xnstaged         d        c        vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                           $ drives both branches with their drawn wiring
xpstaged         d        c        vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=17 l=0.35 ad=4.93 as=4.93 pd=34.58 ps=34.58                        $ low Vt tracks the pull-down, holds the duty cycle at ss_cold

* ---------------------------------------------------------------------------
* Split with enable gating
* ---------------------------------------------------------------------------
* With lo_en low the input sits at vss, so a and c rest high and b and d low.
* The clamps and the gated pass branch then hold p1 high and n1 low, which
* agrees with d, so nothing fights while parked.
xnsplit          p1       d        vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                           $ inverting branch
xpsplit          p1       d        vdd      vdd      sky130_fd_pr__pfet_01v8      w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46                    $ regular Vt pull-up, wide to keep pace at ss_cold
xpparkp1         p1       lo_en    vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                        $ parks p1 high
xnpass           d        lo_en    n1       vss      sky130_fd_pr__nfet_01v8_lvt  w=3.76 l=0.15 ad=1.0904 as=1.0904 pd=8.1 ps=8.1                           $ delay of the inverting branch
xppass           d        enb      n1       vdd      sky130_fd_pr__pfet_01v8      w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18                        $ passes the rising edge at ss_cold
xnparkn1         n1       enb      vss      vss      sky130_fd_pr__nfet_01v8      w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                        $ parks n1 low

* ---------------------------------------------------------------------------
* Matched output chains
* ---------------------------------------------------------------------------
* The output pull-ups are low-Vt so that they track the low-Vt pull-downs.
* Regular pfets here moved the lop/lon crossing by about 10 ps between tt
* and ss_cold.
xndrivep2        p2       p1       vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58                        $ fanout about 4
xpdrivep2        p2       p1       vdd      vdd      sky130_fd_pr__pfet_01v8      w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58                         $ ratio 4 balances both paths
xndriven2        n2       n1       vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58                        $ fanout about 4
xpdriven2        n2       n1       vdd      vdd      sky130_fd_pr__pfet_01v8      w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58                         $ ratio 4 balances both paths
xnoutlop         lop      p2       vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58                          $ two switch gates
xpoutlop         lop      p2       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=31.5 l=0.35 ad=9.14 as=9.14 pd=63.58 ps=63.58                       $ ratio 3.5 aligns crossings
xnoutlon         lon      n2       vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58                          $ two switch gates
xpoutlon         lon      n2       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=31.5 l=0.35 ad=9.14 as=9.14 pd=63.58 ps=63.58                       $ ratio 3.5 aligns crossings

* ---------------------------------------------------------------------------
* Cross-coupled edge alignment
* ---------------------------------------------------------------------------
xnlatch1a        n1       p1       vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                        $ a third of the split
xplatch1a        n1       p1       vdd      vdd      sky130_fd_pr__pfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlatch1b        p1       n1       vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xplatch1b        p1       n1       vdd      vdd      sky130_fd_pr__pfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlatch2a        n2       p2       vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                        $ a third of the stage
xplatch2a        n2       p2       vdd      vdd      sky130_fd_pr__pfet_01v8      w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnlatch2b        p2       n2       vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xplatch2b        p2       n2       vdd      vdd      sky130_fd_pr__pfet_01v8      w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnlatch3a        lon      lop      vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08                     $ under half of the driver
xplatch3a        lon      lop      vdd      vdd      sky130_fd_pr__pfet_01v8      w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xnlatch3b        lop      lon      vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xplatch3b        lop      lon      vdd      vdd      sky130_fd_pr__pfet_01v8      w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* ---------------------------------------------------------------------------
* Supply decoupling
* ---------------------------------------------------------------------------
xdecap           vss      vdd      vss      vss      sky130_fd_pr__nfet_01v8      w=14 l=2 m=240 ad=4.06 as=4.06 pd=28.58 ps=28.58                      $ 54 pF at 8 fF/um2, short l for low ESR

.ends savor_lo_driver
