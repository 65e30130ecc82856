# SAVOR receiver

SAVOR is the receiver of a one-port vector reflectometer for a microwave
dielectric-sensing chip in SKY130. It measures the reflection of an on-chip
sensing electrode from 0.1 to 2 GHz. A resistive Wheatstone bridge in
res_high_po sits between the RF stimulus and the electrode, and its replica
reference arm carries a copy of every parasitic on the test port, so the
bridge's differential output is the wave that the electrode reflects. A
cascoded, source-degenerated nfet buffer isolates the bridge from a
double-balanced passive nfet ring mixer, which an inverter-chain LO driver
switches rail to rail. The 10 MHz IF goes to a fully differential amplifier
with 0, 10 and 20 dB codes. A 50 ohm shunt switch at the test port is the
calibration load standard, and a constant-gm block biases the receiver.

The stimulus and LO are coherent and 10 MHz apart, so the IF phasor of each
measurement carries the reflection's phase. Three standards remove the
bridge's directivity, source match and tracking: a short, the electrode in
air, and the electrode in air with the switch on. The switch resistance is
read at DC from rfin with the switch off and on, so the load standard is
known on an untrimmed chip.

```
             rfin (stimulus, 50 ohm)
               |
         +-----+------+
         |  coupler   |  Ra = Rb = 25 ohm, Rref = 51 ohm
         | port   ref |
         +--+------+--+
 electrode  |      |   replica switch (held off)
  term_en --+      +--
 switch     |      |
         +--+------+--+        +-----------+        +-------------+
         |   buffer   |--------|   mixer   |--------| IF amplifier|-- ifp, ifn
         +------------+        +-----+-----+        +------+------+
                                     | lop, lon            | g10, g20
                               +-----+-----+
                     lo -------| LO driver |-- lo_en     bias block feeds all
                               +-----------+
```

## 1. Pins

The top cell savor_rx (netlist/savor_rx.spice) has the following pins.

| Pin | Direction | Description |
|---|---|---|
| rfin | input | RF stimulus from a 50 ohm generator, 0.1 to 2.01 GHz |
| port | inout | Test port to the sensing electrode, 0 V DC |
| lo | input | LO, sine, 0 dBm nominal (-3 to +3 dBm), on-chip 50 ohm termination |
| lo_en | input | LO driver enabled; low parks it with lop high and lon low |
| ifp, ifn | output | Differential IF, 10 MHz, common mode 0.3 x vdd |
| g10, g20 | input | Gain: none high 0 dB, g10 10 dB, g20 20 dB (g20 wins) |
| term_en | input | Termination switch on (load standard) |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |

## 2. Results

The table below gives each row of the specification with its limit, the value
at the typical corner, and the worst value over the signed-off corners
(tt, ss_cold, ff_hot) with the corner that gives it. Every figure comes from
the schematic, with junction areas and estimated wire loads, and was made by
one `signoff run signoff/savor.toml` of commit d0ebfef, run by .ci/run in a
fresh clone. No block is drawn yet, so no figure is extracted. The mismatch
rows use fixed seeds. LO leakage reads this low because the schematic has no
substrate or wiring coupling, so it will rise once the mixer is drawn.

| Row | Limit | tt | Worst (corner) | Source |
|---|---|---|---|---|
| Directivity, 0.1 to 2 GHz | at least 20 dB | 39.7 dB | 24.2 dB (ss_cold) | schematic |
| Directivity, 20 mismatch seeds at tt | at least 20 dB | | 36.3 dB (seed 4) | schematic |
| Directivity, stretch | at least 25 dB | 39.7 dB | 24.2 dB (ss_cold), missed | schematic |
| Corrected reflection error, tt (function_typ) | at most 0.02 | 0.00034 | | schematic |
| Corrected reflection error | at most 0.02 | 0.00034 | 0.00049 (ss_cold) | schematic |
| Conversion gain at 2 GHz, top code | at least 8 dB | 17.0 dB | 14.9 dB (ff_hot) | schematic |
| Input 1 dB compression, lowest code | at least -6 dBm | -3.3 dBm | -5.1 dBm (ss_cold, open) | schematic |
| Supply to IF gain, 1 to 20 MHz, 5 seeds a corner | at most -20 dB | -24.8 dB | -24.2 dB (ss_cold, seed 4) | schematic |
| LO leakage at the test port | at most -45 dBm | -108.6 dBm | -108.6 dBm (tt) | schematic |
| LO leakage, stretch | at most -55 dBm | -108.6 dBm | -108.6 dBm (tt) | schematic |
| Termination return loss, on, to 2 GHz | at least 15 dB | 45.4 dB | 29.7 dB (ff_hot) | schematic |
| Supply power, 2 GHz LO | at most 25 mW | 16.7 mW | | schematic |
| Differential loop phase margin, every code | at least 45 deg | 63.2 deg | 59.4 deg (ff_hot) | schematic |
| Common-mode loop phase margin, every code | at least 45 deg | 55.6 deg | 51.5 deg (ff_hot) | schematic |
| Start-up settling, ramps and late LO | at most 10 us | 0.17 us | 0.44 us (ss_cold) | schematic |
| Model against transistors | at most 1 dB | not built | | |
| Control logic bench, reset test, flow | as locked | not built | | |

The project's own configuration, signoff/savor_cases.toml, runs the chain and
start-up benches at slow devices, low resistors, 1.62 V and 85 C, a
combination that the locked corners leave out. There the corrected reflection error is
0.00036, the conversion gain 15.4 dB and the start-up settling 0.02 us, from
the schematic in the same CI run.

Noise has not been estimated yet. The rows of the model, the control logic and
its flow have no bench yet and stand in signoff/pending, with every other part
that is not built.

## 3. Use

`make` runs the chain bench at tt and prints its figures. `make test` runs
what CI runs: the pytest cases, then `signoff run`, whole, on each
configuration in signoff/. `make dc` prints Vds - Vdsat of every buffer device
at each corner, and `make latch` starts the operating point with the IF
outputs at vdd.

The project needs:
- `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed stands in
  signoff/pending.
- ngspice, and the SKY130 PDK under $PDK_ROOT (sky130A).
- Python 3 with numpy and pytest (requirements.txt).

## 4. Repository

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| netlist | one SPICE file per block, and savor_rx |
| bench | ngspice decks and their post scripts |
| model | phasor extraction and one-port correction (package savor) |
| signoff | configurations, copies of the locked limits, pending list |
| tests | pytest cases and their inputs |
| doc | design review, failure notes |
