import shutil

import pytest

from lavmul import logic
from lavmul.logic import BenchError

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="lock_points_m8" classname="test_ctrl_loop" file="t.py" lineno="1" time="1.2" />
    <testcase name="cold_start_m12" classname="test_ctrl_loop" file="t.py" lineno="2" time="0.8">
      <failure message="cold_start_m12: 0 failed checks, 3 differences" />
    </testcase>
    <testcase name="reference_too_fast" classname="test_ctrl_loop" file="t.py" lineno="3" time="0.1">
      <error message="RuntimeError" />
    </testcase>
    <testcase name="long_bypass" classname="test_ctrl_loop" file="t.py" lineno="4" time="0.1">
      <skipped />
    </testcase>
  </testsuite>
</testsuites>
"""

MODULE = '''
import cocotb

async def helper(dut):
    pass

@cocotb.test()
async def first(dut):
    await helper(dut)

@cocotb.test
async def second(dut):
    pass

@other.test()
async def third(dut):
    pass
'''

RESET_LOG = """case reset_values: pass
case tracking_random_reads: FAIL
FAIL reset_while_running at 12.000 ns: unknown output
failures = 3
cases = 4
"""


def test_read_results():
    assert logic.read_results(RESULTS) == [("lock_points_m8", True), ("cold_start_m12", False),
                                           ("reference_too_fast", False), ("long_bypass", False)]


@pytest.mark.parametrize("text", [
    RESULTS[:200],
    "<testsuites><testsuite /></testsuites>",
    '<testsuites><testsuite><testcase classname="x" /></testsuite></testsuites>',
    "",
])
def test_read_results_bad_input(text):
    with pytest.raises(BenchError):
        logic.read_results(text)


def test_read_reset():
    assert logic.read_reset(RESET_LOG) == (3, 4)
    assert logic.read_reset("failures = 0\ncases = 4\n") == (0, 4)


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "cases = 4\n",
    "failures = 0\nfailures = 1\ncases = 4\n",
    "failures = x\ncases = 4\n",
    "failures = 0\ncases = 0\n",
    "",
])
def test_read_reset_bad_input(text):
    with pytest.raises(BenchError):
        logic.read_reset(text)


def test_expected_cases():
    assert logic.expected_cases(MODULE) == ["first", "second"]
    with pytest.raises(BenchError):
        logic.expected_cases("import cocotb\n")
    with pytest.raises(SyntaxError):
        logic.expected_cases("def broken(:\n")


def test_case_module_lists_the_required_cases():
    names = logic.expected_cases(logic.CASES.read_text())
    for name in ("lock_points_m8", "lock_points_m10", "lock_points_m12", "cold_start_m8", "cold_start_m10",
                 "cold_start_m12", "reference_too_fast", "reference_too_slow", "stopped_reference",
                 "release_from_long_code_set", "long_bypass", "m_change_while_locked", "reset_during_search",
                 "drift_hot_to_cold", "drift_cold_to_hot", "drift_hot_to_cold_eps_long", "drift_cold_to_hot_eps_long",
                 "drift_hot_to_cold_eps_short", "drift_cold_to_hot_eps_short", "relock_from_four_codes"):
        assert name in names
    assert len(names) == len(set(names))


def test_notes():
    log = ("  1.00ns INFO     cocotb.lavmul_ctrl      case cold_start_m8: pass, 500 edges\n"
           "  2.00ns INFO     cocotb.lavmul_ctrl        edge 3: something\n"
           "  3.00ns INFO     cocotb.lavmul_ctrl      case long_bypass: FAIL, 496 edges\n")
    assert logic.notes(log) == ["case cold_start_m8: pass, 500 edges", "case long_bypass: FAIL, 496 edges"]


# the command's own failures

PASSING = """`timescale 1ns / 1ps
module ctrl_reset_tb;
  initial begin
    $display("failures = 1");
    $display("cases = 2");
    $finish;
  end
endmodule
"""


def test_reset_test_is_run_and_read(tmp_path, monkeypatch):
    bench = tmp_path / "reset_tb.sv"
    bench.write_text(PASSING)
    monkeypatch.setattr(logic, "RESET_BENCH", bench)
    monkeypatch.setattr(logic, "sources", lambda: [])
    assert logic.run_reset(tmp_path) == (1, 2)


def test_compile_error_fails(tmp_path, monkeypatch):
    bench = tmp_path / "reset_tb.sv"
    bench.write_text(PASSING.replace("endmodule", ""))
    monkeypatch.setattr(logic, "RESET_BENCH", bench)
    monkeypatch.setattr(logic, "sources", lambda: [])
    with pytest.raises(BenchError, match="iverilog failed"):
        logic.run_reset(tmp_path)


def test_reset_test_without_summary_fails(tmp_path, monkeypatch):
    bench = tmp_path / "reset_tb.sv"
    bench.write_text(PASSING.replace('$display("cases = 2");', ""))
    monkeypatch.setattr(logic, "RESET_BENCH", bench)
    monkeypatch.setattr(logic, "sources", lambda: [])
    with pytest.raises(BenchError, match="cases"):
        logic.run_reset(tmp_path)


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(shutil, "which", lambda name: None)
    assert logic.main() == 1
    output = capsys.readouterr()
    assert "iverilog is not installed" in output.err
    assert "failures =" not in output.out


def test_missing_sources_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    with pytest.raises(BenchError, match="no SystemVerilog"):
        logic.sources()


PENDING = """# comment line
lavmul:spec:slack_slow        not built yet
logic_drift_hot_to_cold_eps_long   lock drops at carries
logic:odd   a signoff key, not a case
code_crossing                 not a logic case
  logic_indented   an indented continuation is still a key
"""


def test_listed_misses():
    assert logic.listed_misses(PENDING) == ["drift_hot_to_cold_eps_long", "indented"]
    assert logic.listed_misses("") == []


def test_tally_splits_failures_misses_and_stale():
    results = [("a", True), ("b", False), ("c", False), ("d", True)]
    assert logic.tally(results, ["c", "d"]) == (["b"], ["c"], ["d"])
    assert logic.tally(results, ["b"]) == (["c"], ["b"], [])
    assert logic.tally(results, []) == (["b", "c"], [], [])


def test_tally_rejects_an_unknown_listed_case():
    with pytest.raises(BenchError):
        logic.tally([("a", True)], ["nokit_case"])
