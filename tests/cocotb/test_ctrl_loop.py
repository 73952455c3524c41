"""Closed-loop cases of lavmul_ctrl around the model's plant."""

import cocotb
import numpy as np

from lavmul.code import Code
from lavmul.model import Oscillator, steady_time

from loop_bench import LoopBench

NS = 1e-9
PS = 1e-12
T_REF = 20 * NS
DRIFT = 1.4
DRIFT_EDGES = 20000

# Steady steps at every selg carry half a mean step off it, through the code and through eps in opposite senses.
# With eps long the run just below a carry outlasts the run at the carry.
EPS_LONG = {"carry_code_lsb": -0.5, "carry_eps_lsb": 0.5}
EPS_SHORT = {"carry_code_lsb": 0.5, "carry_eps_lsb": -0.5}

SYMBOLS = {"EARLY": "+", "LATE": "-", "OVERRUN": "o"}


def nominal(seed=6, **carries):
    return Oscillator.banded(0.7 * NS, 3.5 * PS, band_ratio=1.4, spread=0.5, seed=seed, **carries)


async def locked(bench, m, limit=500, hold=20):
    """Start at m and run until the RTL's flag has been up for `hold` edges."""
    await bench.start(m)
    streak = 0
    for _ in range(limit):
        await bench.run()
        streak = streak + 1 if bench.rows and bench.rows[-1]["lock"] else 0
        if streak >= hold:
            return True
    bench.fail(f"no lock within {limit} edges at m = {m}")
    return False


def lock_point(bench):
    """Run length and band at lock: the lower of the two lengths the shadow alternates between."""
    lengths = [row["length"] for row in bench.rows[-8:]]
    return min(lengths), bench.shadow.band


# lock points

async def lock_points(dut, m, seed):
    oscillator = nominal(seed)
    bench = LoopBench(dut, f"lock_points_m{m}", oscillator)
    await bench.start(m)
    await bench.settle_writes(4)

    for residue in range(2 * m):
        lock = m * 250 + residue
        middle = (steady_time(oscillator, m, 0, lock) + steady_time(oscillator, m, 0, lock + 1)) / 2
        bench.plant.ratio = T_REF / middle
        start = lock + (m if residue % 2 else -m)
        bench.write_code_set(Code.from_fine(0, start // m, min(start % m, m - 2)))
        bench.write_ctrl(open_loop=True)
        await bench.settle_writes(3)
        bench.write_ctrl(open_loop=False)
        await bench.settle_writes()
        release = len(bench.rows)
        await bench.run(60)

        held = bench.held_from(release)
        bench.require(held is not None and held - release <= 30,
                      f"residue {residue}: lock from edge {held} after the release at {release}")
        lengths = {row["length"] for row in bench.rows[-10:]}
        bench.require(lengths == {lock, lock + 1}, f"residue {residue}: run lengths {sorted(lengths)}")
    bench.finish()


@cocotb.test()
async def lock_points_m8(dut):
    await lock_points(dut, 8, 1)


@cocotb.test()
async def lock_points_m10(dut):
    await lock_points(dut, 10, 2)


@cocotb.test()
async def lock_points_m12(dut):
    await lock_points(dut, 12, 3)


# cold start

async def cold_start(dut, m):
    bench = LoopBench(dut, f"cold_start_m{m}", nominal())
    await bench.start(m)
    await bench.run(500)
    held = bench.held_from()
    bench.require(held is not None and held <= 480, f"lock held from edge {held}")
    bench.require(not any(row["cal_error"] for row in bench.rows), "cal_error raised")
    note = "" if held is None else f", lock {(bench.rows[held]['time'] - bench.origin_ps) / 1e6:.2f} us after reset"
    bench.finish(note)


@cocotb.test()
async def cold_start_m8(dut):
    await cold_start(dut, 8)


@cocotb.test()
async def cold_start_m10(dut):
    await cold_start(dut, 10)


@cocotb.test()
async def cold_start_m12(dut):
    await cold_start(dut, 12)


# references out of range

@cocotb.test()
async def reference_too_fast(dut):
    """A reference twice too fast at m = 12 on a slow-corner table overruns at band 0, C = 0."""
    bench = LoopBench(dut, "reference_too_fast", nominal().scaled(1.49), t_ref=10 * NS)
    await bench.start(12)
    await bench.run(200)
    bench.require(not any(bench.lock_edges()), "lock rose")
    bench.require(bench.rows[-1]["cal_error"], "no cal_error")
    bench.finish()


@cocotb.test()
async def reference_too_slow(dut):
    bench = LoopBench(dut, "reference_too_slow", nominal(), t_ref=60 * NS)
    await bench.start(8)
    await bench.run(200)
    bench.require(not any(bench.lock_edges()), "lock rose")
    bench.require(bench.rows[-1]["cal_error"], "no cal_error")
    bench.finish()


# stopped reference

@cocotb.test()
async def stopped_reference(dut):
    """A 150 ns stop loses the divider's count (overrun), a 1 us stop raises no_ref."""
    bench = LoopBench(dut, "stopped_reference", nominal())
    if await locked(bench, 10):
        await bench.gap(150 * NS)
        await bench.run(60)
        bench.require(bench.rows[-60]["decision"] == "OVERRUN", "no overrun after the count was lost")
        bench.require(bench.held_from(len(bench.rows) - 30) is not None, "no lock after the short stop")
        bench.require(not bench.rows[-1]["cal_error"], "cal_error after the short stop")

        # Decisions around no_ref have no fixed treatment, so from here on we check outcomes only.
        bench.comparing = False
        await bench.gap(1000 * NS)
        await bench.run(100)
        bench.require(not bench.rows[-100]["lock"], "lock up on the first edge after the stop")
        bench.require(bench.held_from(len(bench.rows) - 40) is not None, "no lock after the reference came back")
        bench.require(bench.rows[-1]["cal_error"], "cal_error not kept after the reference came back")
    bench.finish()


# open loop, bypass, m and reset

@cocotb.test()
async def release_from_long_code_set(dut):
    """Open loop at a CODE_SET 10 % long overruns every other edge, and the release relocks without a false lock."""
    oscillator = nominal()
    bench = LoopBench(dut, "release_from_long_code_set", oscillator)
    if await locked(bench, 12):
        band = bench.shadow.band
        long_code = int(np.searchsorted(oscillator.table[band], 1.1 * T_REF / 12))
        bench.write_code_set(Code.from_fine(band, long_code))
        bench.write_ctrl(open_loop=True)
        await bench.settle_writes(20)
        opened = len(bench.rows) - 20
        overruns = sum(row["decision"] == "OVERRUN" for row in bench.rows[opened:])
        bench.require(overruns >= 8, f"{overruns} overruns in 20 edges of open loop")
        bench.write_ctrl(open_loop=False)
        await bench.settle_writes()
        release = len(bench.rows)
        await bench.run(200)
        overruns = [index for index, row in enumerate(bench.rows) if row["decision"] == "OVERRUN"]
        if overruns:
            # the flag is registered from the decision before, so it may still show on the first overrun
            between = bench.rows[overruns[0] + 1:overruns[-1] + 2]
            bench.require(not any(row["lock"] for row in between), "lock while overrunning")
        bench.require(bench.held_from(release) is not None, "no lock after the release")
        bench.require(not bench.rows[-1]["cal_error"], "cal_error raised")
    bench.finish()


@cocotb.test()
async def long_bypass(dut):
    bench = LoopBench(dut, "long_bypass", nominal())
    if await locked(bench, 10):
        held_code = bench.rows[-1]["rtl"]
        bench.write_ctrl(bypass=True)
        await bench.settle_writes(100)
        inside = bench.rows[-99:]
        bench.require(all(row["rtl"] == held_code for row in inside), "code moved in bypass")
        bench.require(not any(row["lock"] for row in inside), "lock up in bypass")
        bench.require(bench.plant.bypass, "divider not held preset in bypass")
        bench.write_ctrl(bypass=False)
        await bench.settle_writes()
        release = len(bench.rows)
        await bench.run(300)
        bench.require(bench.held_from(release) is not None, "no lock after the release")
    bench.finish()


@cocotb.test()
async def m_change_while_locked(dut):
    bench = LoopBench(dut, "m_change_while_locked", nominal())
    if await locked(bench, 10):
        bench.write_ctrl(m=12)
        await bench.settle_writes()
        change = len(bench.rows)
        await bench.run(300)
        bench.require(not bench.rows[change]["lock"], "lock kept across the change of m")
        bench.require(bench.held_from(change) is not None, "no lock at m = 12")
    bench.finish()


@cocotb.test()
async def reset_during_search(dut):
    bench = LoopBench(dut, "reset_during_search", nominal())
    await bench.start(8)
    await bench.run(40)
    bench.require(bench.shadow.state in ("scan", "seln"), f"search over after 40 edges ({bench.shadow.state})")
    await bench.reset_now()
    restart = len(bench.rows)
    await bench.run(300)
    held = bench.held_from(restart)
    bench.require(held is not None, "no lock after the reset")
    bench.finish()


# drift and relock

async def drift(dut, name, oscillator, stop):
    bench = LoopBench(dut, name, oscillator)
    if await locked(bench, 12):
        start = len(bench.rows)
        origin = bench.next_edge_ps * PS
        span = DRIFT_EDGES * T_REF

        def ratio(time):
            return stop ** (min(max(time - origin, 0.0), span) / span)

        bench.plant.ratio = ratio
        await bench.run(DRIFT_EDGES + 50)
        drops = [start + index for index, flag in enumerate(bench.lock_edges(start)) if not flag]
        if drops:
            stretches = [edge for edge in drops if edge - 1 not in drops]
            first = stretches[0]
            decisions = "".join(SYMBOLS[row["decision"]] for row in bench.rows[first - 8:first + 16])
            codes = ", ".join(str(bench.rows[edge]["rtl"].fine) for edge in stretches[:12])
            bench.fail(f"lock down on {len(drops)} edges of the drift in {len(stretches)} stretches, starting at "
                       f"codes {codes}; decisions from 8 edges before the first: {decisions}")
        bench.require(not any(row["cal_error"] for row in bench.rows[start:]), "cal_error during the drift")
        codes = [row["rtl"].fine for row in bench.rows[start:]]
        note = f", code {codes[0]} to {codes[-1]}"
    else:
        note = ""
    bench.finish(note)


@cocotb.test()
async def drift_hot_to_cold(dut):
    await drift(dut, "drift_hot_to_cold", nominal(5).scaled(DRIFT ** 0.5), 1 / DRIFT)


@cocotb.test()
async def drift_cold_to_hot(dut):
    await drift(dut, "drift_cold_to_hot", nominal(5).scaled(DRIFT ** -0.5), DRIFT)


@cocotb.test()
async def drift_hot_to_cold_eps_long(dut):
    await drift(dut, "drift_hot_to_cold_eps_long", nominal(5, **EPS_LONG).scaled(DRIFT ** 0.5), 1 / DRIFT)


@cocotb.test()
async def drift_cold_to_hot_eps_long(dut):
    await drift(dut, "drift_cold_to_hot_eps_long", nominal(5, **EPS_LONG).scaled(DRIFT ** -0.5), DRIFT)


@cocotb.test()
async def drift_hot_to_cold_eps_short(dut):
    await drift(dut, "drift_hot_to_cold_eps_short", nominal(5, **EPS_SHORT).scaled(DRIFT ** 0.5), 1 / DRIFT)


@cocotb.test()
async def drift_cold_to_hot_eps_short(dut):
    await drift(dut, "drift_cold_to_hot_eps_short", nominal(5, **EPS_SHORT).scaled(DRIFT ** -0.5), DRIFT)


@cocotb.test()
async def relock_from_four_codes(dut):
    bench = LoopBench(dut, "relock_from_four_codes", nominal())
    note = ""
    if await locked(bench, 8):
        length, band = lock_point(bench)
        start = length - 4 * 8
        bench.write_code_set(Code.from_fine(band, start // 8, min(start % 8, 6)))
        bench.write_ctrl(open_loop=True)
        await bench.settle_writes(3)
        bench.write_ctrl(open_loop=False)
        await bench.settle_writes(0)
        release = len(bench.rows) - 1
        await bench.run(60)
        rises = [index for index in range(release, len(bench.rows)) if bench.rows[index]["lock"]]
        cycles = rises[0] - release if rises else None
        bench.require(cycles is not None and 14 <= cycles <= 28, f"relock in {cycles} reference cycles")
        note = f", relock in {cycles} reference cycles"
    bench.finish(note)
