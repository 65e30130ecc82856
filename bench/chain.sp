SAVOR chain: four port states at 2.01 GHz, corrected by three standards
* ============================================================================
* chain.sp  Whole-receiver transient for gain, power and correction
* ============================================================================

.param rf_hz=2.01g lo_hz=2g
.include $ROOT/bench/chain_circuit.spice

.control
set step=5p
set max_step=10p
.include $ROOT/bench/chain_run.control
.endc

.end
