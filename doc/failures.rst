Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures are from the
block benches on the schematic unless the entry says otherwise.

Oscillator
----------

**The whole-oscillator operating point did not converge.** The DC operating point of refmux, srflop, both lines
and their code registers failed in gmin and source stepping after seven minutes, because the latches and the
cross-coupled tap chains have several solutions. The oscillator, tuning, duty and loop decks now start with
every node at zero and ramp the supplies up in 100 ps (``uic``), much as the chip powers up.

**The first output cycles are not settled.** Cycle 1 runs on whatever the line registers held at power-up, and
cycle 2 still differed from cycle 3 by 155 ps at tt. The oscillator measurements drop two cycles.

**A 25 ps time step gave periods 1 % wrong.** On the oscillator at tt, band 1, code 300, the third period was
3212 ps at a 25 ps step, 3176 ps at 10 ps and 3171 ps at 5 ps. The tuning and duty benches use 20 ps, which
meets the 50 steps a cycle for a frequency, and every run that feeds the loop's fit or its transistor part uses
10 ps.

**The line's fixed delay is too long for 600 MHz.** At tt, band 0, code 0, one line took 711 ps from its input to
its output: 161 ps to tap 0 (input splitter and two lead-in stages), 314 ps through the two-level tap selector and
its output inverter, and about 220 ps through the interpolator and its output stage. With the flop's set and reset
paths, the oscillator period at code 0 is about 1.8 ns at tt, so 600 MHz is out of reach at every corner, 500 MHz
is reached only near code 0 at tt, and not at all at ss. Not fixed in this cut. The selector should become one
level, the lead-in shorter and the interpolator's output stage faster; the tuning and loop rows that miss stand
in ``signoff/pending``.

**The first transistor run overran the next reference edge.** The code registers have no reset and come up with
every bit at one, so cycles 1 and 2 of the first run ran at band 3 and code 511, and the run lasted more than a
reference period. The transistor run now starts both registers at its start code through initial conditions on
their slave nodes, with the supplies up from the start.

ibias
-----

**The bias took 11 ns to start and 30 ns to settle.** The first beta multiplier had 200 fF of decoupling on each
bias line and a weak start-up kick; vbn overshot to 0.69 V and crept down to 0.56 V, and the oscillator period
grew 10 to 15 ps a cycle while it did. The decoupling is gone (the headers' and footers' own gates decouple the
lines), the kick is stronger, and the diodes are weak, so the bias sits near 0.95 V (vbn) and 0.18 V (vbp), the
starving stays light and the lines depend little on the bias. The benches hold reset for 10 ns while it settles.

srflop, refmux, gate, clkbuf
----------------------------

**Inverter-chain pulses varied 2.0 times over the corners.** That left no margin in the 100 to 200 ps budget.
The pulse width is now set by an RC with a kit poly resistor.

**rhigh over-corrected for temperature.** Its temperature coefficient gave 200 and 227 ps pulses at ss and cold,
and 97 to 106 ps at ff and hot. rppd gives 115 to 182 ps over all five conditions.

**The first flop was too slow.** NOR and NAND pulses into a pmos set stack, with the reset in a three-high stack
and a two-stage output, took 170 to 200 ps to set, and the matching gate had to be about 190 ps. The set is now
a direct three-high nmos stack gated by s and the delayed s, the reset an AOI pulse, and the output one inverter.

**The reset pulse was a runt at ss.** A short RC and a weak AOI gave a pulse that only fell to 0.2 V. The AOI is
4 um wide now, rst_n is folded into it, and the RC is longer.

**A long-channel keeper held q at 0.57 V.** When a set ended right at the end of a reset, q stayed mid-rail for
over 400 ps. A short-channel keeper resolves the same near-tie in 108 ps at ss.

**refmux paths differed by 3 to 8 ps.** A consensus term made the delay depend on the other input, and the order
of the NAND3 stack made the two paths unequal. The mux now has make-before-break enables and a split, mirrored
pull-down.

**Line 2 ran 10 ps faster than line 1.** b carried more input load than j. j and ckref now carry the same
cap_cmim load.

**A short-channel matching gate tracked ss only 1.45 times against 1.6 needed.** The first nmos of the gate is
long-channel now.

divider and epsilon
-------------------

**Counter logic in the TSPC input stage could not rise at 3.6 GHz.** Five pmos in series in the first stage were
too slow for the clock's low half. The upper count is clocked by count0 now, so its logic has two cycles.

**Nine flops on a loaded it with about 35 fF.** A local two-inverter clock drives them, and only the epsilon flop
stays on a (8.5 fF for both cells).

**A kicked y node stalled qb at 0.3 to 0.4 V.** The floating-high y node fell about 0.45 V when qb fell. Every
TSPC flop has a weak pmos keeper on y, gated by qb.

**The sel_ref flop and its load mux missed the edge at 3.6 GHz.** sel_ref became a three-input gate, decoded
while count0 is 0, when the upper count is still, so it cannot glitch as the count passes through 7.

**A preset in cycle 1 at ss brought sel_ref back late** and the next edge pushed ld to mid-level. The preset
drives the sel_ref gate directly, and ld's input is gated by preset_n.

**eps settles 120 to 230 ps after a, not 60 ps.** A TSPC clock-to-output is two to three gate delays here (FO4 is
53 to 100 ps). b rises at least 0.3 ns after a, so about 70 ps of setup margin remains at ss. Not fixed.

**eps with n above 0 is right only up to about 2 GHz at ff.** The path through the local clock, the count and the
compare is too long at 3.6 GHz, while the count itself is right there. This matters only if n is above 0 while
the oscillator runs fast. Not fixed.

interp and codereg
------------------

**The selector drove the 16 units directly**, giving 140 ps edges whose timing moved with the code, and steps from
0.3 to 3.3 ps. Each selector now drives one strong inverter a side.

**Unequal enable and select drivers unbalanced the sides by 8 ps**, because the merge swing coupled back through
the gate overlap differently. Every enable line and both select lines are held by equal inverters.

**Enables at the rails let disabled units share charge with the merge node** (7 ps continuity error). The
enables stay next to the merge node.

**A 3 um side drive bowed the delay by 1.4 ps at mid code.** The drive nmos is 6 um.

**Steps were concave at wide tap spacing** (0.81 delta-tau at ff, 45 ps), because enabled late units pull the
merge node against the early ones before the late edge arrives. The unit's nmos enable is 0.5 um long (0.45
delta-tau).

**The first edge after a sense change is early at ss** (1.5 to 2.6 ps), because a newly enabled unit's inner node
starts at vdd. Not fixed; listed as ``interp_sense_change``.

**Rising and falling register outputs left 22 to 60 ps apart** with the clock phases two and three stages after
clk. Both phases now come from one node. The spread is still 12 ps at tt and ss against about 10 ps planned.

**Rising data through two series 0.3 um pass gates was lost 60 ps before the clock.** The pass gates are wider.

**The code settles 350 to 690 ps after the line's output rises**, longer than the quiet window for mid-range selg.
Not fixed; listed as ``quiet_window``.

bbpd
----

**A lag of 5 ps read early at tt.** The inverter after the arbiter was slow and the capture came only 34 ps later,
so it latched the unresolved default. The set gates became NAND2, the flag pull-up and the arbiter pull-down
wider and the hold gate lighter.

**clk_ctl came out at 600 ps** with three long-channel stages. One long stage and four inverters give 367 ps at
tt.

**Clock to output was 150 to 235 ps.** The slave pass and keeper waited for an inverted clock one stage late,
behind the controller's load. The capture flops now get their own clock pair.

**The arbiter was unbalanced by the capture flop's load**, about -3 ps at ss and -40 C. Both grants now drive
identical two-stage inverters.

**The offset at ss and -40 C reached 5.5 ps.** Slow regeneration and the capture's bias together. Lengthening
clk_ctl from about 320 to 367 ps at tt brought it to +2.8 ps. Arbiter sizes 1u/0.8u, 2u/1.2u and 1u/1.6u, and a
dedicated grant gate, did not help.

**The J flag could be set during reset.** rst_n had been taken out of the set gates. The arm latch is cleared by
rst_n and the flag's hold gate takes it too.

Co-simulation
-------------

**ngspice evaluates sim_args after an equals sign and lowers their case.** A path passed as ``+table=PATH`` came
through as an undefined parameter, and a path with capitals in a run folder's name was not found. String
plusargs use a colon, and the loop bench names its files relative to the run folder, in lower case.

**Time reversals in the Icarus shim.** XSPICE cuts trtol to 1 where d_cosim is present, and a step rejected after
Icarus had moved on printed an error. ``set xtrtol=7`` in the control block removed them, and the runs fail on
any such line.

**Timestep too small at an Icarus output.** With d_cosim's delay at 1 ps, an output that landed within rounding of
a step's end left a remaining delay near 1e-24 s. The delay must exceed the largest time step (10 ps in the
settling run, 20 ps in the transistor run).

**The bridges added about 110 ps to every behavioural edge.** A kit buffer and a bridge on the way in and on the
way out put J 110 ps late against the reference, about 40 period steps, so the settling run would have locked
far from the transistors' lock point. The loop bench measures that latency in a short run and takes it off the
behavioural reference-to-A delay.

Controller
----------

**n exceeded m - 3 for one cycle.** Writing a new m changed msel one edge before the restart cleared the code.
The restart acts on the write edge itself now, and n is clamped at the port.

**Lock and cal_error cleared one edge late on a restart.** The clears now key on the next mode being reset.

**An overrun could raise the lock flag.** In the model, an overrun counted as a plain late decision became the
eighth alternation when it followed seven. An overrun now counts only towards the three identical decisions and
leaves the alternation count at zero.
