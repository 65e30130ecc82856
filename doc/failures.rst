.. ============================================================================
.. failures.rst  Design failures met and their fixes
.. ============================================================================

SAVOR design failures
=====================

Each failure met while building the receiver is kept here with its cause and
its fix.

1. Buffer stack headroom
------------------------

A tail level taken from a diode Vgs would sit near 0.65 V at ss_cold, where
an nfet_01v8_lvt needs about 0.78 V of Vgs with body effect, and the pair,
cascode and load would not fit under 1.62 V. The tail and pair drain levels
now come from a resistor divider on vdd, and replicas of the pair and cascode
add their own Vgs at the pair's current density. The gates sit at about
1.25 V at every corner.

2. Degeneration drop under a shared tail
----------------------------------------

With one tail under both degeneration resistors, the resistors dropped about
0.13 V of DC, and the pair went into triode under common-mode swing. Each
source now has its own tail, and the degeneration resistors meet at a centre
node that carries no DC current.

3. Buffer common-mode compression at ss_cold
--------------------------------------------

With 0.25 V peak of common mode in phase at the inputs the buffer compressed
by 1.56 dB at ss_cold, because the pair entered triode. The cascode was
widened to 360 um, which lowers its Vgs, and the pair drain level was raised.
Compression fell to 0.72 dB. A wider tail made it worse, because it adds
capacitance on the source nodes.

4. Narrow reference device
--------------------------

The 1 um wide reference nfet carries about 22 % more current density than the
width ratio gives to the tail (a narrow-width effect), so the tail current was
high by the same share. The tail width is set by simulation, not by the ratio.

5. Bridge balance with heads
----------------------------

Rref units drawn exactly 2 % longer than the 400 ohm unit balance the bridge at
50.8 ohm, because the heads do not scale with length. The Rref units are
5.92 um long, which gives 408 ohm and a 51.0 ohm balance.

6. Dummy units on port
----------------------

Eight dummy units with open far ends put twice Rref's capacitance on port and
cost 1.5 dB of directivity at tt. Four Rref-size units with both ends on port
copy Rref's capacitance on ref.
