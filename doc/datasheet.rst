.. ============================================================================
.. datasheet.rst  SAVOR receiver datasheet
.. ============================================================================

SAVOR receiver
==============

1. Design
---------

SAVOR is the receiver of a one-port vector reflectometer for a microwave
dielectric-sensing chip in SKY130. It measures the reflection of an on-chip
sensing electrode from 0.1 to 2 GHz. A resistive Wheatstone bridge in
res_high_po sits between the RF stimulus and the electrode. Its reference arm
ends in a replica of the port's load, including a second termination switch
held off, so the bridge's differential output is the wave that the electrode
reflects. A cascoded, source-degenerated nfet buffer isolates the bridge from
a double-balanced passive nfet ring mixer, which an inverter-chain LO driver
switches rail to rail. The 10 MHz IF is amplified by a fully differential
amplifier with 0, 10 and 20 dB codes. A 50 ohm shunt switch at the test port
is the calibration load standard, and a constant-gm block biases the receiver.
A damped decoupling block, 100 pF behind 4 ohm between vdd and vss, keeps the
core supply's impedance behind the package near 6 ohm at most across the
band, where the core's own capacitance would resonate with the bond wires
near 2.1 GHz.

The stimulus and LO are coherent and 10 MHz apart, so the IF phasor of each
measurement carries the phase of the reflection. Three standards of known,
imperfect reflection remove the bridge's directivity, source match and
reflection tracking: a short, the electrode in air, and the electrode in air
with the switch on. The switch resistance is read at DC from rfin with the
switch off and on, so the load standard is known on an untrimmed chip.

The control logic savor_ctrl runs from a 40 MHz clock. It registers the
back end's requests, drives g10, g20, term_en and lo_en from flops, and holds
ready low while the IF settles after each change (section 5).

2. Pins and operating conditions
--------------------------------

The top cell savor_rx (netlist/savor_rx.spice) has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rfin
     - input
     - RF stimulus from a 50 ohm generator
   * - port
     - inout
     - Test port to the sensing electrode, 0 V DC
   * - lo
     - input
     - LO, sine, into an on-chip 50 ohm termination
   * - lo_en
     - input
     - LO driver enabled. Low parks it with lop high and lon low
   * - ifp, ifn
     - output
     - Differential IF, common mode 0.3 x vdd
   * - g10, g20
     - input
     - Gain: none high 0 dB, g10 10 dB, g20 20 dB (g20 wins)
   * - term_en
     - input
     - Termination switch on (load standard)
   * - vdd, vss
     - supply
     - Supply and ground of every block but the LO driver
   * - lo_vdd, lo_vss
     - supply
     - Supply and ground of the LO driver, its termination and its
       decoupling, from the same 1.8 V rail as vdd

The receiver is specified and simulated under the conditions below. Every
figure of section 3 holds over them unless its row names a corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Stimulus frequency at rfin
     - 0.11
     -
     - 2.01
     - GHz
   * - Incident power at the port, measurement
     -
     - -25
     -
     - dBm
   * - LO frequency (stimulus less 10 MHz)
     - 0.1
     -
     - 2.0
     - GHz
   * - LO power at lo
     - -3
     - 0
     - 3
     - dBm
   * - IF
     -
     - 10
     -
     - MHz
   * - IF load, each output to vss and across
     -
     - 1 pF, 10 kohm
     -
     -
   * - Control clock of savor_ctrl
     -
     - 40
     -
     - MHz

The corners are tt (tt devices, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors
and capacitors). Every receiver bench feeds vdd and lo_vdd from one source
and returns vss and lo_vss to the board's ground, each pin through its own
package model of 1 nH and 0.5 ohm. The port's loads and standards and the IF
load return to the chip's vss, against which the port voltage is taken, and
a kit buffer cell (sky130_fd_sc_hd__buf_2) on the chip's vdd and vss drives
each control pin, as the control logic's flops would.
The electrode is 5 ohm in series with 100 fF in air, or with 200 fF beside
2 kohm with a sample.

3. Results
----------

Every block is drawn, and every receiver row simulates the extracted
layouts: Magic's capacitance-only netlists, with the fingers of each MOS
merged back into one instance, or into copies of one finger for the LO
driver, the bias block and the decoupling block (``make extract``). The
coupler is simulated as Magic writes it, and the kit's buffer cells that
drive the control pins from the kit's SPICE netlist. Model figures come from
the numpy model of section 4, whose block terms are simulated on the same
netlists. Every figure of this section
comes from one run of .ci/run of commit 68650ef in a clean clone on 8 cores
(2969 s of wall time, 223 CPU minutes), and the mismatch rows run on fixed
seeds. The start-up, leakage and supply benches withhold their figure when
the circuit is not alive: a final bias or common-mode level outside its
window, an LO below 0.9 V at the mixer gates, or an IF common mode more than
30 mV from vcm. Figures taken before the LO driver, IF amplifier and bias
block were drawn say "extracted core": the coupler, buffer, mixer and switch
extracted, the other three blocks from their schematics.

The table gives every row of the specification with its limit, the value at
tt, and the worst value over tt, ss_cold and ff_hot with its corner.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 22 16

   * - Row
     - Limit
     - tt
     - Worst (corner)
     - Source
   * - Directivity, 0.1 to 2 GHz, matched load against a short
     - >= 20 dB
     - 43.21 dB
     - 24.34 dB (ff_hot)
     - extracted
   * - Directivity, 20 mismatch seeds at tt
     - >= 20 dB
     -
     - 38.12 dB (seed 1)
     - extracted
   * - Directivity, stretch
     - >= 25 dB
     - 43.21 dB
     - 24.34 dB (ff_hot), missed
     - extracted
   * - Corrected reflection error of the electrode, tt
     - <= 0.02
     - 0.00139
     -
     - extracted
   * - Corrected reflection error of the electrode
     - <= 0.02
     - 0.00139
     - 0.00156 (ss_cold)
     - extracted
   * - Conversion gain at 2 GHz, short, top code
     - >= 8 dB
     - 12.72 dB
     - 10.50 dB (ff_hot)
     - extracted
   * - Input 1 dB compression, lowest code, 2.01 GHz (short, open)
     - >= -6 dBm
     - -2.52 dBm (open)
     - -4.25 dBm (ss_cold, open)
     - extracted
   * - Input 1 dB compression, lowest code, 2.01 GHz (short, open)
     - >= -6 dBm
     - -2.39 dBm (open)
     - -4.86 dBm (ss_cold, open)
     - schematic
   * - Supply to IF gain, 1 to 20 MHz, top code, 5 seeds a corner
     - <= -20 dB
     - -32.60 dB (seed 3)
     - -29.97 dB (ss_cold, seed 3)
     - extracted
   * - LO leakage at the port, 2 GHz LO, stimulus off
     - <= -45 dBm
     - -66.81 dBm
     - -66.42 dBm (ff_hot)
     - extracted, no wiring between blocks
   * - LO leakage, stretch
     - <= -55 dBm
     - -66.81 dBm
     - -66.42 dBm (ff_hot)
     - extracted, no wiring between blocks
   * - Return loss into the termination switch when on, to 2 GHz
     - >= 15 dB
     - 44.35 dB
     - 29.68 dB (ff_hot)
     - extracted switch
   * - Supply power, 2 GHz LO
     - <= 25 mW
     - 17.56 mW
     -
     - extracted
   * - IF amplifier differential phase margin, every code
     - >= 45 deg
     - 54.09 deg
     - 51.15 deg (ff_hot)
     - extracted
   * - IF amplifier common-mode phase margin, every code
     - >= 45 deg
     - 52.52 deg
     - 51.09 deg (ss_cold)
     - extracted
   * - Start-up settling, supply ramps and a late LO
     - <= 10 us
     - 0.91 us
     - 2.14 us (ss_cold)
     - extracted
   * - Model conversion gain against the transistors, 2 GHz
     - <= 1 dB
     - 0.004 dB
     - 0.028 dB (ss_cold)
     - model and extracted
   * - Control logic bench failures
     - 0
     - 0
     -
     - RTL
   * - Control logic unknown outputs after reset
     - 0
     - 0
     -
     - RTL
   * - Flow violations (routing DRC, antenna, unrouted, electrical)
     - 0
     - 0
     -
     - routed logic
   * - Flow worst slack, slow corner, 5 % derate
     - >= 0 ns
     - 0.641 ns
     -
     - routed logic
   * - Flow worst slack, fast corner, 5 % derate
     - >= 0 ns
     - 0.160 ns
     -
     - routed logic

Directivity at ss_cold and ff_hot reads 24.67 and 24.34 dB with the bridge
centred. Extraction gives capacitance only. With the coupler's estimated
wiring in series (section 8), the same bench read 39.87, 24.24 and
25.01 dB at tt, ss_cold and ff_hot on the tree of commit 9553079, which is
the estimate for silicon. The LO driver has its own lo_vdd and lo_vss. The
wiring between blocks is not drawn, so its coupling is in no figure
(section 9). The specification judges compression on the schematic, which
signoff/savor_schematic.toml runs with the same bench. An open port at
ss_cold sets it, where the common-mode swing pushes the buffer's pair towards
triode. The 1 dB point is interpolated between four levels (about -20, -9,
-5 and -2 dBm), and a port that has not compressed by the top level reads
as that level (the short at every corner, and the open at ff_hot).
Compression where the core supply's impedance peaks, at 0.41 GHz, runs
outside CI (``make compression-peak``, tree of
commit 90ea413, with levels of about -20, -5, -2 and +2 dBm): the worst is
-3.99 dBm on the schematic and -3.89 dBm extracted, both at ss_cold with an
open.

The supply-to-IF row is read with the stimulus off. Supply ripple also moves
the IF phase through the LO path's delay, so it reaches the reading in
proportion to the signal, and the supply-to-IF row does not bound that error.

The project adds the rows below, in signoff/savor.toml (model),
signoff/savor_schematic.toml (schematic) and signoff/savor_cases.toml (the
others), from the same run. ss_hot_low is ss devices, low resistors and
capacitors, 85 C and 1.62 V, the case that no locked corner runs. The core
supply's peak is the largest impedance between the chip's vdd and vss,
behind the package, from 0.1 to 2.01 GHz.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 22 16

   * - Row
     - Limit
     - tt
     - Worst (corner)
     - Source
   * - Model conversion gain at 2 GHz, top code
     - >= 8 dB
     - 12.70 dB
     - 10.47 dB (ff_hot)
     - model
   * - Corrected error, 0.11 GHz stimulus, 0.1 GHz LO
     - <= 0.02
     - 0.00131
     - 0.00395 (ss_cold)
     - extracted
   * - Corrected error, ss_hot_low
     - <= 0.02
     -
     - 0.00094
     - extracted
   * - Conversion gain, ss_hot_low
     - >= 8 dB
     -
     - 10.78 dB
     - extracted
   * - Start-up settling, ss_hot_low
     - <= 10 us
     -
     - 1.39 us
     - extracted
   * - IF reading settled before each rise of ready, savor_ctrl driving
     - <= 1 %
     - 0.15 %
     -
     - extracted
   * - Rises of ready in that run
     - 3
     - 3
     -
     - extracted
   * - Core supply's peak impedance
     - <= 10 ohm
     - 5.39 ohm
     - 5.51 ohm (ff_hot)
     - extracted
   * - Core supply's peak impedance
     - <= 10 ohm
     - 5.55 ohm
     - 5.70 ohm (ff_hot)
     - schematic

The receiver also ran outside CI at six crossed corners of supply,
temperature and passives (``make crossed``, doc/crossed_corners.rst). Every
row that ran there was met. With the bridge centred, directivity was
thinnest at 20.86 dB, with low resistors at -40 C on the extracted core, and
at 20.98 dB with high resistors at 85 C once the estimated wiring is added.

.. image:: directivity.png

The plot of directivity against frequency is drawn by doc/plots/directivity.py
from the directivity runs of that CI run (``make plots``).

4. Block figures
----------------

Each drawn block has a configuration of its own, with the three corners and
a row from its budget in the plan, judged on the extracted block alone. All
eight end SIGNOFF PASS in the run of section 3. The LO driver's row drives it
at 2 GHz and 0 dBm into the mixer's four switch gates and its extracted LO
lines. The IF amplifier's row holds it alone at the top code on five fixed
mismatch seeds, with its inputs returned to vcm through the mixer's bleed
resistors and a 20 uA bias current from the bench. The bias block's rows
sink each output into the diode that receives it in the receiver. The
decoupling block's rows read its series capacitance and resistance at
100 MHz.

.. list-table::
   :header-rows: 1

   * - Block
     - Row
     - Limit
     - tt
     - Worst (corner)
   * - savor_term_switch
     - Off capacitance at the port, 2.01 GHz
     - <= 60 fF
     - 42.3 fF
     - 44.8 fF (ss_cold)
   * - savor_coupler
     - Coupling at 2 GHz, port shorted
     - >= -3.5 dB
     - -3.498 dB
     - tt only
   * - savor_mixer
     - Conversion, output coupling and mixer
     - >= -5 dB
     - -4.12 dB
     - -4.45 dB (ff_hot)
   * - savor_buffer
     - Common mode to differential, 2 GHz
     - <= -50 dB
     - -74.2 dB
     - -72.9 dB (ff_hot)
   * - savor_lo_driver
     - lop to lon crossing skew, worse edge, 2 GHz, 0 dBm
     - <= 5 ps
     - 1.20 ps
     - 2.26 ps (ff_hot)
   * - savor_if_amp
     - Output common mode from vcm, top code, 5 seeds
     - <= 30 mV
     - 2.4 mV (seed 3)
     - 3.0 mV (ff_hot, seed 3)
   * - savor_bias
     - Lower of the two output currents
     - >= 13 uA
     - 20.06 uA
     - 13.27 uA (ss_cold)
   * - savor_bias
     - Higher of the two output currents
     - <= 29 uA
     - 20.29 uA
     - 28.84 uA (ff_hot)
   * - savor_decap
     - Series capacitance at 100 MHz
     - >= 90 pF
     - 103.95 pF
     - 103.85 pF (ss_cold)
   * - savor_decap
     - Series resistance at 100 MHz
     - 3 to 5.5 ohm
     - 4.04 ohm
     - 4.50 ohm (ss_cold), 3.56 ohm (ff_hot)

The receiver model (model/savor/receiver.py) cascades the block terms below,
each taken from its own simulation at the corner by the model bench
(bench/model_bench.py) through the sign-off netlists, and extracted from the
waveforms by model/savor/terms.py. The bridge's node transfers to port and
ref for any port reflection come from AC runs with the port shorted, open and
at 50 ohm. The buffer's open-circuit transfer and differential output
impedance come from its AC. The mixer's conversion, from the RF across the
ring's inputs to the IF at the amplifier's pins, and the running ring's input
impedance come from a 160 ns transient of the mixer and LO driver alone,
driven through a network fitted to the buffer's output impedance and loaded
by the IF amplifier's top-code input impedance at 10 MHz. The IF amplifier's
gain for each code at 10 MHz comes from its own AC. The model divides the
buffer's open-circuit output between its output impedance and the ring's, so
a buffer term 6 dB high moves the model's gain by 6 dB, and it interpolates
the mixer terms linearly in the period between the frequencies where they
are simulated. The table gives the terms at 2 GHz (model, from block
simulations of the extracted blocks, the run of section 3).

.. list-table::
   :header-rows: 1

   * - Term at 2 GHz
     - tt
     - ss_cold
     - ff_hot
   * - Bridge, incident wave to port minus ref, short (dB)
     - -3.56
     - -2.69
     - -4.65
   * - Buffer, open-circuit differential gain (dB)
     - 0.82
     - 1.24
     - 0.19
   * - Buffer differential output impedance (ohm)
     - 182 - j105
     - 198 - j113
     - 163 - j98
   * - Running ring's differential input impedance (ohm)
     - 510 - j151
     - 721 - j297
     - 456 - j111
   * - Loading of the buffer by the ring (dB)
     - -2.84
     - -2.21
     - -2.87
   * - Buffer common mode to differential, open circuit (dB)
     - -75.0
     - -75.8
     - -73.5
   * - Mixer, ring input to IF amplifier pins (dB)
     - -1.02
     - -1.33
     - -1.18
   * - IF amplifier, codes 0, 10, 20 (dB)
     - 0.04, 9.93, 19.31
     - 0.11, 10.01, 19.30
     - -0.07, 9.79, 18.97
   * - Conversion gain, codes 0, 10, 20 (dB)
     - -6.57, 3.32, 12.70
     - -4.89, 5.01, 14.30
     - -8.58, 1.28, 10.47
   * - Raw directivity, worst over 0.1 to 2 GHz (dB)
     - 43.12
     - 24.66
     - 24.50

``make model-sweep`` runs the model across the band and its full compression
curve at each corner, beside transistor points that the same run simulates
(signoff/outside/savor_model_sweep.toml, outside CI, run on the tree of
commit 90ea413).
The mixer terms are simulated at 0.11, 0.5, 1.0 and 2.01 GHz only, and the
transistors are also run at 0.26 and 1.51 GHz, where the model interpolates
them. The table gives the model's conversion gain at the top code less the
transistors', in dB (model, and every block extracted).

.. list-table::
   :header-rows: 1

   * - Stimulus
     - Mixer term
     - tt
     - ss_cold
     - ff_hot
   * - 0.11 GHz
     - simulated
     - +0.116
     - +0.042
     - +0.169
   * - 0.26 GHz
     - interpolated
     - -0.096
     - -0.044
     - -0.102
   * - 0.5 GHz
     - simulated
     - -0.001
     - -0.005
     - +0.016
   * - 1.0 GHz
     - simulated
     - -0.034
     - -0.002
     - +0.008
   * - 1.51 GHz
     - interpolated
     - +0.059
     - +0.091
     - +0.054
   * - 2.01 GHz
     - simulated
     - +0.004
     - +0.028
     - +0.016

At 0.11 GHz the mixer deck's IF load is exact only at 10 MHz, while the
amplifier's input impedance at the harmonics of a 0.1 GHz LO also matters,
which is the likely cause of the larger difference there. It was not
checked. The model's compression is optimistic, as the table shows (lowest
code, P1dB in dBm, short and open, same run).

.. list-table::
   :header-rows: 1

   * - P1dB (dBm), short / open
     - tt
     - ss_cold
     - ff_hot
   * - Transistors (every block extracted, seven levels)
     - 2.66 / -2.47
     - -0.16 / -4.36
     - 5.93 / -1.14
   * - Model
     - 3.68 / -0.53
     - 1.52 / -2.34
     - 6.20 / 0.97

.. image:: conversion_gain.png

.. image:: compression.png

5. Control logic
----------------

savor_ctrl (rtl/savor_ctrl.sv) registers the gain, load-standard and LO
requests into the flops that drive g10, g20, term_en and lo_en, and clears
ready while the IF settles. Its ports, its reset and its benches are
described in the control logic's own datasheet (doc/control_logic.rst). The
waits are given in the table below, in cycles of the 40 MHz clock.

.. list-table::
   :header-rows: 1

   * - Event
     - ready low for
   * - Release of reset
     - 512 cycles (12.8 us)
   * - Rise of lo_en, even during a wait
     - 512 cycles (12.8 us)
   * - Fall of lo_en, change of g10, g20 or term_en
     - 64 cycles (1.6 us), never shortening a longer wait

Reset asserts asynchronously and releases on the clock through a two-flop
synchroniser. It gives the lowest gain, the switch off, the LO parked and
ready low.

One run of the whole receiver at tt, the sequence bench of savor_cases,
lets savor_ctrl drive the pins from its RTL in Icarus through ngspice's
d_cosim, with a 0.11 GHz stimulus, a 0.1 GHz LO and the electrode in air.
Reset is released at 0.5 us, the LO is requested at 1 us, the gain goes from
10 to 20 dB at 14.4 us and the load standard is switched on at 16.6 us. The
IF reading (the 10 MHz phasor over the 0.2 us before each rise of ready) is
compared with the reading at the end of the same state.

The table gives each rise of ready in that run (extracted, tt, the run of
section 3). The reading error is the change of the phasor between the two
windows, relative to the reading at the end of the state.

.. list-table::
   :header-rows: 1

   * - State
     - ready rises at
     - ready low for
     - IF reading
     - Reading error
   * - LO running, 10 dB
     - 13.83 us
     - 12.8 us after lo_en
     - 47.5 mV
     - 0.25 %
   * - Gain 20 dB
     - 16.03 us
     - 1.6 us after g20
     - 143.1 mV
     - 0.39 %
   * - Load standard on
     - 18.23 us
     - 1.6 us after term_en
     - 1.09 mV
     - 0.42 %

The load standard reads small because the switch nearly matches the port.
Its error is 4.6 uV, 0.003 % of the 20 dB reading before it.

6. Calibration and its use
--------------------------

A measurement is the IF phasor at 10 MHz, taken at the top gain code with the
stimulus at -25 dBm incident. Before the electrode is measured with a sample,
three standards are read with the electrode in place:

- a short at the port (wafer or package probe),
- the electrode in air,
- the electrode in air with term_en high.

The standards hold only at the supply and temperature at which they were
read, because both move the IF phase through the LO path's delay. Read them
again after any change of either.

The load standard is built from two DC readings of the resistance at rfin,
with term_en low and high, through the bridge's own arm ratio, and from the
switch's on-off capacitance step of -25.6 fF. That step was taken from the
extracted switch at tt (``signoff sim signoff/savor_term_switch.toml
term_switch_off --corner tt``) and is fixed in model/savor/standards.py,
because an untrimmed chip offers nothing else. With the step 10 fF either
side the corrected error of the tt chain moves from 0.00033 to 0.00078 and
0.00095 (``make load-step``, extracted core, commit 370b02e).
The correction (model/savor/correction.py) solves directivity, source match
and reflection tracking at each frequency from the three readings and their
known reflections, corrects the electrode's reading, and writes the result
as a Touchstone one-port file (``# Hz S RI R 50``). It rejects standards
read over different frequency grids, and any non-finite reading, with the
standard's name.

The chain bench applies exactly this correction to the transistors at
2.01 GHz, and the chain_low bench at 0.11 GHz (rows function, function_typ
and function_low_band in section 3). Across the band, bench/correct_band.py
corrects the model's raw readings of the electrode with the true load
standard taken from the simulated switch admittance. On the model sweep of
section 4 the worst corrected error is 2.33e-4, 2.95e-4 and 2.52e-4 at tt,
ss_cold and ff_hot, at 2 GHz (``make plots``, model).

.. image:: corrected_electrode.png

7. Noise estimate
-----------------

ngspice has no periodic noise analysis, so the receiver's noise is only an
estimate, taken from .noise with the LO parked in each of the mixer's two
states (bench/noise.sp). lo_en low reaches one state, and a second copy of
the receiver with the LO driver's outputs crossed at the mixer gives the
other. The IF output noise at 10 MHz, averaged over the two states, is
referred to the port by the conversion gain that the bench takes from its
own 0.3 us transient with the LO running, and the bridge and buffer noise
near 2 GHz is added as the mixer would fold it. The estimate leaves out
noise folded from the LO harmonics, the time variance of the switching
mixer, and flicker noise chopped by the mixer. Every poly resistor was
checked to make its thermal noise (one bridge unit reads 1.000 x sqrt(4kTR)).

The table gives the estimate at the three corners, from ``make noise`` run
on the tree of commit 90ea413 (every block extracted, top gain code, short at
the port). The noise figure estimate includes the 50 ohm generator's own
noise.

.. list-table::
   :header-rows: 1

   * - Estimate
     - tt
     - ss_cold
     - ff_hot
   * - IF output noise at 10 MHz (nV/sqrt(Hz))
     - 107.5
     - 109.5
     - 97.6
   * - Conversion gain used (dB)
     - 12.70
     - 14.28
     - 10.45
   * - Noise referred to the port (nV/sqrt(Hz))
     - 26.1
     - 22.0
     - 30.8
   * - Noise referred to the port (dBm/Hz)
     - -138.7
     - -140.1
     - -137.2
   * - Share from the bridge and buffer near 2 GHz
     - 9 %
     - 7 %
     - 9 %
   * - Noise figure estimate (dB)
     - 35.3
     - 33.8
     - 36.7

In a 1 MHz noise bandwidth, about a 1 us reading, the estimate gives
-78.7, -80.1 and -77.2 dBm at the port at tt, ss_cold and ff_hot, so the
worst is 52.2 dB below the -25 dBm incident wave of a measurement. The
noise figure estimate is about 2.6 dB above that of the tree before the
buffer's loads were halved for compression with an open port (failure note
79) and every pin was put behind the package model.

8. Layout
---------

Every block is drawn by one gdstk script in layout/, and ``make layout``
writes their GDS to build/gds. Each block passes DRC in Magic and KLayout
with no error and matches its schematic in netgen, in its own configuration
(section 4). The areas below are reported by those runs and are not a limit.
The top level is not drawn yet.

.. list-table::
   :header-rows: 1

   * - Block
     - Drawing
     - Area (um2)
   * - savor_term_switch
     - 8-finger switch with met2-strapped source and drain columns, four
       5.73 um resistor units, gate resistor and drive
     - 339
   * - savor_coupler
     - 16 Ra, 16 Rb, 8 Rref and 4 port dummies in columns ABBARDRBAAB,
       inside 34 shorted dummies, port and ref on met3 turned 180 deg about
       the centre, vss rails under the port and the Rb straps
     - 5360
   * - savor_mixer
     - cross-quad of the four switches, LO on met3 at right angles to the RF
       straps, mirrored IF on met4
     - 1911
   * - savor_buffer
     - pair and loads common-centroid, mirrored MIM coupling units, split
       tails and degeneration, bias row, via arrays sized for the ff_hot
       currents, vdd and cbias crossing both gate lines alike
     - 15727
   * - savor_lo_driver
     - four inverter rows with the lop and lon chains mirrored about the
       centre, lop and lon leaving one edge as a mirrored met3 pair, 53.8 pF
       of MOS decoupling (240 fingers of w 14, l 2 um) inside a p-tap ring on
       its own ground, two 1 pF coupling units, 3 um supply spines
     - 16502
   * - savor_if_amp
     - pfet row over a channel of met4 tracks, one a net, nfet row below,
       input pair, loads, steered loads, CM pair and CM mirror
       common-centroid (A B B A) with mirrored halves, resistors below and
       MIM units above, eight 1 pF lag units
     - 36286
   * - savor_bias
     - 1:4 core pair as 25 two-finger islands in centroid order, pfet
       mirrors in five islands between dummies, core resistor under the nfet
       row in p-taps, the vcm and vmix dividers beside their MIM units, and
       24 MOS units holding pb to vdd under the capacitors
     - 14233
   * - savor_decap
     - two rows of 16 damping units (res_high_po, w 5.73, l 1 um) with their
       vdd heads back to back, 448 MOS capacitor fingers (w 14, l 2 um) in
       four pairs of rows with each gate contacted at both ends, damp on a
       met3 plane, vss and vdd on met4 planes, one p-tap ring on vss
     - 18008

The coupler's pins connect at one point each, a 2 x 2 um pad at the centre
of its spine, and the level above must connect there, because the spines
themselves carry resistance (rfin's is 0.93 ohm end to end). The pads are
listed below in the coupler's own coordinates, as printed by
layout/coupler_wires.py.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Centre x (um)
     - Centre y (um)
   * - rfin
     - met4
     - 33.915
     - 15.840
   * - port
     - met3
     - 33.915
     - -12.450
   * - ref
     - met3
     - 33.915
     - 44.130
   * - vss
     - met4
     - 33.915
     - -6.750

Extraction gives capacitance only, so the wire resistance of the bridge
arms is estimated from the drawn geometry by layout/coupler_wires.py: 526
mohm in each of Ra and Rb, with no imbalance between them, and 294 mohm in
the Rref arm, its vss return included. That moves the balance by 0.318 ohm,
an error term of -49.7 dB relative to the short. With that wiring in series
with the extracted coupler, directivity reads 39.87, 24.24 and 25.01 dB at
tt, ss_cold and ff_hot, against 43.25, 24.68 and 24.47 dB without it (the
receiver's directivity bench on the tree of commit 9553079,
doc/crossed_corners.rst). A resistance extraction of the coupler alone,
outside sign-off, gave 640, 640 and 603 mohm. It ties each resistor terminal
to one corner of its head, about 1 ohm a head above the estimate while the
kit's resistor model already holds the contact, so it is read as an upper
bound (design review, finding 22).

Every DC path above 0.1 mA in the drawn blocks is held to the kit's current
limits at Tj 90 C (technology LEF of sky130_fd_sc_hd), with its current at
ff_hot. The termination switch carries no DC current, so its RF current at
+6 dBm incident is held to the rms limits of the metals and to the average
limits of the cuts. The mixer's DC paths are its bleed strings, at most
about 40 uA by hand from their 50 kohm and more (not simulated), and the
coupler has no DC path. Its RF current at +6 dBm incident is at most
17.8 mA rms in the port spine, against 34.7 mA, worked by hand from the
incident wave and the arm resistances of the schematic. The LO termination
is an RF path too, held at +3 dBm, the top of the LO range. The capacitor
arrays and the decoupling block carry no DC current, and the decoupling
block's ripple current was not counted against the limits. The table is
written by ``make currents`` (the operating points at ff_hot of the buffer,
bias block, LO driver at 2 GHz and IF amplifier, each from its own
configuration, and the termination bench, all extracted, on the tree of
commit a027711). Of 274 paths above 0.1 mA the worst uses 67 % of its
limit.

.. include:: current_table.rst

.. image:: savor_coupler_layout.png
   :width: 45 %

.. image:: savor_buffer_layout.png
   :width: 45 %

.. image:: savor_lo_driver_layout.png
   :width: 45 %

.. image:: savor_if_amp_layout.png
   :width: 45 %

.. image:: savor_bias_layout.png
   :width: 45 %

.. image:: savor_decap_layout.png
   :width: 45 %

9. Misses and estimates
-----------------------

Every binding row of the specification is met at every corner. The stretch
directivity of 25 dB is missed (24.67 dB at ss_cold and 24.34 dB at ff_hot,
extracted, the run of section 3), and as a stretch row it gates nothing. It
stays missed for the reason below.

The matched-load reading of the bridge depends on the absolute value of
res_high_po against the fixed 50 ohm load, and at ss_cold on nothing else.
The balance is centred (Rref of about 50.6 ohm, arms of 24.8 ohm) so that
ss_cold and ff_hot read alike. Lower arms would lower that sensitivity, but
they cost more than they gain when measured per incident wave at the port.
With a short, the bridge's output over the incident wave is
Ra·Rref / (Z0/2 · (Rb + Rref)), so the signal falls faster than it does per
generator EMF. With an open, the port gate swings twice the incident wave
whatever the arms, and the buffer's common mode grows as the arms fall. The
table gives an ideal bridge centred at each arm value, with other errors of
-60 dB (what the extracted core shows) and -50 dB (the plan's budget) added
linearly. It was worked with a numpy model of the bridge and was not
simulated. a is the incident wave.

.. list-table::
   :header-rows: 1

   * - Arms (400 ohm units)
     - Ideal, worst corner
     - Other errors -60 / -50 dB
     - Signal per incident wave
     - Open-port common mode
   * - 25 ohm (16), balanced at 51 ohm
     - 24.16 dB
     - 24.0 / 23.7 dB
     - 0 dB
     - 1.67 a
   * - 25 ohm (16), centred
     - 24.55 dB
     - 24.4 / 24.1 dB
     - 0 dB
     - 1.67 a
   * - 16.7 ohm (24), centred
     - 25.39 dB
     - 25.2 / 24.9 dB
     - -2.5 dB
     - 1.75 a
   * - 12.5 ohm (32), centred
     - 25.93 dB
     - 25.8 / 25.4 dB
     - -4.5 dB
     - 1.80 a

Reaching 25 dB at every locked corner would cost about 4.5 dB of conversion
gain (ff_hot from 10.5 to about 6 dB, below the row's 8 dB) and of noise,
and open-port compression, the thinnest margin, would lose about 0.5 dB.
Without trimming, which the specification excludes, the stretch is out of
reach at the resistor corners.

Misses that no row judges stand in signoff/pending, which CI prints:

- The model's compression curve is optimistic. Its P1dB lies 0.3 to 2.1 dB
  above the transistors' at every corner (section 4), because it takes the
  buffer's compression from a DC transfer curve, while the buffer compresses
  harder at 2 GHz. Adding the mixer's compression and the buffer's dynamic
  compression from transients narrowed the gap at tt only, and costs about
  350 s of CPU a corner. The compression row is judged on the transistors.
- Block budgets of the plan are missed with no row failing: the LO driver's
  duty cycle and current, the buffer's gain and the bias of its cascode
  replica, the IF amplifier's current and top-code gain, and the coupler's
  port and rfin match and its coupling at ss_cold.
- The bias block's output currents spread with mismatch far more than over
  the corners. On 20 fixed seeds at each corner, outside any row, the
  extracted block gave 9.8 uA at worst at ss_cold and 31.2 uA at ff_hot,
  against the plan's 13 to 29 uA (sigma about 1.5 uA, 94 % of it common to
  both outputs, so it comes from the core's single pfet diode, its mirror and
  the pair). No receiver row fails on the seeds that CI runs.
- The LO driver's 53.8 pF of decoupling is not damped, so lo_vdd and lo_vss
  resonate behind their pins near 0.48 GHz by hand. No bench with the
  package runs the LO between 0.4 and 1 GHz.
- The merged netlists of the switch, mixer, buffer and IF amplifier write
  each MOS's fingers as one device with nf. ngspice picks the kit's model bin
  from the total width, which stopped the LO driver's merged netlist at tt
  (failure note 59), so the LO driver's fingers are written as copies of one
  finger. The other blocks' merged netlists were not compared with Magic's
  own netlist for this.

The figures are limited by what was simulated, as follows.

- Wire resistance is not simulated, because extraction gives capacitance
  only. It is estimated for the bridge arms (section 8).
- The top level is not drawn, so coupling between blocks through their
  wiring is in no figure. The LO driver has its own lo_vdd and lo_vss, and
  every receiver bench returns every supply and ground pin through its own
  package model, so the shared-return path is in every row. On five
  fixed mismatch seeds at tt, before the split, the leakage bench gave
  -107.05 dBm at worst with an ideal ground (schematic, ``make
  leakage-seeds``, doc/crossed_corners.rst).
- Substrate coupling is not extracted. The LO driver's decoupling and taps
  sit inside its own p-tap ring on its ground.
- Noise is an estimate from .noise (section 7).
- The decoupling block's damping is 4.04 ohm at tt in its sign-off netlist,
  which has no wire resistance. A resistance extraction of its drawing
  (Magic's extresist at a tolerance of 10, the drawing of commit 3be027e,
  the decoupling bench's stimulus at tt, outside sign-off) read 5.21 ohm and
  100.6 pF. With an ideal 100 pF behind 3, 4 and 5 ohm in the block's place,
  the core supply's peak read 6.09, 5.59 and 5.53 ohm (schematic, ss_cold,
  the core_supply bench of signoff/savor_schematic.toml on a copy of the
  tree of commit a027711, outside sign-off).
