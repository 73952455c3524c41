from pathlib import Path

import numpy as np
import pytest

from lavmul.waves import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
SAMPLE = CASES / "wrdata_pulse.txt"

HEADER = " time            v(a)            i(vdd)\n"


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_reads_ngspice_sample():
    waves = read_wrdata(SAMPLE, names=("v(clk)", "i(vdd)"))
    assert list(waves) == ["time", "v(clk)", "i(vdd)"]
    assert len(waves["time"]) == len(waves["v(clk)"]) == 258
    assert waves["time"][0] == 0.0
    assert waves["time"][-1] == pytest.approx(4.5e-9)
    assert np.all(waves["i(vdd)"] == pytest.approx(-6e-4))
    assert waves["v(clk)"].max() == pytest.approx(1.2)


def test_names_ignore_case():
    waves = read_wrdata(SAMPLE, names=("V(CLK)",))
    assert "v(clk)" in waves


def test_columns_keep_their_order(tmp_path):
    path = write(tmp_path, HEADER + "0 1 -2\n1e-12 3 -4\n2e-12 5 -6\n")
    waves = read_wrdata(path)
    assert waves["v(a)"].tolist() == [1, 3, 5]
    assert waves["i(vdd)"].tolist() == [-2, -4, -6]


def test_equal_times_are_accepted(tmp_path):
    path = write(tmp_path, HEADER + "0 1 1\n1e-12 2 2\n1e-12 3 3\n")
    assert read_wrdata(path)["time"].tolist() == [0, 1e-12, 1e-12]


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (HEADER, "fewer than two samples"),
    (HEADER + "0 1 2\n", "fewer than two samples"),
    ("0 1 2\n1e-12 1 2\n2e-12 1 2\n", "no line of vector names"),
    (" time v(a) time v(b)\n0 1 0 2\n1e-12 1 1e-12 2\n", "repeats a vector name"),
    (HEADER + "0 1 2\n1e-12 1\n2e-12 1 2\n", ":3: 2 values"),
    (HEADER + "0 1 2\n1e-12 1 2 3\n", ":3: 4 values"),
    (HEADER + "0 1 2\n1e-12 1.0x 2\n", ":3: not a number"),
    (HEADER + "0 1 2\n1e-12 nan 2\n", ":3: value is not finite"),
    (HEADER + "0 1 2\n2e-12 1 2\n1e-12 1 2\n", ":4: time goes backwards"),
    (HEADER + "0 1 2\n1e-12 1 2\n time v(a) i(vdd)\n0 1 2\n", ":4: not a number"),
])
def test_garbled_file_raises(tmp_path, text, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(write(tmp_path, text))


def test_missing_vector(tmp_path):
    path = write(tmp_path, HEADER + "0 1 2\n1e-12 1 2\n")
    with pytest.raises(WaveformError, match=r"lacks v\(b\)"):
        read_wrdata(path, names=("v(a)", "v(b)"))
