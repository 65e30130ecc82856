.. ============================================================================
.. failures.rst  Design failures met and their fixes
.. ============================================================================

SAVOR design failures
=====================

Each failure met while building the receiver is kept here with its cause and
its fix. The figures of notes 1 to 26 come from the schematic, simulated in
ngspice at the corner named, either in a block testbench of the cell
concerned or in ``signoff sim`` and ``signoff run`` of signoff/savor.toml
where the note says so. Notes 27 to 37 were met while drawing the core, and
each says whether its figures come from the extracted layout or the
schematic. Notes 38 to 48 were met while building the control logic, the
model, the calibration across the band and the noise estimate, and notes 49
to 55 while centring the bridge, redrawing the buffer for its currents and
hardening the checks. Notes 56 on were met while giving the LO driver its own
supply and drawing the LO driver, the IF amplifier and the bias block. Each
says where its figures come from.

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
7. LO driver first stage at ss_cold
-----------------------------------

With regular-Vt devices at 1.62 V and -40 C the self-biased first inverter sat
in weak inversion and gave a gain of 0.37 at 2 GHz. The first two stages use
low-Vt devices, which gives a gain of about 3 per stage.

8. LO duty cycle
----------------

The NAND, NOR and inverter ahead of the split had unequal rise and fall delays,
and the duty cycle was off by 4 to 6 % at tt. A sharpening inverter ahead of the
split, a 3:1 pfet to nfet ratio and a stronger NAND pull-up brought it to 50.0
to 50.7 %.

9. IF common-mode offset from finger binning
--------------------------------------------

An nf=5 lvt nfet carries 13 % more current than five single fingers, so the
CMFB mirror ratio was wrong and the output common mode sat 70 mV off. The
ratioed mirrors are now copies of the reference unit, and the CMFB diodes are
trimmed to w = 1.97 um.

10. CMFB pair in triode at ff_hot
---------------------------------

The CMFB pair drains sat at the 0.9 V Vgs of regular nfet diodes. Low-Vt diodes
and first-stage loads fixed it and match the loads' Vds to the first-stage
output node.

11. IF amplifier tail at ss_cold
--------------------------------

The tail sources had only 0.24 V of Vsd at ss_cold with the input pair's body at
vdd. The pair now sits in its own well, and the tail line has a low overdrive.

12. Common-mode loop phase margin
---------------------------------

The CMFB diode node had a pole near 80 MHz, and the common-mode loop had 27
degrees of margin. Smaller load gates, 40 uA per CMFB side and split tails with
10 kohm of degeneration fixed it.

13. Clamp leakage
-----------------

A strong-inversion comparator could not separate 0.3 V cleanly, and the clamp
drew about 24 uA in normal operation. A wide pair in weak inversion and a 5 uA
dead-zone sink on the clamp diode fixed it.

14. Bias start-up held on
-------------------------

In the weak-inversion core the node that releases the start-up circuit sits at
0.5 V, so the release nfet lost to the pull-up and the outputs gave 107 uA. The
release nfet is now a 2 uA mirror of the core diode.

15. Constant-gm spread
----------------------

A strong-inversion beta multiplier spread 3:1 over the corners (13 to 42 uA).
Weak inversion reduced it to about 2:1 (13.3 to 28.5 uA), which the buffer and
IF amplifier must accept.

16. Model bins that stop ngspice
--------------------------------

An nfet_01v8 of w=4 nf=2 l=1 (negative Dsub) and a pfet_01v8 of w=0.42 l=20 at
ss (Pclm) stop the simulator. These geometries are avoided.

17. LO driver split too slow at ss_cold
---------------------------------------

The first LO driver split the chain with regular-Vt NAND and NOR gates, whose
100 to 150 ps edges at ss_cold did not fit a 250 ps half period. Their outputs
did not reach the rails, the cross-coupled inverters held the state, and at
-3 dBm lop and lon stopped toggling. Every nfet is now low-Vt, every stage has
a fanout of 3 or less, and the cross-coupled pairs are weak, so they align the
edges without holding the state.

18. LO input bias drift
-----------------------

A 5 pF coupling capacitor with a 100 kohm feedback resistor let a large LO
move the input bias for more than 30 ns, and the duty cycle followed it by
several percent. The capacitor is now 2 pF and the resistor about 30 kohm.

19. Split from a self-biased node
---------------------------------

An early split took its pass gate from the self-biased node, and the
cross-coupled pair behind it pulled that node's bias from 0.90 V to 0.23 V. The
split now starts from a rail-to-rail node.

20. Output stage with regular pfets
-----------------------------------

With regular-Vt pfets in the output stage the lop and lon crossing moved by
about 10 ps between tt and ss_cold. Low-Vt pfet pull-ups at a ratio of 3.5 hold
it within 3 ps.

21. Duty cycle against LO level at ss_cold
------------------------------------------

At ss_cold the duty cycle was 56 % at -3 dBm and 50 % at +3 dBm, from unequal
large-signal edges in the first two stages. Pfet ratios of 3.5 in those stages
and 5 in the last gain stage bring it within 47.9 to 51.7 % at every corner.

22. Receiver compression at ss_cold
-----------------------------------

The first ``signoff run signoff/savor.toml`` gave an input 1 dB compression of
-7.4 dBm at ss_cold with an open at the port, against -6 dBm. The open puts about 0.3 V
peak of common mode on the buffer gates, the sources follow it, and the pair
ran out of drain-source room. The mixer's 10 um switches added about 0.8 dB
through on-resistance modulation. The buffer's pair drain level was raised
from 0.45 to 0.54 of vdd, the switches were widened to 20 um, and the LO
driver's output stage was scaled by 1.5 to keep its edges. The figure at
ss_cold became -5.7 dBm in ``signoff sim`` of the compression bench.

23. Operating point fallback with mismatch
------------------------------------------

With mismatch samples at ss_cold the operating point of the supply bench fell
back to a transient one, because the LO driver's self-biased chain has no
defined DC output. The benches that run the LO give its nodes a consistent
start state with .nodeset, and the operating point then converges directly.

24. LO skew at ss_cold after the output stage grew
--------------------------------------------------

When the final LO inverters were scaled by 1.5 for the wider mixer switches,
the stage ahead of them kept its size, and its slow pull-up opened about 13 ps
of skew at ss_cold. That stage and both cross-coupled pairs were scaled with
the final stage, and the skew returned to 1.4 ps or less. A stronger pull-up
alone overcorrected to about 15 ps the other way.

25. V_CM_IF pulled by the mixer bleed resistors
-----------------------------------------------

The mixer's bleed resistors returned to V_CM_IF, whose divider has a 126 kohm
source. The IF amplifier's common-mode offset drives DC current through the
bleeds into that node, and V_CM_IF follows the amplifier's own output common
mode, so the offset is multiplied by about 4.6. One mismatch sample at
ss_cold put V_CM_IF at 0.29 V instead of 0.49 V, and its operating point only
converged through the transient fallback. The bleeds now return to a second,
separate divider (vmix) in the bias block, so V_CM_IF carries no DC current.

26. Stability bench blind to a latched amplifier
------------------------------------------------

With the inputs of the common-mode error amplifier swapped, the IF
amplifier's common-mode loop turns positive and its outputs latch at a rail.
The stability bench at tt then printed 180 deg for every loop, because the
phase margin of a loop gain that never reaches unity was taken as 180 deg,
and both stability rows passed (``signoff sim signoff/savor.toml stability
--corner tt`` on a patched copy, schematic). A loop gain below unity at the
lowest frequency now fails the measurement, because a feedback amplifier
without loop gain is dead or latched, and a negative return ratio at DC
counts from -180 deg, so positive feedback gets no margin. The same patched
copy now fails both rows, and the receiver's own margins are unchanged
(63.19 and 55.55 deg at tt).

27. Gate resistor implants of the termination switch
----------------------------------------------------

The first drawing of savor_term_switch put rpm and psdm 0.2 um around the
0.35 um gate resistor, and the KLayout deck flagged rpm width (0.75 against
1.27 um) and psdm spacing (0.175 against 0.38 um) in ``signoff run
signoff/savor_term_switch.toml --only drc,lvs,pex``. The markers now extend
0.46 um beside the poly as in the kit's checked recipe, and the tap strip
sits where its psdm merges with the resistor's.

28. Time step of the mixer testbench
------------------------------------

The mixer's own transient stopped with "Timestep too small" at 15.75 ns with
the LO sources' sharp edges and a 2 ps ceiling. A 5 ps ceiling lets it run,
and the deck says why.

29. Reference of the mixer's conversion figure
----------------------------------------------

Conversion referred to the loaded buffer node gave 31.8 mV over 20 to 50 ns
and 35.1 mV over 50 to 250 ns, because the ring sends a 1.99 GHz image back
to that node, which a 30 ns window cannot separate from the 2.01 GHz drive.
The figure is now referred to the source voltage behind the buffer's output
impedance and coupling capacitors, which matches the plan's line for the
output coupling and mixer together. It then agreed with a 250 ns run to
within 0.01 mV (schematic, tt).

30. Coupler capacitance on ref
------------------------------

The first extracted coupler gave -3.5009 dB of coupling at tt and -3.5088 dB
at ss_cold, and port and ref differed by 19.6 fF to vss, above the 10 fF that
the directivity budget allows. The Rref straps crossed the other net's full
width met2 on the heads, and the straps and rfin spine were wider than
needed. Each head now carries met2 only under its own strap, the Ra and Rb
straps were cut from 2.6 to 1.5 um and the rfin spine from 6 to 3 um. The
imbalance fell to 1.8 fF (64.2 against 62.4 fF) and the coupling to -3.4988
dB at tt (extracted, ``signoff run signoff/savor_coupler.toml``).

31. Wire resistance of the reference arm
----------------------------------------

layout/coupler_wires.py gave 485 mohm in the Rref arm, from long 2.6 um met3
straps, which moved the bridge balance enough for a -45.7 dB error term.
Both Rref straps now carry met4 above them, the vss met4 spreads over the
neighbouring rfin straps, and the rail is 5.5 um wide. The arm is 271 mohm
and the error term -50.3 dB. The first overlay's via3 array overlapped the
rail's and gave 216 via3.1_b and 108 via3.2 items in KLayout, so the
overlay's cuts now start 100 nm above the rail.

32. Coupling at ss_cold on the extracted coupler
------------------------------------------------

The coupler's coupling reads -3.5061 dB at ss_cold and -3.4920 dB at ff_hot
on the extracted block, against -3.4930 and -3.4844 dB on the schematic. Even
a drawing with the heads alone and no wiring gave -3.4960 dB at ss_cold, so
no change of wiring reaches the plan's -3.5 dB there. The extraction appears
to count the heads' capacitance on top of the kit model, which already holds
it. The plan budgets the coupler at tt, so its row runs at tt, where it
passes, and the other corners are recorded here and in the pending list.

33. Buffer gate contacts and output plates
------------------------------------------

The buffer's gate bars stopped at the last 0.15 um finger, so the 0.17 um
poly contact overhung it (licon.1 and licon.8). The bars now run 100 nm past
the outer fingers. The met4 bridge between the two output MIM units of a side
fell short of the far plate, which gave met4 spacing errors, and LVS saw two
floating top plates. The bridge now overlaps both plates. After the
cascodes moved, the vdd and cbias met4 spines sat 0.235 um apart (met4.2), and
the vdd spine was moved.

34. Buffer bias devices tied to vss through the substrate
---------------------------------------------------------

LVS found the reference, the mirror and three decaps joined to vss only
through the substrate. A met1 vss rail under the bias row now joins their
taps to the core's.

35. Buffer common-mode conversion from an uneven pair
-----------------------------------------------------

With one half of the pair drawn as a single 12-finger island, the buffer's
common-mode conversion read -53.4, -52.0 and -54.9 dB at tt, ss_cold and
ff_hot (extracted), against -50 dB. sourcen had seven source columns to
sourcep's eight, 2.9 um2 less junction, and the source bars differed in
length. Both halves are now two 6-finger islands in A B B A order, every
strip crosses both bars, and the gate lines run equally across the pair.
The conversion is -63.0, -62.9 and -62.6 dB.

36. Buffer source junction
--------------------------

With the pair's sources at the island ends, each source node carried
23.2 um2 of junction against the schematic's 17.4, and compression at
ss_cold read -5.217 dBm against -5.158 dBm on the schematic (earlier tree,
other blocks schematic). The drains now sit at the island ends, the source
junction is 27.84 um2 a side including the tail, exactly the schematic's, and
compression at ss_cold reads -5.060 dBm on the extracted buffer.

37. Simulation time of the extracted receiver
---------------------------------------------

With the four blocks extracted, a CI run on 8 cores was still inside
savor.toml after 28 minutes, and single runs took about 2.5 times their
schematic time (compression at tt 1030 s, a supply seed 470 s). Magic
writes every finger of a drawn MOS as its own instance, so the buffer alone
went from 12 MOS instances to 126. ``make extract`` now merges parallel
fingers back into one instance with nf, summing their areas and perimeters,
and the receiver's configurations sign off on that netlist. The leakage bench
at tt took 53 s of CPU against 119 s and read -108.91 against -108.85 dBm.

38. Control logic sensitivity in Icarus
---------------------------------------

The gain decode first read ``gain_req_i[1]`` inside ``always_comb``, and
Icarus warned that constant selects in such a process are not fully
supported, which makes it sensitive to the whole bus. The decode now compares
the request (``gain_req_i >= 2'd2``) and compiles without the warning.

39. Reset input left unconstrained in the flow
----------------------------------------------

OpenSTA's check_setup reported rst_ni as an input with no input delay. A zero
input delay now marks it constrained. The path from rst_ni keeps its
``set_max_delay`` of 10 ns and its false path for hold, because the two-flop
synchroniser releases the core.

40. Control logic frozen in the co-simulation
---------------------------------------------

Compiled without a timescale, savor_ctrl ran in Icarus's default unit of 1 s
under d_cosim, so simulator time never reached its first clock edge and no
output moved. rtl/savor_ctrl.f now passes ``+timescale+1ns/1ps`` to the
compile that ``make rtl`` runs.

41. Receiver run under the control logic too slow
-------------------------------------------------

With XSPICE devices in the deck, ngspice cuts trtol to 1, and the sequence
bench (21 us at tt) was still running after 20 CPU minutes. ``.option
xtrtol=7`` keeps the analog default, because the bridges set a breakpoint at
every edge anyway. With a 1 ns step limit the IF phasor then scattered by 2 %
from one 0.2 us window to the next (3 us trial runs at tt, schematic IF
amplifier and LO driver, extracted core), more than the 1 % that the row
allows. A 0.25 ns limit leaves 4e-5 and was faster than 1 ns (68 s against
83 s for 3 us), so the bench uses it and runs 18.8 us in 7 CPU minutes.

42. Noise referred by the parked gain
-------------------------------------

The noise bench first referred the IF noise to the port with the AC gain of
the receiver with the LO parked. That gain reads about 10 dB below the
chain's conversion gain (6.4 against 16.6 dB at tt), because the on switches
put the mixer's IF capacitor and the IF amplifier's input straight across the
buffer output at 2 GHz. The bench now takes the conversion gain from its own
0.3 us transient with the LO running (16.64 dB at tt, extracted core), and
uses the parked gain only for the buffer's RF noise, which is shunted alike.

43. Model buffer sweep too slow
-------------------------------

The model bench first swept the buffer's two-dimensional DC transfer (57 by
57 points) in the deck that held every other block circuit, which ngspice
solved again at each point: 159 s at tt. The buffer and IF swing sweeps now
have decks of their own on a 0.05 V grid (29 by 29), about 9 s and 4 s.

44. Model mixer term from the parked buffer
-------------------------------------------

A model built from the buffer's parked-LO AC gain and the mixer's plain
conversion read about 6 dB below the chain, because a parked ring ties the
buffer to the mixer's 2 pF IF capacitor, while with the LO running the
buffer output at the mixer is 5.8 to 6.6 dB higher (extracted core, the
three corners). The mixer term is now taken from a transient of the buffer,
mixer, LO driver and IF amplifier with the LO running, referred to the
parked-LO buffer output, and the model agrees with the chain within 0.011 dB.
That term carried the buffer's own gain, so the model multiplied by the
buffer's prediction twice over and a wrong buffer term left its gain
unchanged. Note 54 takes each term from its own simulation.

45. Sweep compression points too coarse
---------------------------------------

With five stimulus levels, the model sweep's transistor points put the open
port's P1dB at -4.72 dBm at tt against the compression row's -3.29 dBm,
because the interpolation crossed the steep drop of the gain. The sweep now
uses the compression bench's seven levels and reproduces the row.

46. Model compression optimistic
--------------------------------

The model's P1dB, from the buffer's DC transfer and the IF amplifier's swing,
reads 1.0 to 2.3 dB above the transistors at every corner (``make
model-sweep``, extracted core). Adding the mixer's own compression from a
transient at the lowest code brought the short to 3.27 against 2.76 dBm at
tt, and left the open at -1.47 against -3.29 dBm. A buffer transient at
2.01 GHz showed that the buffer compresses harder than its DC curve says
(-0.55 against -0.40 dB at 0.405 V of gate swing, -2.15 against -1.53 dB at
0.561 V). Terms from such transients would cost about 350 s of CPU a corner,
so the model keeps its DC terms and the miss stands in signoff/pending.

47. CI run time with the model and the logic
--------------------------------------------

With the model bench, the flow and the receiver run under savor_ctrl added,
.ci/run took 1756 s of wall time and 148 CPU minutes at commit d573208,
close to both budgets. signoff starts a configuration's runs in the order of
its rows, so the startup bench, the longest run (about 11 minutes at
ss_cold), began after every chain, compression and supply run, and the
planted gain-decode fault then ran the model bench, chain transient
included, at each corner after everything else. Giving the receiver's
configuration 32 slots, so that every run started at once, made it worse:
1884 s and 190 CPU minutes, because runs that share a core cost more CPU
time. The receiver's configuration now runs alone on every core until its
startup runs begin, the other configurations then run on three cores beside
it, and the fault's row is on a model bench without the chain transient
(64 s of CPU at tt against about 135 s).

48. Start-up bench the longest run
----------------------------------

The startup bench at ss_cold was the longest single run of CI, 751 s of CPU
alone on the machine, and it set the end of the receiver's configuration.
Its two runs with the 0.1 GHz LO had a 1 ns step limit, which at this LO
frequency makes ngspice reject many steps (note 41). With 0.25 ns the bench
took 468 s at ss_cold and read 0.463 us against 0.467 us (extracted core,
``signoff sim`` of both variants at ss_cold), so both runs use 0.25 ns.

49. Centring the bridge broke the coupling row
----------------------------------------------

Shortening the Rref units alone, to 5.88 um, centred the balance (24.50 and
24.67 dB at ss_cold and ff_hot on the extracted coupler), but the coupler's
own row read -3.5146 dB at tt against at least -3.5 dB, and 5.87 um read
-3.5189 dB. The coupling depends only on the ratio of Rref to Rb, which had
1.2 mdB of margin. Every unit was then shortened by the same 50 nm, Rref and
the port dummies from 5.92 to 5.87 um and the arms and ring dummies from
5.78 to 5.73 um, so the ratio stays where it was while the balance moves to
about 50.6 ohm (``signoff sim signoff/savor_coupler.toml coupler_match`` and
``signoff sim signoff/savor.toml directivity`` at the three corners).

50. Full top vss rail unbalanced port and ref
---------------------------------------------

The vss rail ran under the port straps only. A top rail of the same 5.5 um
over the Rb straps made the loading of port and ref worse, not better: the
residual of the balance condition went from 5.8 to 12.7 fF, because the
Rref columns' side coupling from ref to vss already offset the bottom rail.
A 1.5 um top rail leaves 0.7 fF (capacitance extraction of the coupler).

51. Termination switch columns over the rms limit
-------------------------------------------------

The termination switch's 0.23 um met1 source columns carry its on-state RF
current, 9.21 mA rms at +6 dBm incident with the lowest on-resistance (46.9
ohm at ff_hot, termination bench), which was 164 % of the kit's rms limit.
Each column now has a met2 strap over its outer part and 14 to 16 via1
where the strap hands back to met1. The extracted off capacitance rose from
41.12 to 42.34 fF at tt and the on-off step from -24.69 to -25.63 fF
(``signoff sim signoff/savor_term_switch.toml term_switch_off``), so the
load standard's step is now -25.6 fF.

52. Compression window before the LO bias settled
-------------------------------------------------

The compression fit window started at 30 ns, while the LO driver's input
bias settles in 50 to 60 ns. The window is now 60 to 160 ns, one IF period,
and each run is 30 ns longer. On the same waveforms (``signoff sim
signoff/savor.toml compression`` at the three corners, the core as drawn at
commit a95110e) P1dB moved as below, in dBm, short and open.

.. list-table::
   :header-rows: 1

   * - Corner
     - 30 to 130 ns
     - 60 to 160 ns
   * - tt
     - 2.761 / -3.292
     - 2.867 / -3.249
   * - ss_cold
     - -0.014 / -5.033
     - -0.012 / -5.159
   * - ff_hot
     - 5.102 / -1.793
     - 5.689 / -1.680

The worst figure, the open at ss_cold, fell by 0.13 dB and keeps 0.84 dB
of margin. The leakage bench's window (50 to 150 ns) and the model's mixer
transient (40 to 140 ns) had the same fault and now also fit from 60 to
160 ns.

53. Logic bench blind between edges
-----------------------------------

The logic bench compared the outputs at the falling clock edge, where its
requests also change, so a mutant that gated lo_en off while a pin change
waited for the next rising edge gave failures = 0. The bench now counts
every output change that is neither at a rising clock edge nor at the
assertion of reset (718 on that mutant, tests/test_logic_mutants.py).

54. Model mixer term without the buffer
---------------------------------------

The mixer's conversion now comes from a transient of the mixer and LO
driver alone, driven through a network fitted to the buffer's differential
output impedance (a series capacitor and R parallel C, within 0.7 % over
0.1 to 2.01 GHz) and loaded by the IF amplifier's top-code input impedance
at 10 MHz. The same run gives the running ring's input impedance, and the
model divides the buffer's open-circuit output between the two. Scaling the
buffer term by 2, 0.5 and 10 moves the model's gain by +6.02, -6.02 and
+20.00 dB (tests/test_model.py). Between the frequencies where the mixer is
simulated its terms were first interpolated linearly in frequency, and the
model read up to 0.83 dB high near 0.26 GHz at tt, because the ring terms
follow the reactance of the buffer's coupling capacitors at the image
frequency, which goes as 1/f. They are now interpolated linearly in the
period, and the model lies within 0.052 dB of the transistors at 0.26 and
1.51 GHz, where no mixer term is simulated (``make model-sweep`` at the
three corners, extracted core, commit 940df78).

55. IF common mode off vcm on mismatch seeds
--------------------------------------------

The supply bench's new check withheld its figure on 5 of its 15 runs when
its window on the IF common mode was 30 mV, the start-up check's: on seed 5
the common mode sat -0.127, -0.119 and -0.184 V from vcm at tt, ss_cold and
ff_hot (schematic IF amplifier, .ci/run at commit 0b05540). The latch deck's
operating point on five seeds at tt shows the same spread (sigma 55 mV), with
the CMFB's diode nodes moving 21 to 23 mV. The CMFB error amplifier is a
degenerated pair into diodes, with a gain below 1, so their mismatch reaches
the output about doubled. Splitting the first-stage loads (m=5, one mismatch
draw) into five instances left the spread unchanged. The same seed gives the
worst supply rejection at every corner. The supply check's window is now
0.25 V, which an amplifier stuck at a rail still misses by 0.24 V or more,
and the offset stands in signoff/pending until the amplifier is redesigned.


56. LO current returned through the coupler's ground
----------------------------------------------------

The LO input's 50 ohm termination and the LO driver shared vdd and vss with
every block, and every bench tied vss to the ideal ground, so the leakage
bench read -108.9 dBm. With vss behind 0.5 nH and 0.2 ohm the schematic
receiver read -34.4, -35.2 and -33.4 dBm at tt, ss_cold and ff_hot, because
the ground voltage of the LO current reaches the port through the foot of
Rref, the dummies and both switches. A separate lo_vss alone gave -42.9 dBm
at tt, since the current still returned through vdd and the decoupling. The
LO driver, its termination and its decoupling now sit on their own lo_vdd
and lo_vss, and the leakage bench puts vdd, lo_vdd, vss and lo_vss each
behind 1 nH and 0.5 ohm: -64.18, -67.30 and -64.23 dBm (``signoff sim
signoff/savor.toml leakage --corner tt,ss_cold,ff_hot``, extracted core,
schematic LO driver, IF amplifier and bias block).

57. Split skew of the drawn LO driver at ss_cold
------------------------------------------------

The first extracted LO driver read 19 ps of lop/lon skew at ss_cold
against 2.8 ps on the schematic, with lop high 58.8 % of the period and lon
36.6 %. The drawn wiring put 12 to 19 fF on p1, n1, p2 and n2, where the
estimates had 3 to 5 fF, so stage d and the pass gate no longer pulled n1
above 1.34 V within a period, and the regular-Vt split pull-up made p1 rise
35 ps late against n1's fall. Stage c (n 2, p 8 um), stage d (n 4 um), the
split (n 3, p 13.44 um) and the pass gate (n 3.76, p 12.8 um) were resized on
the merged extraction.

58. Duty cycle of the drawn LO driver at ss_cold
------------------------------------------------

After that resize lop was high 54.7 % and lon 45.9 % of the period at
ss_cold, and still drifting at 100 ns, because the regular-Vt pull-up of
stage d weakens against its low-Vt pull-down at -40 C. That pull-up is now a
pfet_01v8_lvt (w 17, l 0.35 um), which tracks the pull-down. The duty is
within 50 +- 2 % at the three corners at 0 dBm and the skew 1.2 to 2.3 ps
(lo_driver bench, extracted).

59. Merged fingers outside their model bin
------------------------------------------

The LO driver's merged netlist stopped at tt with "Pclm = -0.266 is not
positive" in bin 24 of nfet_01v8_lvt, for w=4.5 nf=4. Each 1.125 um finger
alone simulates, and so does the schematic's single w=4.5 device, so ngspice
picked the bin from the total width and evaluated it at the finger width.
layout/merge_fingers.py --copies writes such fingers as m copies of one
finger, and make extract uses it for the LO driver. A MOS capacitor (drain on
source) is always written as copies, since its 240 fingers merged to
w=3360 um, which no bin takes. The other merged netlists still use nf
(signoff/pending).

60. Junction area with a scale suffix
-------------------------------------

Magic wrote the decoupling array's shared vss junction on one finger as
``as=1.03719k``, which layout/merge_fingers.py could not read. It now reads
SPICE scale suffixes.

61. Wide-metal spacing in the LO termination return
---------------------------------------------------

The eight 5.63 um termination heads, joined only by a 1 um ring, gave 14
met1.3a errors in Magic, because the ring between the heads counts as narrow
metal attached to wide metal. One bar at least 3 um tall under all the heads
cleared it.

62. Overlapping via fields on a supply spine
--------------------------------------------

Two via1 arrays on different grids met where a decoupling rail and a row
rail land on the same spine of the LO driver, and the merged cuts failed
KLayout's via.1a_b (36 cuts), and later via.2 spacing where the termination
bar met a decoupling rail. A rail that meets another on the spine now uses
that one's cuts.

63. High-gain CM error amplifier past a GHz
-------------------------------------------

A five-transistor CM error amplifier with a DC gain of 35, driving all
first-stage loads, gave the IF amplifier a CM margin of -40 deg at tt. The
loop gain at high frequency is now set by a resistor and 8 pF from cmc to
vss (a lag zero near 18 MHz), and the loop steers only part of the load
current.

64. CM pair gate capacitance on the sense node
----------------------------------------------

The 48 um2 CM sense pair put a pole near 40 MHz on the 20 kohm sense node
and took about 60 deg from the CM loop. A 0.3 pF MIM across each sense
resistor bypasses it.

65. Diode-loaded CM pair
------------------------

With diode loads and current sinks the one output used gave gm/2 over the
diode's gm, a gain of about 3, and the sinks left no headroom. The CM pair
now has a mirror load.

66. Standard-Vt CM pair out of headroom
---------------------------------------

pfet_01v8 matches 2.4 times better than the lvt device but needed 1.1 to
1.2 V of Vgs at vcm 0.54 V and pushed the CM tail into triode. The pair
stays lvt, with 48 um2 a side for about 2 mV of sigma.

67. Fixed first-stage loads latched the IF amplifier at ss_cold
---------------------------------------------------------------

With most of the load current fixed from the bias line, the clamp held
the outputs high at ss_cold and the input pair could not out-pull the fixed
loads. A clamp-driven nfet turns the fixed-load line off while clamping.

68. CM steering out of range on an extracted seed
-------------------------------------------------

At ss_cold seed 3 the extracted amplifier's output common mode sat 0.11 V
from vcm. The tail runs about 300 uA at ss_cold, and 2 x 148 uA of fixed
loads left the CM-steered loads at zero current. The fixed loads are now
110 uA a side.

69. CM sense device in triode at ff_hot
---------------------------------------

With 98 uA in 3 um CM-steered loads, cmc rose to 0.86 V and left the sense
pfet 0.22 V of Vds, so the CM gain fell to about 5 and the offset reached
21 mV. The steered loads are now 5 um wide, which puts cmc at 0.73 V.

70. Extracted wiring cost the CM loop 4 to 5 deg
------------------------------------------------

About 190 fF on each output and 110 fF on the sense node brought the
extracted IF amplifier's CM margin to 43 deg at ff_hot. The lag resistor went
from 0.35 x 0.74 um to 0.69 x 1.25 um (1.1 kohm), which gives at least
49.6 deg on the extracted amplifier alone.

71. Tap strips crossing at corners
----------------------------------

The top p-tap strip of each bias divider was drawn over the two vertical
strips, and the core resistor's side taps overlapped its bottom strip, so
the licons and mcons of both strips landed on one another and gave odd cuts
and spacing errors in both DRC decks. The strips now abut, so each keeps its
own cuts.

72. Thin n-well at the bias block's n-tap
-----------------------------------------

The n-tap started 2.3 um left of the pfet well, so its own well and the
devices' well left a sliver narrower than 0.84 um. The n-tap now starts at
the well's device edge.

73. Two drain vias merged in a shared bar
-----------------------------------------

The bias block's pfet diode drain strip and a core source drain strip both
landed in the pb bar 40 nm apart, and their via1 cuts merged into one cut
longer than 0.15 um. The pfet row is shifted by 1.6 um, which keeps its pb
column 1.6 um from every nfet pb column.

74. Merged fingers moved the bias currents
------------------------------------------

layout/merge_fingers.py on the extracted bias block wrote w=100 nf=10 in
place of ten w=10 fingers, which moved the outputs from 13.27 to 13.49 uA at
ss_cold and from 28.84 to 28.60 uA at ff_hot (the bin effect of note 59).
The block's own rows are signed off on Magic's netlist. The receiver's
configurations take it merged as copies of one unit (m=10, m=40 and so on),
which keep each unit's width and so its bin, because the 99 separate devices
doubled the supply bench's CPU time. The copies of a group share one
mismatch draw there.

75. Supply ripple on the IF amplifier's bias current
----------------------------------------------------

The reworked IF amplifier mirrors its 20 uA bias current into its tail,
load and fixed-load lines, so ripple on the bias block's output moved the
tail and the fixed loads unequally. The CM loop, slowed by its lag network,
let the output common mode follow the supply at 5 to 20 MHz (+3.7 dB at
19 MHz against -12.6 dB for the previous amplifier, ss_cold, AC with the LO
parked), and mismatch turned it into a differential signal: the supply row
read -19.81 dB at 20 MHz on ss_cold seed 2. Ten pF from the amplifier's own
bias node to vss fixed the supply row but took the CM margin to 41.0 deg at
ff_hot, because that node is part of the CM loop. The bias block's pb line
is now held to vdd by 24 MOS units (about 19 pF) in place of one, drawn in
the free area under its capacitors, so iif carries no supply ripple: the
five ss_cold seeds read -33.15 to -42.23 dB (seed 2 -38.46 dB), and the
reference's start at ss_cold slows from 0.87 to 2.15 us (supply and startup
benches, extracted).

76. Stability deck never simulated the drawn IF amplifier
---------------------------------------------------------

The stability bench built the IF amplifier from its schematic
sub-circuits, so that it could put its double-injection probes between the
core's outputs and their loads. Once the amplifier was drawn, the stability
rows still judged its schematic, and the Miller fault failed them through
its schematic hunk alone. bench/stability.py now cuts whatever amplifier
signoff hands it at the gates of its input pair (differential loop) and at
the gate of its CM sense device (common-mode loop), finding the devices by
their nets. On the schematic the differential margins agree with the old
deck exactly. The CM margin at the 0 dB code reads 4.4 deg lower (52.82
against 57.25 deg at tt), because the cut at the sense gate leaves the
common-mode path through the feedback network and the input pair closed,
where the old cut at the outputs opened it.

77. Differential margin unreadable under an unstable CM loop
------------------------------------------------------------

With the planted Miller fault the CM loop is unstable (-14.4 deg at tt),
and the differential loop, measured with the CM loop closed on a slightly
asymmetric extraction, shows a sharp resonance near 40 MHz. Its margins then
read -353.88, -266.07 and 154.88 deg, the last an interpolation across a
notch at the unity crossing. Both rows fail as planted, but a differential
figure beside a CM margin below zero is not a measurement of the
differential loop alone.

78. Core supply resonance hidden by an ideal ground
---------------------------------------------------

The compression bench fed vdd and lo_vdd through the package model but tied
vss and lo_vss to node 0 and returned the port's short there. With every
supply and ground pin behind 1 nH and 0.5 ohm, the core's own 2.8 pF between
vdd and vss resonated near 2.1 GHz (110 ohm at tt), and the stimulus current
that the bridge returns into vss drove it. On the schematic the open port
then compressed 1 dB at -6.65 dBm at tt and -10.75 dBm at ss_cold, against
-6 dBm. A damped decoupling block (savor_decap, 100 pF behind 4 ohm) holds
the core supply's peak to about 5.6 ohm near 0.4 GHz. Every receiver bench
now puts all four pins behind the package model, returns its port and IF
loads to the chip's vss, and drives the control pins from kit buffer cells
on the chip's rails.

79. Open-port compression at ss_cold behind the package
-------------------------------------------------------

With the decoupling in place, the open port at ss_cold still compressed 1 dB
at -6.42 dBm on the schematic (-5.86 dBm extracted), with the package adding
about 0.2 dB against ideal grounds. The buffer compressed 0.9 dB at -4 dBm,
where the large common-mode swing of an open port pushes its pair towards
triode, and the mixer another 0.9 dB. Raising the tail and drain reference
together made it worse (1.67 against 1.40 dB at -4 dBm), and 25 % more tail
current made it worse again (1.47 dB), so the pair's drain room, not the
tail's slewing, sets the limit. Halving the buffer's load to 101 ohm a side
takes the mixer's share to about 0.3 dB, and moving the divider's tap up by
0.1 V at ss_cold gives the pair more drain room. The open port at ss_cold
then compresses 1 dB at -4.86 dBm on the schematic and -4.25 dBm extracted,
for 3.9 dB less conversion gain.

With four levels of about -20, -5, -2 and +2 dBm, the schematic at ss_cold
read -6.11 dBm: the open compressed 1.16 dB at -4.1 dBm, and the point was
interpolated from -20 dBm. The levels are now about -20, -9, -5 and -2 dBm,
which bracket the open port's 1 dB point at the slow corner.

80. Trapezoidal ringing on the packaged ground
----------------------------------------------

Once vss sat behind 1 nH and 0.5 ohm, the sequence bench's settling row read
1.19 % against 1 %. Its IF phasor did not drift after the load request but
scattered by about 1 % from one window to the next, with lines spaced at
the control logic's clock over 64 in the IF band. With resistor drivers the
error read 1.46 %, with ideal grounds 0.55 %, and with only lo_vss behind the
package 0.60 %, so the vss pin's fast mode, far above what the 0.25 ns step
resolves, rang under trapezoidal integration. The bench now integrates with
Gear, which damps it: 0.15 % at worst, for about 1.7 times the CPU. The same
run showed the kit buffer cells stopping the schematic's operating point at
ss_cold, which a nodeset on their inner nodes mends.
