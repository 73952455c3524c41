import itertools

import pytest

from lavmul import code
from lavmul.code import Code


# fine code

def test_fine_code_known_value():
    assert code.fine_code(6, 4) == 100
    assert code.split_fine(100) == (6, 4)
    assert code.fine_code(31, 15) == code.CODE_MAX == 511


def test_fine_code_round_trip():
    for fine in range(code.CODE_MAX + 1):
        assert code.fine_code(*code.split_fine(fine)) == fine


@pytest.mark.parametrize("selg, seln", [(32, 0), (-1, 0), (0, 16), (0, -1)])
def test_fine_code_out_of_range(selg, seln):
    with pytest.raises(ValueError):
        code.fine_code(selg, seln)


@pytest.mark.parametrize("fine", [-1, 512])
def test_split_fine_out_of_range(fine):
    with pytest.raises(ValueError):
        code.split_fine(fine)


def test_modulus():
    assert [code.modulus(msel) for msel in range(3)] == [8, 10, 12]
    assert [code.msel_for(m) for m in (8, 10, 12)] == [0, 1, 2]
    with pytest.raises(ValueError):
        code.modulus(3)
    with pytest.raises(ValueError):
        code.msel_for(9)


# run length

def test_run_length_known_values():
    assert code.next_code(1010, 100, 10) == (101, 2)
    assert code.run_length(100, 101, 2, 10) == 1010
    assert code.next_code(1010, 101, 10) == (101, 0)
    assert code.next_code(96 * 12 + 9, 96, 12) == (96, 9)
    assert code.next_code(8 * 40 + 6, 41, 8) == (40, 4)


@pytest.mark.parametrize("m", [8, 10, 12])
def test_next_code_round_trip(m):
    for code_prev in (0, 1, 99, 255, 510, 511):
        for length in range(m * code_prev - 3 * m, m * code_prev + 3 * m):
            fine, n = code.next_code(length, code_prev, m)
            assert 0 <= n <= m - 3
            assert code.run_length(code_prev, fine, n, m) == length


def test_lengths_after_a_carry_are_held():
    # A steady code reaches only 10 C + 0..7 at m = 10. Lengths 10 C + 8 and 10 C + 9 are held by two codes
    # taking turns, each run exactly as long as the last.
    steady = {code.run_length(100, 100, n, 10) for n in range(8)}
    assert steady == set(range(1000, 1008))

    for length, turns in [(1008, [(101, 0), (100, 6)]), (1009, [(101, 1), (100, 7)])]:
        code_prev = 100
        for run in range(6):
            fine, n = code.next_code(length, code_prev, 10)
            assert (fine, n) == turns[run % 2]
            assert code.run_length(code_prev, fine, n, 10) == length
            code_prev = fine


@pytest.mark.parametrize("m", [8, 10, 12])
def test_tracking_moves_code_by_one_at_most(m):
    code_prev = 200
    length = code.run_length(200, 200, 0, m)
    for direction in [1] * 3 * m + [-1] * 6 * m + [1, -1] * m:
        length += direction
        fine, _ = code.next_code(length, code_prev, m)
        assert abs(fine - code_prev) <= 1
        code_prev = fine


def test_run_length_bad_input():
    with pytest.raises(ValueError):
        code.run_length(100, 100, 8, 10)
    with pytest.raises(ValueError):
        code.run_length(100, 100, -1, 10)
    with pytest.raises(ValueError):
        code.next_code(1000, 100, 9)


# CODE_SET register

def test_register_known_word():
    assert code.encode(Code(band=2, selg=6, seln=4, n=2)) == 0x4642
    assert code.decode(0x4642) == Code(2, 6, 4, 2)
    assert code.decode(0x7FFF) == Code(3, 31, 15, 15)
    assert code.encode(Code(0, 0, 0, 15)) == 0x000F
    assert code.encode(Code(1, 0, 0, 0)) == 0x2000


def test_register_round_trip():
    for band, selg, seln, n in itertools.product(range(4), (0, 1, 17, 31), (0, 9, 15), (0, 5, 15)):
        value = Code(band, selg, seln, n)
        assert code.decode(code.encode(value)) == value
    for word in range(0, 1 << 15, 7):
        assert code.encode(code.decode(word)) == word


def test_register_bad_values():
    with pytest.raises(ValueError):
        code.decode(0x8000)
    with pytest.raises(ValueError):
        code.decode(-1)
    with pytest.raises(ValueError):
        Code(4, 0, 0)
    with pytest.raises(ValueError):
        Code(0, 32, 0)
    with pytest.raises(ValueError):
        Code(0, 0, 16)
    with pytest.raises(ValueError):
        Code(0, 0, 0, 16)


def test_code_from_fine():
    assert Code.from_fine(1, 100, 3) == Code(1, 6, 4, 3)
    assert Code(1, 6, 4, 3).fine == 100


# selectors and interpolator

def test_selector_taps():
    assert code.selector_taps(0) == (0, 1)
    assert code.selector_taps(1) == (2, 1)
    assert code.selector_taps(2) == (2, 3)
    assert code.selector_taps(31) == (32, 31)
    for selg in range(32):
        assert set(code.selector_taps(selg)) == {selg, selg + 1}


def test_selector_weights_follow_parity():
    # selg 0: late tap is 1 (odd); selg 1: late tap is 2 (even)
    assert code.selector_weights(0, 5, 0) == (11, 5)
    assert code.selector_weights(1, 5, 0) == (5, 11)
    assert code.selector_weights(0, 15, 1) == (0, 16)
    assert sum(code.selector_weights(7, 3, 1)) == 16


def test_selg_step_moves_only_the_idle_selector():
    for selg in range(31):
        before = code.selector_weights(selg, 15, 1), code.selector_taps(selg)
        after = code.selector_weights(selg + 1, 0, 0), code.selector_taps(selg + 1)
        assert before[0] == after[0]
        for side in (0, 1):
            if before[0][side]:
                assert before[1][side] == after[1][side]
            else:
                assert before[1][side] != after[1][side]


@pytest.mark.parametrize("selg, seln, eps", [(32, 0, 0), (0, 16, 0), (0, 0, 2)])
def test_selector_bad_input(selg, seln, eps):
    with pytest.raises(ValueError):
        code.selector_weights(selg, seln, eps)
