* ============================================================================
* package.spice  Package model of every supply and ground pin
* ============================================================================

* The deck that includes this drives node supply against the board's ground.
* Each pin of savor_rx sits behind its own bond wire and pin, so the grounds
* bounce with the currents that return through them, as on the board. The
* stimulus current returns through the bridge into vss, and the LO's through
* its termination into lo_vss.
lsupply   supply supply_l    1n
rsupply   supply_l vdd       0.5
llosupply supply lo_supply_l 1n
rlosupply lo_supply_l lo_vdd 0.5
lground   0 ground_l         1n
rground   ground_l vss       0.5
lloground 0 lo_ground_l      1n
rloground lo_ground_l lo_vss 0.5
