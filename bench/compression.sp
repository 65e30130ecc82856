SAVOR compression: lowest gain code, short and open, stepped stimulus
* ============================================================================
* compression.sp  Input 1 dB compression at the test port, 2.01 GHz
* ============================================================================

.param rf_hz=2.01g lo_hz=2g
.include $ROOT/bench/compression_circuit.spice

* A 20 ps step ceiling moved the compression at each level by at most 0.01
* dB against 10 ps at ss_cold, on the schematic, and took 55 s of CPU a level
* against 80 s.

.control
set step=10p
set max_step=20p
.include $ROOT/bench/compression_run.control
.endc

.end
