"""Harness that closes lavmul_ctrl around the model's plant and holds it to the model's controller."""

from collections import deque

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Edge, First, Timer

from lavmul.code import Code, modulus, msel_for
from lavmul.model import Controller, Decision, Plant

PS = 1e-12

# reference to clk_ctl, clk_ctl to early, clk_ctl to the APB signals (ps)
CLOCK_PS = 300
CAPTURE_PS = 200
APB_PS = 1000

# clk_ctl edges that the RTL's two-flop reset synchroniser takes
RESET_EDGES = 2

ADDR_CTRL = 0x0
ADDR_CODE_SET = 0x4
MESSAGES = 6


class LoopBench:
    """One case: the reference, bbpd's capture flop, the APB host, the plant and the shadow controller.

    The bench steps one reference edge at a time. bbpd's decision on the plant drives early and overrun
    CAPTURE_PS after clk_ctl rises, the lines load the RTL's code in cycle 2 of each run, and osc_rst_n and
    div_preset_n act on the plant as they change. The shadow is the model's controller fed the same
    decisions and register writes. Codes are compared just after early settles, and lock and cal_error one
    edge later, because the RTL registers them from the decision before.
    """

    def __init__(self, dut, name, oscillator, t_ref=20e-9, **plant_options):
        self.dut = dut
        self.name = name
        self.plant = Plant(oscillator, 8, **plant_options)
        self.t_ref_ps = round(t_ref / PS)
        self.next_edge_ps = self.origin_ps = None
        self.edges = 0
        self.shadow = None
        self.sync_edges = 0
        self.comparing = True
        self.shadow_flags = (False, False)
        self.restart_due = None
        self.rows = []
        self.failed = []
        self.differences = []
        self.mismatches = 0
        self.first_mismatch = None

        self.ctrl = {"m": 8, "open_loop": False, "bypass": False}
        self.writes = deque()
        self.transfer = None
        self.phase = None

        self.pulses = []
        self.checked_pulses = 0
        self.held = True

    # start-up

    async def start(self, m=8):
        """Reset, release, and set m. The shadow starts where the RTL's reset synchroniser lets go."""
        dut = self.dut
        dut.clk_ctl.value = 0
        dut.rst_n.value = 1
        for name in ("early", "overrun", "no_ref", "psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        await Timer(1, "ns")
        dut.rst_n.value = 0
        await Timer(1, "ps")
        self.plant.clear(get_sim_time("ps") * PS)
        cocotb.start_soon(self._watch_oscillator())
        await Timer(5, "ns")
        self._check_reset_values()
        dut.rst_n.value = 1
        self.next_edge_ps = self.origin_ps = (get_sim_time("ps") // 1000 + 5) * 1000
        if m != 8:
            self.write_ctrl(m=m)

    async def reset_now(self, edges=2):
        """Assert rst_n just after an edge for `edges` reference edges, checking the outputs at once."""
        dut = self.dut
        dut.rst_n.value = 0
        await Timer(1, "ps")
        self._check_reset_values()
        self.shadow = None
        self.sync_edges = -edges
        self.restart_due = None
        self.writes.clear()
        self.transfer = self.phase = None
        self.ctrl = {"m": 8, "open_loop": False, "bypass": False}
        await self.run(edges)
        dut.rst_n.value = 1

    def _check_reset_values(self):
        rtl = self.read()
        expected = {"band": 0, "selg": 0, "seln": 0, "n": 0, "eps12": 0, "msel": 0, "lock": 0, "cal_error": 0}
        for name, value in expected.items():
            if rtl[name] != value:
                self.fail(f"{name} = {rtl[name]} in reset")
        if int(self.dut.osc_rst_n.value) != 0:
            self.fail("osc_rst_n high in reset")

    # register port

    def write_ctrl(self, m=None, open_loop=None, bypass=None, restart=False):
        for key, value in (("m", m), ("open_loop", open_loop), ("bypass", bypass)):
            if value is not None:
                self.ctrl[key] = value
        fields = dict(self.ctrl)
        word = msel_for(fields["m"]) | fields["open_loop"] << 2 | fields["bypass"] << 3 | bool(restart) << 4
        self.writes.append((ADDR_CTRL, word, lambda shadow: shadow.write_ctrl(restart=restart, **fields)))

    def write_code_set(self, code):
        word = code.band << 13 | code.fine << 4 | code.n
        self.writes.append((ADDR_CODE_SET, word, lambda shadow: shadow.write_code_set(code)))

    def _apb_completes(self):
        """The transfer that the coming clk_ctl edge completes, if any."""
        if self.phase != "access":
            return None
        transfer, self.transfer, self.phase = self.transfer, None, None
        return transfer

    def _apb_drive(self):
        dut = self.dut
        if self.phase == "setup":
            dut.penable.value = 1
            self.phase = "access"
        elif self.writes:
            self.transfer = self.writes.popleft()
            address, word, _ = self.transfer
            dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
            dut.paddr.value, dut.pwdata.value = address, word
            self.phase = "setup"
        else:
            dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0

    @property
    def idle(self):
        return not self.writes and self.phase is None

    # stepping

    async def run(self, edges=1):
        for _ in range(edges):
            await self._edge()

    async def settle_writes(self, extra=1):
        while not self.idle:
            await self._edge()
        await self.run(extra)

    async def _until(self, moment_ps):
        now = get_sim_time("ps")
        if moment_ps < now:
            raise RuntimeError(f"{self.name}: event at {moment_ps} ps is already past ({now} ps)")
        if moment_ps > now:
            await Timer(moment_ps - now, "ps")

    async def _edge(self):
        dut = self.dut
        edge = self.next_edge_ps
        period = self.t_ref_ps
        await self._until(edge)
        self._check_pulses(edge)

        # bbpd and the plant
        self.plant.m = modulus(int(dut.msel.value))
        decision = self.plant.edge(edge * PS)
        no_ref = self.plant.no_ref((edge + CLOCK_PS) * PS)

        # clk_ctl, then the capture flop
        await self._until(edge + CLOCK_PS)
        completed = self._apb_completes()
        dut.clk_ctl.value = 1
        await self._until(edge + CLOCK_PS + CAPTURE_PS)
        dut.early.value = int(decision == Decision.EARLY)
        dut.overrun.value = int(decision == Decision.OVERRUN)
        await Timer(1, "ps")
        rtl = self.read()
        self._clock_shadow(decision, no_ref, completed, rtl, edge)

        # the rest of the cycle, in time order
        events = [(edge + CLOCK_PS + APB_PS, self._apb_drive),
                  (edge + CLOCK_PS + period // 2, self._clock_low)]
        if self.plant.load_time is not None:
            events.append((int(self.plant.load_time / PS) + 1, self._load))
        if self.plant.flag_until > edge * PS:
            events.append((int(self.plant.flag_until / PS) + 1, self._reference_back))
        for moment, action in sorted(events, key=lambda event: event[0]):
            await self._until(moment)
            action()

        self.next_edge_ps = edge + period
        self.edges += 1

    async def gap(self, seconds):
        """Stop the reference for `seconds` after the last edge's period, with refdet acting in it."""
        start = self.next_edge_ps - self.t_ref_ps
        self.next_edge_ps += round(seconds / PS)
        if self.next_edge_ps - start >= round(self.plant.refdet / PS):
            await self._until(start + round(self.plant.refdet / PS))
            self.dut.no_ref.value = 1
            await Timer(1, "ps")
            if self.shadow is not None:
                self.shadow.refdet(True)
            rtl = self.read()
            if rtl["lock"] or not rtl["cal_error"]:
                self.fail(f"no_ref did not act at once: lock {rtl['lock']}, cal_error {rtl['cal_error']}")

    def _clock_low(self):
        self.dut.clk_ctl.value = 0

    def _reference_back(self):
        self.dut.no_ref.value = 0

    def _load(self):
        if self.plant.waiting:
            rtl = self.read()
            code = Code(rtl["band"], rtl["selg"], rtl["seln"], rtl["n"], rtl["eps12"])
            self.plant.load(code)
            if self.rows and self.rows[-1]["rtl"] != code:
                self.fail(f"code moved between the decision and the load: {self.rows[-1]['rtl']} then {code}")

    # oscillator restart and divider preset

    async def _watch_oscillator(self):
        dut = self.dut
        while True:
            running = int(dut.osc_rst_n.value) == 1
            counting = int(dut.div_preset_n.value) == 1
            now = get_sim_time("ps")
            if not running and (not self.pulses or self.pulses[-1][1] is not None):
                self.pulses.append([now, None])
            if running and self.pulses and self.pulses[-1][1] is None:
                self.pulses[-1][1] = now
            held = not (running and counting)
            if held and not self.held:
                self.plant.clear(now * PS)
            elif self.held and not held:
                self.plant.release(now * PS)
            self.held = held
            self.plant.bypass = running and not counting
            await First(Edge(dut.osc_rst_n), Edge(dut.div_preset_n))

    def _check_pulses(self, edge):
        """osc_rst_n pulses since the last edge against the restart the shadow asked for there."""
        fresh = self.pulses[self.checked_pulses:]
        self.checked_pulses = len(self.pulses)
        due, self.restart_due = self.restart_due, None
        if self.shadow is None or not self.comparing:
            return
        if due is None:
            if fresh:
                self.mismatch(f"osc_rst_n pulse at {self._ns(fresh[0][0])} ns that the model does not give")
            return
        # clk_ctl has no edge inside ckref's low half, so the pulse starts in the high half and must end in the
        # low half, ahead of the next reference edge
        start, low, high = due
        inside = [pulse for pulse in fresh if pulse[1] is not None and start <= pulse[0] and low <= pulse[1] < high]
        if len(fresh) != 1 or len(inside) != 1:
            seen = ", ".join(f"{self._ns(fall)} to {'-' if rise is None else self._ns(rise)} ns"
                             for fall, rise in fresh) or "none"
            self.mismatch(f"osc_rst_n pulse expected from {self._ns(start)} ns, released while ckref is low "
                          f"({self._ns(low)} to {self._ns(high)} ns), "
                          f"seen {seen}")

    # shadow

    def _clock_shadow(self, decision, no_ref, completed, rtl, edge):
        if self.shadow is None:
            self.sync_edges += 1
            if self.sync_edges <= RESET_EDGES:
                return
            self.shadow = Controller(8)
            self.shadow_flags = (False, False)

        shadow = self.shadow
        if completed is not None:
            completed[2](shadow)
        flags = self.shadow_flags
        shadow.clock(decision, no_ref)
        self.shadow_flags = (shadow.lock, shadow.cal_error)
        # a restart or bypass clears the flags on the write edge itself, with no decision to wait for
        if shadow.cleared:
            flags = self.shadow_flags
        if shadow.restart_oscillator:
            self.restart_due = (edge, edge + self.t_ref_ps // 2, edge + self.t_ref_ps)

        expected = shadow.code
        got = Code(rtl["band"], rtl["selg"], rtl["seln"], rtl["n"], rtl["eps12"])
        self.rows.append({"edge": self.edges, "time": edge, "decision": Decision(decision).name, "rtl": got,
                          "model": expected, "state": shadow.state, "length": shadow.length,
                          "lock": rtl["lock"], "cal_error": rtl["cal_error"]})
        if not self.comparing:
            return
        if got != expected:
            self.mismatch(f"code {_code(got)}, model {_code(expected)} ({shadow.state})", code=True)
        if rtl["msel"] != msel_for(shadow.m):
            self.mismatch(f"msel {rtl['msel']}, model m = {shadow.m}")
        if (rtl["lock"], rtl["cal_error"]) != flags:
            self.mismatch(f"lock {rtl['lock']} cal_error {rtl['cal_error']}, model {int(flags[0])} {int(flags[1])}")

    def read(self):
        dut = self.dut
        names = ("band", "selg", "seln", "n", "eps12", "msel", "lock", "cal_error")
        return {name: int(getattr(dut, name).value) for name in names}

    # verdicts

    def mismatch(self, message, code=False):
        self.mismatches += 1
        if code and self.first_mismatch is None:
            self.first_mismatch = len(self.rows) - 1
        if len(self.differences) < MESSAGES:
            self.differences.append(self._stamp(message))

    def fail(self, message):
        self.failed.append(self._stamp(message))

    def _stamp(self, message):
        return f"edge {self.edges} ({self._ns(get_sim_time('ps'))} ns): {message}"

    def _ns(self, moment_ps):
        return f"{(moment_ps - (self.origin_ps or 0)) / 1000:.3f}"

    def require(self, condition, message):
        if not condition:
            self.fail(message)
        return condition

    def lock_edges(self, start=0):
        return [row["lock"] for row in self.rows[start:]]

    def held_from(self, start=0):
        """Index into rows from which the RTL's lock stays up to the end, or None."""
        flags = self.lock_edges(start)
        if not flags or not flags[-1]:
            return None
        drops = [index for index, flag in enumerate(flags) if not flag]
        return start + (drops[-1] + 1 if drops else 0)

    def finish(self, note=""):
        log = self.dut._log
        verdict = "FAIL" if self.failed or self.mismatches else "pass"
        log.info(f"case {self.name}: {verdict}, {self.edges} edges, {len(self.failed)} failed checks, "
                 f"{self.mismatches} differences from the model{note}")
        for message in self.failed + self.differences:
            log.info(f"  {message}")
        if self.first_mismatch is not None:
            for row in self.rows[max(self.first_mismatch - 5, 0):self.first_mismatch + 4]:
                log.info(f"  {_row(row, self.origin_ps)}")
        if verdict == "FAIL":
            raise AssertionError(f"{self.name}: {len(self.failed)} failed checks, {self.mismatches} differences")


def _row(row, origin):
    return (f"edge {row['edge']} {(row['time'] - origin) / 1000:.0f} ns {row['decision']:7} "
            f"rtl [{_code(row['rtl'])}] model [{_code(row['model'])}] {row['state']} R {row['length']} "
            f"lock {row['lock']} cal_error {row['cal_error']}")


def _code(code):
    return f"band {code.band} C {code.fine} n {code.n} eps12 {code.eps12}"
