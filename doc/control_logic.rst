.. ============================================================================
.. control_logic.rst  Control logic savor_ctrl
.. ============================================================================

SAVOR control logic
===================

1. Design
---------

savor_ctrl (rtl/savor_ctrl.sv) drives the receiver's control pins from a
40 MHz clock. Each rising edge registers the gain, load-standard and LO
requests straight into the flops that drive g10, g20, term_en and lo_en. A
timer holds ready low while the IF settles after a change of those pins, so
the back end samples only a settled IF.

The module has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk_i
     - input
     - Clock, 40 MHz
   * - rst_ni
     - input
     - Reset, active low, asynchronous assert and synchronous release
   * - gain_req_i[1:0]
     - input
     - Gain request: 0 for 0 dB, 1 for 10 dB, 2 and 3 for 20 dB
   * - load_req_i
     - input
     - Load standard request (termination switch on)
   * - lo_req_i
     - input
     - LO request
   * - g10_o, g20_o
     - output
     - Gain pins, high for 10 dB and 20 dB
   * - term_en_o
     - output
     - Termination switch pin
   * - lo_en_o
     - output
     - LO driver enable
   * - ready_o
     - output
     - IF settled, high when the back end may sample

2. Ready timing
---------------

A wait starts on the clock edge that changes a pin, and ready rises on the
edge after the wait's last cycle when nothing else has changed. The waits are
given in the table below.

.. list-table::
   :header-rows: 1

   * - Event
     - Wait
   * - Release of reset
     - 512 cycles (12.8 us)
   * - Rise of lo_en
     - 512 cycles, restarted even when a wait is running
   * - Fall of lo_en
     - 64 cycles (1.6 us)
   * - Change of g10, g20 or term_en
     - 64 cycles

A 64-cycle wait never shortens a wait already running. A fall of lo_en is
treated as an ordinary change, because the IF moves when the LO parks and the
back end must not sample it during that step. A gain request that leaves the
pins as they are (2 followed by 3) starts no wait.

3. Reset
--------

rst_ni clears a two-flop synchroniser at once, and the synchroniser's output
resets every other flop asynchronously. Reset gives g10 = g20 = 0, the switch
off, lo_en = 0 and ready low. The synchroniser releases the core on the
second rising edge of clk_i that sees rst_ni high, and that edge starts the
512-cycle wait, so ready rises 513 cycles after the first edge that sees
rst_ni high.

4. Verification
---------------

rtl/logic.sh compiles and runs two benches in Icarus Verilog with
``iverilog -g2012``. The logic bench (rtl/tb/tb_savor_ctrl.sv) compares every
output with a cycle-level reference model on each falling clock edge. It runs
the directed cases below and then 100,000 cycles of random requests with
occasional asynchronous resets, from a fixed seed, and prints ``failures``.
It also fails when the random run never covers a reset, a rise of ready, a
rise of lo_en during a wait or a change during a long wait. Every output is a
flop, so any output change that is neither at a rising clock edge nor at the
assertion of reset counts as a failure too, which the sampled comparison
alone would miss when a glitch is gone by the falling edge.

.. list-table::
   :header-rows: 1

   * - Case
     - Sequence
     - Ready low (cycles)
   * - reset_wait
     - Release of reset, counted from the first edge that sees rst_ni high
     - 513
   * - lo_rise
     - Rise of lo_en from a settled state
     - 512
   * - gain_10dB, gain_20dB, load_on
     - One pin change
     - 64
   * - gain_code_3_same_pins
     - Gain request 2 followed by 3
     - 0
   * - lo_rise_in_short_wait
     - Rise of lo_en 10 cycles into a 64-cycle wait
     - 512
   * - lo_fall
     - Fall of lo_en
     - 64
   * - gain_in_long_wait
     - Gain change 10 cycles after a rise of lo_en, counted from the change
     - 502
   * - change_at_end_of_wait
     - Change in the last cycle of a 64-cycle wait
     - 64
   * - reset_with_lo_requested
     - Release of reset with lo_req_i high
     - 514

The reset test (rtl/tb/tb_savor_ctrl_reset.sv) holds the requests at X
through reset, asserts and releases rst_ni between clock edges three times,
and samples every output bit just after each clock edge from the first
assertion on. It prints ``unknown_outputs``, the number of samples that are X
or Z.

The planted fault tests/faults/ready_not_restarted.patch ties the restart of
the long wait to the fall of lo_en. In the faults check of the CI run of
commit 0c1d839 (RTL in Icarus), the logic bench printed ``failures = 16198``
with it applied, and ``failures = 0`` without it.

A mutant outside the fault list, tests/mutants/lo_en_glitch.patch, gates
lo_en off while a pin change waits for the next rising edge, so lo_en drops
for half a cycle on every change. tests/test_logic_mutants.py runs the logic
bench on a patched copy of rtl/. It printed 718 changes between edges and
``failures = 718``, where the bench without the edge check printed
``failures = 0`` on the same mutant (Icarus, commit a95110e).

5. Implementation
-----------------

flow/run.sh runs the stock OpenROAD flow scripts on sky130hd, with its work
folders inside the sign-off run folder. The settings are given in the table
below.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Clock
     - 25 ns, uncertainty 0.2 ns setup and 0.05 ns hold
   * - Derate
     - 5 %, early and late, on cells and nets
   * - Slow corner
     - ss_100C_1v60 with the PDK's maximum OpenRCX rules
   * - Fast corner
     - ff_n40C_1v95 with the PDK's minimum OpenRCX rules
   * - Port budgets
     - 10 ns at most and 0.5 ns at least on requests, 10 ns and 0 ns on
       outputs, from the mean clock arrival
   * - Reset input
     - 10 ns from rst_ni to the synchroniser, no hold check
   * - Die
     - 90 um by 90 um, core 70 um by 70 um

Synthesis reads the SystemVerilog through Yosys's slang front end. Timing
repair runs after the clock tree, once the SDC has been read again on the
built tree. After routing, each corner is timed in its own OpenROAD session
on a fresh extraction.

``violations`` is the sum of the routing DRC markers found by the router's
checker on the final layout, the nets that break the antenna rule, the
unrouted nets, and the slew, capacitance and fanout violators at both
corners. ``slack_slow_ns`` and ``slack_fast_ns`` are the worst of the setup,
hold, recovery and removal slacks at each corner.
