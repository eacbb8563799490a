import math

import pytest

from model.endpoint import IDEAL_LSB, VCM, endpoint_errors, summary


def ideal(code):
    return VCM + code * IDEAL_LSB


def test_ideal_line_has_no_error():
    outputs = {code: ideal(code) for code in (0, 1365, 2047, 2048, 4095)}
    result = summary(outputs)
    assert result["max_error_lsb"] < 1e-9
    assert abs(result["offset_lsb"]) < 1e-9
    assert abs(result["gain_error_pct"]) < 1e-9


def test_known_bow():
    # 0.5 LSB up at 1365, 0.25 LSB down at 2048, on a line with offset and gain error
    step = 1.01 * IDEAL_LSB
    outputs = {code: 0.601 + code * step for code in (0, 1365, 2048, 4095)}
    outputs[1365] += 0.5 * step
    outputs[2048] -= 0.25 * step
    result = summary(outputs)
    assert result["errors"][1365] == pytest.approx(0.5, abs=1e-9)
    assert result["errors"][2048] == pytest.approx(-0.25, abs=1e-9)
    assert result["max_error_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert result["worst_code"] == 1365
    assert result["offset_lsb"] == pytest.approx(0.001 / IDEAL_LSB, rel=1e-9)
    assert result["gain_error_pct"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.3, -0.7), (-0.7, 0.3)])
def test_worst_picked_in_both_orders(first, second):
    outputs = {code: ideal(code) for code in (0, 1365, 2047, 4095)}
    outputs[1365] += first * IDEAL_LSB
    outputs[2047] += second * IDEAL_LSB
    result = summary(outputs)
    assert result["max_error_lsb"] == pytest.approx(0.7, abs=1e-9)
    assert result["worst_code"] == (2047 if abs(second) > abs(first) else 1365)


def test_error_sign_follows_output():
    outputs = {0: ideal(0), 2048: ideal(2048) + IDEAL_LSB, 4095: ideal(4095)}
    assert endpoint_errors(outputs)[2048] > 0.99


@pytest.mark.parametrize("outputs", [
    {0: 0.6, 2048: 1.5},
    {4095: 2.4, 2048: 1.5},
    {0: 0.6, 2048: float("nan"), 4095: 2.4},
    {0: 0.6, 2048: "1.5", 4095: 2.4},
    {0: 0.6, 4096: 2.4, 4095: 2.4},
    {0: 0.6, -1: 0.6, 4095: 2.4},
    {0: 2.4, 4095: 0.6},
    [0.6, 2.4],
])
def test_garbled_input_fails(outputs):
    with pytest.raises((ValueError, TypeError)):
        summary(outputs)


def test_missing_end_point_fails():
    with pytest.raises(ValueError):
        endpoint_errors({0: 0.6, 2047: math.pi / 2})
