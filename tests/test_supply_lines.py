import numpy as np
import pytest

from benches import supply_lines
from benches.gates_check import WaveformError


def columns(**lines):
    time = np.linspace(0.0, 10e-6, 1001)
    table = {"time": time}
    for name, values in lines.items():
        table[name] = values(time) if callable(values) else np.full_like(time, values)
    return table


def pulse(level, start, stop):
    return lambda time: np.where((time >= start) & (time <= stop), level, 0.0)


def test_peak_names_the_higher_line_in_either_order():
    low, high = pulse(0.7, 2e-6, 3e-6), pulse(1.1, 4e-6, 5e-6)
    for first, second in ((low, high), (high, low)):
        table = columns(a=first, b=second)
        level, line = supply_lines.peak(table, ["a", "b"], 0.0, 10e-6)
        assert level == pytest.approx(1.1)
        assert line == ("b" if second is high else "a")


def test_peak_keeps_to_its_window():
    table = columns(a=pulse(1.1, 4e-6, 5e-6), b=pulse(0.2, 1e-6, 9e-6))
    assert supply_lines.peak(table, ["a", "b"], 6e-6, 10e-6) == (pytest.approx(0.2), "b")


def test_longest_above_measures_the_time_over_the_level():
    # 254 ns above 0.5 V on one line and 88 ns on the other
    table = columns(a=pulse(1.0, 2e-6, 2.088e-6), b=pulse(0.8, 5e-6, 5.254e-6))
    length, line = supply_lines.longest_above(table, ["a", "b"], 0.5, 0.0, 10e-6)
    assert line == "b"
    assert length == pytest.approx(254e-9, abs=12e-9)
    assert supply_lines.longest_above(table, ["a", "b"], 1.5, 0.0, 10e-6) == (0.0, None)


def test_short_peak_takes_the_lower_of_two_gates_at_each_time():
    # the vref gate is high early and the vss gate late; they overlap only on a 0.4 V step
    ref = lambda time: np.where(time < 5e-6, 3.0, 0.4)
    gnd = lambda time: np.where(time < 4e-6, 0.2, 3.0)
    table = columns(d1_c1ref=ref, d1_c1gnd=gnd, d1_c2ref=0.0, d1_c2gnd=3.0, d2_c1ref=0.0, d2_c1gnd=0.0,
                    d2_c2ref=0.0, d2_c2gnd=0.0)
    level, pair = supply_lines.short_peak(table, supply_lines.SHORTS, 0.0, 10e-6)
    assert level == pytest.approx(3.0)
    assert pair == ("d1_c1ref", "d1_c1gnd")
    assert supply_lines.short_peak(table, supply_lines.SHORTS, 5.5e-6, 10e-6)[0] == pytest.approx(0.4)


def test_release_is_the_last_fall_through_the_level():
    early = lambda time: np.clip(3.0 - (time - 2e-6) * 1e6, 0.0, 3.0)
    late = lambda time: np.clip(3.0 - (time - 6e-6) * 1e6, 0.0, 3.0)
    for first, second in ((early, late), (late, early)):
        table = columns(a=first, b=second)
        # from 3 V at 6 us, 1 V/us, through 0.5 V at 8.5 us
        assert supply_lines.release(table, ["a", "b"], 0.5, 1e-6) == pytest.approx(8.5e-6, abs=1e-9)


def test_release_is_none_while_a_line_is_still_high():
    table = columns(a=0.0, b=lambda time: np.where(time > 3e-6, 2.0, 0.0))
    assert supply_lines.release(table, ["a", "b"], 0.5, 1e-6) is None
    assert supply_lines.release(columns(a=0.1), ["a"], 0.5, 1e-6) == pytest.approx(1e-6)


def test_an_empty_window_fails():
    table = columns(a=0.0)
    with pytest.raises(WaveformError):
        supply_lines.peak(table, ["a"], 20e-6, 30e-6)
    with pytest.raises(WaveformError):
        supply_lines.peak(table, ["a"], 5e-6, 5e-6)


def test_load_names_each_line_and_fails_on_a_missing_one(tmp_path):
    path = tmp_path / "lines.txt"
    path.write_text("time v(xdut.g_d1_flip) v(xdut.g_cf_rst)\n0 0.1 0.2\n1e-6 0.3 0.4\n")
    table = supply_lines.load(path, ["d1_flip", "cf_rst"])
    assert list(table["cf_rst"]) == [0.2, 0.4]
    with pytest.raises(WaveformError, match="g_d2_flip"):
        supply_lines.load(path, ["d1_flip", "d2_flip"])
    path.write_text("time v(xdut.g_d1_flip)\n0 0.1\n1e-6 garbled\n")
    with pytest.raises(WaveformError):
        supply_lines.load(path, ["d1_flip"])


def test_average_weights_each_level_by_its_time():
    # 1 uA for 2 us and -3 uA for 6 us within an 8 us window average to -2 uA
    table = columns(i=lambda time: np.where(time < 4e-6, 1e-6, -3e-6))
    assert supply_lines.average(table, "i", 2e-6, 10e-6) == pytest.approx(-2e-6, rel=0.02)
    assert supply_lines.average(table, "i", 0.0, 4e-6) == pytest.approx(1e-6, rel=0.02)


def test_join_puts_the_second_run_after_the_first():
    first = {"time": np.array([0.0, 1e-6, 2e-6]), "a": np.array([0.0, 1.0, 2.0])}
    second = {"time": np.array([0.0, 1e-3, 2e-3]), "a": np.array([2.0, 3.0, 4.0])}
    joined = supply_lines.join(first, second, 2e-6)
    assert list(joined["time"]) == pytest.approx([0.0, 1e-6, 2e-6, 2e-6 + 1e-3, 2e-6 + 2e-3])
    assert list(joined["a"]) == [0.0, 1.0, 2.0, 3.0, 4.0]
    with pytest.raises(WaveformError):
        supply_lines.join(first, second, 5e-6)
