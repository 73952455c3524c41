Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix. The first cut's entries come
first. The second cut rebuilt the delay line and added refdet, eps12, the complete controller, the event-driven
model and the logic, loop fit, model, relock and jitter benches, and its entries follow from "Delay line, second
cut" on. Figures are from the block benches on the schematic (with estimated wire loads in the second cut) unless
the entry says otherwise.

Oscillator
----------

**The whole-oscillator operating point did not converge.** The DC operating point of refmux, srflop, both lines
and their code registers failed in gmin and source stepping after seven minutes, because the latches and the
cross-coupled tap chains have several solutions. The decks then started with every node at zero and ramped the
supplies up in 100 ps (``uic``), much as the chip powers up. Since 40d2c76 they start from the operating point
again, which KLU finds with a 1 Gohm shunt on every node (CI time, below); only the row decoder's deck keeps
``uic``.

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
level, the lead-in shorter and the interpolator's output stage faster; the tuning and loop rows that miss stand in
``signoff/pending``. The second cut's line has a one-level tap selector and an nmos-only interpolator, and the
tuning bench now gives 985.6 MHz at tt and 680.2 MHz at ss at band 0, code 51, although one line still takes about
310 ps at C = 0 at tt against a 0.23 ns target (Attempts 18 and 19 below).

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
compare is too long at 3.6 GHz, while the count itself is right there. This matters only if n is above 0 while the
oscillator runs fast. Not fixed. The second cut's epsilon splits the count into 2u + count0, which gives its
compares more than a cycle, and its bench gives no errors for every m and n at ff and 2.4 GHz, 1.2 times the
expected fastest frequency.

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
Not fixed; listed as ``quiet_window``. The second cut replaces the register with latches that are open only in the
line's idle window (the load latches only while ld is also high), and the code-change bench finds no failing phase
at tt, ss or ff.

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

Delay line, second cut
----------------------

The second cut rebuilt the line around a skewed feed-forward chain with band loads, a one-level tap selector, an
nmos-only interpolator and latched code. The tuning targets were a period P0 of at most 0.80 ns at band 0, C = 0
and tt, at most 0.23 ns through one line at C = 0, t_tap of 25 to 32 ps and band steps of 1.35 to 1.5. The
attempts ran as plain ngspice decks with the sign-off header (same corners, kwire and OSDI list) on four probes: a
chain of 12 to 14 stages driven like the flop output (chain probe), the coarse line and interpolator at a static
code (line probe), the interpolator alone (interpolator probe) and the whole oscillator (oscillator probe).
Figures are at tt unless the entry says otherwise. Note that a pmos here gives about 75 uA/um at a gate drive of
0.9 V against 390 uA/um for an nmos, so every timed node that a pmos pulls up (e and out rising) needs wide
devices.

**Attempt 1. A plain pseudo-differential chain kept the splitter's skew.** Stages of 0.8/1.6 um without
feed-forward gave 32 ps a tap on average on the chain probe, but the taps alternated between 42 and 22 ps because
the skew from the splitter never decayed.

**Attempt 2. Half feed-forward made the falling edge much slower than the rising one.** With an nmos on x driven
from y(k-2) and a pmos on y driven from x(k-2), the chain probe gave 21.9 ps a tap rising and 37 ps falling. A
pulse then widens by 15 ps a tap, 480 ps at selg 31. Line 1's idle window is about the reset path minus the
difference between the fall and rise delays, so it would have vanished.

**Attempt 3. Full feed-forward was symmetric but took 8 devices a stage.** It gave 26.5 ps a tap rising and 27 ps
falling. The skewed stage replaced it with 6 devices: half feed-forward plus an untimed pull-up and pull-down
driven from two stages back, at 24.3 ps rising and 22 ps falling. It takes the fight off the timed edge and lets
the falling edge run slightly ahead, so the window grows with selg. The splitter is an inverter for x(-1) and an
always-on transmission gate for y(-1), and a 0.6/1.2 um gate gave the least skew (first tap spacings 22.6, 28.3,
23.1 and 25.3 ps, then just over 24 ps).

**Attempt 4. The first cut's band loads switched too little.** A 1.0 x 0.4 um pmos with its gate on the node and
source and drain on the band line cost 1.5 ps a tap when off and added 2.65 ps when on, a ratio of only 2.8.

**Attempt 5. A switched capacitor on x needed about 30 fF.** A switch with 2 to 4 fF on x cost 0.4 ps a tap when
off and added 0.65 ps per fF when on, so it would have needed about 30 fF and a wide switch.

**Attempt 6. Inverted varactors on x alone ring at the start of the chain in band 3.** A pmos with source and
drain on the node and its gate on the band line (0.5 x 1 um on x) costs 0.8 ps when off and adds 4.5 ps when on, a
ratio of 5.3. Three of them on every x node (W 0.6, 0.85 and 1.2 um, L 2 um, thermometer code) gave band steps of
1.418, 1.414 and 1.429 at tt, 1.399, 1.403 and 1.422 at ss and 1.465, 1.453 and 1.437 at ff, with t_tap in band 0
of 24.3, 36.0 and 16.9 ps. In band 3, however, the first tap spacings were 13.7, 55, 97, 62, 62, 79, 67, 68 and
72.5 ps. The committed line keeps these loads on x.

**Attempt 7. Loads on x and y together stopped the ringing but doubled the devices.** Half-size loads on both
nodes of every stage did not ring.

**Attempt 8. Loads alternating between stages reordered the taps.** Some tap spacings came out negative, and the
arrangement was dropped.

**Attempt 9. One pseudo-nmos node per parity took 335 ps from tap 0 to e.** With an always-on 0.3 um pull-up and a
five-high stack, the node carried 30 fF and fell at only 1.2 V/ns (line probe).

**Attempt 10. Bottom selection left partial paths next to the node.** Two sub-nodes and a NAND2, with the pull-up
gated by in, reached e in 110 to 150 ps. With the tap device next to the node, a tap that is high with its column
on and its row off connects the node to a floating row node. At odd selg the even tap just before the selected one
is such a tap, and its floating node shared charge with ne, so at selg 1 e rose 38 ps earlier than at selg 2 for
the same tap 2 (line probe runs lc_1_0 and lc_2_0). Every tap of an earlier row also added 4 to 8 fF to the node.
Top selection (s0, row and column, then the tap from the node down) with an inverter driver cuts every unselected
path next to the node and takes 125 to 150 ps.

**Attempt 11. A 4 um pull-up on ne and no lost the line at selg 28.** The pull-up is gated by a copy of in, so it
is off on the timed edge but fights a tap that is still high while in is low, and it must lose to the stack at
every code. At 4 um, out fell with the taps still high at code 460 on the oscillator probe. B was a 500 ps pulse
against 1230 ps on A, and line 2 never fired. 2 um held there.

**Attempt 12. Tristate interpolator units took 82 to 86 ps from e to out.** The 0.3/0.6 um units had their enables
at the merge node. nmos-only units with one merge pull-up gated by in take 64 ps, need 24 devices instead of 42
and gave a DNL of 0.27 LSB at 25 ps spacing (interpolator probe, a buf_4 per instance). The shared pull-up is off
on the timed edge, so w = 16 at selg s and w = 0 at selg s+1 see the same load.

**Attempt 13. The first usable line missed the P0 and line-delay targets.** At band 0, C = 0 the oscillator probe
gave P0 of 859, 1268 and 614 ps and a line delay of 287, 421 and 208 ps at tt, ss and ff, with idle windows of
229/121, 345/210 and 176/104 ps on lines 1 and 2. t_tap in bands 0 to 3 on the line probe was 29.2, 41.1, 56.8 and
77.6 ps at tt, 42.6, 59.3, 81.3 and 110.0 ps at ss and 20.4, 29.7, 41.6 and 57.4 ps at ff (steps 1.35 to 1.45),
after which lw3 went from 1.2 to 1.3 um. The line had 617 devices (coarse 451, interp 24, codereg 142).

**Attempt 14. A 2 um pull-up gated by a copy of in failed at band 2, code 460.** It worked at C = 0 (P0 859 ps,
windows 229/121 ps). At band 2, code 460, b stays high for 1.5 ns and line 2's taps rise 1.75 ns after bg rises,
so line 2 evaluates with bg already low and its pull-up on. ne2 settled at 0.53 V against the stack, e2 stayed at
0.1 V and j never rose (oscillator probe). A DC deck of the fight (tap high, pull-up on, even stack 4/3/3/3 um)
put ne at 0.19, 0.31, 0.49 and 0.85 V for pull-ups of 1, 1.5, 2 and 3 um at tt, 0.18, 0.29, 0.47 and 0.81 V at ss
and 0.25, 0.42, 0.67 and 0.95 V at ff, against driver thresholds of 0.62, 0.59 and 0.66 V, so 2 um already loses
at ff.

**Attempt 15. A 1 um pull-up, which loses at every corner, lifted ne too slowly.** At C = 0 line 2 then had no
idle window at all. The fix lets the chain carry the pulse, so line 2 no longer needs b high while its edge
travels. The untimed skew devices went from 1.6/0.8 to 1.15/0.575 um so that the falling edge runs a little behind
the rising one in every band (on the chain probe the fall lagged by 7.8 ps a tap in band 0 and 3.9 ps in band 3 at
1.1 um, against -2.5 and -19.4 ps at 1.6 um and 10.8 and 11.3 ps at 1.0 um). The pull-ups became a 4.5 um
precharge that wins over the stack, starts only after the output has risen while in is low (recovery latch rec in
coarse) and ends when in rises. b and j are now pulses of 100 to 250 ps, and band 2 and band 3 at code 460 run (P
of 4107 and 5435 ps), as does C = 0.

**Attempt 16. A window that closed on a delayed copy of in held the clamp too long at ff.** The delayed copy kept
the e and o clamp on for 130 ps after in rose at ff, longer than the delay to tap 0. The window now closes on in
itself, so the clamp lets go before tap 0 can fire.

**Attempt 17. The precharge size traded P0 against line 2's window.** At band 0, C = 0 on the oscillator probe,
3 um gave P0 of 877 ps at tt and 625 ps at ff but no window on line 2, and 6 um gave 923 and 660 ps with windows
of 205/178 ps at tt and 152/128 ps at ff. 4.5 um with a 1.5 um driver nmos gave 906 and 646 ps with windows of
178/126 and 133/92 ps, and was kept.

**Attempt 18. The committed line (c768bae) still misses the P0 and line-delay targets.** At band 0, C = 0 the
oscillator probe gives P0 of 906 ps at tt, about 1.34 ns at ss and 646 ps at ff, and one line takes about 296 ps
at tt. The line has 625 devices (coarse 459, interp 24, codereg 142). Not fixed.

**Attempt 19. The committed line fell into a fast mode, and the pulse-carrying line still misses P0.** The last CI
run of the tuning bench failed in band 2 with "1 of 2 codes gave 5 rising edges". The chain's pulse lasted the
whole high phase of in, so a deep selected tap was still high when in rose again, the line fired at once, and the
two lines kept each other in that fast mode. The chain now carries a pulse of its own, cut about 200 ps after in
rises, and the idle window and the load gate are keyed on the recovery phase (7cbbc30). The tuning bench then
passes at tt, ss and ff with every band and code in order, the longest output pulse 456.4, 657.8 and 328.2 ps and
the shortest idle time before the next input edge 105.9, 158.3 and 77.9 ps (gate of 52393e5). The faster gate cut
that idle time at ff from 124.1 ps, so it is the figure to watch if the gate or the pulse length changes again. P0
is 867.6 ps at tt (928 ps with the older gate), and line 1 takes 310.3 ps at C = 0: 54.7 ps to xm, 93.8 ps to tap
0, 137.5 ps from tap 0 to e through the selector and 79.0 ps from e to b, while line 2 takes 340.2 ps (P0 probe,
tt). Not fixed.

**Attempt 20. Ending the precharge earlier made P0 longer.** In the P0 probe rec, which turns the ne and no
precharge off, rose 106 ps after a, while tap 0 rose at 94 ps, so the precharge seemed to fight the stack at
C = 0. A 2.5 um xibn and an 8 um xrc3 (ng = 2) made rec rise 65 ps after a, but a to e stayed at 232 ps, line 1
took 311.3 ps, line 2 352.3 ps (340.2 ps before) and P0 rose to 878 to 884 ps. The precharge pmos is already off
by the time rec crosses mid-rail, and the larger gates load in, which slows line 2 more than line 1 because bg is
weaker than a. The change was not kept. P0 stays at 867.6 ps at tt, 68 ps above the target, and would have to come
from the 137 ps between tap 0 and e (four-high stack and the e driver into 16 unit gates) and the 30 ps by which
line 2 trails line 1. Not fixed.

**Even and odd taps reached the interpolator only 6 ps apart at selg 4.** Taps 4 and 5 are 26 ps apart, but the
even stack had one more device than the odd one (selg0 at the top) and 17 ps more delay, so the effective spacing
alternated between 9 and 43 ps and the interpolator barely moved (interp bench, tt). The odd stack now has an
always-on device at its top and an always-off one beside it, like the idle selg0 device. e and o are then 26 ps
apart, and w = 0, 8 and 16 give 400, 410 and 420 ps (interpolator probe).

**The oscillator bench did not start the first usable line at ff.** The bench held the start reference high and
turned refmux to j 0.4 ns later. At ff the first j edge came 0.55 ns after the start edge, while refmux still
passed the high reference, so s never fell and no set edge reached the flop. ``lavmul/oscdeck.py`` now gives a
150 ps start pulse and selects j 100 ps after the start edge.

**The tuning bench ran out of edges at ss.** In the first ss run on the pulse-carrying line, band 1, code 51 had 4
rising edges in its segment where 5 are needed, and the sweep retried at twice and four times the length (78 ns
and more a band), which would have overrun the bench's minutes. A new code acts only after the cycle in progress,
so the first rising edge of a segment belongs to the old code (4.655 ns at band 1, code 460), and the period guess
was only 3 to 8 % above the real ss period (1.83 ns against 1.774 ns at band 1, code 51). ``oscdeck.segments`` now
gives every segment after the first one extra period of the code before it. At tt the guess is 1.55 times the real
period, so that run was not affected.

**The tuning bench passes only because its code change falls at a safe instant.** With shorter transients (CI
time, below), the change from code 460 to code 51 in band 1 at tt came at 24.52 ns, 50 ps before a rising edge
of ckout, in the clean-clone CI run of commit ac909d2. The ring then ran at 977 ps (1023 MHz, above band 0's
985.7 MHz at code 51) instead of about 1119 ps, and the bench stopped on "band 1 at code 51 is not slower than
band 0". The jump of 409 codes on the running ring left a deep tap high when the line's input rose again, as on
the stepped deck of the model bench. The closed loop never meets this, because its ring stops after every run.
Running each code in a deck of its own from a start, with four cycles dropped at the fast code, passed at tt in
a signoff sim run (985.09 and 894.06 MHz at code 51 of bands 0 and 1, 410.19 and 319.42 MHz at code 460) and at
every corner in the clean-clone CI run of commit 278b323 (f_code10 985.1, 679.8 and 1364.2 MHz, f_code90 186.2,
130.2 and 251.1 MHz). That change went out again with the rest of the CI-time attempt below, so the bench still
changes the code on the running ring at the instant that the old transient lengths give. Not fixed.

**At a selg carry the next code is faster.** In the code-change bench the step from fine code 143 to 144 (w = 15
to the next selg's w = 0) is -0.857 ps at tt, -1.177 ps at ss and -1.89 ps at ff, and w = 16 through eps is 3.531,
4.444 and 2.234 ps slower than the next selg's w = 0 (20 ps step, good to about half a picosecond). This is a DNL
point for the loop rather than an edge fault. Not fixed.

**A one-code step across a coarse tap made a cycle 250 ps short or long.** The CI run of commit 115f72e showed a
third cycle of 1832 ps (against 2002 and 2032 ps) in the loop fit at ss, where the code went from 152 to 160.
Fit decks with single-code steps gave -246 ps (159 to 160) and +286 ps (160 to 159) at ss, and -168 and +214 ps at
tt, in both lines. The latches took the new code at the very end of the idle window (gld rose 305 ps after win at
ss, 61 ps before a), the column NORs drive twelve 3 um stack gates and switched about 0.8 ns after a, so the chain
met the old column and the line fired two taps early or late. Line 2's copy latch also opened onto line 1's latch
node, kicked it to 0.3 V and took 500 ps to settle. The code-change bench counted edges only, so it passed.

The first fix drove each latch output from an inverter (the latch writes nq) and gave the row and column NORs
two-inverter drivers onto new select lines. It left -61 ps (159 to 160) and -147 ps (160 to 159) at ss, and
-252 ps at the row crossing 128 to 127. The second fix opens the code latches in the recovery phase (rec low and
ld high), some 850 ps before the precharge ends at ss, and keeps the eps latch on the idle window. That left
-11 ps at 159/160 and -35 ps at 128 to 127. The third makes gld a NOR of rec and !ld, one stage from
rec, and widens the line drivers. At ss it gives -12.6 and -13.2 ps at 159/160, -48 ps at 128 to 127 and -16 ps
at 127 to 128; at tt -9.5, -8.6, -29.7 and -11.3 ps; at ff (band 1, 255/256 and 287/288) -0.9 to -2.1 ps. What
is left comes from the parity node of the new tap, which gets too little precharge time because selg0 and the row
lines switch late. A pmos precharge on the parity nodes with faster selg0 gates (tried at ss, not kept) brought
128 to 127 to -30 ps but made every line about 30 ps slower. The fix costs 58 devices a line, and it cut the
tuning bench's shortest idle time from 158 to 103 ps at ss and from 78 to 48 ps at ff. In a CI run of that
line the model bench stopped at ss, because the period at band 0, code 0 alternated after the start (1220, 1308,
1260, 1292 and 1271 ps, and 10 ps swings still at tt and ff), and the loop bench's lock fit made the run far too
long, so that run was stopped and neither change is in the design yet. A code-change bench step of 255 to 256 and
back with the line busy (crossing_error_ps -8.0 ps at ss on the fixed line) was written for it. Not fixed.

**The code-change bench took 15 minutes of CPU against 10.** Its ``tran 5p`` set a 5 ps maximum step over 129 ns.
At a 20 ps step the bench took 5 min 5 s of CPU at tt, 9 min at ss and 4 min 23 s at ff and found no failing
phase.

refmux, second cut
------------------

**s could be low too briefly in cycle 1 at the fastest codes.** The reference branch turned off 450, 636 and
329 ps after sel_ref fell at tt, ss and ff (refmux bench, switch_fall_ps, bench buffer included), through two slow
stages of 0.3 and 0.25 um devices made for make-before-break. With P0 = 0.8 ns that left s low for only about
120 ps before J of cycle 1 at tt, and srflop needs about 150 ps. It first showed in the refdet bench, where a
stand-in oscillator of kit delay cells at about 1 GHz died in cycle 1 with s low for about 136 ps, so that bench
runs its stand-in at 1.4 ns. The selx pull-up is now 0.8/0.13 um and the sel pull-down 0.6/0.13 um, so sel falls
one stage after selb rises. The refmux bench then gave switch_fall_ps of 301, 428 and 221 ps, overlaps of 18, 33
and 12 ps (52, 73 and 38 ps when switching down), path mismatches of 0.004, 0.006 and 0.58 ps and high dips of 41,
36 and 42 mV at tt, ss and ff.

gate, second cut
----------------

**The duty was 47.6 % because the gate was twice as slow as it should be.** The high time is D1 plus the reset
path and the low time is the gate, D2, refmux and the set path minus the reset path, so the gate must be twice the
reset path minus refmux and the set path, about 60 ps at tt. It was 119 ps, and its weak output stage gave line 2
a slower input edge than the flop gives line 1, which made D2 30 ps longer than D1 (duty probe at tt, band 0, code
310: 47.76 % at a and 47.57 % at ckout). Both gate stages are now skewed for the rising bg and the output pmos is
8 um (52393e5). The probe then gave 50.04 %, 50.20 % and 50.00 % at ckout at tt, ss and ff, and the duty bench
gave 49.708 to 50.414 % at tt, 49.628 to 50.356 % at ss and 49.821 to 50.277 % at ff over ten samples each,
against 46.05 to 47.40 % in the last CI run. Weaker untimed devices in the gate stretched bg to 614 ps, which
would eat into line 2's idle window at small codes, so they were made stronger (bg 549 ps).

**The duty bench ran its samples side by side.** sign-off runs the ten samples side by side on all cores, and the
first start put eight runs on the machine and was stopped after 16 s. The duty bench now runs with
``signoff sim -j 1``.

**The gate misses its 5 ps budget at the crossings.** Before the gate was skewed (52393e5), the crossing runs of
the gate bench gave a gate error of -24.5 ps at ss_1p14V_m40C, +19.8 ps at ff_1p14V_125C and -10.1 ps at
ss_1p14V_125C_bcs. The gate's target (twice the reset path minus the set path and refmux) follows srflop's reset
delay, which moves with temperature and with the passives of its pulse RC, while the gate is a plain transistor
delay. After the skew the stub reads -63.9, -84.5 and -31.0 ps at three crossings, and at ff_1p14V_125C it counts
one set edge too many, so its figure there is not a measurement. The gate is now sized for the duty that the real
lines give, and the duty bench on the whole oscillator gives 49.86 to 50.33 % at all four crossings. The budget
row stays missed in the crossings and in ``signoff/pending``.

**The duty bench had no code for 500 MHz at ff, 1.14 V, 125 C.** Its fixed code for the ff process (band 1,
code 386) gave 386.1 MHz there, so the bench stopped. Where the corner's code misses 500 MHz by more than 5 %,
the bench now runs a second code 128 away, takes the code for 500 MHz from the line through the two and measures
there (band 1 code 262, 500.2 MHz, 49.99 %). At the three locked corners the first code is within 5 %, so those
runs are unchanged.

**The gate bench did not start at ss_1p14V_m40C.** Its operating point failed in gmin and source stepping at the
kit buffer xbck. The bench now starts with ``uic``, since the reset holds srflop until 0.5 ns anyway. The start
from zero then made an extra ckout edge and a duty of -49.5 %, so every measure now starts at 0.6 ns. At tt the
mended deck gives a gate error of -0.82 ps, as before.

refdet
------

**The first reference edge after a stop was lost.** In the first version of the refdet bench at tt, a did not rise
at the edge at 400 ns. srflop needs 67 ps from rst_n to rst and 134 ps to rpb before it lets a set through, and
its set window is only about 116 ps at tt, so any release started by the edge itself comes too late. The divider
preset was also released 175 ps after ckref, while a reached the divider clock about 200 ps after it. srflop is
now held only while timeout and late are both high (late is ckref delayed 2 ns by the pulse RC), so it is free
before the next rising edge, and the divider hold's AOI pmos went from 2 um to 4 um (ng = 2), releasing it about
110 ps after ckref at tt. The refdet bench then gave no errors at tt, ss and ff, with the divider free 106, 148
and 79 ps ahead of its clock and srflop free 7.36, 6.52 and 8.01 ns before the edge.

**A 100 ps maximum step mangled srflop's reset pulse.** In the refdet bench without ``trtol=1``, the RC reset
pulse came out as a runt on rpb and a stuck high. With ``.option trtol=1`` and a 100 ps maximum step the runs
match a 5 ps step and take 3 minutes, against 10 minutes at a fixed 10 ps step.

**The reset bench failed at every corner with "unknown subckt ... refdet".** reset.sp instantiates refdet, which
was not among the cells of ``signoff/lavmul.toml``. With refdet added, the reset bench gives reset_errors 0 at tt.

divider and epsilon, second cut
-------------------------------

**Upsizing the sel gate did not bring sel_ref early enough for cycle 1.** A larger sel gate and sel_ref inverter
moved sel_ref from 390/377 to 359/325 ps after a (rise and fall, tt, 1.5 GHz). At P0 = 0.8 ns, j reaches refmux
about 656 ps after a. With the first-cut divider the reference branch let go only at 746 ps, so s never fell, j of
cycle 1 was lost and the oscillator stopped (refmux probe at tt). With sel_ref from its own flop s falls at 516 ps
and stays low for 210 ps before j passes, and at 1.2 times the fastest frequency (P = 667 ps) it would stay low
for only about 77 ps. That case led to the refmux change above.

**A TSPC sel_ref flop came out of a preset in a random state.** The TSPC flop on a, fed by count0 and a latched
u = 0, gave 134/169 ps at tt, but after a preset sel_ref fell at the release, before the first edge. Forcing x low
during the preset failed the other way, because x could not recover when the preset is released just ahead of the
first edge (refdet releases it about 23 ps before a at tt). A static master-slave flop with a set replaced it, at
180/147 ps at tt (1.5 GHz) and 133/113 ps at ff (2.4 GHz), and the divider grew from 154 to 198 devices.

**first held 1 through a preset with a running.** In the divider bench at tt (600 MHz, n and eps12 moving in cycle
1), eps_errors and eps_early were both 3. first registers sel, which is 1 during the preset, so the first edge
after a preset with a running (bypass, or the bench's preset) took nmax instead of eps12 for cycle 2. first's
input is now gated by preset_n and first_b is clamped high during the preset (201 devices). The divider bench at
tt then gave eps_errors 0 and eps_early 0.

**The preset reached only the master of the sel_ref flop.** In the startup bench at ff (whole core with the
first-cut line, band 0, C = 0, m = 8, both power-up states of srflop), sel_ref was low while the oscillator
waited, so the counted edge was blocked. a is stopped low during the preset, so the slave never saw it and kept
its power-up value. The slave's inverter became a NOR with pre, so the slave keeper stores a one during the
preset, and the output NAND became an inverter (sel_ref 133/138 ps at ff). The startup bench at ff then gave
startup_errors 0 and a first edge 119.6 ps after the reference in both states.

**A restart inside a run left sel_ref low and the oscillator dead.** In the osc_overlap bench at tt (cells core of
7aa5171 with the first-cut line, m = 8, code 0), a reference edge 56 ps before A's fall in cycle 8 was taken as a
set after the flop's reset pulse. A rose again, the divider counted a new cycle 1 and the sel_ref slave stored 0.
The controller's preset then forced only the output stage, so sel_ref fell again 167 ps after every release and
every later edge read as an overrun (16 failures in 19 edges). A preview of the second-cut line on the same core
failed the same way (14 of 19 edges), with the edge at -17.5 ps setting A again and the one at -52.5 ps not. The
slave now stores the preset (previous entry), which is the change this case needs.

**At ss, sel_ref and count0 disagreed on the edge that released the preset.** In the startup bench at ss, both
states gave one cycle on the counted edge and then sel_ref stayed high, so j of cycle 1 was blocked until the next
reference edge. The 4 ns reference edge came only 2 ns after the supply ramp, before refdet's pulse RC (late_rc)
and vt were charged, so refdet held the divider to the 16 ns edge and let it go about 40 ps before a. count0, on
the local clock ck 80 to 110 ps after a, took that edge, while the sel_ref flop on a had already stored the
preset. The flop's master now shuts on ck and its preset force uses ck, so both take or both skip the edge on
which a preset is let go (a window of about 10 ps, against refdet's lead of 106, 148 and 79 ps before ck at tt, ss
and ff). The slave opens on a (nmos) and ck_b (pmos) to keep the speed (sel_ref 180/167 ps after a at tt,
1.5 GHz), and the startup bench at ss then gave startup_errors 0 in both states, with the first edge 235.4 ps
after the reference.

**The first bypass-release bench did not finish at ff within sign-off's 30 minutes.** It had four releases at
50 MHz over 360 ns, and the whole first-cut core runs at about 8.5 s a simulated ns at ff. It now has three
releases at a 15 ns reference period, 125 ns in all, and gave bypass_errors 0 and release_errors 0 at ff in 26m40.

**At ss the bypass-release bench counted a whole run in a bypass period.** The first deck gave bypass_errors 1 at
ss, because period 1 held a whole run of eight instead of the one bypass cycle. The release 150 ps after the
reference edge came before that edge had reached the divider (the first edge comes 249 ps after the reference at
ss), so the edge started a run of its own, which ran whole. The circuit is right and the deck's judgement had been
written for ff. Period 1 now accepts one rise or eight and counts them under release_errors, periods 0, 3 and 5
stay strict, and the mended deck gives 0 and 0 at tt and ss.

**eps settled 195.8 ps after a at ff, against a half period of 208 ps.** The epsilon bench at 2.4 GHz still gave
no errors, but a debug copy showed that the slow transitions were always cycle m-1 rising with n = 1. f0 for u = 0
rose through three 0.5 um pmos in series 275 ps after its carry input, so d reached the flop 19 ps before the edge
and the TSPC resolved slowly. f0's pull-up is now 1.5 um and f1's 1.2 um, so f0 rises 150 ps after edge m-2
instead of 313 ps, and the epsilon bench settles in 116.7 ps at ff.

**Benches printed zero errors from expressions that had failed.** ngspice's ``linearize`` starts a new plot, and
vectors made with ``let`` before it vanish. The first epsilon bench printed eps_errors = 0 this way, and so did
the first startup_bypass bench, and only the log showed it. The benches now compute after ``linearize``. Note also
that ``eq`` is an ngspice operator and cannot name a vector.

**The epsilon bench took 16m52 at ff.** Its maximum step was a hundredth of the period. A fortieth, with the print
step kept at a hundredth for the sampling, gives the same figures in 9m45.

Controller, second cut
----------------------

**n rose above m - 2 for one cycle after a write that lowered m.** ctrl_reset_tb caught it with random writes in
open loop and bypass, where the candidates were still clamped to the old m. The candidates now use the m being
written (m_sel_next), and held codes are clamped to the new m - 2.

**div_preset_n glitched high when rst_n fell during bypass.** Reset cleared bypass_fall and set restart_rise at
the same moment, a race in the OR of the hold terms (ctrl_reset_tb). Reset now holds through reset_hold, which
clears the other flops, so the hold always comes on first.

**The second of two restarts one edge apart gave no pulse.** A write of m on the first edge after reset, or an
overrun restart just before a write of m, found the rise-and-not-fall form unable to fire again. The restart flop
now toggles on the rising edge, a copy follows on the falling edge, and the pulse is their XOR.

**The first tracking decision made a whole-code step.** In the search_band_step case, identical decisions of the
binary search counted towards the three. The identical count now starts again when tracking begins.

**The overrun restart came one reference cycle late.** The restart waited for rising edge k+1, so the first whole
run came at edge k+2 and two decisions were lost, while the architecture and the model have the whole run at k+1.
The logic bench showed it in reference_too_fast (C 8 against the model's 4 at edge 6), stopped_reference (codes
apart from edge 91) and release_from_long_code_set (7 overruns in 20 open-loop edges, one in three against one in
two). osc_rst_n and div_preset_n now go low straight from overrun, through a window from rising edge k to falling
edge k that opens only when the previous overrun flag was low, and the old path stays as the fallback.

**The first cut's controller did not parse in Yosys.** ``read_verilog -sv`` stopped at a return inside a case in a
function (line 117). The rewritten controller synthesises with no latches and a clean ``check -assert`` (946 cells
and 13,490 um2 mapped to the IHP typ library). The mapping needs ``read_liberty -lib`` first, because without it
``abc -liberty`` left the outputs undriven.

Event-driven model
------------------

**Drift over 8000 cycles dropped the lock flag.** In the F5 model test, a drift of 0.2 dt a reference cycle (a
ratio of 1.4 over 8000 cycles) with steps drawn within +-0.5 dt gave three identical decisions. The drift tests
now run over 20000 cycles (0.08 dt a cycle), where the flag holds at m = 8, 10 and 12, and the 0.2 dt limit is
kept as a finding of the model.

**A 10 mV/us supply ramp drops the flag at m = 12 when the steps are unequal.** With the lines at 0.3 %/%, the
ramp moves a 20 ns run by about 1 ps a reference cycle. With equal steps the flag holds at m = 8, 10 and 12 in
both directions over +-30 mV. With steps drawn within +-0.25 or +-0.5 dt (seeds 0 to 3) it drops at m = 12, where
the loop locks in band 0 with dt = 3.5 ps (0.29 dt a cycle), and at m = 10 for one seed at +-0.5 dt, because the
small steps near the lock point need three identical decisions to keep up. Not fixed. ramp_lock_held depends on
the measured steps as much as on the supply sensitivity.

**A relock without whole-code steps could not be forced from outside.** Clearing the flag from the test let the 2m
rule enable the steps again. The model's controller now takes ``whole_steps=False``.

**The model's identical count ran through the search.** In the first logic-bench run, cold_start_m8 parted at edge
80, where the RTL gave n = 5 and the model a whole-code step. The model now starts the count afresh at the first
tracking decision, as the RTL does.

**Known answers for next_code were wrong.** They were worked out by hand with c12 taken as C_prev, without eps12.
The test was corrected.

Logic bench
-----------

**Restart pulses fell in ckref's high half.** The controller asserts osc_rst_n on the rising clk_ctl edge of a
restart (reference + 0.3 ns) and releases it on the falling edge (reference + 10.3 ns), while the bench expected
the pulse in ckref's low half ("osc_rst_n pulse expected while ckref is low (50 to 60 ns), seen 40.3 to 50.3 ns").
Together with the late overrun restart above, this failed 11 of the 17 cases, although the codes of register
restarts agreed with the model. No clk_ctl edge lies inside ckref's low half, so such a pulse cannot be made from
clk_ctl. The bench now checks that the pulse starts after its edge and is released while ckref is low. It still
clears srflop about 0.1 ns after A rises in cycle 1 of the run that edge started, a run whose decision a restart
discards.

**The bench expected lock to stay up for one edge after a bypass write.** In the first run of long_bypass, edge 91
read lock 0 against the model's 1. The controller registers lock and cal_error from the decision before, so they
lag the code by one edge, but a restart or bypass write edge clears them at once. The bench now compares them one
edge after the code and expects them cleared on those write edges.

**cocotb dropped the bench's PYTHONPATH.** The runner sets PYTHONPATH from its own sys.path and drops extra_env's.
The command puts the repository and tests/cocotb on sys.path before calling it.

**Cases scheduled their edges in the past.** Simulation time carries over between cocotb tests, so every case now
starts its reference 5 ns after its reset. reset_now had also held rst_n across the next edge time and broken the
schedule, and a reset now spans whole reference edges.

**A failed build raised an error that the command did not catch.** The cocotb runner raises RuntimeError, not
CalledProcessError, when a build fails. The command catches it and exits 1 with a message and no failures line.
The reset test committed with cac4220 did not compile against that RTL (no eps12, and ``.*`` fails), so the
command exited 1 until the test was fixed in 549a61b.

**ctrl_loop_tb made faults of its own.** A period change in mid-cycle put two edges at one instant and fired the
release check, so periods now change just after an edge. The scripted pattern made three identical decisions at
its turn. m = 12 runs at code 200 overran a 20 ns reference in a scripted case, which now uses 30 ns. Icarus does
not support ``$sformatf`` with ``%p`` of a queue, a runtime error that the failures count caught.

Loop fit and transistor run
---------------------------

**The core oscillated from power-up.** In the first open-loop measurement of the core at tt, A ran from 4.9 ns,
before the first reference edge. The fit deck now holds osc_rst_n and div_preset_n low until 10 ns, as the
controller does in the transistor run.

**Cycle 1 after an idle stretch was far shorter than a steady cycle.** In fit_tt (core open loop, band 0, codes
32, 32 and 40, reference every 21 ns, tt), cycle 1 was 1880 ps after the reset and 1907 ps after about 1.2 ns of
idle time, against 1996 ps steady, and cycle 2 was 9 ps short. Both lines run faster when no earlier falling edge
is still inside them, and a fit from runs that end 1 ns before the reference puts the lock point about 18 delta-t
too high. In fit2_tt the shortfall was 3.2 ps after 171 ps of idle time, 0.8 ps after 52 ps, and cycle 1 was
1.0 ps long after a reference 35 ps before J_m, so it vanishes in lock. The lock point now comes from the steady
cycles and the reference-to-A and J-to-A delays, which do not depend on the idle time, so the fit needs two runs
at two codes (reference 22 ns) and none near lock.

**The first settling run locked 4 to 5 delta-t below the model's lock point.** settle_tt at tt dithered between
R = 324 and 325. The behavioural j reached bbpd 13 ps later than the model placed it, because its kit buffer
drives bbpd's heavier j input, and bbpd read about -10 ps as its threshold with j from a buf_1 against ckref from
a buf_4. j now gets a buf_4 like ckref, and the short bridge run measures the j latency on the first j edge and
adds it to d_j_a (18.6 ps at tt). settle3_tt then locked in 15 cycles, dithering between R = 329 and 330, the
model's lock point.

**A settling run stopped on "Timestep too small" at 238.989 ns.** settle2_tt at tt failed with a time step of
6.25e-24 s on vss#branch, and again at 245.99 ns with a 20 ps d_cosim delay and at 238.99 ns with j on a buf_1.
The accepted time points of a quiet stretch sit on a 5 ps grid of whole femtoseconds, and the J edge that Icarus
places on whole femtoseconds left d_cosim on the same lattice, so an event met a time point within rounding. About
one event in 5000 does so, and a settling run has several thousand. Every maximum step is now a little short of a
whole number of femtoseconds (4.9993 ps in the settling run, 9.9993 ps in the core runs).

**The loop walked away from lock on the first-cut epsilon.** In core_tt (transistor run at tt, core before refdet
and eps12, R = 329), runs 1 to 4 sat at J_m of -25, +9, +6 and -4 ps, then three late decisions made a whole-code
step and the loop walked back a step a cycle (period_pp 69.2 ps). That epsilon has no eps12, so with eps12 set the
lines ran cycles 1 and 2 a code short of what the controller counts, the run sat 2 delta-t off R and the dither
stalled near r = 4 and 5. On the core with eps12 (core2_tt) the loop sat at R = 320 and 321 from its second run,
with sign_errors 0 and period_pp 8.8 ps.

**A decision 4.4 ps from the reference counted as a sign error.** In core_tt the run at J_m = -4.4 ps read late.
bbpd compares j from line 2's output stage with ckref from a buf_4, and a J edge within its 5 ps offset budget can
go either way. sign_errors now judges only decisions whose J_m is more than 5 ps from the reference edge, and the
others are printed as close_decisions.

**The first run after reset and the cycle after a code change had not settled.** In fit3_tt (cells core, codes 30,
30 and 38, tt), the first run's steady cycles went 1996.6, 1991.2 and 1989.9 ps before holding at 1989.7 ps, and
cycle 3 after a change of 8 codes was 3.5 ps off the later cycles (2026.4 against 2030.0 ps). The fit now makes
three runs (codes c, c and c+8), drops the first and reads cycles 4 to m-1. It gave 5.03 ps a code and a lock
point of 320.

**The overlap sweep on the new line never reached A's fall.** In ovl2_tt (osc_overlap at tt, m = 8, band 0, code
0) the offsets tested were -150.5 ps and then +366 to +787 ps, so the bench stopped in its coverage check with 0
failures in 19 edges. The controller in the deck was preset to tracking at R = 0 and drove the code, so every
early decision stepped R up and the period grew from 942 to 994 ps over 17 runs. The first run after reset, used
for the calibration, also ran cycles of 1086 down to 950 ps and fell 565 ps later than the runs after it. The
bench now holds band, code, n and eps12 at the core's pins itself and calibrates on the second of two edges. In
ovl3_tt every later run then repeated the calibration period (942.0 ps) to 0.1 ps.

**The overlap sweep still stopped in its coverage check.** ovl3_tt tested nine offsets within 200 ps of A's fall
without a failure, but the +60 ps edge followed a +25 ps edge that had started no run, and offsets of 20 ps or
more had no spare edge after them. Every tested offset is now followed by a spare edge 600 ps after the fall, past
J_m, since a spare 200 ps after the fall lies inside the window itself (3fec714). ovl3_ss, started before that
change, stopped the same way, and ovl3_ff met its coverage with it.

**A reference edge just after A's fall in cycle m starts no run.** In ovl3_tt, edges from +1 to +23 ps after the
fall gave no rise of A, and the edge at +148 ps gave one rise 168 ps later and was then cut. The likely cause is
srflop's reset dominance while B is still high after A's fall, since the line's own pulse is cut about 200 ps
after its input rises. In every case the controller restarted the oscillator (osc_rst_n falls about 0.6 ns after
the edge) and the next edge started a whole run, so the output never stays dead. In lock J_m comes about 300 ps
after A's fall, so only a reference far ahead of J_m meets this, and each such edge costs one reference cycle and
one decision. At ss the edge at +8 ps still started no run and the one at +134 ps gave one rise, and at ff the
window ends between +61 and +151 ps, with no failures at any of the three corners. Not fixed.

**The first run after reset overran the next reference edge.** In loop_tt (transistor run at tt, band 1, R = 2129,
one warm-up cycle) that run had cycles of 3154, 3104, 2386 and 2015 ps against 1999 ps steady, so J_m was 657 ps
late, the second edge found A high and the controller restarted the oscillator. That edge starts no run, and with
one warm-up cycle it was the first measured one, so the bench printed count_errors 1 and period_pp 17377 ps. The
fit's first run shows the same long cycles (3097, 3045 and 2370 ps), so the controller is not the cause. The bias
settling is suspected but was not checked, because the decks do not save vbp and vbn. The bench now runs two
warm-up cycles, which on the same waveforms gives count_errors 0 and period_pp 67.6 ps.

**The loop walked a whole-code step away from lock at tt.** In loop_tt, J_m from the third edge ran +13.9, -24.0,
-16.9 and -12.0 ps, then +44.4 falling to +27.1 ps. The start point was 3 to 4 R short of lock, three early
decisions in a row made a whole-code step of about 45 ps at J_m, and the loop then walked back 5.4 ps a cycle, so
period_pp (67.6 ps) misses its 60 ps row. The start error comes from the line's local step, 5.7 ps a code between
codes 212 and 213 in lock, against the 4.51 ps a code of the fit through codes 205 and 213, which puts code 212
2 ps too slow, 16 ps over a run or 3.5 R. A second fit deck at the two codes around the first estimate would fix
it for about 10 minutes of CPU. Not fixed.

**period_pp still misses at every corner with two warm-up cycles.** This is the third recorded attempt at the row
(the first cut's fit without the core loads gave 548 ps at tt and 2159 ps at ff, one warm-up cycle let the
restart into the measured runs). In the clean-clone CI run of commit 115f72e the transistor run gave period_pp of
79.1 ps at tt, 76.8 ps at ss and 62.7 ps at ff (limit 60), with count_errors and sign_errors 0 everywhere and only
one or two decision changes in the ten measured cycles, so the loop was still walking towards its lock point. The
fit through two codes eight apart again placed the start a few steps from the transistors' own lock point. The
second fit at the two codes next to the first estimate is the fix still to be made; the row stands in
``signoff/pending``.

**The reset run overran, and that, not the start, made the whole-code step at tt.** Decoding the CI run's tt
core.data run by run showed that the fit's start (2326) was within 1.5 R of the loop's own lock point (about
2327.6). The run after reset has cycles of 3.2, 3.2 and 2.4 ns at tt in band 1 and lasted 22.8 ns, so the second
reference edge came inside it, overran and restarted the oscillator. The lost run and the run after the
restart's idle gap gave two late decisions (2326 to 2324), and three early ones followed, which is a whole-code
step. At ss the start (1547) was 3 R above the loop's lock point (about 1544), and the late decision of the run
after the idle gap made the third in a row. In the fourth attempt the second reference edge comes 26 ns after the
first, a lock fit at the loop's own reference brackets the crossing of J with the reference edge between codes b
and b+1, and the run starts one R above that length, because the first decision that moves R always follows the
idle gap and is late. A first try of this bench died in the lock fit when an edge 1 ps after A's fall left A high
in open loop, which the 26 ns reset run also cures. At tt (schematic, cells of 611a55c) the lock fit crossed at
2326.76, the loop settled on 2328 and 2329 from its second run, never made more than two identical decisions, and
gave period_pp 14.23 ps, count_errors 0, sign_errors 0 (9 close decisions) and 3.29 mW. The lock fit costs 900 to
1,140 s of CPU a corner on a lightly loaded machine, but in a CI run with every bench side by side one lock-fit
deck took 36 minutes at tt, a second deck was needed there, and the loop bench alone would have run about
two hours. That run was stopped, and the lock fit is not in the bench yet. Its loop bench at ss, on the line with
the crossing fix of the delay-line section, had finished by then: lock fit 1590 against the first fit's 1592, period_pp 10.92 ps,
count_errors and sign_errors 0, locked in 15 cycles. The row stays in ``signoff/pending``
with the figures of the last complete CI run.

**At a 20 ps step the fit's first run ran into the second reference edge.** In a signoff sim run of the loop bench
at tt with the fit at a 19.9993 ps step (codes 229, 229 and 237), the run after reset had cycles of 3.2, 3.2 and
2.4 ns and its J_m came 0.82 ns after the second reference edge, which fell at A's fall in cycle m. The fit deck has
no controller to restart the ring, so the ring stopped and the bench ended on "run 1 from 33.08 ns has 1 cycles,
not 10". At 10 ps the same run had ended 341 ps before that edge. The first run, which the fit drops, now gets a
30 ns reference period, and each run's cycles are counted up to the next reference edge.

**period_pp is met at every corner with the 20 ps transistor run and the longer first fit run.** This is the
fifth recorded attempt at the row. With the fit and the transistor run at a 19.9993 ps step, the fit's first run
in a 30 ns reference period, and the settling run at 9.9993 ps, the clean-clone CI run of commit e9ae8ea gave
period_pp 59.38 ps at tt, 20.61 ps at ss and 54.31 ps at ff (limit 60), with count_errors and sign_errors 0 and
4, 9 and 3 decision changes in the ten measured cycles. The fit's lock length moved from 2326 to 2287 at tt, so the
start no longer sits where the reset run's overrun turns into a whole-code step. The margin at tt is 0.6 ps, so
the row is met but not with room; the lock fit of the fourth attempt (14.23 ps at tt) is the fix that would give
room, at about 1,000 s of CPU a corner.

**The loop bench takes about twice its 30 minutes at tt.** loop_tt took 3,869 s of CPU and 1 h 05 min of wall time
at a machine load of about 8, even with one warm-up cycle. Not fixed.

**At ss the loop bench's waveforms ended before the last decision.** In loop_ss, clk_ctl rises 498 ps after ckref
(352 ps at tt) and ckref 107 ps after the source edge, so the sample 0.4 ns after the last clock fell 5 ps past
the end of the 232 ns run, and neither the figures nor the settling run came out. The run now goes on 2 ns after
the last edge (TAIL_NS). Re-analysed over the nine runs inside the data, the ss transistor run gives count_errors
0, sign_errors 0, period_pp 10.7 ps and 2.45 mW.

Model and relock benches
------------------------

**A 40 ps maximum step gave periods of 2122 to 2132 ps that did not repeat.** At tt, band 0, code 51 on the
first-cut oscillator, 10 ps gave 2078.9 ps, 5 ps 2075.8 ps and 2 ps 2075.0 ps. ngspice with the PSP OSDI models
takes exactly one point per maximum step, so the cost is the simulated time over the step. The benches use 10 ps
like the transistor loop runs, so that model and transistors share its bias of about +4 ps.

**The sequencer's stop signal ended a run at 1.2 ps.** A kit buffer's output jumps above 0.6 V at t = 0 with DC
supplies, and done went through one. mark and done now come straight from a dac bridge.

**Two periods kept after a code change disagreed by 2 ps.** The starved tap supplies (vddc, vssc) and the bias
settle over several cycles, and a change from code 51 to 100 gave 2331.9, 2323.1, 2319.4 and 2318.0 ps. Each code
now runs four cycles (two dropped, two kept, agreeing within 1 ps), and the codes of a deck are sorted by expected
period so that the jumps are small.

**DC supplies and a 2 ns reset started 8 ps slow.** With ibias started at its operating point, the periods went
2106, 2092 and 2087 ps against 2078.7 ps settled. The bench is back to the oscillator bench's ramp and 10 ns
reset, during which ibias and the starved supplies settle.

**The first model-bench run at tt failed its agreement check.** Band 0, code 0 kept 1829.58 and 1830.81 ps, still
settling after the reset, and band 3, code 0 after band 0 rang at 3326.5, 3465.0, 3447.0 and 3448.9 ps. The decks
now start with 6 warm-up cycles, the kept pair must agree within 2.5 ps (half a delta-t) and is averaged. done
also came 4 cycles late because the sequencer counted one code too many, which is fixed.

**At a 20 ps step a steady period wandered by 1 to 3 ps.** The first relock run at tt kept 3463.4 and 3466.7 ps at
band 3, code 256, against a wander of 0.3 ps at 10 ps. The 20 ps step also put periods 0.5 to 0.65 % long (2089.4,
2329.1 and 2770.8 ps against 2078.5, 2316.3 and 2753.3 ps at codes 51, 100 and 200 of band 0). The agreement is
now a quarter of the step, the coarse stage runs at 10 ps on codes 100 and 300 of each band, and the dense codes
go from 7 below to 5 above the estimate.

**A 36 % jump in frequency rang for several cycles.** The second relock run at tt kept 3665.66 and 3662.98 ps at
band 3, code 300. Jumps from band 0, code 100 to code 300 gave 3295.7 (mixed), 3147.0, 3158.6 and 3156.2 ps, and
3865.3, 3646.7, 3665.7 and 3663.0 ps, the error falling to about -0.15 of itself each cycle. The coarse and table
decks now run five cycles a code and drop three, and the dense decks step one code at a time and keep three.

**The lock code fell outside the dense range.** In the third relock run at tt the lock code (138) came 5 codes
below the coarse line's estimate (143), because the first-cut line is strongly curved below code 128 (4.9 ps a
code there, 4.1 above). Missing codes between the start code - 2 and the lock code + 3 are now measured in one
more deck, at most twice. The fourth run needed one such deck (codes 132 to 135) and gave a lock at R = 1104 (code
138) from R = 1072.

**A jump of 256 codes on the running ring left both lines in a fast mode.** On the stepped oscillator deck at tt,
band 0, codes 0, 256 and 511 gave 935, 875 and 895 ps at a 20 ps step and 928, 866 and 2676 ps at 10 ps, while a
deck with code 256 from t = 0 gives 1825.8 ps. A deep tap was still high when the input rose again, and the mode
held until some later code. The closed loop never shows it, because the ring stops at the end of every run. The
sequencer now stops the ring for every jump of more than 16 codes or a change of band and restarts it from a bench
clock, and a probe then gave 927.3, 1805.4 and 2674.5 ps. After a start the first periods run long (1043, 1028,
962, 932 and 935 ps at code 0), so a code after a restart runs six cycles and keeps two.

**A quarter-step agreement failed at band 1, code 0.** The first model-bench run at tt on the new line kept 971.4
and 978.6 ps at a 20 ps step against the 5 ps allowed. The kept pair must now agree within half a step (10 ps at
20 ps, 5 ps at 10 ps).

**The last weight of the tap deck ran two cycles instead of three.** The last code on the running ring has no
later change to end its last cycle, so it now runs one cycle more.

**The supply ramp is out of reach on the new line.** On the figures of the model bench at tt, the model holds lock
at 1 mV/us but not at 3 or 10 mV/us (ramp_lock_held 0 at tt, ss and ff). The period moves by about 10 % over the
60 mV, which at 2 ns and 10 mV/us asks for some 1.3 run-length steps every reference cycle, more than one step a
decision can follow. The line's supply sensitivity or the controller's step size must change. Not fixed.

**The model bench could not measure a circuit whose periods are far from its guesses.** Run on a copy with the
tap selector rows on the wrong polarity, the bench stopped with "nominal_b: the run ended before the last code was
done" and printed no coldstart_us, so the planted fault was not caught. The restart hold between two codes is
sized from the guessed period, and after a code that ran far longer than its guess the old pulse was still in
line 1 and met the new start pulse in line 2, which stopped the ring. The deck then idled to its stop time. The
stepped run now ends once no output edge has come for four guessed periods, and the codes left are run again
in a deck of their own (at most twice) with every guess scaled from what was measured. The first rerun scaled its
holds from one short, mixed period and was still too short (5 ns hold after a 6.67 ns period at ss), so reruns
take twice the measured scale. A band whose period falls with the code was extended straight to zero near code
512, so every band is now floored at its shortest measured period. When the model's cold start never holds the
flag, the bench prints the 40 us horizon of the cold start as a lower bound with the cal_error cause, and when
no lock point exists at m = 10 it measures no interpolator tap and gives no jitter estimate, with a note. The
fault's run then fails cold_start at every corner (40 us against 20) for about 9.5 minutes of wall time.

**The relock bench takes 50 minutes of CPU against 40.** At tt it used 2978 s, 30 minutes for the transistor deck
(371.6 ns at a 20 ps step) and 20 for the coarse and dense tables, and met its row with 18 transistor cycles
against 15 in the model (16.7 %). The model bench takes 25 to 33 minutes of CPU a corner against the 25 aimed for.
Not fixed.

Jitter estimate
---------------

**An oscillator transient was too slow for the kick runs.** The open-loop oscillator at code 36 and tt took about
44 s of CPU a simulated ns with a 2 ps maximum step (2,300 devices). The kicks now go into a bench of one line
beside the set path, with every edge from a kit buffer, so every edge is independent and takes one kick, at 10 to
13 s a simulated ns.

**The kick bench's operating point failed in gmin stepping.** It gave up after 78 s on the latches. With
``gminsteps=0`` ngspice goes to source stepping at once and converges in 16 s.

**The code register is bistable at DC.** It is held by sources in the operating-point and ``.noise`` decks and by
``.nodeset`` in the transient.

**The ``.noise`` summary does not add up as printed.** Per-device totals are rms values, each device's flicker
term is printed twice (one of them zero), and per-device sum lines without a source suffix are garbage (3.55e+03,
for example). The totals are squared and added by name from the source terms only, which matches total^2 on one
inverter, and ``tests/cases/noise_inverter.txt`` holds a real print.

**Rail noise from a static operating point was wrong.** The starving header and footer carry no current in a
static line (vddc = 1.19999 V), so their flicker was zero, and with a tap held mid (vddc 1.152 V) the noise was
mostly the tap's own driver. The rail levels now come from an operating point with y1 and x1 at half supply, and
the rails are held there with the taps released.

**The kick window started too late.** In the first pass at tt, h at -0.9 ramps was still 42 to 76 % of its peak
(m1 76 %, gate 54 %, pick 43 %), because weakly held nodes keep a kick's charge until the edge arrives. The window
now runs from -2.1 ramps (line) and -1.5 ramps (set path) to +0.9 ramps, 50 kicks in all, and the tt figure rose
from 1.39 to 1.46 ps.

**A numerical floor of 35 to 56 fs made the small probes disagree.** Unkicked edges moved by that much between
runs with different breakpoints, identically in the 0.5 and 1 fC runs, and on the interp drive probe (shifts of
0.11 to 0.2 ps) the two kick sizes disagreed by 15 to 130 %. A pilot run now places the kicks, and the reference
carries the same kick sources at zero amplitude. The floor is 0.03 to 0.5 fs and the sizes agree within 2.7 to
4.2 % in Gamma1.

**A figure named with a dot never reached sign-off's table.** phase_noise_0.1mhz_dbc was dropped at ss, because
the dot breaks the name. It is phase_noise_100khz_dbc now.

**At selg 0 and 1 the chain probe is itself a selected tap.** At ss (code 0) the chain figure from y1 is therefore
low, and the chain's tail at +0.9 ramps (27 % of its peak) is cut as well. A side run at ss with the probe at ym1,
ahead of every tap, gave 0.313 ps for the chain against 0.186 ps and 3.545 ps in all against 3.536 ps, so the
table stands. Not fixed. The chain probe of the new line belongs ahead of every tap.

**J_m jitter is above its budget on the first-cut line.** J_m against the reference is 2.91 ps rms at tt and
7.19 ps at ss, against the delta-t/3 budget of 1.3 and 2.2 ps. The largest source is the first cut's pick node
(five tristate drains on one wire), 0.96 ps at tt and 3.07 ps at ss. In the model the flag is up 96 % of the time
at delta-t/3 rms, 70 % at delta-t/2 and 20 % at delta-t. Not fixed.

**J_m jitter is above its budget on the second-cut line too.** The model bench's estimate at tt (band 1, code 210,
m = 10) is 1.31 ps rms at the output and 2.56 ps for J_m against a run-length step of about 4.9 ps, and at ss
(band 0, code 126) 2.00 ps and 3.82 ps. With that J_m jitter the model has the flag up 43 % of the reference
cycles at tt and 46 % at ss, against 99 % at ff (0.81 ps and 1.61 ps). Not fixed.

Delay line, third cut
---------------------

The entries below come from design runs of the third cut on the schematic with estimated wire loads, one bench
at one corner. The first four come from runs whose folders were not kept; their figures are as the runs printed
them.

**The steady period fell at every carry.** On one line at tt the period at w = 16 through eps ran 3.5 ps slower
than the next selg at w = 0, and on the whole core in band 1 code 224 ran 4.8 ps faster than 223. Cause: the row
and column lines came from NOR gates with 0.8 um series pmos, and the gate of the even stack's parity device sat
on a latch storage node. When the odd stack that shares a row or column line fired, the coupling pulled those
weak lines, which slowed the even path at odd selg only. With NAND and inverter decoders and buffered latch
outputs the single-line continuity (next selg less w = 16 through eps, 223/224) read -0.11 ps at tt, -0.06 ps at
ss and -0.10 ps at ff, and +0.32 ps at tt and +0.44 ps at ss across 127/128 (-7.0 ps at tt before). Fix: stiff
select-line drivers, which the decoded register provides.

**Loading the code in the recovery phase left a late precharge.** The first attempt at the crossings opened the
once-a-run latches at the start of the recovery phase (gate NOR of rec and the inverted ld), gave the latches
output inverters and the decoders NAND gates, still after the latch. On the whole core at tt, band 1, 10 ps
maximum step, the first cycle after 223 to 224 read 1.6 ps against the step's sense, 224 to 223 1.2 ps with it,
127 to 128 4.5 ps against and 128 to 127 1.7 ps with it. Cause: the latch gate rose 114 ps after rec fell and
the column line switched 355 ps after the gate, so the new path was precharged late. Fix: decode before the
register (``codedec``).

**Opening the latch on the output's rise raced line 2.** A variant that opened the once-a-run latches when the
line's output rose let line 1's new code reach line 2's latch while line 2 was still busy, and cycle 2 ran
28 ps long at tt. Taken out.

**A starving device on each timed transistor broke the chain.** The first bias attempt put a footer under every
timed nmos and a header over every timed pmos. The untimed devices of a stage, left unstarved, fought the
starved ones, and the swing degraded until the chain stopped. Fix: one shared header rail and one footer rail a
stage for all its devices.

**Cycle 3 ran 2 ps long in every run with the decoded register (crossing_against, attempt 1).** With the
selects decoded before the register and the once-a-run latches gated by NOR3(rec, nld, in), the model bench at
tt (design run ``model_tt_1``, before the rails) read 2.71 ps against the step's sense, 4.00 ps with it and a
carry step of 0.154 LSB, against 259 ps, 298 ps and a broken map on the second cut. But cycles 2 and 3 of every
run were 1.6 to 2.3 ps longer than cycles 4 to 7 even with no code change (floor 2.26 ps against 0.12 ps on the
second cut). Cause: the NOR3 hung 6 um of gate on the line's input, and only in cycle 3, with ld high, did the
gate swing as the input rose, so that edge alone saw the Miller charge. Fix: a two-inverter buffer between the
input and the NOR3. On the carry group at tt (own deck, 10 ps step) the floor fell to 0.11 ps and 223 to 224
read 0.73 ps against the sense, 224 to 223 0.43 ps with it (attempt 2), and the row group 127 to 128 read
1.76 ps against. The waveforms show line 1's new column line settled 370 ps before A3 and line 2's copy 590 ps
before its input rose, so the residue is not late selects. Its cause is open. At ss the model bench on this
design (``model_ss_3``, before the rails) read 6.06 ps against (15 to 16 down, where the idle window is
shortest), 12.96 ps with it, carry step 0.166 LSB, floor 0.79 ps, and six lock points of its sweep never held
lock. The row stays in ``signoff/pending`` after two attempts.

**The shorter splitter timer killed the chain pulse in band 3 at ss.** Shortening both xd2n (l 0.5 to 0.13 um)
and xd3p (l 0.4 to 0.13 um), so that nind recovers before line 2's next input edge, also took gate load off the
pulse-length inverters, and the chain's own pulse came out shorter. At ss in band 3 it died after tap 6, the
ring never ran at codes 51 and 460, and the model bench read two alternating periods at band 3, code 0 (1504.22
and 1515.58 ps). With the landed sizes the model bench at ss stopped on the alternation at band 0, code 0 instead
(1293.03 and 1279.21 ps). Fix: only xd3p short (l = 0.13 um), so nind recovers fast while the pulse edges stay as
before. Band 0, code 0 at ss then settles from cycle 3 at 1195.4 ps, and band 3, code 460 runs at 7707 ps.

**The chain pulse was lost in band 3 with narrow stage rails.** With one 6 um footer and one 12 um header a
stage, the chain pulse shrank at every stage in band 3 at ss (536 ps at tap 4, 448 ps at tap 12) and was gone by
tap 20, so line 2 never gave J at code 460 and the tuning bench stopped. The timed edges draw the band load's
charge through the rail, while the untimed edges that end the pulse draw little, so the rail slows the front of
the pulse more than its back. Fix: 12 um footers and 24 um headers. The pulse then holds (561 ps at tap 4,
500 ps at tap 27), and the line runs 6 % slower than unstarved in band 3 at ss (122.6 against 130.2 MHz at code
460, tuning bench at ss).

**The rails and the short timer together lost the pulse in band 3 at tt.** The short xd3p and the stage rails
were each checked alone. Together, the model bench at tt stopped at band 3, code 256 and the tuning bench at ss
at band 3: line 1's chain pulse shrank from 340 ps at tap 0 to 200 ps at tap 12 and died at tap 14 (own deck
at tt, band 3, code 256). The short xd3p had also taken gate load off d2, so the pulse cut came earlier. Fix:
xd3n at l = 0.8 um, which delays only the cut. With it band 3, code 460 runs at 5704 to 5726 ps at tt, 8128 to
8148 ps at ss and 4251 to 4261 ps at ff (own oscillator decks, 20 ps step), and band 0, code 0 at ss at 1206 to
1228 ps, the same pattern as without the change (1206 to 1230 ps).

**The starved lines still follow the supply.** The resized ibias holds vbn near 0.92 V and vbp near 0.16 V, but
at tt vbn moves 0.72 V and the header drive 0.78 V a volt of supply, because the two diode voltages add up to
more than vdd and both mirrors sit in triode. The lines' supply sensitivity at tt (band 0, code 256, vdd ±30 mV)
is 2.13 %/%, against 1.99 %/% unstarved. The same decks with the bias held by ideal sources give 2.03 %/%, so
light starving of the stage rails cannot reach the plan's 0.3 %/% whatever the bias does. Not fixed: a
supply-independent bias and a deeper starving (which costs f_code10 at ss) are left open.

**The bias settled slower than the benches' reset.** ibias loaded by the two lines' 66 rail pairs settles within
2 mV in 12.9 ns at ff, 17.3 ns at tt and 25.0 ns at ss (ibias bench), and the line moves about 0.3 ps per mV.
The oscillator decks released reset at 2 ns and the loop decks at 10 ns. Fix: every bench that starts the
oscillator from reset holds it for 30 ns.

CI time
-------

**The landing run of the second cut took 6,815 s against the 100 minutes aimed for.** CI's run of commit 576f538,
which added the model-row fault, passed in 1 h 53 min 35 s; the clean-clone run of 115f72e had taken 1 h 22 min
here. About ten hours of CPU go to ngspice, two thirds of it in the loop, relock, osc_overlap and model benches.
ngspice options did not help: on the first 60 ns of the relock deck at tt, four runs side by side on an idle
machine, a 100 ps maximum step saved 23 % of the 266 s of CPU but moved A's edges by up to 320 ps within a run
(the core's time points sit on the maximum step nearly everywhere), reltol = 2e-3 saved 4 %, and gear
integration took 12 % longer.

**Cutting each bench's CPU made the CI run longer.** The attempt (commits 9177122, ac909d2 and 278b323) gave the
loop bench's fit and transistor run a 20 ps maximum step and its settling run 10 ps, ran the settling run beside
the transistor run, gave the osc_overlap sweep 20 ps, sized the oscillator decks by process (0.8 of the ss-sized
guess at tt, 0.6 at ff), ran the model bench's supply, drift and bbpd runs side by side, and ran each tuning code
in a deck of its own. In signoff sim runs, three to five benches at once, the loop took 35, 32 and 40 minutes at
tt, ss and ff (57, 55 and 61 in the CI run of 115f72e) and the model bench at ss 821 s against 1,300 s, with the
model's figures unchanged; the loop's period_pp became 66.0, 20.6 and 53.4 ps. But the clean-clone CI run of
278b323 took 7,023 s in all (SIGNOFF OPEN, exit 0): 5,683 s for the spec check against 4,716 s, 1,273 s for the
faults, and 45,214 s of user CPU against 36,257 s. signoff hands the spec runs to eight workers in the order of
the rows, the locked rows first (tuning, loop, duty, model, relock), so the nine long runs of loop, model and
relock need more workers than there are, and the third relock run started only when the first loop ended, 42.9
minutes into the spec check, and ended with it at 94.7 minutes. The extra ngspice runs side by side put the load
at 15 on eight cores, which slowed every run: the relock runs took 48 to 52 minutes against 35 to 38. The fault
check then ran the faulted model bench at two corners at a time, 13 minutes each. The attempt was taken out again,
and the benches are those of the landed run. The cut still to make is in the tail: fewer long runs than workers
(or shorter relock runs) and no runs side by side inside a bench while the machine is full.

**CI timed out on the landed benches.** CI's run of commit e7fb009, whose benches are those of 576f538, did not
finish within its 7,200 s: the spec check alone took 6,200 s there, against 4,716 s in the clean-clone run of
115f72e here, and the fault check did not end in time. The same benches had passed in 6,815 s in CI's landing run
of 576f538, so CI's machine varies by more than the margin that those benches left.

**Which cuts hold, bench by bench.** Each was run with signoff sim at one corner, one to seven runs at once on
the eight-core machine (design runs), against a run of every bench at tt (e9ae8ea's parent) as the reference.

- The loop bench's fit and transistor run at 19.9993 ps and its settling run at 9.9993 ps: 1,456 s of CPU at tt
  against 1,748 s, with the first fit run lengthened as above. Kept.
- The osc_overlap sweep at 19.9993 ps and its calibration sized by process: 560 s at tt against 817 s, 0 failures,
  ten offsets from -155 to +142 ps. Kept.
- One-code oscillator runs (duty, the loop's guesses) sized by process (0.8 of the ss-sized guess at tt, 0.6 at
  ff): the duty run at ff stops at 19.7 ns against 31.3 ns with the same edges kept, so its figures do not move.
  Runs of several codes keep the whole guess, so that the tuning bench's code change stays at the instant it was
  checked at. Kept.
- An edge counter in d_cosim that stopped one-code runs at their last needed edge. The bridge on ckout cut the
  time step at every edge: the duty run at tt took 1,329 time points for 14.7 ns against 1,248 for 23.8 ns, took
  longer, and read 500.86 MHz against 495.82 MHz, because the finer steps remove part of the 20 ps step's bias
  on the period. Taken out.
- The stepped decks' sequencer timed by delays inside it instead of a bench tick every 0.5 ns. The tick's edges
  cost a third of the time points (nominal_a at tt: 3,305 points for 63.4 ns against 4,697 for 62.6 ns), but the
  longer steps took more Newton iterations each, so the deck ran 177 s against 147 s, and the periods moved by up
  to 0.25 % (band 0, code 256: 1730.9 against 1726.7 ps), enough to change the relock bench's dense codes. Taken
  out.
- Each tuning code in a deck of its own from a start: 550 s of wall time at tt against 401 s. Taken out, so the code change on
  the running ring above stays not fixed.
- Default trtol with a 10 ps step and a 20 ps maximum step in the startup bench instead of trtol = 1 and 50 ps:
  280 s against 339 s at tt with the same verdicts (first A edge 174.01 against 173.55 ps). Not applied, because it
  was checked at tt only.

The clean-clone CI run of e9ae8ea took 3,307 s for the spec check against 4,716 s for 115f72e; the datasheet's
bench-time section gives the whole run. The spec check is now bound by its tail: signoff starts the runs in row
order, so the third relock run waits for a free worker behind the three loop and three model runs, started at
25.3 minutes and ended the spec check at 55 minutes, with every other run done by 51 minutes.

**The third cut's benches did not fit 100 minutes.** The clean-clone CI run of 395a1e3 reached 84 minutes of its
spec check before the carry run started, and that run takes about 25 minutes on its own. The new work added the
crossing decks (about 2,100 s of CPU a corner, three decks side by side inside the model bench), the lock fit
(640 to 770 s a corner) and the carry run, and the 30 ns reset hold that the bias needs made each duty sample
take 4.3 to 7.3 minutes against about one. The carry bench was moved out of CI (``make carry``). An attempt to
give the row-decoder fault a cheaper bench (the tuning bench, row f_code90) was dropped: the faulted tuning run
at tt had not finished band 3 after 40 minutes on the loaded machine (bands 0 to 2 ran 1228, 962 and 722 MHz at
code 51 and 898, 785 and 675 MHz at code 460). Open: a faster bias start (so the hold can shrink) and fewer
decks side by side.

**The start-up benches broke on the starved lines.** In the clean-clone CI run of 395a1e3 the start-up bench at
tt found no whole first run (its measure of sel_ref's rise found nothing), and the bypass bench at ff counted 2
bypass edges without exactly one cycle of A and 3 releases without a whole run. Both decks ramp the supply in 2 ns
and let reset go at 12 ns, and the bias of the starved lines settles in 17.3 ns at tt and 12.9 ns at ff, so the
first runs start on a bias that is still moving (at ff the release races are the ones that review finding R5
named). But a design run of the start-up deck with every time moved 24 ns later (reset let go at 36 ns) also gave
no whole first run at tt, ss and ff, so the bias is not the whole cause, and the one-hot select latches that can
power up with nothing selected are the first suspect. Not fixed: the decks must hold reset until the bias has settled, and the design needs either a faster
bias start or a reset that waits for it, since a part released earlier runs the same way.

The same run's spec check took 6,822 s, over CI's limit with the fault check added.


**The start-up failure was the register's power-up, not the bias.** A design run of the start-up deck at tt
(schematic, reset let go at 12 ns as in the bench) with the select lines written out showed line 1's latches
powered up holding band0 = 1 and par = 1 where the code was band 0, C = 0, and its load gate shut for the
whole reset, because the gate opens only on ld, which the divider holds low in reset. The first run went out on
band 1 and the odd stack; at the load in cycle 2 both changed inside the run and the ring stopped after three
edges. Fix: the window is also open while rst_n is low (nld = nor(ld, not rst_n) in codereg, no stage added on
ld), so the latches take the code before the first run, and line 2 copies them while idle as before. Design runs
of the benches after the fix (signoff sim, schematic): startup_errors 0 at tt, ss and ff; bypass_errors 0 and
release_errors 0 at ss and ff; codechange at tt still bad_instants 0 (carry_continuity 0.075 ps). This also
settles the register power-up item that stood in signoff/pending: no bench starts with the latches on an
arbitrary code now, since reset loads them.

**The planted row-decoder fault stopped in the supply table at ff.** The fault check of the clean-clone CI run
of 471483c failed: the faulted model bench at ff stopped in its vdd + 30 mV table (band 0, code 256 unmeasured
after two reruns), so cold_start had no figure there. The runs had finished: the deck stops at the first time
point with done above 0.6 V, and the measurement read done against vdd / 2, 0.645 V at 1.29 V, so a run that
stopped with done at 0.602 V read as unfinished, three times over. The unfaulted design happened to step past
0.645 V. Fix: the measurement reads done at the deck's own stop level (blocks.DONE_STOP_V), with a test at 1.29 V.
The faulted model bench at ff then read coldstart_us 40 (its horizon; design run, schematic, 6.5 minutes).

**The clean-clone CI run of a38786b.** It ended SIGNOFF FAIL in 5,982 s (99.7 minutes: 5,152 s for the spec check
and 800 s for the faults, which passed 3 of 3; 43,414 s of user CPU), with every start-up row met at every corner,
and two rows missed that CI's run of 57764ea had met:

- ``first_turn`` at ff read 2 (decisions EE at the start). The lock fit's two decks read J errors of -26.6 and
  -12.1 ps at run lengths 2428 and 2429 and -1.8 and -2.4 ps at 2431 and 2432, so no pair brackets the crossing,
  and the extrapolation from the run nearest the edge (2431) gave 2431 as the last early length, though 2432 had
  read early itself. Fix: the extrapolation is kept at or above an early length that lies below every late one
  (and below a late length above every early one), so the transistor run starts at 2432. The readings step by
  +14.5 ps and -0.6 ps within the decks and by about +5 ps a length between them, against 4.8 ps from the fit,
  so the shorter run of each lock-fit deck reads 5 to 10 ps off, with either sign. The single cycles of those
  decks (read from the CI run's lockfit0 and lockfit1 waveforms, A's rising edges) scatter by 2 to 3 ps about
  their mean at the decks' 20 ps maximum step, where the crossing decks measured a floor of 2.6 ps, so over ten
  cycles a J error carries a few ps of the step's own error, about one run-length step at ff. A 10 ps step would
  resolve it at about twice the lock fit's CPU (700 s a corner now), which CI's time does not leave. A design
  run of the loop bench at ff with the mended rule (signoff sim, schematic) started at 2432 and read first_turn 1
  (decisions ELELELLELE) and period_pp 14.6 ps.
- ``model_agreement`` at ff read 25 % (12 relock cycles on transistors against the model's 15; tt and ss gave
  7.1 and 16.7 %, as before). The one circuit change since 57764ea is the registers' load in reset. The row
  stands in signoff/pending with review finding V4 (the model's relock should start from the transistor run's
  own offset), which belongs to the controller's noise work.

The duty samples ran 3.5 to 4.5 minutes each under load with the 12 ns hold, against 4.3 to 7.3 minutes, and the
model and relock runs started 23 to 26 minutes into the spec check (the third relock run at 40 minutes). A design
run of the loop bench at ff shared the machine for the last 45 minutes of that CI run.

**The clean-clone CI run of 2252a34.** With the lock fit's rule mended it ended SIGNOFF OPEN (exit 0) in 6,395 s
(106.6 minutes: 5,476 s spec check, 890 s faults, 47,452 s of user CPU): first_turn met at every corner (1 at ff,
start 2432, period_pp 14.6 ps), model_agreement at ff still 25 % (pending), every other figure equal to the run
of a38786b. The same benches took 7 minutes longer than in that run, so CI's 100 minutes are not held; the cut
still to make is in the locked rows' runs that take the workers first (doc/datasheet.rst, bench times).

**The relock model started from its own lock point and missed model_agreement at ff.** From the lock length that
the model gives, the transistor run starts 32 steps below it, but the model's lock point is not the
transistors': the transistor runs of 2252a34 (CI, schematic) read run 1's J_m error as -124, +12 and -103 ps at
tt, ss and ff, where the model at the same length reads -283, -169 and -226 ps, so the transistor runs start
15 below, 3 above and 16 below their own lock, and the model 32 below its own. With whole-code steps the count is
a sawtooth in that offset, so the model gave 15 cycles at every corner against 14, 18 and 12 (25 % at ff).
First attempt: the model starts at the length whose J_m error matches the transistor run's. That gave 16 against
12 at ff (33 %, design run of the bench, schematic), because it moves the model about two codes up, where its
table's interpolator steps differ (7.3, 7.3 and 11.5 ps against 6.4 and 5.6 ps on the codes that the transistor
run walks), and the first decision was still taken, where the deck's start preset ignores it and holds run 1 at
the start length. Fix: the model keeps the transistor run's start length and codes, its controller is preset as
the deck's RTL is (relock.Preset), and its reference period moves by the difference of the two J_m errors of
run 1, which the preset holds at the start length (run 0, the first after reset, reads 14, 26 and 0 ps long at
tt, ss and ff). On the transistor runs and tables of the CI run of 2252a34 that gives 13, 16 and 11 model cycles
against 14, 18 and 12 (7.1, 11.1 and 8.3 %), and the model's decisions follow the transistors' (ff: -103E -103E
-97E -48E 6L -1E in the model, -103E -103E -97E -49E 3L -7E on transistors); a design run of the mended bench
at ff (signoff sim, schematic) printed 11 against 12 cycles, 8.3 %. Still open: why the model's runs end
123 to 181 ps earlier than the transistors' at the same length (0.6 to 0.9 % of the reference period).
The clean-clone CI run of 62de6d3 (SIGNOFF OPEN, 98.6 minutes) gave the same figures on the same transistor
runs: 13, 16 and 11 model cycles against 14, 18 and 12, model_agreement met at every corner.

**CI's time passed 100 minutes on unchanged benches.** The clean-clone CI run of 69a005d took 104.9 minutes
(5,411 s spec check, 851 s faults) on the benches that took 98.6 in the run of 62de6d3. Cause: the spec check is
bound by CPU, not by its order (46,231 s of CPU is 96 minutes of eight cores), and three things in it cost more
than they judged. Every deck held reset 30 ns at every corner, 10 to 80 % of a deck's simulated time (a 311 ns
relock deck, a 37 ns drift deck), where the ibias bench settles within 2 mV in 17.3, 25.0 and 12.9 ns at tt, ss
and ff. The planted row-decoder fault was caught by the faulted model bench running to its 40 us cold-start
horizon at three corners, about 4,000 s of CPU for one fault. The loop bench ran its settling run after its
transistor run, so its wall time was the sum of both.

Attempt not kept: start ibias from its settled voltages with .ic (vbn 0.917, 0.908, 0.926 V and vbp 0.155,
0.161, 0.160 V at tt, ss, ff), so that no deck waits for it. In scratch decks of ibias alone with the lines' rails
as load, vbp jumped to 0.87 to 0.99 V and vbn fell to 0.78 to 0.84 V within the first nanosecond, with the 100 ps
ramp and with a DC supply alike, because under uic the lines' rails and gates start at zero and pull the bias
nodes through their gate capacitance; at 15 ns the bias was still 4.4, 27.3 and 0.6 mV off at tt, ss and ff,
no better than a start from zero.

Fix: each corner holds reset for its own 2 mV settling time and 2.5 ns (20, 27.5 and 15.5 ns; a deck away from
the corner's supply or temperature takes the slow corner's 27.5 ns); the row-decoder fault is caught by a bench of
the decoder itself (codedec: 32 codes through codedec into an open codereg, every select line against the code
format, row codedec_truth), which reads 64 errors at every corner on the faulted copy and 0 on the design (the
fault check and the spec check of the CI run of 4a3648f below, schematic); the loop's settling run runs beside its transistor run; and the model bench, whose parallel
decks fill the cores that the long single decks leave, runs at a lower priority (nice 5).

**The shorter reset hold moved the relock count at tt.** With the 20 ns hold, a design run of the relock bench at
tt (signoff sim, schematic) read run 1's J_m error as -129.7 ps against -124.1 ps with the 30 ns hold, and the
transistor run walked -129.7, -120.9, -66.7, -0.7 and then +61.4 ps: run 4 read early by 0.7 ps, so a whole-code
step overshot and the fine steps took eight more runs, 22 cycles against the model's 11 (model_agreement 50 %).
The count is a sawtooth in the start's offset (review finding V4), and the ibias bench run to 120 ns shows what
moved it: vbn is 0.68 mV from its final value at 20 ns and 0.014 mV at 30 ns at tt (0.54 mV at 30 ns at ss,
under 0.001 mV at ff). The loop and model benches at ff with the 15.5 ns hold met every row that they met before
(design runs, schematic; the model's never_locked moved from 14 to 6 there). Fix: the relock bench, transistor
deck and tables alike, holds reset 30 ns at every corner.

The clean-clone CI run of 4a3648f, with all four fixes and the relock bench at 30 ns, ended SIGNOFF OPEN (exit 0)
in 3,823 s (63.7 minutes: 3,609 s spec check, 185 s faults, 3 of 3 caught) with 28,024 s of user and 73 s of
system CPU, 468 core-minutes against 773. The loop runs took 26.7 to 31.3 minutes against 58 to 70, and the
relock bench gave 13, 16 and 11 model cycles against 14, 18 and 12, as before. Figures that moved with the hold
(schematic, same run): the loop's period_pp 6.5, 10.4 and 17.2 ps (7.3, 10.4 and 14.6 before), lock_time 16 at
tt (15), cold start 0.74 us at tt and 1.32 us at ff (0.72, 1.26), never_locked 6 at ff (14); every row that was
met before is met.

**CI ran out of its 120 minutes on a slower machine.** The clean-clone run of 7c0fd5d took 137.0 minutes, and
the landing run of bdc2068 was stopped at 7,200 s. Cause: every run took about twice the CPU of the machine of
4a3648f, and a quarter of the simulated time was reset held while ibias settled from a supply ramp (15.5 to
30 ns a deck). Fix (40d2c76, 8b921d4): every deck built by the benches starts from its DC operating point with
reset held 2 ns. Under KLU two of 45 bare oscillator decks
at ff still failed every stepping until each node got a 1 Gohm shunt, and a singular matrix reported inside gmin
stepping no longer ends a run. The runs of 2c82e2e and c7f07ef below still took over 120 minutes (``ci_time``).

**The code-change bench found no edge at ss once its deck started from the operating point.** The operating
point at ss put the flop's output high and the line's output low, a state that the line's latches hold, so the
line never reset the flop and no set pulse raised it again ("no rise edge", design run of 8b921d4, schematic).
Fix: the deck holds rst_n of the flop and the line low for the first 2 ns, as the oscillator decks do, so the
operating point has the line idle; the same bench at ss then gave bad_instants 0 (design run, schematic).

**CI still ran past its 120 minutes with the decks started from their operating point.** Attempt (2c82e2e): since
the first 12 ns of the loop's lock-fit deck took 73 s of CPU with about five runs on the machine and 121 to
131 s with about eleven (design runs, schematic), every ngspice run took one of as many slots as there are
cores, a lock file under build/; ten times looser vntol, abstol and reltol left the Newton iterations at 3.9 a
time point and the CPU within 10 %, so tolerances were not changed. The clean-clone run of 2c82e2e held the
load at 8.0 to 8.3 and still took 8,668 s (144.5 minutes, 7,960 s for the spec check) with 1,048 core-minutes
of CPU, against 1,013 for 7c0fd5d, so the bound gained no CPU in a whole run; and it made the tail longer: the
relock runs of tt and ss found no free slot for their dense tables from 26 to about 80 minutes while the model
benches' crossing decks held them, relock at ff found no signoff worker until the loop at ss ended at 65
minutes, and the relock decks ended at 119 to 130 minutes. The slots were taken out again. Not fixed: the
benches need about 1,000 core-minutes on this machine, and 100 minutes on 8 cores give 800, so their CPU must
come down by a quarter or more (``ci_time`` in ``signoff/pending``).

**One duty sample at ff found no operating point under KLU.** In the clean-clone run of 2c82e2e, mismatch
sample 5 at ff failed dynamic gmin, true gmin and source stepping, and its transient stopped with a time step
too small at the first time point. The same deck with the default solver found the operating point by source
stepping and ran to its end (design run, schematic). Fix: a deck with ``.option klu`` whose operating point
fails every stepping runs once more without it (``spice.run``). In the clean-clone run of c7f07ef the same
sample failed under KLU again, ran once more and gave a duty of 49.81 %.


**CI ran past 120 minutes after the benches' CPU was cut by a fifth.** Attempt (c7f07ef): the relock bench's
coarse table over every band, which only picked its band and dense codes, gave way to a band and lock code listed
for each process of the corners; the loop's first lock-fit deck starts a listed number of lengths above the fit's
lock point, where the second deck had always bracketed the crossing; and the tuning bench runs each code in its own
deck cut to the corner's share of the guessed period. The clean-clone run of c7f07ef ended SIGNOFF OPEN in
7,508 s (125.1 minutes: 6,851 s for the spec check, 602 s for the faults) with 51,388 s of user and 139 s of
system CPU, 859 core-minutes against 1,048 for 2c82e2e (relock 2,399, 2,531 and 3,486 s of CPU against 4,491,
3,511 and 4,431; loop 2,735, 2,615 and 3,669 s against 3,897, 3,746 and 4,231). Its last 17 minutes shared the
machine with the next run. Cause of the time still missed: the relock run at ff found a worker only at 55
minutes, measured its tables until 66, and its transistor deck then ran to 114 minutes, alone after 106. Fix
(471a740): the listed start is a lock length, and the transistor deck starts four codes below it at once, beside
the tables. The clean-clone run of 471a740, whose first 17 minutes shared the machine with the run of c7f07ef,
gave every figure the same and ended SIGNOFF OPEN in 6,613 s (110.2 minutes: 6,216 s for the spec check, 337 s
for the faults) with 48,042 s of user and 129 s of system CPU (803 core-minutes). That is within the 120
minutes and past the 100 that CI is held to: the relock run at ff still starts only when the first loop run ends
(58 minutes) and ends the spec check at 103 (``ci_time``).

**The relock model stepped through the scatter of its table and missed model_agreement at ff.** In the
clean-clone runs of c7f07ef and 471a740 the relock deck at ff started at 1830 (four codes below 1862) and took
21 cycles against the model's 14 (33.3 %), and in the run of 2c82e2e tt had missed with 22 against 11. Printing
the J_m error of every run showed where the two part: both take whole-code steps at runs 3 and 4, after which
the transistors were still 3.4 ps early and took a third whole step, while the model landed 12.5 ps late and
turned at once. Cause: the model went straight between the measured codes, three cycles each at the 20 ps step,
which scatter by about 1.5 ps around the band's curve. Code 229 read 1.2 ps low and 230 read 1.5 ps high, so the
table stepped 9.2, 6.7 and 5.5 ps a code from 229 to 232, and a whole-code step is eight such steps, where the
transistor run stepped 5.8, 6.3 and 7.0 ps. Matching the start offset (review finding V4) took out the offset but
not the error in the step. Fix: the model takes a quadratic fitted through the band's measured codes
(``relock.fitted_periods``; residual 0.75, 0.62 and 0.81 ps rms at tt, ss and ff), and the bench prints both
runs' J_m errors run by run with their largest gap. A straight line through the same codes still gave 14 at ff,
since the step rises by about 0.7 ps a code there. Design runs of the relock bench on the schematic, each corner
alone: 13 model against 14 transistor cycles at tt (7.1 %, largest gap 15.0 ps at run 3), 16 against 17 at ss
(5.9 %, 4.6 ps at run 6) and 21 against 21 at ff (0 %, 10.0 ps at run 17). The ff run is kept as
``tests/cases/relock_ff_1p26V_m40C.log``, where the table straight through the codes gives 14 cycles and parts by
47 ps at run 6. The clean-clone CI run of db897d0 gave the same counts and gaps at every corner.
