lavmul datasheet
================

lavmul multiplies a 50 MHz reference by m = 8, 10 or 12. An SR flip-flop (srflop) and two equal delay lines
form an oscillator. A reference edge sets the flop, the edge crosses the first line and resets the flop, then
crosses the matching gate and the second line and sets the flop again through the reference multiplexer
(refmux). After m output cycles the divider hands refmux back to the reference, so the next reference edge
starts the next run and timing error never builds up past one reference period. The phase comparator (bbpd)
times the m-th J edge against the reference edge, and the controller moves the delay code by one step each
reference cycle.

Each delay line is a chain of 33 skewed pseudo-differential stages (every tap exists in true polarity one
inverter delay after the one before), an even and an odd tap selector of one level each, and a 16 + 16 unit
interpolator between the two selected taps. Three pmos loads on every stage, switched in as a thermometer by the
band, lengthen the tap delay by about 1.4 times a band. The fine code is C = 16 selg + seln, and the epsilon bit
adds one unit to the late side for some cycles of a run, so a run can be lengthened by one period step at a time
while no cycle differs from another by more than two steps. The chain carries a pulse of its own, about 200 ps
long, and each line precharges its selector nodes after its output has risen, so no edge is left in a line when
the next one enters. The controller's code is decoded ahead of the lines (codedec) into row, column, parity and
interpolator enable lines, and each line latches those decoded lines once a run. The latches open at the start of
the line's recovery phase in cycle 2 and close as its input rises, so the select lines settle with nothing to
decode after the latch and no edge near the taps that they switch. Line 2 copies line 1's latched lines every
cycle. Every stage of both chains draws its current through a header and a footer rail gated from ibias, which
slows the line by about 6 % at ss.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ckref
     - in
     - 50 MHz reference
   * - ckout
     - out
     - 400, 500 or 600 MHz into a 100 fF clock-tree input
   * - rst_n
     - in
     - asynchronous reset of the controller, which clears srflop and presets the divider
   * - clk_ctl
     - out
     - controller clock, the reference delayed by about 300 ps; the register port is synchronous to it
   * - psel, penable, pwrite, paddr[3:0], pwdata[15:0], prdata[15:0], pready
     - in/out
     - APB3 register port
   * - lock, cal_error
     - out
     - also in STATUS
   * - vdd, vss
     -
     - 1.2 V supply

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Access
     - Fields
   * - 0x0
     - CTRL
     - RW
     - [1:0] m_sel (0: m = 8, 1: 10, 2: 12), [2] open_loop, [3] bypass, [4] restart (self-clearing)
   * - 0x4
     - CODE_SET
     - RW
     - [14:13] band, [12:8] selg, [7:4] seln, [3:0] n, used in open loop
   * - 0x8
     - CODE
     - RO
     - live band, selg, seln and n, same layout
   * - 0xC
     - STATUS
     - RO
     - [0] lock, [1] cal_error, [2] code_low, [3] code_high, [4] too_fast, [5] lost, [8:6] state, [9] last
       decision early, [10] last decision an overrun, [11] too_slow, [13:12] binary-search bit on trial,
       [14] whole-code steps enabled, [15] eps12 of the code presented

Every register resets to 0 except STATUS, which reads 0x4040 (state 1, whole-code steps enabled). In CODE_SET the
n field is used as min(n, m - 2). STATUS state is 1 restart, 2 coarse search, 3 binary search, 4 tracking, 5
open loop and 6 bypass. The causes [2] to [5] and [11] hold until the next search starts.

.. list-table::
   :header-rows: 1

   * - Cause
     - Raised when
   * - too_fast
     - a late decision or an overrun on a run at band 0, C = 0, n = 0 (the reference is too fast)
   * - too_slow
     - an early decision in the coarse search at band 3, selg 28 or above (the reference is too slow)
   * - code_low, code_high
     - tracking drives C below 0 or above 511
   * - lost
     - refdet flags a stopped reference (no_ref); cal_error also follows no_ref itself

Controller
----------

After reset, a restart, a change of m or the release of bypass the controller searches from the shortest delay
(band 0, C = 0). While bbpd reads early, selg steps up once a reference cycle, and past selg 28 the band steps up
and selg restarts at 3. At the first late decision selg steps back one and a four-step binary search sets seln.
If the code found lies outside the band window (C_LO = 100 to C_HI = 300) and a band on that side exists, the
search moves one band and starts again from C = 0, so that tracking has room for the delay to drift with
temperature and supply. Tracking keeps the run length R = mC + r and moves it by one step a reference cycle. The
code of cycles 1 and 2 is c12 = C_prev + eps12, with eps12 set when r is at least m/2, and n = r - 2(c12 - C), so
every run of a given R uses the same cycle codes whatever came before. After three identical decisions R moves
by m (a whole code) until the decision turns.

An overrun (the reference edge arriving before cycle m ended) reads as late, clears lock, and restarts the
oscillator within its own reference cycle: osc_rst_n and div_preset_n fall about 200 ps after clk_ctl rises and
rise on its falling edge, while the reference is low, so the next reference edge starts a whole run. The first
decision after any restart is discarded. refdet flags a reference that stopped for about 100 ns, and while it
flags it holds srflop clear and the divider preset. When the reference returns, the loop restarts the
oscillator and carries on with its code.

Open loop holds the code at CODE_SET and stops the updates while decisions and the lock flag keep running.
Bypass holds the code, the lock count and cal_error, and presets the divider so that refmux passes only the
reference (one output cycle a reference edge). The lock flag rises after eight alternating decisions and drops
after three identical ones.

Results
-------

The specification's rows are tabulated in ``README.md``. The figures of the model, loop, tuning and duty benches
below come from the same run, ``.ci/run`` in a clean clone of commit c7f07ef on an eight-core machine, all from
the schematic with estimated wire loads. Every deck of that run started from its DC operating point with reset
held 2 ns. Its model bench gave the figures of the run of 2c82e2e, and in the run of 4a3648f, whose decks held
reset 20, 27.5 and 15.5 ns at tt, ss and ff (the relock bench 30 ns), the figures that the runs share were within
0.1 ps in the crossing decks and 0.7 ps in the lock-point sweep's worst period_pp. The model bench's figures come from the model fitted to that
corner's schematic runs, and the jitter figures are estimates from ``.noise`` and the delay cells' impulse
sensitivity. ``signoff/pending`` lists what is not met.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - Oscillator period at band 0, C = 0 (P0)
     - 834 ps
     - 1213 ps
     - 606 ps
     - ``model``
   * - Interpolator step, smallest and largest at the m = 10 lock tap
     - 0.74 and 1.20 LSB
     - 0.81 and 1.21 LSB
     - 0.64 and 1.25 LSB
     - ``model``
   * - First-cycle error after a step across a selg carry, up and down (positive is long)
     - +6.19 and +3.86 ps (207/208)
     - +10.43 and +8.87 ps (143/144)
     - +2.94 and +2.02 ps (239/240)
     - ``model``, crossing decks on the core
   * - The same across the row boundary 127/128, and across 15/16
     - -0.88 and -4.71 ps, -1.78 and -0.87 ps
     - -2.39 and -10.28 ps, +4.30 and +6.14 ps
     - +0.34 and -1.90 ps, +4.20 and +1.24 ps
     - ``model``, crossing decks
   * - Floor of the crossing decks (runs that change nothing)
     - 0.24 ps
     - 1.77 ps
     - 1.22 ps
     - ``model``, crossing decks
   * - Steady step at the lock band's carry through the code and through eps, in mean steps
     - 1.10 and 1.11
     - 1.23 and 1.08
     - 1.03 and 1.15
     - ``model``, crossing decks
   * - Lines' supply sensitivity at band 0, code 256
     - 2.12 %/%
     - 2.21 %/%
     - 1.95 %/%
     - ``model``
   * - Matching gate and set path (in the oscillator)
     - 58.4 and 164.9 ps
     - 83.1 and 237.3 ps
     - 41.6 and 120.8 ps
     - ``model``
   * - refmux, reference path minus loop path (in the oscillator)
     - -0.03 ps
     - -1.42 ps
     - 1.39 ps
     - ``model``
   * - bbpd offset at the pins
     - 0.96 ps
     - 1.58 ps
     - 0.67 ps
     - ``model``
   * - Drift ratio D (band 0, code 256)
     - 1.289
     - 1.341
     - 1.263
     - ``model``
   * - Jitter estimate by source: chain, selector, interpolator, flop and mux, clkbuf
     - 0.68, 0.48, 0.32, 0.87, 0.13 ps
     - 0.81, 0.74, 0.52, 1.46, 0.22 ps
     - 0.47, 0.32, 0.22, 0.46, 0.08 ps
     - ``model`` (estimate)
   * - Phase noise estimate at 100 kHz, 1 MHz, 10 MHz
     - -113.2, -121.8, -126.5 dBc/Hz
     - -109.6, -118.2, -122.8 dBc/Hz
     - -117.1, -125.9, -130.9 dBc/Hz
     - ``model`` (estimate)
   * - J_m jitter estimate, and the share of reference cycles with the lock flag up
     - 2.43 ps, 0.48
     - 3.63 ps, 0.66
     - 1.52 ps, 0.97
     - ``model`` (estimate)
   * - Loop transistor run (one lock point, no noise): lock fit's start, decisions, period_pp
     - 2120, ELELELELEL, 6.9 ps
     - 1412, ELELELELEL, 10.7 ps
     - 2431, ELELEELELE, 17.0 ps
     - ``loop``
   * - Lock fit: decks, CPU
     - 1, 500 s
     - 1, 482 s
     - 2, 1194 s
     - ``loop``
   * - Reference edges across A's fall that start no run within one reference cycle
     - 0 of 22 edges
     - 0 of 22
     - 0 of 22
     - ``osc_overlap`` (row ``osc_overlap``)
   * - codedec select lines away from the code format over 32 codes, loaded by the open codereg
     - 0 of 32 codes
     - 0
     - 0
     - ``codedec`` (row ``codedec_truth``)
   * - refdet flag after the last reference edge, false flags
     - 99.3 ns, 0
     - 122.1 ns, 0
     - 78.2 ns, 0
     - ``refdet`` (rows ``refdet_flag``, ``refdet_quiet``)
   * - divider wrong runs and flags (A at 1500, 1000, 1923 MHz)
     - 0
     - 0
     - 0
     - ``divider`` (rows ``divider_counts``, ``divider_flags``)
   * - epsilon wrong and early eps, and eps settled after A (same A)
     - 0, 166.7 ps
     - 0, 230 ps
     - 0, 124.8 ps
     - ``epsilon`` (rows ``epsilon_errors``, ``epsilon_early``)
   * - Start-up errors from zero supply, both srflop states, and first A edge
     - 0, 174.4 ps
     - 0, 249.9 ps
     - 0, 127.0 ps
     - ``startup`` (row ``startup_state``)
   * - Bypass and release errors
     - not run
     - 0
     - 0
     - ``startup_bypass`` (rows ``bypass_hold``, ``bypass_release``)
   * - srflop and divider outputs wrong after reset
     - 0
     - 0
     - 0
     - ``reset`` (row ``reset_state``)
   * - ibias started from a 100 ps supply ramp with both lines' rails as load, vbn and vbp, settled within 2 mV
     - 0.918 and 0.155 V, 17.3 ns
     - 0.908 and 0.161 V, 25.0 ns
     - 0.926 and 0.160 V, 12.9 ns
     - ``ibias`` (row ``ibias_start``)
   * - Power at 500 MHz into 100 fF
     - 3.89 mW
     - 2.87 mW
     - 5.43 mW
     - ``loop``, transistor run
   * - CPU a simulated ns, whole core (2,232 transistors), 20 ps step
     - 5.75 s, 5.78 s
     - 5.40 s, 5.37 s
     - 6.50 s, 6.44 s
     - ``loop`` transistor run and ``relock`` deck

With the decoded register the steady steps at a carry lie within 0.25 of the mean step at every corner, and
the first cycle after a crossing is within 10.5 ps of the steady period. But a step down across a selg carry
runs its first cycle 2 to 9 ps long, which is the sense that stops the lock, so the model's sweep finds lock
points just below a carry whose decisions run ++-- (``signoff/pending``). The lock flag is up on 48 % of the
reference cycles at tt and 66 % at ss, because the J_m jitter estimate is about half a run-length step there
(model figure).

The carry bench ran inside the clean-clone CI run of 395a1e3, on the cells before the registers loaded in reset
(it is now ``make carry``, outside CI, and was not run again on a38786b). At tt it took carry 207/208 in
band 1, a steady step of 13.0 ps across the carry's run lengths and a reference period of 19812.7 ps, and started
the transistor loop at run length 2079. Its decisions alternated from the first measured cycle
(ELELELELEL), so ``carry_lock`` read 1 (at most 2) and ``carry_period_pp`` 17.5 ps (at most 60 ps), both met,
with 1683 s of CPU.

P0 at tt is 834 ps in this run against the plan's budget of 0.80 ns. The tuning rows are met with margin at
every corner all the same (677 MHz at code 51 at ss), so the line was not pushed further.

The relock bench measures 13 codes of the lock band, three cycles each at the 20 ps step, and the model takes a
quadratic fitted through them, because single codes scatter by about 1.5 ps and a whole-code step is eight code
steps. The model starts from the transistor run's own offset (the transistor runs' J_m error in run 1 was
-124.3, +15.6 and -111.4 ps), and the bench prints both runs' J_m errors run by run. In the clean-clone CI run of
db897d0 (schematic) it gave 13 model and 14 transistor cycles at tt (7.1 %, the J_m errors at most 15.0 ps
apart), 16 and 17 at ss (5.9 %, 4.6 ps) and 21 and 21 at ff (0 %, 10.0 ps), as the design runs had. The fit's
residual was 0.75, 0.62 and 0.81 ps rms. The osc_overlap bench gave 0 failures of
22 edges at every corner. The loop's lock fit at ff needed its second deck and started the transistor run at
2431, where the run of 2c82e2e had started at 2432; its decisions ran ELELEELELE, with first_turn 1. Every loop figure
here is from one lock point without noise, and the model's lock-point sweep (period_pp_points, never_locked) is
without noise too; the sweep in the corner's own noise is not built yet (``loop_in_noise`` in
``signoff/pending``).

Bench times
^^^^^^^^^^^

The clean-clone run of commit db897d0 (the relock model through a fitted quadratic) ran on another eight-core
machine, where each deck took about half the CPU: 3,932 s in all (65.5 minutes: 3,683 s for the spec check,
217 s for the faults, 3 of 3 caught) with 28,369 s of user and 81 s of system CPU (474 core-minutes). Its
values equal those of c7f07ef except the relock row. Minutes from the run's start: tuning to 7; loop to 36, 33
and 47 at tt, ss and ff; model to 45; relock to 41, 42 and 61 (1,463, 1,487 and 1,954 s of CPU; transistor decks
994, 1,061 and 1,497 s); osc_overlap to 49, 53 and 52. The relock run at ff still ends the spec check. The
clean-clone run of b460d17 on the same machine took 3,881 s (64.7 minutes: 3,588 s for the spec check, 264 s for
the faults) with 27,309 s of user and 76 s of system CPU (456 core-minutes), with the same values. Minutes from
its start: tuning to 7; loop to 34, 30 and 44; model to 43; relock to 38, 40 and 60 (1,352, 1,374 and 2,014 s of
CPU; transistor decks 932, 1,000 and 1,539 s); osc_overlap to 47, 51 and 49.
The clean-clone run of 1f64cb6 on the same machine took 4,842 s (80.7 minutes: 4,535 s for the spec check,
271 s for the faults) with 34,661 s of user and 103 s of system CPU (579 core-minutes), with the same values. Each
deck took about a quarter more CPU than in the run before, on the same code. Minutes from its start: tuning to
9; loop to 42, 38 and 57; model to 56; relock to 48, 51 and 76 (1,729, 1,778 and 2,594 s of CPU; transistor
decks 1,203, 1,303 and 1,941 s); osc_overlap to 60, 65 and 63.

The clean-clone run of commit 471a740 (the relock deck started at once from a listed lock length, beside its
tables) ended SIGNOFF OPEN, exit 0, in 6,613 s (110.2 minutes): 6,216 s for the spec check and 337 s for the
faults (3 of 3 caught), with 48,042 s of user and 129 s of system CPU (803 core-minutes), and every figure equal to
those of c7f07ef. Its first 17 minutes shared the machine with the end of that run. Minutes from the start of the
spec check: tuning 0 to 15, 16 and 14 (tt, ss, ff); loop 0 to 65, 58 and 80 (2,780, 2,555 and 3,473 s of CPU);
model 20 to 79, 20 to 79 and 21 to 80 (4,904, 5,212 and 4,770 s); relock 22 to 71, 23 to 74 and 58 to 103
(2,387, 2,450 and 3,092 s); osc_overlap 68 to 86, 71 to 91 and 74 to 89; the deck benches to 103.

The clean-clone run of commit c7f07ef (relock from a listed band and lock code, one lock-fit deck where the
listed lead brackets the crossing, tuning one code a deck) ended SIGNOFF OPEN, exit 0, in 7,508 s (125.1
minutes): 6,851 s for the spec check and 602 s for the faults (3 of 3 caught), with 51,388 s of user and 139 s of
system CPU (859 core-minutes). Its last 17 minutes shared the machine with the next clean-clone run. Minutes from
the start of the spec check at which each run started and wrote its last figure: tuning 0 to 12, 13 and 13 (tt,
ss, ff); duty samples 0 to 20; loop 0 to 59, 55 and 78 (2,735, 2,615 and 3,669 s of CPU; lock fit 500, 482 and
1,194 s); model 17 to 76, 18 to 76 and 18 to 77 (5,112, 5,418 and 4,921 s; crossing decks 3,163, 3,370 and
3,093 s); relock 19 to 75, 20 to 79 and 55 to 114 (2,399, 2,531 and 3,486 s; transistor decks 1,640, 1,845 and
2,726 s); osc_overlap 61 to 83, 75 to 98 and 76 to 93 (1,107, 1,378 and 1,033 s); the deck benches from 76 to
106. The relock deck at ff ran alone after 106 minutes.

The clean-clone run of commit 2c82e2e (decks from their operating point, one ngspice run a core) ended SIGNOFF
FAIL, exit 1, in 8,668 s (144.5 minutes): 7,960 s for the spec check and 635 s for the faults (3 of 3 caught),
with 62,682 s of user and 187 s of system CPU (1,048 core-minutes), the load at 8.0 to 8.3 throughout. The spec
check failed on one duty sample at ff whose operating point failed under KLU (``doc/failures.rst``). Minutes from
its start at which each run started and wrote its last figure: tuning 0 to 21, 19 and 24 (tt, ss, ff); duty
samples 0 to 27; loop 0 to 103, 65 and 83 (3,897, 3,746 and 4,231 s of CPU; lock fit 1,381, 1,290 and 1,495 s);
model 26 to 85, 88 and 89 (5,477, 6,026 and 5,129 s; crossing decks 3,235, 3,654 and 3,121 s); relock 26, 26
and 65 to 127, 119 and 130 (4,491, 3,511 and 4,431 s); osc_overlap 85 to 103, 105 and 104; the deck benches
after that. The one-run-a-core bound was taken out again, since it gained no CPU (``ci_time``).

The clean-clone run of commit 7c0fd5d ended SIGNOFF OPEN, exit 0, in 8,217 s (137.0 minutes), past the 100
minutes that CI is held to and the 120 that it must finish in: 7,784 s for the spec check and 372 s for the faults
(3 of 3 caught), with 60,622 s of user and 159 s of system CPU (1,013 core-minutes). It ran on a machine where
every run took about twice the CPU of the run of 4a3648f: the loop's lock fit 1007, 957 and 1089 s at tt, ss and
ff against 515, 494 and 551 s; the model runs 6,217, 6,352 and 6,143 s of wall time (6,201, 6,700 and 5,915 s of
CPU), their niced crossing decks near a third of a core while the other benches ran. The rows that README gives
read the figures of the run of 4a3648f. On that machine the run of 37c99c5 had ended SIGNOFF FAIL in 6,905 s,
because the model bench at tt ran out of its 70 minutes; its time-out is now 150 minutes. CI needs its benches'
CPU cut, as for two cores (``ci_time`` in ``signoff/pending``).

The clean-clone run of commit 4a3648f ended SIGNOFF OPEN, exit 0, in 3,823 s (63.7 minutes): 3,609 s for the
spec check and 185 s for the faults (3 of 3 caught; the row-decoder fault now on the codedec bench, 0.5 minutes,
against about 4,000 s of CPU on the faulted model bench before), with 28,024 s of user and 73 s of system CPU,
468 core-minutes (773 in the run of 69a005d, 442 at 95623b0). A two-core machine would need about four hours, so
CI does not fit two cores yet. The decks held reset for the corner's own bias settling (20, 27.5 and 15.5 ns;
the relock bench 30 ns), the loop ran its settling run beside its transistor run, and the model bench ran at
nice 5. The machine was otherwise idle. Minutes from the first run's start at which each run started and ended
(the last file it wrote), and the CPU that it printed:

- tuning: 0 to 9.1, 8.8 and 9.7 (tt, ss, ff);
- duty: 30 samples from 0 to 11.5 minutes, 0.8 to 1.1 minutes each;
- loop: 0 to 29.1, 26.7 and 31.3, 1711, 1601 and 1852 s of CPU (lock fit 515, 494 and 551 s);
- model: 10.7 to 56.7, 56.7 and 56.4, 3044, 3312 and 2924 s of CPU (crossing decks 1652, 1832 and 1579 s);
- relock: 11.0, 11.5 and 26.7 to 36.0, 37.2 and 47.2, 1707, 1753 and 1581 s of CPU;
- osc_overlap: 29.8, 31.3 and 36.0 to 38.5, 41.4 and 43.6, 495, 590 and 450 s of CPU;
- the deck benches (startup_bypass, startup, epsilon, codechange, codedec, refdet, divider, bbpd, reset, ibias)
  from 37.2 to 53.0 minutes, 0.1 to 5.0 minutes each (codedec 0.2 to 0.3).

The third relock run now finds a worker when the first loop run ends, at 26.7 minutes, and the niced model runs,
which took the cores that the single long decks left, end the spec check at about 57 minutes.

The clean-clone run of commit 69a005d (one J-edge search shared by the loop and relock benches, the same
figures) ended SIGNOFF OPEN, exit 0, in 6,294 s (104.9 minutes): 5,411 s for the spec check and 851 s for the
faults (3 of 3 passed), with 46,231 s of user and 128 s of system CPU, 773 core-minutes, on the same work as the
run of 62de6d3 below. The loop runs ended at 58.3, 64.8 and 70.0 minutes (ss, tt, ff; 2382, 2626 and 2882 s of
CPU), the model runs at 64.5 to 66.7 (4289, 4664 and 4160 s), the relock runs at 71.8 and 72.9 (tt, ss) and, started
at 58.3 when the first loop run ended, at 90.2 (ff; 2518, 2601 and 2324 s). Every run took about 8 % more CPU
than in the run of 62de6d3, so the same benches took 6.3 minutes longer, past the 100 minutes that CI is held to.

The clean-clone run of commit 62de6d3 (the relock model's start from the transistor run's offset, the duty
samples' start codes) ended SIGNOFF OPEN, exit 0, in 5,914 s (98.6 minutes): 4,972 s for the spec check and
905 s for the faults (3 of 3 passed), with 42,613 s of user and 121 s of system CPU, 712 core-minutes (793 in the
run of 2252a34, 442 at 95623b0). A two-core machine would need about six hours, so CI does not fit two cores. The
machine was otherwise idle. Minutes from the start of the spec check at which each run started and ended, and the
CPU that it printed:

- tuning: 0 to 14.1, 15.6 and 17.0 (ss, tt, ff);
- duty: 30 samples from 0 to 19 minutes, 1.1 to 2.2 minutes each, each on one run now that its start code lies
  within 5 % of 500 MHz (against three runs of 3.5 to 4.5 minutes);
- loop: 0 to 61.3, 55.0 and 65.9 (tt, ss, ff), 2498, 2273 and 2755 s of CPU (lock fit 770, 755 and 814 s);
- model: 17.0, 17.1 and 19.0 to 60.0, 62.0 and 61.6, 4010, 4248 and 3892 s of CPU (crossing decks 1997, 2153
  and 1926 s);
- relock: 19.0, 19.1 and 55.0 to 67.2, 68.1 and 82.9, 2311, 2374 and 2090 s of CPU;
- osc_overlap: from 61 to 73 to 76, 686, 812 and 630 s of CPU;
- the deck benches (startup_bypass, startup, epsilon, codechange, refdet, divider, bbpd, reset, ibias) from 62 to
  80 minutes, 0.2 to 7.3 minutes each.

The duty samples left the workers earlier, so the model and relock runs started 6 to 8 minutes sooner than in the
runs below, but the loop runs then shared the machine with them and took 55 to 66 minutes. The third relock run
found a worker only when the first loop run ended, at 55 minutes, and ended the spec check at 82.9; it is the tail
that CI's time hangs on, 1.4 minutes inside the 100 that CI is held to.

The clean-clone run of commit 2252a34 (the lock fit's rule mended, nothing else in the benches changed) ended
SIGNOFF OPEN, exit 0, in 6,395 s (106.6 minutes): 5,476 s for the spec check and 890 s for the faults (3 of 3
passed), with 47,452 s of user and 128 s of system CPU, 793 core-minutes. That is past the 100 minutes that CI is
held to, and about 7 minutes slower than the run of a38786b below on the same benches, with the model runs
starting at 25 to 29 minutes and the third relock run at 46. Its figures equal those of a38786b except the
loop's transistor run at ff.

The clean-clone run of commit a38786b took 5,982 s (99.7 minutes) from set-up to the pending list: 5,152 s for
the spec check and 800 s for the three faults, with 43,414 s of user CPU and 115 s of system CPU for the whole
run (``/usr/bin/time``), that is 726 core-minutes, against 442 at 95623b0. A two-core machine would need about
six hours, so CI does not fit two cores. A design run of the loop bench at ff shared the machine for the
last 45 minutes of it. Minutes from the start of the spec check at which each run started, its wall time and
the CPU that it printed:

- tuning: started at 0; 14.3, 13.2 and 15.4 minutes (tt, ss, ff);
- loop: started at 0; 49.8, 42.2 and 59.2 minutes, 2279, 2048 and 2560 s of CPU (lock fit 682, 646 and 715 s);
- duty: 30 samples from 0 to about 28 minutes, 3.5 to 4.5 minutes each under load with the 12 ns hold;
- model: started at 23 to 26 minutes, 43.2, 44.7 and 43.0 minutes, 3839, 4126 and 3821 s of CPU (crossing decks
  2051, 2257 and 2002 s);
- relock: started at 26, 26 and 40 minutes, 48.8, 49.1 and 40.0 minutes, 2238, 2299 and 2110 s of CPU;
- osc_overlap: started at 49, 57 and 66 minutes, 19.5, 18.2 and 12.1 minutes, 698, 799 and 617 s of CPU;
- the deck benches (startup_bypass, startup, epsilon, codechange, refdet, divider, bbpd) from 68 to 84 minutes,
  0.7 to 7.1 minutes each.

The spec check is bound by its tail: the locked rows' runs (tuning, loop, 30 duty samples, model, relock) take
the workers first, so the third relock run found a worker only at 40 minutes, and the project's benches ran
after it.

The clean-clone run of commit 395a1e3 (the third cut with the carry bench still inside CI) started its spec
check 1 minute after set-up and tests. The loop runs took 49.2, 40.3 and 59.1 minutes (tt, ss, ff; 2389, 2167
and 2669 s of CPU, of which the lock fit 681, 639 and 768 s), the model runs 45.4, 47.2 and 45.0 minutes (their
crossing decks 2074, 2236 and 1992 s of CPU), the relock runs 48.9, 48.5 and 29.9 minutes, osc_overlap 22.1,
20.1 and 10.2 minutes, tuning 13.3, 12.1 and 14.5 minutes, and each duty sample 4.3 to 7.3 minutes (1.4 to
1.6 at ss when a worker was free), against about one minute before the 30 ns reset hold. The model bench runs
three crossing decks side by side, so the load stood near 15 on eight cores while it ran. The carry run started
84 minutes into the spec check, so the spec check alone ran past 100 minutes; the carry bench was then moved
out of CI into ``make carry``. The end of that run and its fault check were not read before this was written.

Every CI run's time is recorded here. The clean-clone run of commit e9ae8ea took 1 h 08 min 41 s of wall time
from set-up to the pending list (4,121 s: 36 s of set-up and tests, 3,307 s for the spec check and 778 s for the
three faults). The minutes below are wall time from each run folder's creation to its last file, with all eight
cores busy for most of the spec check, and the CPU is what the command benches printed. The whole run's user CPU
was not measured. The four long benches alone printed 15,741 s of CPU (about 4.4 hours), so a two-core machine
would need well over two hours for the spec check.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (min)
     - ss (min)
     - ff (min)
     - CPU that the bench printed (tt, ss, ff)
   * - ``loop``
     - 30.3
     - 28.6
     - 33.7
     - 1508, 1395, 1672 s
   * - ``relock``
     - 30.5
     - 29.2
     - 29.8
     - 1912, 1864, 2128 s
   * - ``model``
     - 14.2
     - 14.2
     - 13.4
     - 1025, 1084, 975 s
   * - ``osc_overlap``
     - 13.0
     - 14.0
     - 11.4
     - 732, 794, 652 s
   * - ``tuning``
     - 10.0
     - 9.1
     - 11.1
     -
   * - ``duty``, ten samples (one sample)
     - 10.6 (0.9 to 1.1)
     - 7.5 (0.7 to 0.8)
     - 11.0 (1.0 to 1.4)
     -
   * - ``startup_bypass``
     - not run
     - 7.5
     - 6.9
     -
   * - ``codechange``
     - 3.5
     - 6.2
     - 2.7
     -
   * - ``epsilon``
     - 4.9
     - 4.6
     - 5.2
     -
   * - ``startup``
     - 4.5
     - 3.8
     - 4.5
     -
   * - ``bbpd``
     - 3.3
     - 3.5
     - 3.3
     -
   * - ``refdet``
     - 2.7
     - 2.5
     - 2.8
     -
   * - ``divider``
     - 1.0
     - 1.1
     - 1.0
     -
   * - ``reset``, ibias, logic
     - under 1
     - under 1
     - under 1
     -

signoff starts the runs in the order of the rows, the locked rows first (tuning, loop, duty, model, relock), so
the third relock run (ff) found no free worker until the first model runs ended. It started at 25.3 minutes and
ended the spec check at 55 minutes; every other run had ended by 51 minutes. The fault check ran the faulted
model bench at tt and ss side by side (8.2 minutes) and then at ff (4.8 minutes), with refdet's fault beside it.

Earlier runs, for comparison: the clean-clone run of 115f72e took 1 h 22 min 18 s here (4,716 s for the spec
check, 175 s for two faults, 36,257 s of user CPU, loop runs of 55 to 61 minutes at a 10 ps step). CI's landing
run of 576f538, which added the model-row fault, passed in 6,815 s, and CI's run of the same benches at e7fb009
timed out after 7,200 s with 6,200 s in the spec check. A clean-clone run here of 278b323, an earlier attempt at
the CI time, took 7,023 s. doc/failures.rst (CI time) gives the causes and what e9ae8ea changed: the loop and
osc_overlap benches at a 20 ps step, the settling run at 10 ps, and one-code oscillator runs sized by process.

An earlier clean-clone CI run (of the first merge of this cut) failed after 3,624 s, because the tuning bench
stopped at band 2 on a line that kept a long pulse, and the loop and reset benches lacked refdet (which the core
now holds) in their cell lists.

Plots
^^^^^

The plots are made by ``doc/plots/plots.py`` from the spec folder of the same CI run (schematic, and the model
bench's estimate for the phase noise).

.. image:: plots/tuning.png

Tuning curves at each corner: codes 51 and 460 of every band from the tuning bench, codes 0, 256 and 511 (band 0)
and 0 and 256 (bands 1 to 3) from the model bench, joined by straight lines. The dashed lines are 600 and 400 MHz.

.. image:: plots/phase_noise.png

Phase noise by source at tt, at the m = 10 lock code (estimate).

.. image:: plots/lock.png

Decisions and lock flag of the loop bench's settling run at tt, started one fine code and its phase error away.

Band window
-----------

Tracking never changes band, so the search puts the lock point where the delay can drift by the ratio D either way
before C reaches 0 or 511. D is the delay ratio between -40 and 125 C together with the supply's 5 %, at one
process corner. The model bench measured it at band 0, code 256 in the clean-clone CI runs of commits 115f72e
and e9ae8ea (schematic, the same figures in both): 1.291 at tt, 1.342 at ss and 1.268 at ff. On band 0's end points from the same runs (872 and
2606 ps at tt, 1269 and 3781 ps at ss), a lock point must lie between about code 88 and code 315 at both
corners, taking the period as straight between the end points. The controller's window of C_LO = 100 to
C_HI = 300 lies inside that, with about 12 codes to spare at the low end and 15 at the high end. The logic bench's
drift cases lock hot and cool, and lock cold and heat, by D = 1.4 (above every measured D) on the model, and
hold lock.

Crossings of the ranges
-----------------------

Each block's shortest bench was run once outside CI at the crossings of the ranges (``make -j2 crossings``,
corners in ``benches/crossings.toml``), against the block budgets of the plan. The runs are from the schematic
with estimated wire loads, on the cells of commit 611a55c, and every bench ran at every crossing. The whole
oscillator's duty is judged there as well, because the gate is no longer sized to the plan's budget (see below).

.. list-table::
   :header-rows: 1

   * - Bench and budget
     - ss, 1.14 V, -40 C (wcs passives)
     - ff, 1.14 V, 125 C (bcs)
     - ss, 1.14 V, 125 C (bcs passives)
     - ff, 1.26 V, -40 C (wcs passives)
   * - refmux path mismatch, at most 5 ps
     - 0.006 ps
     - 0.79 ps
     - 0.006 ps
     - 0.59 ps
   * - srflop set and reset pulses, 100 to 200 ps
     - 176 and 182 ps
     - 125 and 123 ps
     - 150 and 160 ps
     - 133 and 126 ps
   * - gate against the plan's target, at most 5 ps
     - -63.9 ps (missed)
     - not measured (missed)
     - -84.5 ps (missed)
     - -31.0 ps (missed)
   * - duty of the whole oscillator near 500 MHz, 47 to 53 %
     - 49.86 %
     - 49.99 %
     - 50.33 %
     - 49.98 %
   * - clkbuf rise minus fall, at most 10 ps
     - 4.5 ps
     - 0.3 ps
     - 5.1 ps
     - 1.5 ps
   * - bbpd wrong decisions and offset, 0 and at most 5 ps
     - 0, 2.77 ps
     - 0, -1.19 ps
     - 0, -1.48 ps
     - 0, -0.92 ps
   * - divider wrong runs and flags
     - 0 (1.0 GHz)
     - 0 (1.0 GHz)
     - 0 (1.0 GHz)
     - 0 (1.923 GHz)
   * - epsilon wrong and early eps
     - 0 (1.0 GHz)
     - 0 (1.0 GHz)
     - 0 (1.0 GHz)
     - 0 (1.923 GHz)
   * - code changes, extra and missing line edges
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - refdet flag, at most 200 ns, and false flags
     - 139.9 ns, 0
     - 76.5 ns, 0
     - 84.1 ns, 0
     - 114.6 ns, 0
   * - interpolator DNL, at most 0.5 LSB
     - 0.43
     - 0.45
     - 0.29
     - 0.50 (0.496)
   * - ibias started
     - 1
     - 1
     - 1
     - 1

The plan sizes the gate to twice srflop's reset path less the set path and refmux. The gate was later skewed
towards the rising edge (commit 52393e5), because the real lines take a slower input edge from the gate than from
the flop and the duty came out near 47.5 %. The gate is therefore shorter than the plan's target by design, and
the stub bench (inverter chains in place of the lines) reads -31 to -85 ps against it at the crossings. At
ff, 1.14 V, 125 C the stub counted one set edge too many and its gate figure is not a measurement. What the gate
is for holds at every crossing, where the whole oscillator's duty is 49.86 to 50.33 % (duty bench, one run a
crossing without mismatch, band 0 code 160 at ss and band 1 code 386 at ff, -40 C). At ff, 1.14 V, 125 C band 1
code 386 runs at only 386 MHz, so the duty bench took its code from a second run and measured at band 1 code 262
(500.2 MHz). The divider and epsilon benches pick their frequency from the supply, so the crossings at 1.14 V ran
them at 1.0 GHz, which is light for ff at 125 C. The interpolator meets its DNL at ff, 1.26 V, -40 C with almost
no margin.

Simulation rate and the form of the loop bench
----------------------------------------------

Simulation cost on the kit's PSP models is device evaluation, so the second cut cut the whole transistor deck
(both lines, refmux, srflop, gate, divider, epsilon, bbpd, refdet, clkbuf, ibias and the bench's kit buffers) from
about 2,900 to 1,942 transistors. Each line has 625 (coarse chain and selectors, interpolator, code latches). The
CPU a simulated nanosecond was measured on that deck in the design runs below, all on a machine whose eight cores
were busy.

.. list-table::
   :header-rows: 1

   * - Run (schematic)
     - Step
     - tt
     - ss
     - ff
   * - ``osc_overlap`` sweep, whole core
     - 10 ps
     - 7.47 s
     - 6.59 s
     - 7.08 s
   * - ``loop`` transistor run, whole core with the controller in d_cosim
     - 10 ps
     - 9.23 s
     - 8.28 s
     - not run in design
   * - ``relock`` deck, whole core with the controller in d_cosim
     - 20 ps
     - 4.80 s
     - not run in design
     - not run in design

The benches in CI now run the whole core at a 19.9993 ps maximum step, which takes 3.1 to 3.9 s a simulated ns
in the clean-clone CI run of e9ae8ea (the table of results above). At 10 ps the whole 40-cycle loop would take
about two hours a corner, so the loop bench uses the specification's two-run form at every corner:

1. The fit. The whole core runs on transistors with the code held at its pins, at two codes eight apart around
   a band and code near 500 MHz listed for each process of the corners (two short runs of the bare oscillator
   find them for any other process), so the oscillator carries every load that it has in the loop. The first
   run after reset is dropped and gets a 30 ns reference period, because its first cycles run long. The steady
   cycles of the other runs give the period against code and the reference-to-A and J-to-A delays, and the
   event-driven model's lock point follows from them.
2. The lock fit. The same open-loop core runs at the loop's own 20 ns reference, its pins set as the controller
   sets them in tracking, at two neighbouring run lengths from the model's lock point (the shorter after the
   longer, as in the dither, after two warm-up runs). The fit's lock point lies one to four lengths below the
   lock fit's, so the first deck starts a listed number of lengths above it for each process of the corners.
   When the J_m errors of the two runs do not straddle the reference edge, the crossing is extrapolated with the
   fit's step and a second deck runs at the pair found. The last early run length is the start of the
   transistor run.
3. The transistor run. The whole core on transistors, with the controller's RTL in d_cosim, starts at the lock
   fit's run length with both lines' code latches set, runs two warm-up reference cycles (the first run after
   reset overruns and is restarted) and then the ten measured ones. This run gives ``period_pp_ps``,
   ``power_mw``, ``count_errors``, ``sign_errors`` and ``first_turn``, the index of the first measured decision
   that differs from the one before it. A start in lock gives 1.
4. The settling run. A behavioural oscillator fitted in step 1 (Verilog in d_cosim), the transistor bbpd and the
   controller's RTL close the loop at 500 MHz, started one fine code and its phase error away, for 36 reference
   cycles. This run gives ``locked`` and ``lock_cycles``.

The fit and the transistor run use a 19.9993 ps maximum step, as the relock deck does, and the settling run
9.9993 ps.

The ``carry`` bench repeats the fit, the lock fit and the transistor run at tt on a selg carry. It takes the carry
a = 16 selg + 15 nearest the bare oscillator's guess, fits the steady periods at a and a + 1, and sets the
reference period so that J_m of the run lengths 10a + 9 and 10a + 10 falls evenly on both sides of the edge. If
its lock fit shows both on one side, the reference moves once by their mean error. The transistor run starts at
10a + 9 and prints ``identical_max`` (the longest stretch of identical decisions) and ``period_pp_ps``. A carry
whose longer run ends earlier than the shorter one can't hold the dither, and its decisions then run in long
stretches while the loop walks off the carry.

The whole 40-cycle run on transistors is not built as a make target yet, and has not been run.

Porting note
------------

The design ports the clock multiplier of Combes, Dioury and Greiner ("A Portable Clock Multiplier Generator
Using Digital CMOS Standard Cells", IEEE JSSC, 1996). The divider became a TSPC counter in transistors, which counts
right at 3.6 GHz at the fast corner (1.2 times the fastest oscillator frequency that the plan allowed for); no
standard-cell counter was tried. The controller moved off the multiplied clock to the reference rate (clk_ctl), so it is
ordinary synthesised logic that updates once a reference cycle. Because of that, the decision of a reference
edge selects between two precomputed codes straight from the capture flop, and the controller keeps the run
length rather than the code as its state. The lock rule (up after eight alternating comparisons, down after
three identical ones) and the epsilon technique are kept as in the original. The phase comparator holds the
m-th J edge from cycle m until cycle 3 of the next run, so that a J edge that leads by most of a reference period
still reads early.
