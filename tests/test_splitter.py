from fractions import Fraction

import pytest

from model.splitter import (
    coefficients,
    compensated_set,
    dac_output,
    error_sum,
    linear_error,
    split,
    switching,
    switching_by_states,
)


def zero_error_words(bits):
    """Every x whose best switching vector cancels the linearized error, by exact search."""
    found = set()
    for x in range(1 << bits):
        a = coefficients(x, bits)
        reach = [0] * (bits + 1)
        for i in range(bits):
            reach[i + 1] = reach[i] + abs(a[i])

        # sums that the lower bits can still bring back to zero
        sums = {0}
        for i in reversed(range(bits)):
            sums = {s + d for s in sums for d in (a[i], -a[i]) if abs(s + d) <= reach[i]}
        if 0 in sums:
            found.add(x)
    return found


@pytest.mark.parametrize("levels", range(1, 9))
def test_set_matches_search(levels):
    members = compensated_set(levels)
    assert len(members) == 3 ** levels
    assert members == zero_error_words(2 * levels)


@pytest.mark.parametrize("levels", [6, 8])
def test_greedy_cancels_every_member(levels):
    bits = 2 * levels
    for x in compensated_set(levels):
        assert error_sum(x, switching(x, bits), bits) == 0


@pytest.mark.parametrize("levels", range(1, 9))
def test_state_machine_matches_greedy(levels):
    bits = 2 * levels
    for x in compensated_set(levels):
        assert switching_by_states(x, bits) == switching(x, bits)


def test_every_word_splits():
    members = compensated_set(6)
    for y in range(4096):
        x1, x2 = split(y)
        assert x1 + x2 == y
        assert x1 <= x2
        assert x1 in members and x2 in members
        assert linear_error(x1, switching(x1)) == 0
        assert linear_error(x2, switching(x2)) == 0


@pytest.mark.parametrize("levels", [2, 3, 4, 7, 8])
def test_split_other_sizes(levels):
    members = compensated_set(levels)
    for y in range(4 ** levels):
        x1, x2 = split(y, levels)
        assert x1 + x2 == y and x1 <= x2
        assert x1 in members and x2 in members


def test_gap_above_half_scale():
    members = compensated_set(6)
    assert min(x for x in members if x > 2048) == (2 ** 13 + 1) // 3 == 2731
    assert not any(1366 <= x <= 2730 for x in members)
    assert split(2048) == (1024, 1024)
    assert split(2731) == (0, 2731)


def test_two_bit_errors():
    # F(1) = (-t0 + t1)/4, F(2) = -2 t1/4, F(3) = (-t0 - t1)/4
    assert linear_error(1, (1, 1), 2) == 0
    assert linear_error(1, (1, -1), 2) == Fraction(-2, 4)
    assert linear_error(2, (1, 1), 2) == Fraction(-2, 4)
    assert linear_error(2, (1, -1), 2) == Fraction(2, 4)
    assert linear_error(3, (1, -1), 2) == 0
    assert linear_error(3, (1, 1), 2) == Fraction(-2, 4)


def test_two_bit_output_by_hand():
    eps = Fraction(1, 100)

    # x = 1: V = (1 - t0 eps)(1 + t1 eps)/4
    assert dac_output(1, (1, 1), eps, 2) == (1 - eps) * (1 + eps) / 4
    assert dac_output(1, (-1, 1), eps, 2) == (1 + eps) * (1 + eps) / 4

    # x = 3 with t = (+1, -1): V = (1 + eps)/2 + (1 - eps)^2/4
    assert dac_output(3, (1, -1), eps, 2) == (3 + eps * eps) / 4


def test_known_answer_catches_mode_and_scale():
    # x = 2, mode I at the MSB charges C1 = C(1 - eps): V = (1 - eps)/2 exactly
    assert dac_output(2, (1, 1), 0.01, 2, vref=1.8) == pytest.approx(0.891, abs=1e-12)
    assert dac_output(2, (1, -1), 0.01, 2, vref=1.8) == pytest.approx(0.909, abs=1e-12)
    assert dac_output(4095, (1,) * 12, 0, vref=1.8) == pytest.approx(1.8 * 4095 / 4096, abs=1e-12)


def test_output_follows_linear_error():
    eps = 1e-6
    for x in (1, 1365, 2047, 2731, 4095):
        for modes in (switching(x), (1,) * 12):
            ideal = x / 4096
            deviation = (dac_output(x, modes, eps) - ideal) / eps
            assert deviation == pytest.approx(float(linear_error(x, modes)), abs=1e-4)


@pytest.mark.parametrize("word", [-1, 4096, 1 << 20])
def test_out_of_range_fails(word):
    with pytest.raises(ValueError):
        split(word)


@pytest.mark.parametrize("word", [True, False, 12.0, "12", None, 3 + 0j])
def test_garbled_word_fails(word):
    with pytest.raises(TypeError):
        split(word)
    with pytest.raises(TypeError):
        switching(word)


def test_garbled_vectors_fail():
    with pytest.raises(ValueError):
        linear_error(3, (1, 0), 2)
    with pytest.raises(ValueError):
        linear_error(3, (1, 1, 1), 2)
    with pytest.raises(ValueError):
        dac_output(3, (1, -1), 1.5, 2)
    with pytest.raises(TypeError):
        dac_output(3, (1, -1), None, 2)
