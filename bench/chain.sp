SAVOR chain: four port states at 2.01 GHz, corrected by three standards
* ============================================================================
* chain.sp  Whole-receiver transient for gain, power and correction
* ============================================================================

.param rf_hz=2.01g lo_hz=2g
.include $ROOT/bench/chain_circuit.spice

* A 20 ps step ceiling moved the gain by 0.03 dB and the corrected error from
* 0.00029 to 0.00037 against 10 ps at tt, and took 219 s of CPU against 357 s.

.control
set step=10p
set max_step=20p
.include $ROOT/bench/chain_run.control
.endc

.end
