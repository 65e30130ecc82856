.. ============================================================================
.. design_review.rst  SAVOR plan review findings and their coverage
.. ============================================================================

SAVOR plan review
=================

1. Findings
-----------

The plan was read by reviewers who had no part in it, working concrete cases
by hand against the requirements. Each finding below was fixed in the plan
before the first circuit, and no limit was eased. The table gives the failing
case, its severity, the fix, and the test or run that covers it in this
repository. The figures in the failing cases were worked by hand from the
plan and the kit's model files, not simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A buffer gate bias made as an I·R voltage falls to 0.55 to 0.70 V at
       ss_cold, so the tail leaves saturation and the buffer current collapses.
     - blocks rows
     - Gates and cascodes biased from a replica of the pair on a replica
       tail, lvt pair and cascodes, tail at 0.4 V or more at ss_cold.
     - ``make dc`` prints Vds - Vdsat of every buffer device at each corner.
       Rows conversion_gain and compression at ss_cold.
   * - 2
     - A compression sweep with a short alone misses the common mode that an
       open puts on the buffer, and a generator sweep to +3 dBm reaches only
       -2.3 dBm incident.
     - blocks a row
     - Short and open, incident power from V and I at the port, levels up to
       +6 dBm incident, the top level printed when nothing compresses.
     - Row compression (bench/compression.sp).
   * - 3
     - Supply rejection taken with a static LO sees the coupling capacitors
       instead of the chopped source, and reads up to 16 dB too good.
     - blocks a row
     - Transient with a 1 GHz LO and five supply tones in one 1 us window.
       An lo_en pin parks the LO driver at the rails.
     - Row supply_rejection. The directivity and stability benches run with
       the LO parked.
   * - 4
     - With no LO at power-up the mixer RF nodes float high, and a late LO
       dumps 0.9 V of common mode into the IF amplifier, which latches.
     - blocks the function
     - Bleed resistors to V_CM_IF, a CMFB clamp independent of the first
       stage, and R_f as a shorted series string.
     - Row startup, late-LO case. ``make latch`` starts the operating point
       with the IF outputs at vdd.
   * - 5
     - The electrode stays on the port during calibration, so a correction
       that assumes the switch alone errs by 0.030.
     - blocks a row
     - Standards of known, imperfect reflection with the electrode attached:
       short, electrode in air, switch on beside the electrode.
     - Rows function_typ and function (bench/chain.sp).
   * - 6
     - Low resistance at -40 C lies inside the specified range and gives
       20.3 dB from tolerance alone, and mismatch adds linearly.
     - degrades margin
     - Balance at 51 ohm, 400 ohm units, dummy units on port, buffer CM
       conversion of -50 dB or better, a linear budget.
     - Rows directivity and directivity_mismatch. The crossed corners are
       run outside CI and are on the pending list.
   * - 7
     - The planned benches needed about 170 CPU minutes and missed the
       30 minute CI aim.
     - degrades the CI target
     - Seven compression levels, supply rejection at a 1 GHz LO with five
       seeds a corner, CPU time kept in simulated time.
     - CPU time of each bench at tt in section 3, and the CI run time
       printed by .ci/run.
   * - 8
     - ready rose 1.6 us after reset, before the bias and IF settle.
     - minor
     - ready low for 512 cycles after reset and 64 cycles after any change.
     - Row logic_bench: the directed reset case of rtl/tb/tb_savor_ctrl.sv
       counts 513 cycles from the first edge that sees rst_ni high (512
       after the synchroniser's release). The planted fault
       ready_not_restarted must fail that row.

2. Second review
----------------

A second reading of the plan found three more cases, worked by hand without
simulation. The first circuit answers them as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - An I·R V_CM_IF reaches 0.75 V at 85 C with low resistors, and with a
       1.62 V supply the mixer switches keep only 0.87 V of gate drive. No
       locked corner pairs 85 C with 1.62 V.
     - blocks the function inside the range
     - V_CM_IF is 0.3 x vdd from a filtered divider in the bias block.
     - Configuration savor_cases runs the chain and startup benches at
       ss, res low, 1.62 V and 85 C.
   * - 10
     - The bench took the load standard's reflection from a simulation at
       the same corner, which a user of an untrimmed chip cannot know. A 60
       ohm switch corrected as 50 ohm scales the electrode's admittance
       change by 20 %.
     - blocks a row in use
     - The switch resistance is read at DC from rfin with term_en low and
       high. The load standard is built from that reading and the typical
       on-off capacitance step.
     - Rows function_typ and function. The chain bench prints the two DC
       readings and the derived switch resistance.
   * - 11
     - ready is cleared for only 64 cycles (1.6 us) when lo_en rises, while
       the bias and IF may take up to 10 us to settle after a late LO.
     - blocks the function
     - ready stays low for 512 cycles after every rise of lo_en, and 64
       cycles after other changes.
     - Row logic_bench: directed cases for a rise of lo_en, one inside a
       64-cycle wait, and a gain change inside the 512-cycle wait. Rows
       sequence_settled and sequence_ready_rises of savor_cases: savor_ctrl
       drives the receiver at tt through d_cosim, ready rises 12.8 us after
       lo_en, and the IF reading has settled before each rise of ready.

3. Review of the first circuit
------------------------------

The first circuit was read as a netlist and as waveforms once it met every
transistor row on the schematic at the three locked corners. The review found
the six cases below, which continue the numbering of this table. Each figure
in the last column names its source and its run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Extraction gives capacitance only, so the wire resistance of the
       bridge arms never reaches a simulation. 2.5 ohm in one arm would be an
       error term of -30 dB and take ss_cold directivity from 24.2 to about
       20.4 dB while the extracted rows still read 24 dB.
     - hides a loss of margin
     - Port and ref wiring mirrored on met3 by a turn of 180 deg about the
       array centre, rfin on a met4 spine fed at its centre, met4 over the
       Rref straps.
     - layout/coupler_wires.py, from the drawn geometry: 526 mohm in each of
       Ra and Rb (no imbalance, by the symmetry) and 271 mohm in the Rref
       arm. The balance moves from 51.0 to 51.29 ohm, an error term of
       -50.3 dB relative to the short. Added in phase, it would give about
       37.4 dB at tt, 23.8 dB at ss_cold and 25.6 dB at ff_hot, where it
       helps, against the extracted 39.15, 24.11 and 25.14 dB (CI run of
       commit 7e3f136). A trial extraction with wire resistance
       (parasitics = "rc", outside the project's configurations) moved the
       balance by 0.63 ohm and gave 35.56 dB at tt. Its extra 0.34 ohm looks
       like the head contacts counted on top of the kit model, which holds
       them, so it was not adopted. Finding 22 takes the estimate further.
   * - 13
     - The load standard's on-off capacitance step (-18 fF) came from the
       typical schematic, and a drawn switch has another step.
     - degrades the function in use
     - The step is -25.6 fF, from the extracted switch at tt (``signoff sim
       signoff/savor_term_switch.toml term_switch_off --corner tt``) on the
       drawing with strapped source columns (failure note 51), and the
       constant names that run. The schematic gave -18.5 fF and the first
       drawing -24.7 fF.
     - Rows function_typ and function. ``make load-step`` at commit
       370b02e (the chain at tt, four blocks extracted) gave a corrected
       error of 0.00033 at -25.6 fF, 0.00078 at -35.6 fF and 0.00095 at
       -15.6 fF, all far inside 0.02.
   * - 14
     - The whole receiver was shown at 2.01 GHz only, while it must measure
       from 0.1 GHz.
     - untested operating range
     - The chain at 0.11 GHz stimulus and a 0.1 GHz LO (bench chain_low),
       with the IF fit rejecting the LO and stimulus tones.
     - Row function_low_band of savor_cases at tt, ss_cold and ff_hot:
       0.00194, 0.00240 and 0.00116 (four blocks extracted, CI run).
   * - 15
     - LO leakage read -108.6 dBm because the schematic is symmetric, and no
       mismatch sample ran on this row.
     - unverified margin
     - Five fixed seeds of the leakage bench at tt, run once outside CI.
       The top level is not drawn, so wiring coupling between blocks is in
       no figure.
     - ``make leakage-seeds`` on the first circuit's schematic: worst
       -107.05 dBm over five seeds. doc/crossed_corners.rst keeps the run.
   * - 16
     - Compression had 0.9 dB of margin at ss_cold, and capacitance on the
       buffer's source nodes is what moved it before.
     - thin margin
     - The pair's drains sit at the island ends, so each source carries the
       schematic's 27.84 um2 of junction with the tail. Extracted wiring
       capacitance to vss is 17.0 fF on sourcep and sourcen (45.8 fF in all,
       19.8 fF of it to drainp) and 6.5 fF on centre.
     - Row compression on the extracted buffer: -5.033 dBm at ss_cold
       (CI run of commit 7e3f136), against -5.13 dBm with the buffer still
       schematic and the other three blocks extracted.
   * - 17
     - CI took 123 CPU minutes, and extraction and new rows could pass 200,
       which on two cores would overrun CI's 120 minutes.
     - would stop landings
     - .ci/run prints its CPU time beside its wall time. The extracted
       netlists are simulated with each MOS's fingers merged back into one
       instance, which halved their cost (failure note 37).
     - The CI run of commit 7e3f136 in a clean clone: 1608 s of wall time
       and 107 CPU minutes on 8 cores.

4. Review of the signed-off receiver
------------------------------------

The receiver was read again once every configuration ended SIGNOFF PASS, as
netlists, benches, post scripts, layouts, model and logic, with short checks
run beside them. The findings below continue the numbering of this table.
The fixes were made together, and every figure in the last column names its
source and its run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The start-up figure was the time each signal took to reach its own
       final value, and that value was never checked. A bias stuck at zero
       current or an IF common mode stuck at vdd is flat from the start and
       read 0.000 us, the best figure.
     - a row that could not fail on a dead bias
     - bench/startup_post.py prints each case's final values and withholds
       settle_us unless every one lies in its window: vcm within 2 % of
       0.3 x vdd, the IF common mode within 30 mV of vcm, and the bias
       gates ibuf and iif within 25 % of their operating points at the
       corner (printed by the latch bench).
     - Row startup. tests/test_alive.py feeds the post flat-zero,
       rail-stuck, dead-bias and off-ratio waveforms, which must fail, and an
       exponential with a known settling time. The CI run of commit d1975f6
       printed settle_us of 0.18, 0.46 and 0.11 us at tt, ss_cold and ff_hot,
       with every final value inside its window (extracted core).
   * - 19
     - The leakage bench saved only v(port) and the supply bench only the IF
       and vdd, so an LO driver that stops toggling read as low leakage and
       an IF amplifier stuck at a rail as good supply rejection.
     - rows that passed a dead circuit
     - Both benches also save lop, lon and (supply) vcm. Leakage withholds
       lo_dbm when the weaker gate's LO fundamental is below 0.9 V. Supply
       withholds gain_db unless the IF common mode lies within 30 mV of
       vcm and the LO swings 0.9 V or more at both gates. The window was
       0.25 V while the CMFB's own offset reached 0.18 V on the mismatch
       seeds (failure note 55), and went back to the start-up check's 30 mV
       with the reworked IF amplifier (finding 32).
     - Rows lo_leakage and supply_rejection. tests/test_alive.py: known
       power and gain, a parked driver, flat-zero waveforms and an IF stuck
       at either rail must fail. In the CI run of commit d1975f6 the weaker
       gate swung 1.11, 1.00 and 1.22 V on the leakage bench, and the supply
       bench's common-mode offset stayed within -0.184 to +0.014 V over its 15
       runs (extracted core).
   * - 20
     - LO leakage reads about -109 dBm because no coupling path exists in any
       netlist: no top level, ideal grounds, a symmetric ring. By hand 1 fF
       of net coupling from one LO line into the port gives about -58.5 dBm.
     - headline figure not a prediction
     - The LO driver, IF amplifier and bias block are drawn, and the drawn
       top level is assembled with lop and lon as a shielded mirrored pair,
       and judged extracted with package models on every pin.
     - In part. The LO driver, IF amplifier and bias block are drawn, and
       the leakage rows run every block extracted with package models on
       every supply and ground pin (finding 30). The drawn top level is not
       built yet, so wiring coupling between blocks is in no figure, and
       signoff/pending keeps it open (lo_coupling_macro).
   * - 21
     - Directivity at ss_cold (24.11 dB) was set by the absolute value of
       res_high_po against the fixed 50 ohm load, and the balance at 51 ohm
       favoured ff_hot (25.14 dB).
     - stretch row missed, margin uneven
     - The balance is centred at about 50.6 ohm (Rref units of 5.87 um,
       405 ohm). Every arm unit was shortened by the same 50 nm (397 ohm,
       24.8 ohm an arm), which keeps Rref over Rb, and with it the
       coupler's coupling row at tt (-3.498 dB against -3.5 dB), where it
       was. The arms stay at 16 units (findings 27 and 28), so the stretch
       row stays missed, as section 9 of the datasheet shows for an
       untrimmed bridge.
     - Rows directivity and directivity_mismatch. In the CI run of commit
       d1975f6: 43.25, 24.68 and 24.47 dB at tt, ss_cold and ff_hot, 0.21 dB
       apart at the two outer corners, and 39.64 dB at worst over 20 seeds at
       tt (extracted core). Crossed
       corners on the centred bridge: 20.86 to 24.68 dB extracted
       (doc/crossed_corners.rst, section 4).
   * - 22
     - The wiring estimate (526, 526 and 271 mohm in Ra, Rb and the Rref
       arm) was short of a resistance extraction of the coupler run once
       outside sign-off (about 640, 640 and 602 mohm). The vss rail ran over
       the port straps only, and rfin, port and ref were labelled on long
       spines.
     - hid a loss of the headline margin
     - layout/coupler_wires.py now checks that every head reaches a pin,
       models the met4 laid over the Rref straps as a ladder joined by
       vias, and writes the extracted coupler with its wiring in series. A
       1.5 um top vss rail over the Rb straps mirrors the bottom one, which
       leaves 0.7 fF of unbalanced loading between port and ref. Each pin
       has one 2 x 2 um pad at its connection point, the only label of the
       net.
     - The estimate gives 526, 526 and 294 mohm (no imbalance between Ra
       and Rb, balance shift 318 mohm), and with it added in series the
       locked corners read 39.87, 24.24 and 25.01 dB at commit 9553079
       (doc/crossed_corners.rst, section 4). A new
       resistance extraction (parasitics "rc", a scratch configuration)
       gave 640, 640 and 603 mohm. The vss return is not the gap (68 mohm
       estimated, 57 extracted). The difference sits in the resistor heads,
       which Magic ties to one corner of each head (about 1.5 ohm a head
       against 0.5 estimated, while the kit's model already holds the
       contact), and in straps where Magic counts met3 alone under met4.
       Without the heads the two agree (Ra 442 against 439 mohm), so the
       extraction is read as an upper bound.
   * - 23
     - The buffer's DC paths broke the kit's current limits at Tj 90 C:
       each load head carried 0.90 to 1.14 mA through one via1, one via2
       and one via3, tail drain columns 0.6 to 0.76 mA through one via1,
       0.4 um met2 source bars 4.5 to 5.7 mA/um. The vdd and cbias risers
       crossed gatep only.
     - reliability of the drawn block
     - 3 x 3 via arrays on each load head, six via3 at the load bar, 1.2 um
       met2 bars, six via1 on each tail drain column, tail strips widened
       near their exit, via arrays on the vss return and the vdd feed, and
       stubs of vdd and cbias over gaten to mirror gatep (now 0.457 and
       0.452 fF from vdd, 0.166 and 0.153 fF from cbias). The termination
       switch's source columns carried its on-state RF current at 164 % of
       the rms limit and got met2 straps. Source-node wiring capacitance
       rose from 45.8 to 50.5 fF.
     - layout/current_table.py: every path above 0.1 mA at ff_hot against
       its limit, the worst at 67 % (datasheet section 8). Row compression
       at ss_cold on the redrawn buffer: -5.049 against -5.033 dBm with the
       old window (``signoff sim``, buffer alone changed).
   * - 24
     - The model's mixer term was the IF of a buffer, mixer, LO driver and
       IF amplifier transient divided by the parked-LO buffer prediction,
       and the model multiplied by that prediction again, so a buffer term
       6 dB low, 20 dB high or of opposite sign gave the same model gain.
     - a locked row that checked less than it said
     - Each term comes from its own simulation. The mixer's conversion and
       the running ring's input impedance come from a transient of the
       mixer and LO driver alone, driven through a network fitted to the
       buffer's output impedance and loaded by the IF amplifier's input
       impedance. The model divides the buffer's open-circuit output
       between the two impedances. The term extraction moved into
       model/savor/terms.py as pure functions, and real dB values are
       interpolated with np.interp.
     - tests/test_model.py: a buffer term scaled by 2, 0.5 and 10 moves the
       model's gain by +6.02, -6.02 and +20.00 dB, and a sign flip turns its
       phase by 180 deg. tests/test_terms.py runs each extraction on
       synthetic waveforms. Row model_agreement in the CI run of commit
       d1975f6: 0.013, 0.009 and 0.031 dB at tt, ss_cold and ff_hot. The
       planted gain fault still fails model_conversion_gain in that run
       (5.22 dB at ff_hot, two corners below 8 dB). ``make model-sweep``
       compares the model with the transistors at 0.26 and 1.51 GHz, where
       no mixer term is simulated: within 0.067 dB at every corner (outside
       CI, commit 1a5f0e4, extracted core).
   * - 25
     - The logic bench compared at the falling clock edge, when its
       requests also change, so lo_en dropped for half a cycle on every pin
       change gave failures = 0.
     - a class of logic faults unseen
     - rtl/tb/tb_savor_ctrl.sv counts every output change that is neither
       at a rising clock edge nor at the assertion of reset as a failure.
     - tests/test_logic_mutants.py applies tests/mutants/lo_en_glitch.patch
       to a copy of rtl/ and runs the bench: 718 changes between edges and
       failures = 718, where the bench before this change printed
       failures = 0 on the same mutant. Row logic_bench: 0 on the design.
   * - 26
     - The correction broadcast a standard read at one frequency across the
       band without error (corrected error up to 0.21), and a NaN reading
       raised numpy's own message.
     - wrong answer in use
     - error_terms requires equal shapes (a scalar counts as one point) and
       rejects a non-finite reading or known reflection with the standard's
       name.
     - tests/test_correction.py: a one-frequency reading beside a band, a
       scalar known short beside band readings, and NaN and infinity in
       each standard's reading and known reflection.

5. Review of the plan for the centred bridge and the drawn macro
----------------------------------------------------------------

The plan for the centred bridge and the drawn macro was first written with
12.5 ohm arms to reach the 25 dB stretch. Its review worked the cases with
small numpy models of the bridge and the leakage paths, and the plan was
changed as below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - With an open at the port the gate swings twice the incident wave
       whatever the arms, and the buffer's common mode grows from 1.67 a to
       1.80 a with 12.5 ohm arms, so open-port P1dB at ss_cold would fall
       by about 0.4 to 0.7 dB.
     - thins the worst margin of a locked row
     - The arms stay at 16 units (24.8 ohm as drawn).
     - Row compression. The CI run of commit d1975f6: -5.17 dBm at ss_cold with
       an open, the worst, with the fit window moved after the LO bias settles
       (failure note 52).
   * - 28
     - Per incident wave, as the specification states gain, the bridge's
       output falls from 0.671 a to 0.401 a with 12.5 ohm arms (-4.5 dB),
       conversion gain at ff_hot would fall to about 10 dB and the noise
       estimate would rise 4.5 dB.
     - degrades two margins
     - The arms stay at 16 units. Shortening every unit by 50 nm costs about
       0.06 dB of signal.
     - Row conversion_gain. The CI run of commit d1975f6: 14.44 dB at ff_hot,
       the worst, against 14.52 dB before the units were shortened and the
       buffer redrawn.
   * - 29
     - The stretch window with 12.5 ohm arms (Rref 50.43 to 51.02 ohm) is
       narrower than the Rref arm's wiring (about 0.6 ohm), which
       capacitance-only sign-off never sees.
     - the stretch cannot be shown met
     - Ra and Rb wiring drawn alike (no imbalance in the estimate), the
       estimate covering every path, Rref centred on the sign-off netlist
       with the estimate's figure stated beside it.
     - Finding 22. The datasheet gives directivity with the estimated wiring
       beside the sign-off figure.
   * - 30
     - The LO input's 50 ohm termination returns 6.3 mA peak at 0 dBm into
       the vss that holds the coupler's references, and the LO driver's
       switching current shares vdd and vss with every block. With vss
       behind 0.5 nH and 0.2 ohm the leakage bench read -34.4, -35.2 and
       -33.4 dBm at tt, ss_cold and ff_hot.
     - fails a locked row on silicon, unseen by the bench
     - The LO driver gets its own supply domain (lo_vdd, lo_vss, its own
       substrate region), and the leakage bench puts every supply and
       ground pin behind its own package model.
     - savor_rx has lo_vdd and lo_vss, which carry only the LO driver with
       its termination and decoupling. The lo_leakage rows are judged on the
       leakage bench with vdd, lo_vdd, vss and lo_vss each behind 1 nH and
       0.5 ohm: -65.46, -65.57 and -63.74 dBm at tt, ss_cold and ff_hot,
       every block extracted (.ci/run of commit 87d17bd), against -34.4 dBm
       at tt with vss alone behind 0.5 nH before the split. The drawn
       macro's leakage row follows with the macro.
   * - 31
     - With 25 ohm arms and 50 ohm at the port, a current into port, rfin or
       ref reaches the port through about 26, 14 and 10 ohm, so 1 fF into
       rfin gives -63.8 dBm rather than the -70 dBm planned.
     - overstated margin
     - A budget of 0.3 fF of net coupling into each of port, rfin and ref.
     - Not built yet: the leakage row of the drawn macro. The split supply
       domains that the budget adds to are in the lo_leakage rows.

6. Review of the centred bridge, the dead-circuit checks and the model
----------------------------------------------------------------------

The landed repairs were read as netlists, configurations and the pending
list, and run from a clean clone. Two findings were added to the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 32
     - The IF amplifier's output common mode sat up to 0.18 V from vcm on the
       fixed mismatch seeds (sigma about 55 mV at tt), and the same seed
       gave the worst supply rejection. The CM error amplifier had 10 kohm
       between its sources, so its gain was below 1 and the mismatch of its
       diodes and of the first-stage loads reached the output multiplied.
     - degrades supply rejection and output headroom
     - A five-transistor CM error amplifier with a DC gain of about 35,
       48 um2 pair devices and a mirror load, a lag network that sets the CM
       loop's gain above 18 MHz, and fixed first-stage loads with CM-steered
       loads beside them, each a single instance placed common-centroid.
       The bias input is decoupled so that supply ripple on its current does
       not move the output common mode (failure note 75).
     - The IF amplifier's own row (signoff/savor_if_amp.toml): output common
       mode within 30 mV of vcm on five seeds at every corner, extracted.
       The supply check's common-mode window is back at 30 mV. Stability
       rows on the extracted amplifier.
   * - 33
     - make installs requirements.txt with python3 -m pip, which a fresh
       Debian-style Python refuses as an externally managed environment, so
       the README's two commands stop at their first step on such a machine.
     - the set-up fails on such a machine
     - A virtual environment under build/ first on the path of every recipe.
     - Not built yet. This machine and CI use a Python that accepts the
       install.
   * - 34
     - Behind the package, the core supply resonated near 2.1 GHz. Open-port
       P1dB -10.75 dBm at ss_cold.
     - misses a row
     - Damped decoupling and 101 ohm buffer loads.
     - Compression rows at 2.01 GHz and the core supply's peak rows,
       schematic and extracted; make compression-peak at 0.41 GHz, outside
       CI.
   * - 35
     - Standards read at one supply or temperature fail at another; ripple
       reaches the reading through the IF phase, unbounded by the
       supply-to-IF row.
     - misleads a user
     - Datasheet sections 6 and 3 say so.
     - Documents only, no run.

7. Simulation cost
------------------

The CPU time of each bench at tt is listed below. It was taken with
``make cputime``, which runs ``signoff sim signoff/savor.toml BENCH --corner tt
--samples 0`` under /usr/bin/time on the 8-core development machine, on the
schematic before the mixer's hold level got its own divider. The whole of
.ci/run, with both configurations, took 1792 s of wall time and 123 CPU
minutes in a fresh clone on 8 cores. The startup bench at ss_cold is the
longest single run, at about 12 minutes.

With the four core blocks drawn and simulated extracted, their fingers merged,
and with the bottom-of-band chain and the four block configurations added,
.ci/run of commit 7e3f136 took 1608 s of wall time and 107 CPU minutes in a
clean clone on 8 cores. With the model bench, the control logic's bench, reset
test and flow, the receiver run under savor_ctrl and their planted faults
added, .ci/run of commit d573208 took 1756 s of wall time and 148 CPU
minutes. In that run the startup bench at ss_cold began only after every run
of the rows ahead of it, and the planted gain-decode fault ran the model
bench with its chain transient at each corner after all else. A trial with
32 slots for the receiver's configuration, so that every run started at
once, took 1884 s and 190 CPU minutes, because runs that share a core cost
more CPU time. The receiver's configuration now runs alone on every core
until its startup runs begin, the other configurations then run on three
cores beside it, and the planted fault reruns a model bench without the
chain transient. With the startup bench's LO runs at a 0.25 ns step limit
(failure note 48), .ci/run of commit ab3d7ba took 1282 s of wall time and
140 CPU minutes. In that run the longest single runs were startup and
compression (360 to 400 s of wall time each, all cores busy), the chain took
about 245 s and each supply seed about 155 s. With the compression,
leakage and model windows moved after the LO bias settles, the model's
mixer term taken without the buffer, and a second entry for the Miller
fault, .ci/run of commit d1975f6 took 1259 s of wall time and 142 CPU
minutes.

With the LO driver, IF amplifier and bias block drawn and simulated
extracted, a step of every transient cost about twice as much, and the
supply bench at ss_cold took 309 s of CPU against about 160 s. The bias
block's 99 separate unit devices alone doubled it, so the receiver's
configurations take its unit devices merged as copies of one unit. The
supply bench's step ceiling went from 20 to 40 ps at its 1 GHz LO (gain
0.13 dB apart at ss_cold, 120 s against 309 s of CPU) and the chain's from
10 to 20 ps at 2 GHz (gain 0.03 dB apart, corrected error 0.00037 against
0.00029 at tt, 219 s against 357 s). The LO driver's own row runs on its
merged netlist (127 s of CPU for the configuration against 1058 s on
Magic's), and the stability bench, which now cuts the extracted amplifier,
takes about 27 s a corner. Three planted faults remake the extraction in
their copy (``make extract``). .ci/run of commit 87d17bd, with three more
block configurations, took 1368 s of wall time and 137 CPU minutes in a
clean clone on 8 cores. The table below is from the first circuit's
schematic and was not taken again.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated per run
     - CPU at tt
   * - directivity
     - two AC sweeps, 0.1 to 2 GHz
     - 3 s
   * - chain
     - two operating points, 4 x 0.3 us at a 2 GHz LO
     - 279 s
   * - compression
     - 14 x 0.13 us at a 2 GHz LO
     - 430 s
   * - supply
     - 1.2 us at a 1 GHz LO
     - 209 s
   * - leakage
     - 0.15 us at a 2 GHz LO
     - 51 s
   * - termination
     - one AC sweep, 1 MHz to 2 GHz
     - 2 s
   * - stability
     - 12 AC sweeps, 1 MHz to 10 GHz
     - 9 s
   * - startup
     - 2 x 15 us at a 0.1 GHz LO, 110 us with no LO
     - 444 s
