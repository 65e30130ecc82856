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

The termination switch, coupler, mixer and buffer are drawn (section 3), and
every row below that involves them simulates their extracted layout: Magic's
capacitance-only netlist, with the fingers of each MOS merged back into one
instance (`make extract`). The LO driver, IF amplifier and bias block stay
schematic, with junction areas and estimated wire loads, so signoff labels a
receiver row that contains them "on the schematic". The mismatch rows run on
fixed seeds. Every figure comes from one run of .ci/run of commit 7e3f136 in
a clean clone (1608 s wall, 107 CPU minutes on 8 cores), except where the
table names another run.

The table gives each row of the specification with its limit, the value at
the typical corner, and the worst value over tt, ss_cold and ff_hot with its
corner.

| Row | Limit | tt | Worst (corner) | Source |
|---|---|---|---|---|
| Directivity, 0.1 to 2 GHz | at least 20 dB | 39.15 dB | 24.11 dB (ss_cold) | extracted core |
| Directivity, 20 mismatch seeds at tt | at least 20 dB | | 36.31 dB (seed 20) | extracted core |
| Directivity, stretch | at least 25 dB | 39.15 dB | 24.11 dB (ss_cold), missed | extracted core |
| Corrected reflection error, tt (function_typ) | at most 0.02 | 0.00032 | | extracted core |
| Corrected reflection error | at most 0.02 | 0.00032 | 0.00040 (ss_cold) | extracted core |
| Conversion gain at 2 GHz, top code | at least 8 dB | 16.64 dB | 14.52 dB (ff_hot) | extracted core |
| Input 1 dB compression, lowest code | at least -6 dBm | -3.29 dBm | -5.03 dBm (ss_cold, open) | extracted core |
| Supply to IF gain, 1 to 20 MHz, 5 seeds a corner | at most -20 dB | -25.87 dB | -23.79 dB (ss_cold, seed 5) | extracted core |
| LO leakage at the test port | at most -45 dBm | -108.91 dBm | -108.91 dBm (tt) | extracted core |
| LO leakage, stretch | at most -55 dBm | -108.91 dBm | -108.91 dBm (tt) | extracted core |
| Termination return loss, on, to 2 GHz | at least 15 dB | 44.46 dB | 29.68 dB (ff_hot) | extracted |
| Supply power, 2 GHz LO | at most 25 mW | 16.64 mW | | extracted core |
| Differential loop phase margin, every code | at least 45 deg | 63.23 deg | 59.50 deg (ff_hot) | extracted core |
| Common-mode loop phase margin, every code | at least 45 deg | 55.54 deg | 51.46 deg (ff_hot) | extracted core |
| Start-up settling, ramps and late LO | at most 10 us | 0.18 us | 0.47 us (ss_cold) | extracted core |
| Model against transistors | at most 1 dB | not built | | |
| Control logic bench, reset test, flow | as locked | not built | | |

"Extracted core" means the four drawn blocks extracted and the other three
schematic. The termination row simulates the extracted switch alone. LO
leakage reads this low because no coupling between blocks is in any netlist:
the top level is not drawn. Over five fixed mismatch seeds at tt the leakage
bench gave -107.05 dBm at worst (schematic, `make leakage-seeds`, recorded in
doc/crossed_corners.rst).

The project's own configuration, signoff/savor_cases.toml, adds the rows
below, from the same CI run.

| Row | Limit | tt | Worst (corner) | Source |
|---|---|---|---|---|
| Corrected error, 0.11 GHz stimulus, 0.1 GHz LO | at most 0.02 | 0.00194 | 0.00240 (ss_cold) | extracted core |
| Corrected error, ss, res low, 1.62 V, 85 C | at most 0.02 | | 0.00038 | extracted core |
| Conversion gain, ss, res low, 1.62 V, 85 C | at least 8 dB | | 15.05 dB | extracted core |
| Start-up settling, ss, res low, 1.62 V, 85 C | at most 10 us | | 0.02 us | extracted core |

Each drawn block has a configuration of its own, with the three locked
corners and one row from its budget in the plan, judged on the extracted
block alone. All four end SIGNOFF PASS in the same CI run.

| Block | Row | Limit | tt | Worst (corner) |
|---|---|---|---|---|
| savor_term_switch | Off capacitance at port, 2.01 GHz | at most 60 fF | 41.1 fF | 43.6 fF (ss_cold) |
| savor_coupler | Coupling at 2 GHz, port shorted | at least -3.5 dB | -3.499 dB | tt only |
| savor_mixer | Conversion, output coupling and mixer | at least -5 dB | -4.12 dB | -4.45 dB (ff_hot) |
| savor_buffer | Common mode to differential, 2 GHz | at most -50 dB | -63.0 dB | -62.6 dB (ff_hot) |

The plan budgets the coupler at the typical corner, so its row runs at tt. At
ss_cold the extracted coupler gives -3.506 dB, and that miss stands in
signoff/pending with the coupler's match figures.

The receiver also ran outside CI at six crossed corners (supply, temperature
and passives crossed against the locked pairs), on the first circuit's
schematic and again on the extracted core (`make crossed`, commit 3659f61).
Every row that ran there was met, and directivity was the thinnest, at
20.89 dB with high resistors at 85 C on the extracted core
(doc/crossed_corners.rst). Noise has not been estimated yet.
The rows of the model, the control logic and its flow have no bench yet and
stand in signoff/pending, with every other part that is not built.

## 3. Layout

The four core blocks are drawn by one gdstk script each in layout/, and
`make layout` writes their GDS to build/gds. No GDS is committed. The areas
below are reported by the sign-off run and are not a limit.

| Block | Drawing | Area |
|---|---|---|
| savor_term_switch | 8-finger switch, four 5.73 um resistor units, gate resistor and drive | 286 um2 |
| savor_coupler | 16 Ra, 16 Rb, 8 Rref and 4 port dummies in columns ABBARDRBAAB, inside 34 shorted dummies; port and ref on met3 turned 180 deg about the centre | 5365 um2 |
| savor_mixer | cross-quad of the four switches, LO on met3 at right angles to the RF straps, mirrored IF on met4 | 1911 um2 |
| savor_buffer | pair and loads common-centroid, mirrored MIM coupling units, split tails and degeneration, bias row | 15506 um2 |

Pictures of the drawings are in doc/, made by `make pictures`. The top level
is not drawn. layout/coupler_wires.py estimates the wire resistance of each
bridge arm from the coupler's geometry, because the extraction gives
capacitance only.

## 4. Use

`make` runs the chain bench at tt and prints its figures. `make test` runs
what CI runs: the pytest cases, the layouts and their extraction, then
`signoff run`, whole, on each configuration in signoff/. Other targets are
listed below.

| Target | Runs |
|---|---|
| `make layout`, `make extract`, `make pictures` | GDS, merged extracted netlists, PNG pictures |
| `make crossed` | each block's shortest bench at the six crossed corners, chain and compression at two (outside CI) |
| `make leakage-seeds` | LO leakage on five fixed mismatch seeds at tt (outside CI) |
| `make load-step` | the chain at tt, corrected with the load standard's step and with 10 fF either side |
| `make dc` | Vds - Vdsat of every buffer device at each corner, on the schematic |
| `make latch` | the operating point started with the IF outputs at vdd |
| `make cputime` | CPU time of each bench at tt |

The project needs:
- `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed stands in
  signoff/pending.
- ngspice, Magic, netgen and KLayout, and the SKY130 PDK under $PDK_ROOT
  (sky130A).
- Python 3 with numpy, pytest and gdstk (requirements.txt), and matplotlib
  for `make pictures`.

## 5. Repository

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| netlist | one SPICE file per block, and savor_rx |
| bench | ngspice decks and their post scripts |
| layout | gdstk scripts of the drawn blocks, finger merging, wire estimate, pictures |
| model | phasor extraction and one-port correction (package savor) |
| signoff | configurations, copies of the locked limits, pending list; outside/ holds the configurations that CI does not run |
| tests | pytest cases, their inputs, planted faults |
| doc | design review, failure notes, crossed corners, layout pictures |
