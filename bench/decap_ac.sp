SAVOR damped decoupling alone: series capacitance and resistance at 100 MHz
* ============================================================================
* decap_ac.sp  Decoupling impedance at 100 MHz
* ============================================================================

vsupply   vdd 0          dc {vdd} ac 1
xdecap    vdd vssdecap   savor_decap
vsensevss vssdecap 0     dc 0

.control
set num_threads=1
save v(vdd) i(vsensevss)
ac lin 1 100meg 100meg

* Z = R + 1/(j w C), from the current returned through vss
let admittance = i(vsensevss) / v(vdd)
let magnitude = mag(admittance)

* An open block draws no current and would void the run on the division.
* It reads as no capacitance, and its damping is withheld.
if magnitude > 1e-9
  let impedance = 1 / admittance
  let damping_ohm = real(impedance)
  let capacitance_pf = -1e12 / (2 * pi * real(frequency) * imag(impedance))
  print damping_ohm capacitance_pf
else
  let capacitance_pf = 0
  print capacitance_pf
  echo "block draws no current at 100 MHz: damping withheld"
end
.endc

.end
