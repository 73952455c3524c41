"""Logic bench: the controller RTL closed around the model in cocotb on Icarus, and the Icarus reset test."""

import ast
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "lavmul_ctrl"
CASES = ROOT / "tests" / "cocotb" / "test_ctrl_loop.py"
RESET_BENCH = ROOT / "tests" / "logic" / "ctrl_reset_tb.sv"
RESET_TOP = "ctrl_reset_tb"
PENDING = ROOT / "signoff" / "pending"

# A case that fails and is known to fail stands in signoff/pending under logic_<case>, with its reason. It
# prints as a listed miss and does not count in failures; a listed case that passes does, so the list
# cannot go stale.
LISTED_PREFIX = "logic_"


class BenchError(RuntimeError):
    pass


def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not found:
        raise BenchError(f"no SystemVerilog sources in {ROOT / 'rtl'}")
    return found


def expected_cases(text):
    """Names of the cocotb tests that a test module defines, in order."""
    names = []
    for node in ast.parse(text).body:
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise BenchError("the test module defines no cocotb test")
    return names


def read_results(text):
    """(name, passed) for every test case in a JUnit results file."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"results file is not XML: {error}") from None
    cases = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError("a test case in the results file has no name")
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        cases.append((name, not (failed or skipped)))
    if not cases:
        raise BenchError("the results file lists no test case")
    return cases


def read_reset(text):
    """(failures, cases) printed by the Icarus reset test."""
    figures = {}
    for name in ("failures", "cases"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the reset test printed {len(found)} lines of {name}")
        figures[name] = int(found[0])
    if figures["cases"] < 1:
        raise BenchError("the reset test ran no case")
    return figures["failures"], figures["cases"]


def listed_misses(text):
    """Case names that signoff/pending lists as known misses of the logic bench."""
    names = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key = line.split()[0]
        if key.startswith(LISTED_PREFIX) and ":" not in key:
            names.append(key[len(LISTED_PREFIX):])
    return names


def tally(results, listed):
    """(failures, misses, stale): unlisted failed cases, listed failed cases, listed cases that passed."""
    passed = dict(results)
    unknown = [name for name in listed if name not in passed]
    if unknown:
        raise BenchError(f"signoff/pending lists cases that the bench does not have: {', '.join(unknown)}")
    failures = [name for name, ok in results if not ok and name not in listed]
    misses = [name for name, ok in results if not ok and name in listed]
    stale = [name for name, ok in results if ok and name in listed]
    return failures, misses, stale


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")


def run_cases(folder):
    """Build the controller and run the cocotb cases. Returns (name, passed) in the module's order."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "cocotb"
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"),
                 build_args=["-g2012"], always=True, log_file=folder / "build.log")
    # The runner hands its own sys.path to the simulator as PYTHONPATH.
    for folder_needed in (str(ROOT), str(CASES.parent)):
        if folder_needed not in sys.path:
            sys.path.insert(0, folder_needed)
    results = runner.test(test_module=CASES.stem, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                          results_xml=str(folder / "results.xml"), log_file=folder / "cases.log")
    if not Path(results).is_file():
        raise BenchError("the cocotb run left no results file")

    ran = dict(read_results(Path(results).read_text()))
    names = expected_cases(CASES.read_text())
    missing = [name for name in names if name not in ran]
    if missing:
        raise BenchError(f"cases that did not run: {', '.join(missing)}")
    return [(name, ran[name]) for name in names]


def run_reset(folder):
    """Compile and run the reset test. Returns its (failures, cases)."""
    program = folder / "reset.vvp"
    command = ["iverilog", "-g2012", "-o", str(program), "-s", RESET_TOP, *map(str, sources()), str(RESET_BENCH)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"iverilog failed on the reset test: {done.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"the reset test stopped with code {done.returncode}")
    return read_reset(done.stdout)


def notes(log):
    """Case lines that the cocotb bench logged, without the log prefix."""
    return [match.group(1) for match in re.finditer(r"(case \S+: .*)$", log, re.MULTILINE)]


def main():
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        check_tools()
        listed = listed_misses(PENDING.read_text())
        reset_failures, reset_cases = run_reset(folder)
        results = run_cases(folder)
        failed, misses, stale = tally(results, listed)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    except (RuntimeError, subprocess.CalledProcessError) as error:
        print(f"logic bench: {error} (logs in {folder})", file=sys.stderr)
        return 1

    log = (folder / "cases.log").read_text(errors="replace")
    for line in notes(log):
        print(line)
    print(f"case ctrl_reset_tb: {'pass' if reset_failures == 0 else 'FAIL'} "
          f"({reset_cases} parts, {reset_failures} failed checks)")
    for name in misses:
        print(f"case {name}: listed miss (signoff/pending, {LISTED_PREFIX}{name})")
    for name in stale:
        print(f"case {name}: passes but signoff/pending still lists it, so it counts as a failure")
    failures = len(failed) + len(stale) + (reset_failures > 0)
    print(f"logic bench took {time.monotonic() - started:.0f} s")
    print(f"failures = {failures}")
    print(f"listed_misses = {len(misses)}")
    print(f"cases = {len(results) + 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
