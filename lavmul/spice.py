"""ngspice runs for the command benches, in the run folder that signoff gives."""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent

# Lines that make a run worthless
FATAL = re.compile(r"^\s*(error\b|fatal\b)|time reversal|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"unable to open|could not find a valid modelname|singular matrix", re.I | re.M)


# A singular matrix met while gmin or source stepping searches for the operating point is part of the search,
# whose own failure ends in an error line.
STEPPING = re.compile(r"^\s*note: starting .*stepping", re.I)
STEPPING_DONE = re.compile(r"stepping (completed|failed)", re.I)

# Decks that start from their operating point shunt every node with 1 Gohm (1.2 nA at the supply). The kit's
# noise-only device nodes float in DC, and under KLU bare oscillator decks at ff failed every stepping without a
# shunt, and two of 45 with 1 Tohm (design runs over four bands, three codes and the duty codes, schematic).
OP_OPTIONS = ".option rshunt=1e9"


class SimulationError(RuntimeError):
    pass


def fatal(output):
    """The first part of a log that makes the run worthless, or None."""
    lines = output.splitlines()
    stepping = False
    for index, line in enumerate(lines):
        if STEPPING.search(line):
            stepping = True
        elif STEPPING_DONE.search(line):
            stepping = False
        bad = FATAL.search(line)
        if not bad:
            continue
        if "singular matrix" in bad.group(0).lower():
            following = next((later for later in lines[index + 1:] if later.strip()), "")
            if stepping or STEPPING.search(following):
                continue
        return bad.group(0).strip()
    return None


def setting(name):
    """A value that signoff puts in the environment of a command bench."""
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff (signoff sim or signoff run)")
    return value


def folder():
    path = Path(setting("SIGNOFF_DIR"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def corner():
    return {
        "name": setting("SIGNOFF_CORNER"),
        "process": setting("SIGNOFF_PROCESS"),
        "vdd": float(setting("SIGNOFF_VDD")),
        "temp": float(setting("SIGNOFF_TEMP")),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def deck_head(title, parents=()):
    """Title, the corner's models and parameters, the cells, and the parent circuits."""
    lines = [f"* {title}",
             f'.include "{setting("SIGNOFF_HEADER")}"',
             f'.include "{setting("SIGNOFF_NETLIST")}"']
    lines += [f'.include "{ROOT / "circuit" / parent}.spice"' for parent in parents]
    return "\n".join(lines) + "\n"


def start(name, text, where=None):
    """Write NAME.sp and start ngspice on it in batch mode; finish() waits for it."""
    where = Path(where) if where else folder()
    deck = where / f"{name}.sp"
    log = where / f"{name}.log"
    deck.write_text(text if text.rstrip().endswith(".end") else text + "\n.end\n")
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=where, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return process, deck, log


def finish(started):
    """The log of a started run. Any error in the log raises."""
    process, deck, log = started
    code = process.wait()
    output = log.read_text(errors="replace")
    if code != 0 or (bad := fatal(output)):
        reason = bad if code == 0 else f"exit code {code}"
        raise SimulationError(f"ngspice failed on {deck} ({reason}); see {log}")
    return output


def cpu_seconds(own=False):
    """CPU time of the finished simulator runs of this process, and of the process itself when own is set."""
    usage = [resource.getrusage(resource.RUSAGE_CHILDREN)]
    if own:
        usage.append(resource.getrusage(resource.RUSAGE_SELF))
    return sum(item.ru_utime + item.ru_stime for item in usage)


def finish_timed(started):
    """finish() for one started run, with the CPU seconds of its own ngspice process.

    The process is reaped here with wait4, because a bench may run other decks at the same time and the
    children's total would mix them. The exit status is handed back to the Popen, so that finish() still
    judges it.
    """
    process = started[0]
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return finish(started), usage.ru_utime + usage.ru_stime


# Under KLU the operating point of one duty sample at ff (mismatch sample 5 of the clean-clone CI run of 2c82e2e)
# failed gmin and source stepping alike, and the same deck with the default solver found it by source stepping.
OP_FAILED = re.compile(r"source stepping failed", re.I)
KLU_OPTION = re.compile(r"^\.option klu[ \t]*\n", re.I | re.M)


def run(name, text, where=None):
    """Write NAME.sp, run it in batch mode and return the log. Any error in the log raises.

    A deck with .option klu whose operating point fails every stepping runs once more with the default solver.
    """
    try:
        return finish(start(name, text, where))
    except SimulationError:
        log = (Path(where) if where else folder()) / f"{name}.log"
        if not (KLU_OPTION.search(text) and OP_FAILED.search(log.read_text(errors="replace"))):
            raise
    print(f"note: {name}: the operating point failed under KLU, so the deck ran again with the default solver")
    return finish(start(name, KLU_OPTION.sub("", text), where))


def measures(output):
    """Values of .meas and print lines, 'name = number'. A failed measure raises."""
    if failed := re.findall(r"(?im)^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!", output):
        raise SimulationError(f"measure {failed[0]} found nothing")
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)", output):
        found[name.lower()] = float(value)
    return found
