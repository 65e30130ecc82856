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
