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
calibration load standard, and a constant-gm block biases the receiver. A
damped decoupling block, 100 pF behind 4 ohm, keeps the core supply from
resonating with the bond wires inside the band.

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
         |  coupler   |  Ra = Rb = 24.8 ohm, Rref = 50.6 ohm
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
                               +-----------+             damped decoupling on
                                                         vdd and vss
```

## 1. Results

The table gives each row of the specification with its limit, the worst
figure over the corners tt, ss_cold and ff_hot, and where it comes from.
Every figure is from one .ci/run of commit 68650ef in a clean clone. Every
block is drawn, every row simulates the extracted blocks, and compression is
also judged on the schematic, as the specification names it. Every receiver
bench puts each supply and ground pin behind 1 nH and 0.5 ohm.
doc/datasheet.rst gives the typical figures as well.

| Row | Limit | Worst (corner) | Source |
|---|---|---|---|
| Directivity, 0.1 to 2 GHz | at least 20 dB | 24.34 dB (ff_hot) | extracted |
| Directivity, 20 mismatch seeds at tt | at least 20 dB | 38.12 dB (seed 1) | extracted |
| Directivity, stretch | at least 25 dB | 24.34 dB (ff_hot), missed | extracted |
| Corrected reflection error, tt | at most 0.02 | 0.00139 (tt) | extracted |
| Corrected reflection error | at most 0.02 | 0.00156 (ss_cold) | extracted |
| Conversion gain at 2 GHz, top code | at least 8 dB | 10.50 dB (ff_hot) | extracted |
| Input 1 dB compression, lowest code, 2.01 GHz | at least -6 dBm | -4.25 dBm (ss_cold, open) | extracted |
| Input 1 dB compression, lowest code, 2.01 GHz | at least -6 dBm | -4.86 dBm (ss_cold, open) | schematic |
| Supply to IF gain, 1 to 20 MHz, 5 seeds a corner | at most -20 dB | -29.97 dB (ss_cold, seed 3) | extracted |
| LO leakage at the test port | at most -45 dBm | -66.42 dBm (ff_hot) | extracted, no wiring between blocks |
| LO leakage, stretch | at most -55 dBm | -66.42 dBm (ff_hot) | extracted, no wiring between blocks |
| Termination return loss, on, to 2 GHz | at least 15 dB | 29.68 dB (ff_hot) | extracted switch |
| Supply power, 2 GHz LO, tt | at most 25 mW | 17.56 mW (tt) | extracted |
| Model conversion gain against the transistors | at most 1 dB | 0.028 dB (ss_cold) | model and extracted |
| IF amplifier phase margin, differential, every code | at least 45 deg | 51.15 deg (ff_hot) | extracted |
| IF amplifier phase margin, common mode, every code | at least 45 deg | 51.09 deg (ss_cold) | extracted |
| Start-up settling | at most 10 us | 2.14 us (ss_cold) | extracted |
| Control logic bench failures, unknown outputs after reset | 0 | 0, 0 | RTL |
| Flow violations, slack at slow and fast corners | 0, at least 0 ns | 0, 0.641 ns, 0.160 ns | routed logic |

Directivity at ss_cold and ff_hot reads 24.67 and 24.34 dB with the bridge
centred. With the coupler's estimated wiring added, which capacitance-only
extraction leaves out, it read 24.24 and 25.01 dB on an earlier tree. An open
port at ss_cold sets compression. Where the core supply's impedance peaks,
at 0.41 GHz, compression reads -3.99 dBm on the schematic and -3.89 dBm
extracted at worst (``make compression-peak``, outside CI). The wiring
between blocks is not drawn, so its coupling is in no leakage figure
(signoff/pending). The stretch directivity is out of reach without trimming
(datasheet, section 9).

## 2. Pins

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
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C, every block but the LO driver |
| lo_vdd, lo_vss | supply | LO driver, its termination and decoupling, from the same rail as vdd |

## 3. Datasheet

The receiver's datasheet is doc/datasheet.rst. It gives the operating
conditions, every row of the specification with its limit, typical and worst
figures and their source (model, schematic or extracted layout), the block
figures, the control logic, the calibration and its use, the noise estimate,
the layout areas, and what is missed or only estimated. The control logic has
its own datasheet in doc/control_logic.rst, the plan's review and its
coverage are in doc/design_review.rst, and the design failures met on the way
are in doc/failures.rst.

## 4. Use

`make` runs the chain bench at tt and prints its figures. `make test` runs
what CI runs: the pytest cases, the layouts and their extraction, the Icarus
image of the control logic, then `signoff run`, whole, on each configuration
in signoff/. Both first install the Python packages of requirements.txt
(`make deps`, again whenever that file changes), so on a new machine with
the tools below these two commands do all the set-up. Other targets are
listed below.

| Target | Runs |
|---|---|
| `make layout`, `make extract`, `make pictures` | GDS, merged extracted netlists, PNG pictures |
| `make crossed` | each block's shortest bench at the six crossed corners, chain and compression at two (outside CI) |
| `make leakage-seeds` | LO leakage on five fixed mismatch seeds at tt (outside CI) |
| `make load-step` | the chain at tt, corrected with the load standard's step and with 10 fF either side |
| `make dc` | Vds - Vdsat of every buffer device at each corner, on the schematic |
| `make latch` | the operating point started with the IF outputs at vdd, and the bias gates' operating points that the start-up check holds to |
| `make currents` | every drawn DC path above 0.1 mA at ff_hot against the kit's current limits, written to doc/current_table.rst |
| `make cputime` | CPU time of each bench at tt |
| `make rtl`, `make logic`, `make flow` | Icarus image of savor_ctrl for the co-simulation, the logic bench and reset test, the OpenROAD flow |
| `make noise` | noise estimate from .noise at the three corners (outside CI) |
| `make compression-peak` | compression at 0.41 GHz, where the core supply's impedance peaks, on the schematic and on the extracted blocks (outside CI) |
| `make model-sweep` | the model's conversion gain, raw directivity and compression curve at each corner, beside transistor points, and their two plots (outside CI) |
| `make plots` | the directivity plot from a sign-off run, and the electrode corrected across the band in each corner of a model sweep, with its plot |

The project needs:
- `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed stands in
  signoff/pending.
- ngspice (with d_cosim), Magic, netgen, KLayout, Icarus Verilog, Yosys and
  OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and the SKY130 PDK
  under $PDK_ROOT (sky130A and sky130_fd_sc_hd).
- Python 3 with numpy, scipy (sparse solve of the coupler's wiring
  network), pytest, gdstk, scikit-rf (read back the Touchstone files in the
  tests) and matplotlib (plots and pictures), all in requirements.txt.

## 5. Repository

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| netlist | one SPICE file per block, and savor_rx |
| bench | ngspice decks and their post scripts |
| layout | gdstk scripts of the drawn blocks, finger merging, wire estimate, current table, pictures |
| model | receiver model, phasor extraction and one-port correction (package savor) |
| rtl, flow | savor_ctrl, its benches, and its OpenROAD script |
| signoff | configurations, copies of the locked limits, pending list; outside/ holds the configurations that CI does not run |
| tests | pytest cases, their inputs, planted faults, and mutants of the control logic that the logic bench must fail |
| doc | datasheet, control logic, design review, failure notes, crossed corners, plots and their scripts |
