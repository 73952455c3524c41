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


# run length and the eps12 rule

def test_run_length_known_values():
    assert code.run_length(100, 101, 2, 10) == 1010
    assert code.run_length(101, 101, 0, 10) == 1010
    assert code.run_length(101, 100, 8, 10) == 1010
    assert code.next_code(1010, 100, 10) == (101, 2, 0)
    assert code.next_code(1010, 101, 10) == (101, 0, 0)
    assert code.next_code(1009, 101, 10) == (100, 7, 1)
    assert code.next_code(96 * 12 + 9, 96, 12) == (96, 9, 1)
    assert code.next_code(96 * 12 + 5, 96, 12) == (96, 5, 0)
    assert code.next_code(96 * 12 + 6, 96, 12) == (96, 6, 1)


def test_carry_sets_n_from_cycles_one_and_two():
    # after R = 10C+9 (eps12 set), cycles 1 and 2 of the next run are already at C+1
    code_after_nine, n, eps12 = code.next_code(1009, 101, 10)
    assert (code_after_nine, n, eps12) == (100, 7, 1)
    assert code.next_code(1010, code_after_nine + eps12, 10) == (101, 0, 0)

    # and back: after R = 10C+10 (eps12 clear), R = 10C+9 needs n = 7, with cycles 1 and 2 at C+1
    assert code.next_code(1009, 101 + 0, 10) == (100, 7, 1)
    assert code.run_length(101, 100, 7, 10) == 1009


@pytest.mark.parametrize("m", [8, 10, 12])
def test_single_steps_keep_r_cycles_at_c_plus_one(m):
    for start in (m * 200, m * 200 + m // 2, m * 201 - 1):
        c12 = start // m + int(2 * (start % m) >= m)
        for direction in [1] * 3 * m + [-1] * 6 * m + [1, -1] * m:
            start += direction
            fine, n, eps12 = code.next_code(start, c12, m)
            cycles = code.cycle_codes(c12, fine, n, m)
            assert 0 <= n <= m - 2
            assert set(cycles) <= {fine, fine + 1}
            assert cycles.count(fine + 1) == start % m
            assert code.run_length(c12, fine, n, m) == start
            c12 = fine + eps12


@pytest.mark.parametrize("m", [8, 10, 12])
def test_whole_code_steps_clamp_n(m):
    for remainder in range(m):
        start = m * 200 + remainder
        c12 = 200 + int(2 * remainder >= m)
        for size in (m, -m):
            fine, n, _ = code.next_code(start + size, c12, m)
            assert fine == 200 + size // m
            assert 0 <= n <= m - 2
            # the run may miss R by up to two steps, never more
            assert abs(code.run_length(c12, fine, n, m) - (start + size)) <= 2


def test_cycle_codes_known_run():
    assert code.cycle_codes(101, 100, 3, 8) == [101, 101, 100, 100, 100, 101, 101, 101]
    assert code.cycle_codes(100, 100, 0, 8) == [100] * 8


def test_length_range():
    assert code.length_range(8) == (0, 4095)
    assert code.length_range(12) == (0, 6143)


def test_run_length_bad_input():
    with pytest.raises(ValueError):
        code.run_length(100, 100, 9, 10)
    with pytest.raises(ValueError):
        code.run_length(100, 100, -1, 10)
    with pytest.raises(ValueError):
        code.next_code(1000, 100, 9)
    with pytest.raises(ValueError):
        code.cycle_codes(100, 100, 7, 8)
    with pytest.raises(ValueError):
        code.length_range(11)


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
    assert Code.from_fine(1, 100, 3, 1) == Code(1, 6, 4, 3, 1)
    assert Code(1, 6, 4, 3).fine == 100


@pytest.mark.parametrize("eps12", [2, -1])
def test_code_bad_eps12(eps12):
    with pytest.raises(ValueError):
        Code(0, 0, 0, 0, eps12)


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
