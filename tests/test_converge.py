import pytest

from benches.converge import figures, moves

LINE = "fivecode tt: error_0_lsb=0, error_4095_lsb=0.0000, max_error_lsb=0.4200, cpu_s=812.5"


def test_figures_reads_the_bench_line():
    values = figures("row x met\n" + LINE + "\nNot a sign-off.", "fivecode", "tt")
    assert values["max_error_lsb"] == 0.42
    assert values["cpu_s"] == 812.5


def test_figures_reads_a_shortened_line():
    values = figures("fivecode tt: error_1365_lsb=0.4153, d1_bot_max_v=1.5399, d2_top1_min_v=-0.055 and 31 more",
                     "fivecode", "tt")
    assert values == {"error_1365_lsb": 0.4153, "d1_bot_max_v": 1.5399, "d2_top1_min_v": -0.055}
    with pytest.raises(ValueError, match="not a number"):
        figures("fivecode tt: error_1365_lsb=0.4153, and 31 more", "fivecode", "tt")


def test_figures_needs_the_right_corner():
    with pytest.raises(ValueError, match="found 0"):
        figures(LINE, "fivecode", "ss_hot")


def test_figures_rejects_a_garbled_value():
    with pytest.raises(ValueError, match="not a number"):
        figures("fivecode tt: max_error_lsb=nan-ish", "fivecode", "tt")
    with pytest.raises(ValueError, match="cannot read"):
        figures("fivecode tt: max_error_lsb 0.4", "fivecode", "tt")


def test_moves_signed_and_largest_in_both_orders():
    signed = {"a": 0.10, "b": -0.20}
    tight = {"a": 0.13, "b": -0.28}
    rows, largest = moves(signed, tight, ["a", "b"])
    assert [round(row[3], 6) for row in rows] == [0.03, -0.08]
    assert largest == pytest.approx(0.08)
    rows, largest = moves(tight, signed, ["b", "a"])
    assert [round(row[3], 6) for row in rows] == [0.08, -0.03]
    assert largest == pytest.approx(0.08)


def test_moves_fails_on_a_missing_figure():
    with pytest.raises(ValueError, match="missing: b"):
        moves({"a": 1.0, "b": 2.0}, {"a": 1.0}, ["a", "b"])
