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
       them, so it was not adopted.
   * - 13
     - The load standard's on-off capacitance step (-18 fF) came from the
       typical schematic, and a drawn switch has another step.
     - degrades the function in use
     - The step is -24.7 fF, from the extracted switch at tt (``signoff sim
       signoff/savor_term_switch.toml term_switch_off --corner tt``), and the
       constant names that run. The schematic gave -18.5 fF.
     - Rows function_typ and function. ``make load-step`` (the chain at tt,
       four blocks extracted) gave a corrected error of 0.00032 at -24.7 fF,
       0.00077 at -34.7 fF and 0.00094 at -14.7 fF, all far inside 0.02.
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

4. Simulation cost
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
about 245 s and each supply seed about 155 s. The table below is from the
first circuit's schematic and was not taken again.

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
