import math

import pytest

from model import budget


def test_ktc_known_value():
    assert budget.ktc(1e-12, 300) == pytest.approx(64.36e-6, rel=1e-3)
    assert budget.ktc(4e-12, 300) == pytest.approx(budget.ktc(1e-12, 300) / 2, rel=1e-9)


def test_noise_lines_match_hand_figures():
    rows, total = budget.noise_table()
    lines = dict(rows)
    assert lines["two dacs, kT/C of each 6 pF pair after its flip"] == pytest.approx(40.6e-6, rel=0.01)
    assert lines["two cs samples and two transfers, 5 pF"] == pytest.approx(62.9e-6, rel=0.01)
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in lines.values())), rel=1e-12)
    assert total < 120e-6


def test_residual_mismatch_is_second_order():
    first = budget.endpoint_inl_lsb(0.0025, codes=range(0, 4096, 13))
    second = budget.endpoint_inl_lsb(0.005, codes=range(0, 4096, 13))
    assert first < 0.03
    assert second / first == pytest.approx(4, rel=0.1)
    plain = budget.endpoint_inl_lsb(0.0025, compensated=False, codes=range(0, 4096, 13))
    assert plain > 100 * first


def test_slewing_takes_step_over_rate():
    rate, slewing, tau, left = budget.slew_and_settle(105e-6)
    assert rate == pytest.approx(105e-6 / 10.5e-12)
    assert slewing == pytest.approx(1.2 / 10e6)
    assert left > budget.slew_and_settle(2 * 105e-6)[3]


def test_more_gain_loses_less():
    assert budget.gain_error_lsb(85) < budget.gain_error_lsb(75)
    assert budget.gain_error_lsb(80) / budget.gain_error_lsb(86) == pytest.approx(2, rel=0.01)


def test_settling_tail_meets_its_own_target():
    tail = budget.tail_for_settling()
    assert budget.slew_and_settle(tail * budget.SLOW_COLD_CURRENT)[3] <= 0.2
    assert budget.slew_and_settle((tail - 2e-6) * budget.SLOW_COLD_CURRENT)[3] > 0.2
