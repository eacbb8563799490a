import numpy as np
import pytest

from benches import powerup, supply_lines


def test_windows_cover_the_run_in_order():
    stop = 25e-6
    spans = powerup.windows(stop)
    assert spans["first_ramp"][0] == 0.0
    assert spans["first_ramp"][1] == spans["absent"][0] == pytest.approx(powerup.FIRST + powerup.RAMP + 1e-6)
    assert spans["absent"][1] == spans["later_ramp"][0] == powerup.LATER
    assert spans["later_ramp"][1] == stop


def test_line_figures_place_each_pulse_in_its_window():
    stop = 25e-6
    time = np.linspace(0.0, stop, 25001)
    table = {"time": time}
    for line in supply_lines.GATED:
        table[line] = np.zeros_like(time)
    # d1_flip follows the phases for 254 ns during the first ramp, cf_rst for 88 ns at a higher level
    table["d1_flip"] = np.where((time > 2.0e-6) & (time < 2.254e-6), 0.9, 0.0)
    table["cf_rst"] = np.where((time > 2.5e-6) & (time < 2.588e-6), 1.1, 0.0)
    table["s1"] = np.where((time > 10e-6) & (time < 10.1e-6), 0.3, 0.0)
    figures = powerup.line_figures(table, stop)
    (level, line), (length, long_line) = figures["first_ramp"]
    assert (level, line) == (pytest.approx(1.1), "cf_rst")
    assert long_line == "d1_flip" and length == pytest.approx(254e-9, abs=2e-9)
    assert figures["absent"][0] == (pytest.approx(0.3), "s1")
    assert figures["absent"][1] == (0.0, None)
    assert figures["later_ramp"][0][0] == pytest.approx(0.0)
