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
     - Supply and ground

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
and capacitors). The benches feed vdd through 1 nH and 0.5 ohm where the LO
runs, and the electrode is 5 ohm in series with 100 fF in air, or with
200 fF beside 2 kohm with a sample.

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

@@SEQUENCE@@

6. Calibration and its use
--------------------------

A measurement is the IF phasor at 10 MHz, taken at the top gain code with the
stimulus at -25 dBm incident. Before the electrode is measured with a sample,
three standards are read with the electrode in place:

- a short at the port (wafer or package probe),
- the electrode in air,
- the electrode in air with term_en high.

The load standard is built from two DC readings of the resistance at rfin,
with term_en low and high, through the bridge's own arm ratio, and from the
switch's on-off capacitance step of -24.7 fF. That step was taken from the
extracted switch at tt (``signoff sim signoff/savor_term_switch.toml
term_switch_off --corner tt``) and is fixed in model/savor/standards.py,
because an untrimmed chip offers nothing else. The correction
(model/savor/correction.py) solves directivity, source match and reflection
tracking at each frequency from the three readings and their known
reflections, corrects the electrode's reading, and writes the result as a
Touchstone one-port file (``# Hz S RI R 50``).

The chain bench applies exactly this correction to the transistors at
2.01 GHz, and the chain_low bench at 0.11 GHz (rows function, function_typ
and function_low_band in section 3).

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

The table gives the estimate at the three corners, from ``make noise``
(extracted core, top gain code, short at the port). The noise figure
estimate includes the 50 ohm generator's own noise.

.. list-table::
   :header-rows: 1

   * - Estimate
     - tt
     - ss_cold
     - ff_hot
   * - IF output noise at 10 MHz (nV/sqrt(Hz))
     - 122.0
     - 120.5
     - 111.2
   * - Conversion gain used (dB)
     - 16.64
     - 18.10
     - 14.53
   * - Noise referred to the port (nV/sqrt(Hz))
     - 19.3
     - 16.0
     - 22.6
   * - Noise referred to the port (dBm/Hz)
     - -141.3
     - -142.9
     - -139.9
   * - Share from the bridge and buffer near 2 GHz
     - 14 %
     - 12 %
     - 15 %
   * - Noise figure estimate (dB)
     - 32.7
     - 31.1
     - 34.1

In a 1 MHz noise bandwidth, about a 1 us reading, the estimate gives
-81.3, -82.9 and -79.9 dBm at the port at tt, ss_cold and ff_hot, so the
worst is 54.9 dB below the -25 dBm incident wave of a measurement.

8. Layout
---------

The termination switch, coupler, mixer and buffer are drawn by one gdstk
script each in layout/, and ``make layout`` writes their GDS to build/gds.
Each block passes DRC in Magic and KLayout with no error and matches its
schematic in netgen, in its own configuration (section 4). The areas below
are reported by those runs and are not a limit. The LO driver, IF amplifier
and bias block are not drawn, and neither is the top level.

.. list-table::
   :header-rows: 1

   * - Block
     - Drawing
     - Area (um2)
   * - savor_term_switch
     - 8-finger switch, four 5.73 um resistor units, gate resistor and drive
     - 286
   * - savor_coupler
     - 16 Ra, 16 Rb, 8 Rref and 4 port dummies in columns ABBARDRBAAB,
       inside 34 shorted dummies, port and ref on met3 turned 180 deg about
       the centre
     - 5365
   * - savor_mixer
     - cross-quad of the four switches, LO on met3 at right angles to the RF
       straps, mirrored IF on met4
     - 1911
   * - savor_buffer
     - pair and loads common-centroid, mirrored MIM coupling units, split
       tails and degeneration, bias row
     - 15506

Pictures of the four drawings are in doc/ (``make pictures``). Extraction
gives capacitance only. layout/coupler_wires.py estimates the wire
resistance of the bridge arms from the drawn geometry: 526 mohm in each of
Ra and Rb and 271 mohm in the Rref arm, which moves the balance by 0.29 ohm,
an error term of -50.3 dB relative to the short.

.. image:: savor_coupler_layout.png
   :width: 45 %

.. image:: savor_buffer_layout.png
   :width: 45 %

9. Misses and estimates
-----------------------

Every row of the specification is met at every corner, with the exceptions
and limits below. Each stands in signoff/pending, which CI prints, unless it
says otherwise.

- The stretch directivity of 25 dB is missed at ss_cold (24.11 dB). It is a
  stretch row and gates nothing, so it is not on the pending list.
- The model's compression curve is optimistic. Its P1dB lies 1.0 to 2.3 dB
  above the transistors' at every corner (section 4), because it takes the
  buffer's compression from a DC transfer curve, while the buffer compresses
  harder at 2 GHz. Adding the mixer's compression and the buffer's dynamic
  compression from transients narrowed the gap at tt only, and costs about
  350 s of CPU a corner. The compression row is judged on the transistors.
- Block budgets of the plan are missed with no row failing: the LO driver's
  duty cycle and current, the buffer's gain and the bias of its cascode
  replica, the IF amplifier's current and top-code gain, and the coupler's
  port and rfin match and its coupling at ss_cold.
- Wire resistance is not simulated, because extraction gives capacitance
  only. It is estimated for the bridge arms (section 8).
- The top level is not drawn, so coupling between blocks is in no figure.
  LO leakage reads far below its limit for that reason. On five fixed
  mismatch seeds at tt the leakage bench gave -107.05 dBm at worst
  (schematic, ``make leakage-seeds``, doc/crossed_corners.rst).
- The LO driver, IF amplifier and bias block are simulated from their
  schematics, with junction areas and estimated wire loads.
- Noise is an estimate from .noise (section 7).
