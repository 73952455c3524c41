"""Waveforms written by ngspice's wrdata."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names=()):
    """Read a wrdata file into {vector name: array}, the scale (time) included.

    The deck must write it with `set wr_singlescale` and `set wr_vecnames`, so that the first line holds the
    names and every later line holds the scale and one value per vector. Names are returned in lower case,
    as ngspice writes them. Every name in `names` must be present. Any fault in the file raises
    WaveformError, so that a caller never measures a partial waveform.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from error

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")

    # header
    header = [name.lower() for name in lines[0].split()]
    if all(_is_number(name) for name in header):
        raise WaveformError(f"{path} has no line of vector names; write it with `set wr_vecnames`")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path} repeats a vector name ({' '.join(header)}); write it with `set wr_singlescale`")
    if len(lines) < 3:
        raise WaveformError(f"{path} holds fewer than two samples")

    # samples
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} values where the header names {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise WaveformError(f"{path}:{row}: value is not finite")

    # Equal neighbouring times are accepted, because at the default precision a long run can print two close
    # steps alike (`set numdgt=12` avoids it). A decrease means that two runs were written into one file.
    scale = data[:, 0]
    backwards = np.flatnonzero(np.diff(scale) < 0)
    if backwards.size:
        raise WaveformError(f"{path}:{backwards[0] + 3}: {header[0]} goes backwards")

    waves = {name: data[:, column].copy() for column, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in waves]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)} (has {', '.join(header)})")
    return waves


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
