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

The second cut is built at schematic level: every analog block is a hand-written SPICE subcircuit on the kit's
devices, the controller is SystemVerilog, and the closed loop runs in ngspice with the controller inside
d_cosim. Nothing is drawn yet. The whole loop on transistors is too slow to simulate for 40 reference cycles in
CI, so the loop bench uses the specification's two-run form (see `doc/datasheet.rst`).

The figures below come from `.ci/run` in a clean clone of commit e9ae8ea on the eight-core machine, all from the
schematic (transistors with estimated wire loads) or from the model fitted to it, as the last column says. That
run ended with SIGNOFF OPEN: every row is met except the three rows of the controller's flow, which stand in
`signoff/pending`.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| f at code 51, fastest band (f_code10) | at least 600 MHz | 985.6 MHz | 680.2 MHz | 1363.8 MHz | tuning bench, schematic |
| f at code 460, slowest band (f_code90) | at most 400 MHz | 186.2 MHz | 130.2 MHz | 251.1 MHz | tuning bench, schematic |
| band overlap | at least 0 % | 117.6 % | 118.1 % | 115.1 % | tuning bench, schematic |
| duty into 100 fF near 500 MHz, ten samples | 47 to 53 % | 49.75 to 50.43 % | 49.63 to 50.36 % | 49.82 to 50.27 % | duty bench, schematic with mismatch |
| lock at 500 MHz (lock, lock_typical) | 1 | 1 | 1 | 1 | loop bench, settling run (oscillator fitted to the core on transistors, transistor bbpd, controller RTL) |
| lock time from one fine code away | at most 30 cycles | 16 | 16 | 15 | loop bench, settling run |
| period spread over ten cycles (period_pp) | at most 60 ps | 59.4 ps | 20.6 ps | 54.3 ps | loop bench, transistor run |
| cycle count errors, decision sign errors | 0 | 0, 0 | 0, 0 | 0, 0 | loop bench, transistor run |
| power at 500 MHz into 100 fF | at most 10 mW | 3.29 mW | | | loop bench, transistor run |
| cold start at m = 12 | at most 20 us | 0.68 us | 0.62 us | 1.56 us | model bench (model fitted to the schematic) |
| random jitter, 10 kHz to 25 MHz (estimate) | at most 8 ps (stretch 6 ps) | 1.28 ps | 1.88 ps | 0.73 ps | model bench, estimate from .noise and impulse sensitivity |
| relock agreement, model against transistors | at most 20 % | 0 % (15 and 15 cycles) | 7.1 % (14 and 15) | 11.8 % (17 and 15) | relock bench, schematic against the model |
| lock through a 10 mV/us supply ramp (stretch) | 1 | 0 (missed) | | | model bench |
| controller bench failures and cases | 0 and at least 7 | 0 and 17 | | | logic bench (cocotb on Icarus, controller around the model) |
| routing and slack of the controller | 0 and no negative slack | not built | | | pending |

The project's own rows from the design review (code changes swept over a cycle, the reference swept across A's
fall, refdet, divider and epsilon at 1.2 times the fastest frequency, start-up from zero supply, bypass release,
bbpd decisions, reset state, bias start) are met at every corner where they run; the datasheet gives their
figures. The run took 1 h 08 min 41 s on eight cores (3,307 s of it the spec check); the datasheet lists every
bench's time. CI's run of the previous benches timed out after 7,200 s, and doc/failures.rst (CI time) records
what was cut and what was tried and taken out.

The period spread (period_pp) is met with 0.6 ps to spare at tt. The supply-ramp stretch row misses because the
period moves about 10 % over 60 mV, which at 10 mV/us asks for more than one step a reference cycle.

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

The Python packages are numpy, scipy, pytest and cocotb (the controller's bench around the model).
