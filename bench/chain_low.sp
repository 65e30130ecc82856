SAVOR chain at the bottom of the band: 0.11 GHz stimulus, 0.1 GHz LO
* ============================================================================
* chain_low.sp  Whole-receiver transient at the bottom of the band
* ============================================================================

.param rf_hz=0.11g lo_hz=0.1g
.include $ROOT/bench/chain_circuit.spice

.control
set step=50p
set max_step=100p
.include $ROOT/bench/chain_run.control
.endc

.end
