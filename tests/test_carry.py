"""Known-answer cases for the carry bench: the carry, its reference period and its lock fit."""

import numpy as np
import pytest

from lavmul import carry, loop
from test_loop import NS, PS, VDD, fake_lock_fit, fit_waves, linear_period

# the fit waveforms' line, 1900 ps + 3.5 ps a code, at the carry 15 and code 16
CARRY = 15
P15, P16 = 1952.5 * PS, 1956.0 * PS


@pytest.mark.parametrize("code, expected", [(230, 223), (232, 239), (231, 223), (223, 223), (0, 15), (511, 495)])
def test_nearest_carry(code, expected):
    assert carry.nearest_carry(code) == expected


@pytest.mark.parametrize("code", [-1, 512, 230.0, "230", None])
def test_nearest_carry_garbled_code_fails(code):
    with pytest.raises(ValueError):
        carry.nearest_carry(code)


def test_carry_lengths():
    assert carry.carry_lengths(223) == (2239, 2240)


def test_carry_reference_from_a_synthetic_fit():
    codes = [CARRY, CARRY, CARRY + 1]
    runs = loop.fit_runs(fit_waves(codes), VDD, codes)[1:]
    rows = loop.period_rows(runs)
    assert rows == [(15, pytest.approx(P15, abs=0.05 * PS)), (16, pytest.approx(P16, abs=0.05 * PS))]
    reference = carry.carry_reference(rows, 180 * PS, 150 * PS, CARRY)
    # 30 ps + (1952.5 + 9 * 1956 ps, the run at 159, and 10 * 1956 ps, the run at 160) / 2
    assert reference == pytest.approx(19588.25 * PS, abs=0.01 * PS)


def test_carry_reference_puts_the_edge_between_the_lengths(monkeypatch, tmp_path):
    fake_lock_fit(monkeypatch, tmp_path)
    reference = carry.carry_reference([(CARRY, linear_period(15)), (CARRY + 1, linear_period(16))],
                                      180 * PS, 150 * PS, CARRY)
    runs = loop.lock_fit_runs(1, 159, reference)
    assert [run.length for run in runs] == [159, 160]
    assert [run.j_error for run in runs] == pytest.approx([-1.75 * PS, 1.75 * PS], abs=0.05 * PS)


def test_carry_reference_without_the_carry_fails():
    with pytest.raises(ValueError):
        carry.carry_reference([(14, P15), (16, P16)], 180 * PS, 150 * PS, CARRY)


def test_recentre_moves_both_errors_alike():
    assert carry.recentre(20 * NS, -10 * PS, -4 * PS) == pytest.approx(19993.0 * PS, abs=1e-6 * PS)
    assert carry.recentre(20 * NS, 4 * PS, 10 * PS) == pytest.approx(20007.0 * PS, abs=1e-6 * PS)
    assert carry.recentre(20 * NS, 0.04 * PS, 0.0) == 20 * NS


def test_recentre_missing_error_fails():
    with pytest.raises(ValueError):
        carry.recentre(20 * NS, float("nan"), 1 * PS)


def carry_reference_ps():
    # midway between the runs at 159 and 160 on the line of linear_period: 30 ps + 10 * 1890.11 ps + 3.5 * 159.5 ps
    return 30 + 10 * 1890.11 + 3.5 * 159.5


def test_carry_lock_fit_brackets_at_the_fitted_reference(monkeypatch, tmp_path):
    decks = fake_lock_fit(monkeypatch, tmp_path)
    reference = carry_reference_ps() * PS
    assert carry.carry_lock_fit(1, CARRY, reference) == (reference, [pytest.approx(-1.75 * PS, abs=0.05 * PS),
                                                                     pytest.approx(1.75 * PS, abs=0.05 * PS)], True)
    assert len(decks) == 1


def test_carry_lock_fit_moves_the_reference_once(monkeypatch, tmp_path, capsys):
    # 20 ps too long a reference leaves both runs early, by 21.75 and 18.25 ps
    decks = fake_lock_fit(monkeypatch, tmp_path)
    reference, errors, bracketed = carry.carry_lock_fit(1, CARRY, (carry_reference_ps() + 20) * PS)
    assert bracketed
    assert reference == pytest.approx(carry_reference_ps() * PS, abs=0.05 * PS)
    assert reference * 1e13 == pytest.approx(round(reference * 1e13), abs=1e-6)
    assert errors == pytest.approx([-1.75 * PS, 1.75 * PS], abs=0.1 * PS)
    assert len(decks) == 2
    assert np.diff(decks[1]["starts"][1:]) == pytest.approx(reference, abs=1e-4 * PS)
    assert "the reference moves to" in capsys.readouterr().out


def test_carry_lock_fit_falling_step_takes_no_second_deck(monkeypatch, tmp_path, capsys):
    # eps at the carry 3.5 ps slower than code 16: the run at 159 has seven eps cycles, the run at 160 after
    # it two, so J moves by 3.5 - 5 * 3.5 = -14 ps from 159 to 160
    def period(code, eps=0):
        return linear_period(code, eps) + (3.5 * PS if code == CARRY and eps else 0.0)

    decks = fake_lock_fit(monkeypatch, tmp_path, period)
    reference = carry_reference_ps() * PS
    moved, errors, bracketed = carry.carry_lock_fit(1, CARRY, reference)
    assert not bracketed
    assert len(decks) == 1
    assert errors[1] - errors[0] == pytest.approx(-14 * PS, abs=0.05 * PS)
    assert moved == pytest.approx(reference + (errors[0] + errors[1]) / 2, abs=0.06 * PS)
    assert "no reference period brackets the carry" in capsys.readouterr().out
