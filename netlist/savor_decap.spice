* ============================================================================
* savor_decap.spice  Damped decoupling of the core supply
* ============================================================================

* Behind the package's 1 nH and 0.5 ohm on vdd and on vss, the core's own
* 2.8 pF between vdd and vss resonates at about 2.1 GHz with a peak of about
* 110 ohm, and the stimulus current that the bridge returns into vss drives
* it. A capacitance far above the core's, in series with a resistance near
* the characteristic impedance of the 2 nH loop with it, sqrt(2 nH / 100 pF)
* = 4.5 ohm, takes the loop's Q below 1: the peak falls to about 6 ohm near
* 0.4 GHz and the supply stays near 4 ohm at 2 GHz. Peak is flat from 3 to
* 5 ohm of damping, so the resistors' corner spread of +-12 % does not matter.

.subckt savor_decap vdd vss

* Damping: 32 units of 129 ohm in parallel, 4.0 ohm at tt (4.5 ohm at
* ss_cold, 3.6 ohm at ff_hot). The widest kit width keeps the heads' share
* of each unit's resistance and the current density low.
xdamp1           vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1                                                               $ 129 ohm at tt, of which about 72 ohm are the two heads
xdamp2           vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp3           vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp4           vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp5           vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp6           vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp7           vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp8           vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp9           vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp10          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp11          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp12          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp13          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp14          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp15          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp16          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp17          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp18          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp19          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp20          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp21          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp22          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp23          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp24          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp25          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp26          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp27          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp28          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp29          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp30          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp31          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1
xdamp32          vdd      damp     vss      sky130_fd_pr__res_high_po    w=5.73 l=1

* Capacitance: the LO driver's decoupling unit, 448 of them, about 100 pF
xcap             vss      damp     vss      vss      sky130_fd_pr__nfet_01v8      w=14 l=2 m=448 ad=4.06 as=4.06 pd=28.58 ps=28.58                      $ 100 pF at 8 fF/um2 in inversion, short l for low ESR

.ends savor_decap
