* ============================================================================
* savor_coupler.spice  Resistive Wheatstone bridge coupler
* ============================================================================

.subckt savor_coupler rfin port ref vss

* ----------------------------------------------------------------------------
* Bridge arms
* ----------------------------------------------------------------------------
* Ra, rfin to port
xra1     rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73  $ 397 ohm at tt, 16 give 24.8 ohm
xra2     rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xra3     rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xra4     rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xra5     rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xra6     rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xra7     rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xra8     rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xra9     rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xra10    rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xra11    rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xra12    rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xra13    rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xra14    rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xra15    rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xra16    rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73

* Rb, rfin to ref
xrb1     rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73  $ 397 ohm at tt, 16 give 24.8 ohm
xrb2     rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrb3     rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrb4     rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrb5     rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrb6     rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrb7     rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrb8     rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrb9     rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrb10    rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrb11    rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrb12    rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrb13    rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrb14    rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrb15    rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrb16    rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73

* Rref, ref to vss
* Units are drawn 0.14 um longer than the arms' for 405 ohm, so the bridge
* balances at 50.6 ohm, where ss_cold and ff_hot read alike on the extracted
* coupler. All three arms sit 50 nm below the 400 and 408 ohm units of a 51 ohm
* balance, which keeps the ratio of Rref to Rb, and with it the coupling at tt,
* where it was.
xrref1   ref   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.87  $ 405 ohm, 8 give 50.6 ohm
xrref2   ref   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.87
xrref3   ref   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.87
xrref4   ref   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.87
xrref5   ref   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.87
xrref6   ref   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.87
xrref7   ref   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.87
xrref8   ref   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.87

* ----------------------------------------------------------------------------
* Port dummies
* ----------------------------------------------------------------------------
* Both ends sit on port, so four Rref units load it with the same poly to
* substrate capacitance that eight grounded Rref units put on ref.
xrdummy1 port  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.87  $ Rref size
xrdummy2 port  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.87
xrdummy3 port  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.87
xrdummy4 port  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.87

* ----------------------------------------------------------------------------
* Ring dummies
* ----------------------------------------------------------------------------
* Both heads of every ring unit sit on vss, so the comparison drops them.
xrring1  vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73  $ Ra size, 34 units around the array
xrring2  vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring3  vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring4  vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring5  vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring6  vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring7  vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring8  vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring9  vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring10 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring11 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring12 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring13 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring14 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring15 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring16 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring17 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring18 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring19 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring20 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring21 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring22 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring23 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring24 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring25 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring26 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring27 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring28 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring29 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring30 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring31 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring32 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring33 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73
xrring34 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.73

.ends savor_coupler
