Design review
=============

The plan was reviewed before any circuit was drawn, and reviewed again by reading alone once the first issue of
the plan was out. Each finding below names the case that failed, what was changed and what now shows it. Where no
bench covers a finding yet, the last column says so, and the item also stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The controller registered the decision of the previous reference edge, so the loop settled into ++-- and
       the lock flag never rose.
     - Serious
     - Both candidate codes are registered and the captured decision selects one combinationally.
     - ``loop`` bench, settling run: the flag rose after 24 reference cycles at tt and at ff and held, with
       alternating decisions (run of 1eb8c3e); the transistor run's ``sign_errors``; ``tests/logic``
       closed-loop bench; the model test of one run of latency, which never locks.
   * - R2
     - A carry into C left run lengths that no code can hold, so a share of the lock points never locked.
     - Serious
     - The controller state is the run length R, and C and n are derived from R and the previous code.
     - Model tests of every residue of n at m = 8, 10 and 12; ``tests/logic`` closed-loop bench.
   * - R3
     - An early J was cleared before capture, so a cold start read late and walked to code 0.
     - Serious
     - J is held in a flop from its m-th edge until cycle 3 of the next run (see also S1 below).
     - ``bbpd`` bench (row ``bbpd_decisions``): J leading and lagging by 5 ps, 2 ns and 10 ns at every corner.
   * - R4
     - A run longer than a reference period gave alternating decisions and a false lock.
     - Serious
     - bbpd flags an overrun, and the controller takes it as late and clears the alternation count.
     - ``tests/logic`` overrun case. Not yet covered on transistors or by the model.
   * - R5
     - Power-up could leave A high or sel_ref low, and the oscillator waited for an edge that never came.
     - Serious
     - Reset and restart clear srflop and preset the divider so that sel_ref is high.
     - ``reset`` bench (row ``reset_state``). The start-up from zero supply and the bypass release are not
       covered yet.
   * - R6
     - A matching gate at the first line's output lengthened the high half, to about 52.5 %.
     - Serious
     - The gate sits between B and the second line and is sized to the set path minus the refmux delay.
     - ``duty`` bench (row ``duty``), ten mismatch samples at every corner.
   * - R7
     - The whole loop on transistors did not fit the CPU budget.
     - Serious
     - The rate was measured and the loop bench uses the two-run form (see the datasheet, simulation rate).
     - ``loop`` bench.
   * - R8
     - The model had no supply term, and the lines were too sensitive to supply for the flag to hold.
     - Minor
     - Delay is to be measured at vdd and vdd plus and minus 30 mV, and the sensitivity budgeted.
     - Not covered yet (model bench not built).
   * - R9
     - Noise on the decision breaks the alternation.
     - Minor
     - Budget of J jitter at one third of the period step, and a noisy lock run in the model.
     - Not covered yet (model bench not built).
   * - R10
     - A stopped reference froze the controller with lock high.
     - Minor
     - refdet with its own time base clears lock and raises cal_error.
     - Not covered yet (refdet not built).
   * - R11
     - The tap budget and the divider's fixed speed target contradicted each other.
     - Minor
     - t_tap is 25 to 32 ps at tt, and the divider is held to 1.2 times the measured fastest frequency.
     - ``divider`` block bench at 3.6 GHz, run outside CI.
   * - R12
     - The relock run had no CPU budget.
     - Minor
     - Folded into R7.
     - Not covered yet (relock bench not built).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The J hold latch was cleared on the falling edge of clk_ctl, so any run shorter than half a reference
       period read late at the next edge and a cold start could never lock.
     - Serious
     - The flag is cleared in cycle 3 of the next run, from the divider's clr output. A reference edge that finds
       A high in cycle m is an overrun.
     - ``bbpd`` bench, J leading by 10 ns.
   * - S2
     - A reference edge that lands as A falls in cycle m can leave a low gap on A too short to cross the lines,
       so B and J stay high and the oscillator stops until a restart.
     - Serious
     - srflop is reset-dominant, so an overlapping set acts only after the reset pulse and every low gap on A
       lasts at least one reset pulse (115 ps or more). A watchdog that clears srflop when a reference period
       passes without an edge of A is not built.
     - srflop bench (overlap sweep, every corner). The sweep of the reference across A's falling edge on the
       whole oscillator is not built; listed as ``reference_at_a_fall`` in ``signoff/pending``.
   * - S3
     - With unequal period steps, the run length of one R depends on the previous code, and at some lock points
       the decisions run late, late, early, early and the flag never rises.
     - Serious
     - None yet. The proposed fix (eps in cycles 1 and 2 after a run whose remainder is m/2 or more, so that each
       R always uses the same cycle codes) changes the controller, epsilon and the model together.
     - Not covered; listed as ``lock_point_sweep`` in ``signoff/pending``.
   * - S4
     - A part that locks hot near code 460 runs out of codes when it cools, because tracking never changes band.
     - Serious
     - The search must leave codes for the measured drift (step to the next band at a lower selg). It comes with
       the coarse search.
     - Not covered; ``coarse_search`` and ``temperature_drift`` in ``signoff/pending``.
   * - S5
     - While the reference is stopped the TSPC divider can lose its count, and when the reference returns refmux
       waits for a J edge that never comes.
     - Serious
     - The divider's preset is static, and refdet is to hold srflop clear and the divider preset while no_ref is
       asserted, releasing them on a falling reference edge.
     - Not covered; ``refdet`` in ``signoff/pending``.
   * - S6
     - Tracking kept running in bypass, where every decision reads late, and walked the code to zero.
     - Serious
     - The controller holds the code, the lock count and cal_error in bypass. A search on release comes with the
       search.
     - ``tests/logic`` bypass case.
