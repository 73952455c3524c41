"""Decoder bench: codedec stepped through 32 codes that reach every row, column and parity and every seln with
both parities, loaded by the register of the line that it feeds, each select line read at the end of its window
against the code format (oscdeck.decoded)."""

import numpy as np

from . import spice, waves
from .blocks import MeasurementError
from .oscdeck import DECODED_PINS, DECODER_INPUTS, Setting, code_source, decoded, driven

# selg 0 to 31 with seln = selg // 2, so each seln meets selg0 = 0 and 1, and z = seln xor selg0 takes both
CODES = [16 * selg + selg // 2 for selg in range(32)]

# The decoder is static: three gates from a code pin to a select line, tens of ps. A window of 1 ns reads every
# line long after it has settled, and the first code gets 2 ns for the supply start.
FIRST_NS = 2.0
WINDOW_NS = 1.0
READ_BEFORE_NS = 0.1
STEP_PS = 10

# A line read farther than this share of the supply from the rail it should be at counts as wrong.
RAIL_SHARE = 0.1

OUTPUTS = list(DECODED_PINS)


def starts(count=len(CODES)):
    """Start of each code's window (ns); the first code is set from time 0."""
    return [FIRST_NS + k * WINDOW_NS for k in range(count)]


def deck(codes=CODES):
    """The decoder on the kit buffers' outputs, its select lines into the first line's register held open
    (reset, as before the first run, when the latches take the code), with the wire loads of osc.spice."""
    times = [0.0] + starts(len(codes))[1:]
    settings = [Setting(0, code) for code in codes]
    lines = [spice.deck_head("codedec: 32 codes, each select line read at the end of its window").rstrip(),
             "vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}", "vss vss 0 0"]
    for pin in DECODER_INPUTS:
        lines += driven(pin, code_source([(time, setting.bits[pin]) for time, setting in zip(times, settings)]))
    lines.append("xdec " + " ".join(DECODER_INPUTS) + " " + " ".join(OUTPUTS) + " vdd vss codedec")
    lines += [f"xw{pin} {pin} vss cparasitic c={{kwire*3f}}" for pin in OUTPUTS]
    register_outputs = ["q_band1", "q_band0", "q_row0", "q_row1", "q_row2", "q_row3", "q_col0", "q_col1", "q_col2",
                        "q_col3", "q_par", "q_npar", "q_z3", "q_z2", "q_z1", "q_z0", "q_eps", "q_win", "q_ze",
                        "q_nz3", "q_nz2", "q_nz1", "q_nz0", "q_nze"]
    lines.append("xreg vss vss vss vss vss vss vss " + " ".join(OUTPUTS) + " vss " + " ".join(register_outputs)
                 + " vdd vss codereg")
    stop = FIRST_NS + len(codes) * WINDOW_NS
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(OUTPUTS),
              f"tran {STEP_PS}p {stop:.3f}n uic", "wrdata decoder.data " + " ".join(OUTPUTS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wrong_lines(data, codes, vdd, read_ns):
    """Select lines, one a code and output, that are not at their rail at the read instant: [(code, pin, volts)].

    data holds time and every output; read_ns is one read instant a code, rising.
    """
    if len(read_ns) != len(codes) or not len(codes):
        raise MeasurementError(f"{len(read_ns)} read instants for {len(codes)} codes")
    time = np.asarray(data.get("time", []), dtype=float)
    reads = np.asarray(read_ns, dtype=float) * 1e-9
    if time.size < 2 or np.any(np.diff(time) <= 0) or reads[0] < time[0] or reads[-1] > time[-1]:
        raise MeasurementError("the waveform does not cover every read instant")
    wrong = []
    for pin in OUTPUTS:
        if pin not in data:
            raise MeasurementError(f"no waveform of {pin}")
        volts = np.interp(reads, time, np.asarray(data[pin], dtype=float))
        for code, level in zip(codes, volts):
            want = decoded(Setting(0, code))[pin]
            if abs(level - want * vdd) > RAIL_SHARE * vdd:
                wrong.append((code, pin, float(level)))
    return wrong


def main():
    spice.run("decoder", deck())
    vdd = spice.corner()["vdd"]
    data = waves.read_wrdata(spice.folder() / "decoder.data", OUTPUTS)
    reads = [start + WINDOW_NS - READ_BEFORE_NS for start in starts()]
    wrong = wrong_lines(data, CODES, vdd, reads)
    for code, pin, level in wrong[:8]:
        print(f"note: code {code} (selg {code // 16}, seln {code % 16}) gives {pin} at {level:.3f} V")
    print(f"codes = {len(CODES)}")
    print(f"errors = {len(wrong)}")


if __name__ == "__main__":
    main()
