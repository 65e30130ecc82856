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
     - Waits for the control logic, which is not built yet.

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
     - Waits for the control logic. The rule and its logic bench case are on
       the pending list.

3. Simulation cost
------------------

The CPU time of each bench at tt is listed below. It was taken with
``make cputime``, which runs ``signoff sim signoff/savor.toml BENCH --corner tt
--samples 0`` under /usr/bin/time on the 8-core development machine, on the
schematic before the mixer's hold level got its own divider. The whole of
.ci/run, with both configurations, took 1792 s of wall time and 123 CPU
minutes in a fresh clone on 8 cores. The startup bench at ss_cold is the
longest single run, at about 12 minutes.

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
