* ============================================================================
* savor_coupler.spice  Resistive Wheatstone bridge coupler
* ============================================================================

.subckt savor_coupler rfin port ref vss

* ----------------------------------------------------------------------------
* Bridge arms
* ----------------------------------------------------------------------------
* Ra, rfin to port
xra1     rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78  $ 400 ohm at tt, 16 give 25 ohm
xra2     rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xra3     rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xra4     rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xra5     rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xra6     rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xra7     rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xra8     rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xra9     rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xra10    rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xra11    rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xra12    rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xra13    rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xra14    rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xra15    rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xra16    rfin  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78

* Rb, rfin to ref
xrb1     rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78  $ 400 ohm at tt, 16 give 25 ohm
xrb2     rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrb3     rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrb4     rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrb5     rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrb6     rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrb7     rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrb8     rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrb9     rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrb10    rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrb11    rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrb12    rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrb13    rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrb14    rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrb15    rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrb16    rfin  ref   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78

* Rref, ref to vss
* Units are drawn 0.14 um longer for 408 ohm, so the bridge balances at 51 ohm.
xrref1   ref   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.92  $ 408 ohm, 8 give 51 ohm
xrref2   ref   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.92
xrref3   ref   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.92
xrref4   ref   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.92
xrref5   ref   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.92
xrref6   ref   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.92
xrref7   ref   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.92
xrref8   ref   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.92

* ----------------------------------------------------------------------------
* Port dummies
* ----------------------------------------------------------------------------
* Both ends sit on port, so four Rref units load it with the same poly to
* substrate capacitance that eight grounded Rref units put on ref.
xrdummy1 port  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.92  $ Rref size
xrdummy2 port  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.92
xrdummy3 port  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.92
xrdummy4 port  port  vss  sky130_fd_pr__res_high_po  w=5.73  l=5.92

* ----------------------------------------------------------------------------
* Ring dummies
* ----------------------------------------------------------------------------
* Both heads of every ring unit sit on vss, so the comparison drops them.
xrring1  vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78  $ Ra size, 34 units around the array
xrring2  vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring3  vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring4  vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring5  vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring6  vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring7  vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring8  vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring9  vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring10 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring11 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring12 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring13 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring14 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring15 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring16 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring17 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring18 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring19 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring20 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring21 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring22 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring23 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring24 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring25 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring26 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring27 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring28 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring29 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring30 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring31 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring32 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring33 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78
xrring34 vss   vss   vss  sky130_fd_pr__res_high_po  w=5.73  l=5.78

.ends savor_coupler
