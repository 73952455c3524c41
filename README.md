# lavmul

lavmul is a clock multiplier for a system-on-chip on IHP SG13G2 1.2 V CMOS (sg13_lv devices). It multiplies a
50 MHz reference by m = 8, 10 or 12 to 400, 500 or 600 MHz. It is a factorized delay-locked multiplier: an SR
flip-flop and two equal digitally controlled delay lines form an oscillator that runs m cycles, and then the
reference edge itself starts the next run, so timing error never accumulates past one reference period. A
bang-bang loop trims the delay code once per reference cycle, and the epsilon technique gives code C+1 to n of
the m cycles, so the run length moves in steps of one period step while no two cycles differ by more than two.
The design ports the clock multiplier of Combes, Dioury and Greiner, "A Portable Clock Multiplier Generator Using
Digital CMOS Standard Cells" (IEEE JSSC, 1996), sections III and IV.

```
             +--------+ set +--------+  A  +---------+  B  +------+  +---------+  J
  ckref --+->| refmux |---->| srflop |--+->| dline 1 |--+->| gate |->| dline 2 |--+
          |  +--------+     +--------+  |  +---------+  |  +------+  +---------+  |
          |     ^  ^ J          ^ reset  |       ^       |                ^        |
          |     |  +------------|--------|-------|-------|----------------|--------+
          |     | sel_ref       +--------|-------|-------+                |        |
          |  +---------+  count +-------------+  eps                      |        |
          |  | divider |------->|   epsilon   |------> line 1 register ---+        |
          |  +---------+        +-------------+                                   |
          |       ^ A                                                             |
          +--> bbpd <------------ J, held from cycle m ------------------------+
                |  early, overrun, clk_ctl
                v
             controller (RTL) -- band, selg, seln, n --> line 1 register --> line 2 register
  A --> clkbuf --> ckout (100 fF)             ibias --> starving devices of both lines
```

## Status and results

The third cut is built at schematic level: every analog block is a hand-written SPICE subcircuit on the kit's
devices, the controller is SystemVerilog, and the closed loop runs in ngspice with the controller inside
d_cosim. Nothing is drawn yet. It decodes the code ahead of the line registers, starves every chain stage from
ibias, measures the code crossings on the whole core and sweeps every lock point in the model, and starts the
loop bench's transistor run at the lock point that a lock fit brackets.

The figures below come from `.ci/run` in a clean clone of commit c7f07ef on the eight-core machine, all from the
schematic (transistors with estimated wire loads) or from the model fitted to it, as the last column says. Every
deck started from its DC operating point with a 2 ns reset. That run ended SIGNOFF OPEN, exit 0, after 125.1
minutes (859 core-minutes of CPU). The clean-clone run of 471a740, whose relock deck starts beside its tables,
gave every figure the same in 110.2 minutes (803 core-minutes), past the 100 that CI is held to (`ci_time` in
`signoff/pending`). The clean-clone run of db897d0, whose relock model goes through a quadratic fitted to its
measured codes, gave every figure the same except the relock row, which it met at every corner. It took 65.5
minutes (474 core-minutes) on an eight-core machine that ran each deck about twice as fast as the one above. The
rows that the run missed stand in `signoff/pending` with their figures: the first-cycle error against the step's
sense after a code crossing (3.86, 8.87 and 2.02 ps at tt, ss and ff against 0.5 ps), the lock points of the
model's sweep that never hold lock because of it, and the controller's flow. The loop on transistors started in lock on a selg carry at tt
(carry bench, `make carry` outside CI) ran on the cells of 395a1e3, before the registers loaded in reset: it
alternated its decisions from the first cycle, with period_pp 17.5 ps.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| f at code 51, fastest band (f_code10) | at least 600 MHz | 980.6 MHz | 676.5 MHz | 1359.5 MHz | tuning bench, schematic |
| f at code 460, slowest band (f_code90) | at most 400 MHz | 175.1 MHz | 122.9 MHz | 234.7 MHz | tuning bench, schematic |
| band overlap | at least 0 % | 128.3 % | 129.0 % | 124.2 % | tuning bench, schematic |
| duty into 100 fF near 500 MHz, ten samples | 47 to 53 % | 49.82 to 50.35 % | 49.70 to 50.49 % | 49.81 to 50.28 % | duty bench, schematic with mismatch |
| lock at 500 MHz (lock, lock_typical) | 1 | 1 | 1 | 1 | loop bench, settling run (oscillator fitted to the core on transistors, transistor bbpd, controller RTL), without noise, at one lock point; in the model's noise estimate (model bench of the same run, m = 10) the flag is up on 48, 66 and 97 % of reference cycles at tt, ss and ff, and it is not raised where the m-th J edge of one run length spreads across bbpd's threshold (`signoff/pending`) |
| lock time from one fine code away | at most 30 cycles | 15 | 15 | 16 | loop bench, settling run |
| period spread over ten cycles (period_pp) | at most 60 ps | 6.9 ps | 10.7 ps | 17.0 ps | loop bench, transistor run started by the lock fit, at one lock point, no noise (the model's sweep of lock points in noise is not built yet) |
| first decision change in the ten cycles (first_turn) | at most 1 | 1 | 1 | 1 | loop bench, transistor run |
| cycle count errors, decision sign errors | 0 | 0, 0 | 0, 0 | 0, 0 | loop bench, transistor run |
| power at 500 MHz into 100 fF | at most 10 mW | 3.89 mW | | | loop bench, transistor run |
| relock cycles, model against transistors (model_agreement) | at most 20 % | 7.1 % (13, 14) | 5.9 % (16, 17) | 0 % (21, 21) | relock bench of the run of db897d0: the whole schematic core, and the model through a quadratic fitted to the schematic's codes, started from the transistor run's own offset |
| cold start at m = 12 | at most 20 us | 0.72 us | 0.50 us | 1.34 us | model bench (model fitted to the schematic) |
| random jitter, 10 kHz to 25 MHz (estimate) | at most 8 ps (stretch 6 ps) | 1.25 ps | 1.91 ps | 0.77 ps | model bench, estimate from .noise and impulse sensitivity |
| first-cycle error after a crossing, against the step's sense | at most 0.5 ps | 3.86 ps (missed) | 8.87 ps (missed) | 2.02 ps (missed) | model bench, crossing decks on the schematic core |
| first-cycle error after a crossing, in the step's sense | at most 15 ps | 6.19 ps | 10.43 ps | 4.20 ps | model bench, same decks |
| steady step at a carry, off the mean step | at most 0.5 LSB | 0.18 | 0.23 | 0.15 | model bench, same decks |
| worst period_pp over every lock point | at most 60 ps | 26.1 ps | 39.5 ps | 18.9 ps | model bench, sweep of every lock point with the measured crossings, no noise |
| lock points that never hold lock | 0 | 30 (missed) | 23 (missed) | 8 (missed) | model bench, same sweep |
| codedec select lines away from the code format, 32 codes (codedec_truth) | 0 | 0 | 0 | 0 | codedec bench, schematic |
| lock through a 10 mV/us supply ramp (stretch) | 1 | 0 (missed) | | | model bench |
| controller bench failures and cases | 0 and at least 7 | 0 and 21 (2 listed misses) | | | logic bench (cocotb on Icarus, controller around the model) |
| routing and slack of the controller | 0 and no negative slack | not built | | | pending |

The project's own rows from the design review (code changes swept over a cycle, the reference swept across A's
fall, refdet, divider and epsilon at 1.2 times the fastest frequency, start-up from zero supply, bypass release,
bbpd decisions, reset state, bias start) are listed with their figures in the datasheet. The CI run's time is given
there too. The lines' supply sensitivity is 2.12 %/% at tt (model bench, band 0, code 256), so the
supply-ramp stretch row still misses.

## Setting up and running

Two commands do everything on a fresh machine with the tools of the `chip` kind (ngspice, Icarus, Yosys,
OpenROAD and the kits under `$PDK_ROOT`):

| Command | What it does |
|---|---|
| `make all` | installs the Python packages, then runs the whole sign-off, `signoff run signoff/lavmul.toml` |
| `make test` | installs the Python packages, then runs the unit tests (pytest) and the controller's Icarus benches |

`signoff` is a tool the project needs: it is the project's sign-off command, installed on the machine and never
copied into the project. Only a last line that reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`. CI (`.ci/run`) runs `make test` and then `signoff run` on
every configuration in `signoff/`, and prints the pending list.

While designing, `make bench BENCH=duty CORNER=ss_1p14V_125C` runs one bench at one corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | the leaf cells, one subcircuit a file |
| `circuit/` | the parents that join them (delay line, oscillator, core), included by the benches |
| `benches/` | block testbenches (ngspice decks) and the Verilog around the controller for co-simulation |
| `rtl/` | the controller |
| `lavmul/` | measurements, the code arithmetic, the event-driven model and the command benches |
| `tests/` | pytest cases, and the controller's Icarus benches in `tests/logic/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures |

The Python packages are numpy, scipy, pytest, cocotb (the controller's bench around the model) and matplotlib
(the datasheet's plots, `make plots RUN=build/signoff/lavmul/spec` after a finished sign-off run).
