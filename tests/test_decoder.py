import re
from pathlib import Path

import numpy as np
import pytest

from lavmul import decoder
from lavmul.blocks import MeasurementError
from lavmul.oscdeck import DECODED_PINS, DECODER_INPUTS, Setting, decoded

VDD = 1.2
ROOT = Path(__file__).absolute().parent.parent


def waves_for(codes, level=None, swap=None):
    """Piecewise-constant select lines over the decoder's windows: each line at its rail for the code, or at
    level(code, pin, want) where given, with two lines' names exchanged where swap = (a, b)."""
    starts = decoder.starts(len(codes))
    time = []
    for start in starts:
        time += [start + 0.001, start + decoder.WINDOW_NS - 0.001]
    data = {"time": np.array(time) * 1e-9}
    for pin in DECODED_PINS:
        source = pin
        if swap and pin in swap:
            source = swap[1] if pin == swap[0] else swap[0]
        values = []
        for code in codes:
            want = decoded(Setting(0, code))[source]
            volts = VDD * want if level is None else level(code, pin, want)
            values += [volts, volts]
        data[pin] = np.array(values)
    return data


def reads(count=len(decoder.CODES), shift=0.0):
    return [start + decoder.WINDOW_NS - decoder.READ_BEFORE_NS + shift for start in decoder.starts(count)]


def test_right_lines_give_no_error():
    assert decoder.wrong_lines(waves_for(decoder.CODES), decoder.CODES, VDD, reads()) == []


def test_swapped_rows_give_two_lines_a_code_of_those_rows():
    wrong = decoder.wrong_lines(waves_for(decoder.CODES, swap=("row0", "row3")), decoder.CODES, VDD, reads())
    # selg 0 to 7 and 24 to 31 sit in rows 0 and 3: 16 codes, each with one line high and one low too many
    assert len(wrong) == 32
    assert {pin for _, pin, _ in wrong} == {"row0", "row3"}
    assert (0, "row0", 0.0) in wrong and (0, "row3", VDD) in wrong


def test_a_line_off_its_rail_by_more_than_the_share_is_wrong_and_within_it_right():
    def near(share):
        return lambda code, pin, want: VDD * want + (-1 if want else 1) * share * VDD

    assert decoder.wrong_lines(waves_for(decoder.CODES, near(0.07)), decoder.CODES, VDD, reads()) == []
    wrong = decoder.wrong_lines(waves_for(decoder.CODES, near(0.15)), decoder.CODES, VDD, reads())
    assert len(wrong) == len(decoder.CODES) * len(DECODED_PINS)


def test_a_line_at_half_supply_is_wrong_either_way():
    level = lambda code, pin, want: 0.5 * VDD if (code, pin) == (33, "z0") else VDD * want  # noqa: E731
    wrong = decoder.wrong_lines(waves_for(decoder.CODES, level), decoder.CODES, VDD, reads())
    assert wrong == [(33, "z0", pytest.approx(0.6))]


def test_reads_a_window_late_find_the_next_codes_lines():
    codes = decoder.CODES[:-1]
    data = waves_for(decoder.CODES)
    late = reads(len(codes), shift=decoder.WINDOW_NS)
    assert decoder.wrong_lines(data, codes, VDD, late)


def test_missing_or_short_input_fails():
    data = waves_for(decoder.CODES)
    del data["par"]
    with pytest.raises(MeasurementError, match="par"):
        decoder.wrong_lines(data, decoder.CODES, VDD, reads())
    with pytest.raises(MeasurementError, match="read instants"):
        decoder.wrong_lines(waves_for(decoder.CODES), decoder.CODES, VDD, reads()[:-1])
    with pytest.raises(MeasurementError, match="cover"):
        decoder.wrong_lines(waves_for(decoder.CODES), decoder.CODES, VDD, reads(shift=5.0))
    with pytest.raises(MeasurementError):
        decoder.wrong_lines({"time": np.array([])}, decoder.CODES, VDD, reads())
    with pytest.raises(MeasurementError):
        decoder.wrong_lines(waves_for(decoder.CODES), [], VDD, [])


def test_codes_reach_every_row_column_parity_and_z():
    levels = [decoded(Setting(0, code)) for code in decoder.CODES]
    for pin in DECODED_PINS:
        assert {level[pin] for level in levels} == {0, 1}, pin
    pairs = {((code % 16) >> bit & 1, code // 16 & 1) for code in decoder.CODES for bit in range(4)}
    assert pairs == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert sorted(code % 16 for code in decoder.CODES) == sorted(list(range(16)) * 2)


def test_deck_wires_every_port_of_the_decoder_and_the_register(monkeypatch):
    monkeypatch.setattr(decoder.spice, "deck_head", lambda title, parents=(): f"* {title}\n")
    text = decoder.deck()
    ports = {}
    for cell in ("codedec", "codereg"):
        source = (ROOT / "cells" / f"{cell}.spice").read_text().replace("\n+", " ")
        ports[cell] = re.search(rf"(?m)^\.subckt {cell} (.*)$", source).group(1).split()
    dec = next(line for line in text.splitlines() if line.startswith("xdec ")).split()
    assert dec[1:-1] == DECODER_INPUTS + DECODED_PINS + ["vdd", "vss"] and dec[-1] == "codedec"
    assert len(dec) - 2 == len(ports["codedec"])
    reg = next(line for line in text.splitlines() if line.startswith("xreg ")).split()
    assert len(reg) - 2 == len(ports["codereg"])
    named = dict(zip(ports["codereg"], reg[1:-1]))
    assert named["rst_n"] == "vss" and named["ld"] == "vss"
    assert all(named[f"d_{pin}"] == pin for pin in DECODED_PINS)
    for pin in DECODER_INPUTS:
        assert f"x{pin}_buf {pin} {pin}_src vddb 0 sg13g2_buf_1" in text
