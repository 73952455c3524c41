Design review
=============

The plan was reviewed before any circuit was drawn, and reviewed again by reading alone once the first version of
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
     - ``model`` bench (supply term from vdd plus and minus 30 mV; stretch row ``supply_ramp``, which the model
       misses above 1 mV/us, see the datasheet).
   * - R9
     - Noise on the decision breaks the alternation.
     - Minor
     - Budget of J jitter at one third of the period step, and a noisy lock run in the model.
     - ``model`` bench (jitter estimate and the lock share of a noisy lock run). The share is 0.43 to 0.46 at tt
       and ss, so the finding still stands; see the datasheet.
   * - R10
     - A stopped reference froze the controller with lock high.
     - Minor
     - refdet with its own time base clears lock and raises cal_error.
     - ``refdet`` bench (rows ``refdet_flag``, ``refdet_quiet``, ``refdet_restart``, ``refdet_hold``) and the
       ``logic`` bench's stopped-reference case.
   * - R11
     - The tap budget and the divider's fixed speed target contradicted each other.
     - Minor
     - t_tap is 25 to 32 ps at tt, and the divider is held to 1.2 times the measured fastest frequency.
     - ``divider`` and ``epsilon`` benches at 1.2 times the fastest frequency at ff (rows ``divider_counts``,
       ``epsilon_errors``).
   * - R12
     - The relock run had no CPU budget.
     - Minor
     - Folded into R7.
     - ``relock`` bench, which prints its CPU; bench times in the datasheet.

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
       lasts at least one reset pulse (115 ps or more). A reference edge that still finds A high in cycle m is
       an overrun, and the controller restarts the oscillator within that reference cycle (F4).
     - srflop bench (overlap sweep, every corner) and the ``osc_overlap`` bench on the whole core (row
       ``osc_overlap``).
   * - S3
     - With unequal period steps, the run length of one R depends on the previous code, and at some lock points
       the decisions run late, late, early, early and the flag never rises.
     - Serious
     - eps in cycles 1 and 2 after a run whose remainder is m/2 or more (eps12), so that each R always uses the
       same cycle codes, in the controller, epsilon and the model together (F3, P1).
     - Model tests and the ``logic`` bench's lock-point sweep (F3).
   * - S4
     - A part that locks hot near code 460 runs out of codes when it cools, because tracking never changes band.
     - Serious
     - The search keeps the lock point inside the band window C_LO to C_HI (F5).
     - Model tests and the ``logic`` bench's drift cases (F5).
   * - S5
     - While the reference is stopped the TSPC divider can lose its count, and when the reference returns refmux
       waits for a J edge that never comes.
     - Serious
     - The divider's preset is static, and refdet is to hold srflop clear and the divider preset while no_ref is
       asserted, releasing them on a falling reference edge.
     - ``refdet`` bench (rows ``refdet_restart``, ``refdet_hold``) and the ``logic`` bench's stopped-reference
       case.
   * - S6
     - Tracking kept running in bypass, where every decision reads late, and walked the code to zero.
     - Serious
     - The controller holds the code, the lock count and cal_error in bypass. A search on release comes with the
       search.
     - ``tests/logic`` bypass case.

Review of the first cut
-----------------------

The first cut was measured, and the findings below come from those runs and from a reading of the revised
plan. They changed the delay line, the code register, the controller's search and restart rules, the loop
bench and the CI budget.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Each line took 711 ps from input to output at tt, band 0, C = 0, so the period at code 0 was about 1.8 ns
       and code 51 gave 322 MHz at ss against 600 MHz. The band switches moved a tap by 3 to 5 % a band.
     - Serious
     - A new line: a one-stage lead-in, a pseudo-differential tap chain of one inverter delay a tap, a
       one-level selector a parity and a faster interpolator output stage, with band loads that move a tap
       about 1.4 times a band.
     - ``tuning`` bench, rows ``f_code10``, ``f_code90`` and ``band_overlap`` at every corner.
   * - F2
     - The line register and its decode settled 350 to 690 ps after the line's output rose, outside the window in
       which a code change is safe at small selg.
     - Serious
     - The code is held in latches that are open only while the line is idle (output and input low), and line 2
       copies line 1 in its own idle window.
     - ``dline`` bench (row ``code_change``): the load instant swept across a whole cycle in 20 ps steps at every
       corner.
   * - F3
     - With unequal steps the run length depended on the previous code, and 2 of 600 lock points never held lock
       (m = 8, steps of 0.88 and 1.16 delta-t, decisions ++-- for ever).
     - Serious
     - The eps12 rule with n = r - 2e in the controller, epsilon and the model.
     - Model tests and the ``logic`` bench: lock points at every residue of n across two carries, steps within
       plus or minus 0.5 delta-t, m = 8, 10 and 12.
   * - F4
     - A reference edge at A's fall in cycle m, or a count lost while the reference stopped, could leave the
       output dead until a host restart.
     - Serious
     - An overrun restarts the oscillator within its own reference cycle (osc_rst_n released while ckref is
       low), and refdet holds srflop clear and the divider preset while the reference is missing.
     - ``osc_overlap`` bench (row ``osc_overlap``), ``refdet`` bench, ``logic`` bench stopped-reference case.
   * - F5
     - The search could lock near code 460, and the code then ran out as the part cooled.
     - Serious
     - The search keeps the lock point inside the band window C_LO to C_HI, set from the drift ratio D that the
       model bench measures.
     - Model tests and ``logic`` bench cases that lock hot and cool to -40 C, and lock cold and heat to 125 C.
   * - F6
     - The divider and epsilon worked only to about 2 GHz with n above 0 at ff, and eps settled 120 to 230 ps
       after A.
     - Serious
     - Faster divider and epsilon, checked at 1.2 times the fastest oscillator frequency at ff.
     - ``divider`` and ``epsilon`` block benches.
   * - F7
     - The ten-cycle transistor run took over 70 minutes at ff on a loaded machine, and CI time was not known to
       fit.
     - Serious
     - Fewer devices in the transistor deck, the CPU a simulated ns measured at every corner, and every CI
       run's time recorded.
     - ``loop`` and ``relock`` benches print the CPU a simulated ns; the datasheet records the CI times (the
       clean-clone run of e9ae8ea took 1 h 08 min 41 s on eight cores).
   * - F8
     - The fit ran the oscillator without the loads that A, B and J carry in the core, so the transistor run
       started about 35 delta-t from its own lock point, walked, and read period_pp of 548 ps at tt and 2159 ps
       at ff. Both misses stood under a pending row that named only ss.
     - Serious
     - The fit runs in the core with every load, the transistor run starts at its own lock point and warms up,
       and every pending row names each corner where it misses.
     - ``loop`` bench (rows ``period_pp``, ``run_count``, ``decision_sign``), met at every corner in the clean-clone
       CI run of e9ae8ea.
   * - F9
     - The tuning bench at ss ran close to its 40-minute time-out on a loaded machine, and a clean-clone CI run
       timed out there.
     - Minor
     - Every bench's time is measured and its minutes set to at least twice that.
     - ``signoff/lavmul.toml`` and the datasheet's table of bench times.

The plan's revision
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The first eps12 rule set n = r - 2 eps12, which is wrong at every carry of C (after R = 10C+9,
       R = 10C+10 needs n = 0, not -2).
     - Serious
     - n = r - 2e with e = C_prev + eps12 - C.
     - Model tests across carries in both directions, ``logic`` bench lock points, and the planted fault
       ``eps12_carry`` that the ``logic`` bench catches.
   * - P2
     - Leaving bypass or changing m could leave lock high and end the search at once.
     - Serious
     - Leaving bypass, a change of m, a restart and an overrun clear lock and the alternation count, restart the
       oscillator and discard the first decision after it.
     - ``logic`` bench cases for a long bypass and its release and for a change of m while locked.
   * - P3
     - Relock after four fine codes took about 40 reference cycles at m = 8, too long for CI on transistors.
     - Serious
     - Whole-code steps after three identical decisions, off after a turn until lock or 2m identical decisions.
     - Model test (every lock point locks, relock 14 to 28 cycles), ``logic`` bench relock case, ``relock``
       bench.
   * - P4
     - With a replica tap, code C+1 had two delays, and up to m - 2 times the replica error reached the last
       cycle.
     - Serious
     - No replica: both interpolator inputs are taps of the line, so w = 16 at selg s and w = 0 at selg s+1
       put every unit on the same tap.
     - ``dline`` bench, carry steps through eps and through the code at every corner.
   * - P5
     - The first tuning budgets did not close at their own limits (P0 of 0.85 ns with 32 ps taps gives 637 MHz
       at code 51 at ss).
     - Minor
     - P0 at most 0.80 ns at tt and band steps of at least 1.35.
     - ``tuning`` bench at every corner.

Review of the second cut
------------------------

The clean-clone CI run of the second cut (commit 115f72e) was read run by run. One finding came from the loop
bench's fit deck at ss, where a code step of eight crossed a coarse tap.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A one-code step across a coarse tap made the cycle in which it took effect 246 ps short (159 to 160) or
       286 ps long (160 to 159) at ss, and 168 and 214 ps at tt. The latches opened at the very end of the idle
       window and the column lines took about 0.8 ns to switch, so the edge met the old column. A lock point
       next to a tap boundary would cross it every other reference cycle.
     - Serious
     - Built and measured in design runs, not yet in the line: the code latches open in the recovery phase,
       their outputs are driven, and the row and column lines get drivers of their own. That leaves 9 to 13 ps
       a cycle at a column crossing and up to 48 ps (ss) at a row crossing, but it makes the period at band 0,
       code 0 alternate by up to 90 ps over the first cycles after a start at ss, which the model bench's
       table cannot take yet, and its CI run has not been completed.
     - Not covered yet (``code_crossing`` in ``signoff/pending``).

Review of the second cut's netlists and waveforms
-------------------------------------------------

The second cut's netlists, waveforms and pending list were read again as at a design review, and the plan's
Code, Code crossings, Controller, Budgets and Verification sections were revised. The findings below that bear on
the delay line, the bias and the loop bench are built in the third cut. The rest of that review (whole-code steps
in noise, the jitter estimate with the loop, the lock share) belongs to the controller and the model and is
listed in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 32 28

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - G1
     - ``ibias`` biased nothing. The line had no starving devices since its redesign, so the bias lines reached
       only wire loads, and the ``ibias`` bench loaded the reference with a header and footer pair that the
       design did not contain. The period moved about 10 % over 60 mV.
     - Every stage of both tap chains gets a shared header (24 um) and footer (12 um) rail, gated by ``vbp``
       and ``vbn``. ``ibias`` is sized for that load and the benches hold reset for 30 ns, until it has
       settled (the duty bench 12 ns, see ``lavmul/duty.py``). The light starving leaves the supply sensitivity near 2 %/% (``doc/failures.rst``), so the
       plan's 0.3 %/% is not met.
     - ``ibias_start`` with the lines' own rail devices as load, ``model.supply_sensitivity_pct``, the
       stretch row ``supply_ramp``.
   * - G2, V1, V6
     - A one-code step across a coarse tap made the cycle in which it took effect 168 ps short at tt and
       246 ps at ss (214 and 286 ps long the other way), because ``codereg`` latched binary selg and ``coarse``
       decoded it after the latch. An error against the step's sense stops the lock where the lock point
       straddles a carry.
     - The code is decoded before the register (``codedec``), ``codereg`` holds the row, column, parity and
       interpolator enables with strong drivers, and ``coarse`` takes the decoded lines.
     - Rows ``crossing_against`` and ``crossing_with`` (model bench, crossing decks on the whole core at the
       loop's load timing), ``period_pp_points`` and the model's count of lock points that never hold lock,
       ``carry_lock`` on transistors at tt.
   * - G9
     - The steady period fell at every carry (224 ran 4.8 ps faster than 223 on the whole core at tt,
       band 1), because the row and column lines' weak NOR drivers were pulled by the odd stack that shares
       them.
     - Decoded select lines driven from the register's output stages, so coupling no longer moves them.
     - Row ``carry_step``. The model's oscillator takes the measured steps through the code and through eps
       separately.
   * - Carry continuity
     - Steps at a carry each within 0.5 LSB of the mean do not keep every lock point in lock. With the step
       through the code 0.5 LSB short and through eps 0.5 LSB long, the run just below a carry outlasts the run
       at the carry (the run length is m times the code step less m - 1 times the eps step), and a lock point
       that drifts there drops lock. Continuity between w = 16 through eps and the next selg must be within
       about one step over m - 1.
     - Not fixed in the controller yet (a controller that keeps C where it can would help, see the plan).
     - Logic bench drift cases ``drift_*_eps_long`` and ``drift_*_eps_short``, the failing ones listed in
       ``signoff/pending``; model tests of the lock-point sweep.
   * - Power-up
     - The select latches power up holding any code, and line 1's load gate stayed shut through reset, since
       ld is low there. In the start-up deck at tt they held band 1 and the odd stack where the code was
       band 0, C = 0; the first run went out on that code, changed band and stack at its first load and
       stopped (rows ``startup_state`` at tt and ``bypass_hold``, ``bypass_release`` at ff missed in the
       clean-clone CI run of 395a1e3).
     - The load window is also open while rst_n is low, so reset loads the code before the first run.
     - Rows ``startup_state`` (three corners), ``bypass_hold`` and ``bypass_release`` (ss and ff), all
       from zero supply.
   * - G6
     - period_pp at tt was met by 0.6 ps because the transistor run started a few steps off the transistors'
       own lock point and walked in during the measured cycles.
     - The loop bench brackets the lock point on the core between two neighbouring codes before the
       transistor run. Where its decks do not bracket it, the extrapolated start stays at or above the longest
       length that read early (at ff the extrapolation from the run nearest the edge had started one length
       below a run that read early, and first_turn read 2 in the clean-clone CI run of a38786b).
     - Row ``first_turn`` (decisions turn from the first measured cycle), ``period_pp``.
   * - G8
     - ``doc/plots/plots.py`` imported matplotlib, which ``requirements.txt`` did not list.
     - matplotlib listed, and ``make plots RUN=<spec folder>`` draws the plots.
     - CI's set-up installs it.
   * - V4
     - With whole-code steps the relock count is a sawtooth in the start's offset from lock. The model started
       32 steps below its own lock point, where the transistor runs started 15 below, 3 above and 16 below
       theirs at tt, ss and ff (25 % at ff in the clean-clone CI runs of a38786b and 2252a34).
     - The model's relock keeps the transistor run's start length, its controller is preset as the deck's RTL
       is, and its reference period moves so that its run 1 ends where the transistor run's did. The
       transistor run's stop at 1.2 times the model's count plus one is not built (it stops when the flag
       rises). The deck and its tables start from their operating points with ibias settled, since a 20 ns
       hold from a supply ramp at tt had moved run 1's J_m error by 5.6 ps and the transistor count from 14
       to 22 (``doc/failures.rst``).
     - Row ``model_agreement`` (relock bench, every corner); ``tests/test_relock.py``.
   * - Relock table
     - The relock model went straight through codes scattered by 1.5 ps, so at ff it counted 14 cycles against
       21.
     - A quadratic through the measured codes.
     - Row ``model_agreement``; ``tests/test_relock.py`` (ff case).
   * - Lock in noise
     - A closed schematic-core loop at tt outside the benches (m = 10, C = 214) never raised the flag: J_m lay
       1.5 to 2.6 ps from the reference, across bbpd's threshold.
     - Not built (``loop_in_noise``).
     - ``model.lock_share``.
