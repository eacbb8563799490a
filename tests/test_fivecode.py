import pytest

from benches.athel_bench import PERIOD
from benches.fivecode import CODES, hold_moves, hold_spans, schedule

STEP = 1.8 / 4096


def test_move_is_the_farther_extreme_in_steps():
    reads = {0: 0.6, 4095: 2.4}
    highs = {0: 0.6 + 0.05 * STEP, 4095: 2.4 + 0.3 * STEP}
    lows = {0: 0.6 - 0.2 * STEP, 4095: 2.4 - 0.1 * STEP}
    moves = hold_moves(reads, highs, lows, STEP)
    assert moves[0] == pytest.approx(0.2, rel=1e-9)
    assert moves[4095] == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("up, down", [(0.4, 0.1), (0.1, 0.4)])
def test_move_takes_the_larger_side_in_both_orders(up, down):
    moves = hold_moves({1365: 1.2}, {1365: 1.2 + up * STEP}, {1365: 1.2 - down * STEP}, STEP)
    assert moves[1365] == pytest.approx(0.4, rel=1e-9)


def test_move_scales_with_the_step():
    reads, highs, lows = {2048: 1.5}, {2048: 1.5 + 0.2 * STEP}, {2048: 1.5}
    assert hold_moves(reads, highs, lows, 2 * STEP)[2048] == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("highs, lows, step", [
    ({}, {0: 0.6}, STEP),
    ({0: float("nan")}, {0: 0.6}, STEP),
    ({0: 0.61}, {0: 0.6}, 0.0),
    ({0: 0.59}, {0: 0.58}, STEP),
])
def test_missing_or_garbled_hold_figures_fail(highs, lows, step):
    with pytest.raises(ValueError):
        hold_moves({0: 0.6}, highs, lows, step)


def test_each_hold_ends_before_the_next_h1():
    stimulus, windows, frames, stop = schedule(CODES)
    spans = hold_spans(windows, frames, stop)
    for index, ((begin, end), (window_begin, window_end)) in enumerate(zip(spans, windows)):
        assert begin == window_begin and end > window_end
        if index + 1 < len(frames):
            # h1 is cycle 18 of the next frame, whose clear (cycle 5) lies inside the span
            assert end == pytest.approx(frames[index + 1][0] + 18 * PERIOD - 1e-9)
            assert frames[index + 1][0] + 5 * PERIOD < end
    assert spans[-1][1] == stop


def test_a_tuple_is_converted_frame_after_frame_after_one_reset():
    from benches.fivecode import words_of
    codes = [(0, 4095), 2731]
    assert words_of(codes) == [0, 4095, 2731]
    stimulus, windows, frames, stop = schedule(codes)
    assert frames[1][0] == pytest.approx(frames[0][1])
    # one reset cycle and two strobe-sync cycles before the third frame
    assert frames[2][0] == pytest.approx(frames[1][1] + 3 * PERIOD)
    resets = [time for time, level in stimulus.levels["rst_n"] if level == 0][1:]
    assert len(resets) == 2


def test_jump_steps_in_lsb_of_the_end_point_line():
    from benches.fivecode import jump_steps
    step = 1.01 * STEP
    outputs = {code: 0.6 + code * step for code in (0, 4095, 2730, 2047)}
    outputs[2731] = outputs[2730] + 1.8 * step
    outputs[2048] = outputs[2047] + 0.5 * step
    steps = jump_steps(outputs)
    assert steps[(2730, 2731)] == pytest.approx(1.8, rel=1e-9)
    assert steps[(2047, 2048)] == pytest.approx(0.5, rel=1e-9)


def test_jump_steps_need_every_code():
    from benches.fivecode import jump_steps
    with pytest.raises(ValueError):
        jump_steps({0: 0.6, 4095: 2.4, 2730: 1.8, 2047: 1.5, 2048: 1.5004})
    with pytest.raises(ValueError):
        jump_steps({0: 2.4, 4095: 0.6, 2730: 1.8, 2731: 1.8, 2047: 1.5, 2048: 1.5})


def test_reset_residue_in_steps_of_the_line():
    from benches.fivecode import reset_residues
    left = {0: 10e-6, 1: -0.4 * STEP}
    gates = {0: 3.3, 1: 3.0}
    residues = reset_residues(left, gates, STEP, 2.0)
    assert residues[0] == pytest.approx(10e-6 / STEP, rel=1e-9)
    assert residues[1] == pytest.approx(-0.4, rel=1e-9)
    assert reset_residues(left, gates, 2 * STEP, 2.0)[1] == pytest.approx(-0.2, rel=1e-9)


def test_reset_read_after_the_gate_fell_fails():
    from benches.fivecode import reset_residues
    with pytest.raises(ValueError):
        reset_residues({0: 1e-6, 1: 1e-6}, {0: 3.3, 1: 0.4}, STEP, 2.0)


@pytest.mark.parametrize("left, gates, step", [
    ({0: 0.0, 1: 1e-6}, {0: 3.3}, STEP),
    ({}, {}, STEP),
    ({0: float("nan")}, {0: 3.3}, STEP),
    ({0: 1e-6}, {0: 3.3}, -STEP),
])
def test_missing_or_garbled_reset_figures_fail(left, gates, step):
    from benches.fivecode import reset_residues
    with pytest.raises(ValueError):
        reset_residues(left, gates, step, 2.0)


def strobed_words(stimulus):
    """The word on y at each rise of strobe, read back from the stimulus."""
    def level_at(name, time):
        return [level for when, level in stimulus.levels[name] if when <= time][-1]
    rises = [time for time, level in stimulus.levels["strobe"] if level == 1]
    return [sum(level_at(f"y{bit}", time) << bit for bit in range(12)) for time in rises]


def test_codes24_holds_the_end_points_1365_2731_and_both_sides_of_every_major_carry():
    from benches.fivecode import SETS
    codes = SETS["codes24"]
    assert len(codes) == 24 and len(set(codes)) == 24
    carries = {code for k in range(2, 12) for code in (2 ** k - 1, 2 ** k)}
    assert set(codes) == {0, 4095, 1365, 2731} | carries
    assert {3, 4, 2047, 2048} <= set(codes) and 4096 not in codes and 1 not in codes
    # each code is converted from its own reset
    assert all(isinstance(code, int) for code in codes)


def test_codes24_schedule_strobes_each_code_after_its_own_reset():
    from benches.fivecode import SETS
    codes = SETS["codes24"]
    stimulus, windows, frames, stop = schedule(codes)
    assert strobed_words(stimulus) == codes
    resets = [time for time, level in stimulus.levels["rst_n"] if level == 0][1:]
    assert len(resets) == 24 and len(frames) == 24 and len(windows) == 24
    for reset, (start, _) in zip(resets, frames):
        assert 0 < start - reset < 4 * PERIOD
    assert stop > frames[-1][1]


def test_codes24_deck_reads_every_frame_and_runs_the_controller_first():
    from benches.fivecode import conversion_deck
    text, wanted, words, frames, probes = conversion_deck("codes24", "/corner/header.spice", "/corner/cells.spice")
    assert words == [0, 4095, 1365, 2731, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 255, 256, 511, 512,
                     1023, 1024, 2047, 2048]
    assert [name for name, _ in wanted if name.startswith("vout_")] == [f"vout_{index}" for index in range(24)]
    assert text.count("meas tran vout_") == 24
    assert text.splitlines()[0] == "athel codes24 conversion"
    assert ".include /corner/header.spice" in text and ".include /corner/cells.spice" in text
    assert text.controller and "d_cosim" in text.controller.lower()


def test_an_unknown_set_is_refused():
    from benches.fivecode import conversion_deck
    with pytest.raises(KeyError):
        conversion_deck("codes25", "/corner/header.spice", "/corner/cells.spice")
