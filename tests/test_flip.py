import math
from pathlib import Path

import pytest

from benches.athel_bench import PERIOD, clock_edge, clock_source, parse
from benches.flip import (LONG_PHASE, RUNS, figures, gap_time, measures, schedule, settling_lsb, worst)
from model.endpoint import IDEAL_LSB

CASES = Path(__file__).parent / "cases"
NORMAL = (CASES / "flip_normal.log").read_text()
LONG = (CASES / "flip_long.log").read_text()


def flips():
    return schedule(RUNS["normal"])[1], schedule(RUNS["long"])[1]


def read(normal=NORMAL, long=LONG):
    normal_flips, long_flips = flips()
    return figures(parse(normal), parse(long), normal_flips, long_flips)


def edit(text, name, value):
    lines = [f"@ {name} = {value}" if line.startswith(f"@ {name} ") else line for line in text.splitlines()]
    assert lines != text.splitlines()
    return "\n".join(lines) + "\n"


def drop(text, name):
    lines = [line for line in text.splitlines() if not line.startswith(f"@ {name} ")]
    assert len(lines) < len(text.splitlines())
    return "\n".join(lines) + "\n"


def test_figures_of_the_recorded_runs():
    result = read()
    assert list(result) == ["flip_h1_lsb", "flip_h3_lsb", "sample_h1_lsb", "sample_h3_lsb", "flip_error_lsb"]
    assert result["flip_h1_lsb"] == pytest.approx(0.29, abs=1e-3)
    assert result["flip_h3_lsb"] == pytest.approx(-0.6, abs=1e-3)
    assert result["sample_h1_lsb"] == pytest.approx(0.4, abs=1e-3)
    assert result["sample_h3_lsb"] == pytest.approx(-0.5, abs=1e-3)
    assert result["flip_error_lsb"] == pytest.approx(0.6, abs=1e-3)


def test_sample_is_the_normal_run_less_the_long_one():
    # equal samples in both runs leave nothing, whatever the ideal value
    long = edit(LONG, "h1_sample", "0.0002197265625")
    assert read(long=long)["sample_h1_lsb"] == pytest.approx(0.0, abs=1e-3)


def test_settling_sign_and_scale():
    assert settling_lsb(0.6 + 2 * IDEAL_LSB, 0.6) == pytest.approx(2.0)
    assert settling_lsb(0.6, 0.6 + 2 * IDEAL_LSB) == pytest.approx(-2.0)
    assert settling_lsb(1.8 * 2047 / 4096, 1.8 * 2047 / 4096) == 0.0
    with pytest.raises(RuntimeError):
        settling_lsb(math.nan, 0.6)


@pytest.mark.parametrize("values, expected", [
    ({"a": 0.1, "b": -0.3}, 0.3),
    ({"b": -0.3, "a": 0.1}, 0.3),
    ({"a": 0.3, "b": -0.1}, 0.3),
    ({"b": -0.1, "a": 0.3}, 0.3),
    ({"a": -0.05}, 0.05),
])
def test_worst_is_the_largest_absolute_in_either_order(values, expected):
    assert worst(values) == pytest.approx(expected)


@pytest.mark.parametrize("values", [{}, {"a": 0.1, "b": math.nan}, {"a": math.inf}])
def test_worst_rejects_nothing_or_a_non_number(values):
    with pytest.raises(RuntimeError):
        worst(values)


FALL = clock_edge(22) + PERIOD / 2


def test_gap_time_is_the_middle_of_the_gap():
    assert gap_time(FALL, FALL + 0.1e-9, FALL + 12e-9, FALL + 30e-9) == pytest.approx(FALL + 21e-9)


@pytest.mark.parametrize("clk_fall, phi1_fall, gap_end", [
    (FALL, FALL + 30e-9, FALL + 12e-9),              # phi1 and phi2 edges swapped
    (FALL, FALL - 5e-9, FALL + 12e-9),               # phi1 falls ahead of clk
    (FALL + PERIOD, FALL + PERIOD + 12e-9, FALL + PERIOD + 30e-9),  # clk edge of the next cycle
    (FALL - PERIOD / 2, FALL + 12e-9, FALL + 30e-9),  # rising clk edge
    (FALL, FALL + 12e-9, FALL + 120e-9),             # phi2 edge of a later gap
    (FALL, FALL + 80e-9, FALL + 100e-9),             # phi1 edge far from its clk edge
    (FALL, math.nan, FALL + 30e-9),
])
def test_gap_time_rejects_edges_out_of_place(clk_fall, phi1_fall, gap_end):
    with pytest.raises(RuntimeError):
        gap_time(FALL, clk_fall, phi1_fall, gap_end)


def test_gap_end_is_the_earlier_rise():
    # phi2e rises 6.2 ns ahead of phi2 in the normal run's h3, so a read timed from phi2 is late
    normal = edit(NORMAL, "h3_gap_time", "1.3771E-05")
    with pytest.raises(RuntimeError, match="middle"):
        read(normal=normal)


@pytest.mark.parametrize("run, name, value", [
    ("normal", "h1_gap_time", "1.3265E-05"),
    ("long", "h3_phi1_fall", "1.57818E-05"),
    ("long", "h1_clk_fall", "1.325E-05"),
    ("normal", "h3_phi2_rise", "1.37602E-05"),
    ("long", "lead", "2.5E-09"),
])
def test_figures_reject_a_misplaced_time(run, name, value):
    normal, long = (edit(NORMAL, name, value), LONG) if run == "normal" else (NORMAL, edit(LONG, name, value))
    with pytest.raises(RuntimeError):
        read(normal, long)


@pytest.mark.parametrize("run, name", [
    ("normal", "h3_sample"),
    ("normal", "h1_phi2e_rise"),
    ("long", "h1_settled"),
    ("long", "lead"),
])
def test_figures_reject_a_missing_measure(run, name):
    normal, long = (drop(NORMAL, name), LONG) if run == "normal" else (NORMAL, drop(LONG, name))
    with pytest.raises(RuntimeError, match=name):
        read(normal, long)


def test_runs_in_the_wrong_order_are_rejected():
    normal_flips, long_flips = flips()
    with pytest.raises(RuntimeError):
        figures(parse(LONG), parse(NORMAL), normal_flips, long_flips)


@pytest.mark.parametrize("text", [
    NORMAL.replace("@ h1_csa = 0.600211", "@ h1_csa = 0.6o0211"),
    NORMAL + "Error: h3_phi2_rise: no such variable.\n",
    LONG.replace("h1_settled          =  6.000044e-01", "meas tran h1_settled find v(vout) failed!"),
])
def test_garbled_logs_fail(text):
    with pytest.raises(RuntimeError):
        parse(text)


def test_flip_edges_follow_the_stretched_clock():
    stimulus, normal, stop = schedule(RUNS["normal"])
    assert normal["h1"] == (pytest.approx(clock_edge(22)), PERIOD / 2)
    assert normal["h3"] == (pytest.approx(clock_edge(23)), PERIOD / 2)
    assert stop > clock_edge(23) + PERIOD

    stimulus, long, stop = schedule(RUNS["long"])
    (h1_edge, h1_high), (h3_edge, h3_high) = long["h1"], long["h3"]
    assert h1_edge == pytest.approx(clock_edge(22)) and h1_high == h3_high == LONG_PHASE
    assert h3_edge - h1_edge == pytest.approx(LONG_PHASE + PERIOD / 2)
    assert stop > h3_edge + LONG_PHASE + PERIOD / 2
    source = clock_source(RUNS["long"])[0]
    times = [float(token) for token in source[source.index("(") + 1:-1].split()[0::2]]
    # clk rises at each flip edge and falls one long phase later, give or take half an input edge
    for edge in (h1_edge, h3_edge):
        assert any(abs(time - edge) < 2e-9 for time in times)
        assert any(abs(time - edge - LONG_PHASE) < 2e-9 for time in times)


def test_measures_read_both_plates_and_the_output_only_when_stretched():
    normal_flips, long_flips = flips()
    normal = dict(measures(normal_flips, 1.5, long=False))
    long = dict(measures(long_flips, 1.5, long=True))
    assert "h1_at_edge" not in normal and "h3_settled" in long
    assert normal["h1_phi1_fall"].startswith("when v(xdut.phi1)=1.5 fall=1")
    assert normal["h3_phi2_rise"].startswith("when v(xdut.phi2)=1.5 rise=1")
    assert normal["h3_csb"] == "find v(xdut.csb) at=$&h3_gap_time"
    assert normal["h1_sample"] == "= h1_csa - h1_csb" and long["h3_sample"] == "= h3_csa - h3_csb"
    assert long["h3_at_edge"] == "find v(vout) at=$&h3_early"
    assert not any("offset" in name for name in list(normal) + list(long))
    settled = float(long["h1_settled"].split("at=")[1])
    assert settled == pytest.approx(clock_edge(22) + LONG_PHASE - 20e-9)
