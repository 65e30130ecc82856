SAVOR compression at the core supply's peak: 0.41 GHz stimulus, 0.4 GHz LO
* ============================================================================
* compression_peak.sp  Input 1 dB compression where the core supply peaks
* ============================================================================

* The core supply's impedance behind the package peaks between 0.39 and
* 0.45 GHz at the locked corners (core_supply bench), where the stimulus
* current that returns through vss moves it most.

.param rf_hz=0.41g lo_hz=0.4g
.include $ROOT/bench/compression_circuit.spice

.control
set step=25p
set max_step=50p
.include $ROOT/bench/compression_run.control
.endc

.end
