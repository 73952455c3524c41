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

The first cut is built at schematic level: every analog block is a hand-written SPICE subcircuit on the kit's
devices, the controller is SystemVerilog, and the closed loop runs in ngspice with the controller inside
d_cosim. Nothing is drawn yet. The whole loop on transistors is too slow to simulate for 40 reference cycles in
CI, so the loop bench uses the specification's two-run form (see `doc/datasheet.rst`).

The figures below come from `signoff run signoff/lavmul.toml` on the first commit of this cut (1eb8c3e), run in a
clean clone, all from the schematic (transistors, with estimated wire loads). Where that run had not reached a
bench when this was written, the table says so; `signoff run` prints every row at every corner in
`build/signoff/lavmul/spec/table.md`, and `signoff/pending` lists what is not met.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| f at code 51, band 0 (f_code10) | at least 600 MHz | 479 MHz | 322 MHz | 690 MHz | tuning bench, transistors; missed |
| f at code 460, slowest band (f_code90) | at most 400 MHz | below 227 MHz | below 164 MHz | below 322 MHz | tuning bench, transistors |
| duty into 100 fF near 500 MHz | 47 to 53 % | 49.3 to 50.5 % (ten samples, 486 to 495 MHz) | 49.1 to 50.5 % at 361 to 371 MHz, the nearest band 0 reaches; the bench now fails there | 49.4 to 49.9 % (six samples, 514 to 518 MHz) | duty bench, transistors with mismatch |
| lock at 500 MHz (lock, lock_typical) | 1 | 1 (code 36) | 0 (500 MHz out of reach) | 1 (code 233) | loop bench, settling run (behavioural oscillator fitted to the transistor oscillator, transistor bbpd, controller RTL) |
| lock time from one fine code away | at most 30 cycles | 24 | no lock point | 24 | loop bench, settling run |
| period spread, power, cycle count, decision sign | 60 ps, 10 mW, 0, 0 | not reached | no lock point | not reached | loop bench, transistor run |

The tuning range is the main miss of this cut: each delay line's fixed delay is about 0.7 ns at tt, so 600 MHz is
out of reach at every corner and 500 MHz is reached only near code 30 at tt and near code 230 at ff, and not at
all at ss. `doc/failures.rst` gives the breakdown.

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

The Python packages are numpy, scipy and pytest. cocotb will join them with the controller's bench around the
model, which is not written yet.
