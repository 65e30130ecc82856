* ============================================================================
* lo_start.spice  LO driver start state for benches that run the LO
* ============================================================================

* The driver's self-biased chain has no defined DC output, and without a hint
* the operating point at ss_cold with mismatch falls back to a transient one.
.nodeset v(xrx.xlo.c)={vdd} v(xrx.xlo.d)=0 v(xrx.xlo.p1)={vdd} v(xrx.xlo.n1)=0
+ v(xrx.xlo.p2)=0 v(xrx.xlo.n2)={vdd} v(xrx.lop)={vdd} v(xrx.lon)=0
