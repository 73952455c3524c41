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

Controller
----------

**n exceeded m - 3 for one cycle.** Writing a new m changed msel one edge before the restart cleared the code.
The restart acts on the write edge itself now, and n is clamped at the port.

**Lock and cal_error cleared one edge late on a restart.** The clears now key on the next mode being reset.

**An overrun could raise the lock flag.** In the model, an overrun counted as a plain late decision became the
eighth alternation when it followed seven. An overrun now counts only towards the three identical decisions and
leaves the alternation count at zero.
