import pytest

from benches.athel_bench import (CMIM_AREA, EPSILON, PERIOD, SETTLE, Stimulus, clock_edge, cmim,
                                 parse, require, skew_side, TOP_PLATE_LOAD, UNIT_SIDE)
from benches.fivecode import CODES, schedule


def test_parse_reads_each_measure():
    text = "noise\n@ vout_0 6.012e-01\n@ i_vvdda_0 -3.5e-04 \nother line\n"
    assert parse(text) == {"vout_0": pytest.approx(0.6012), "i_vvdda_0": pytest.approx(-3.5e-4)}


@pytest.mark.parametrize("text", [
    "@ vout_0 \nError: &vout_0: no such variable.\n",
    "@ vout_0 abc\n",
    "meas tran vout_0 avg v(vout) failed!\n@ vout_0 0.6\n",
    "Unable to open input file build/ctrl/athel_ctrl_cosim.vvp\n@ vout_0 0.6\n",
])
def test_parse_rejects_failed_or_garbled_measures(text):
    with pytest.raises(RuntimeError):
        parse(text)


def test_require_names_what_is_missing():
    with pytest.raises(RuntimeError, match="vout_4095"):
        require({"vout_0": 0.6}, ["vout_0", "vout_4095"])


def test_skew_gives_epsilon():
    c1 = 4 * cmim(UNIT_SIDE) + TOP_PLATE_LOAD
    c2 = c1 + cmim(skew_side())
    assert (c2 - c1) / (c2 + c1) == pytest.approx(EPSILON, rel=1e-6)
    assert cmim(skew_side(2 * EPSILON)) == pytest.approx(2 * cmim(skew_side()), rel=0.01)
    assert CMIM_AREA * 1e-12 == pytest.approx(1.5e-15)


def test_strobe_word_bits_land_on_their_pins():
    stimulus = Stimulus()
    stimulus.strobe(4, 0b100000000001)
    changes = {name: levels[-1][1] for name, levels in stimulus.levels.items()}
    assert changes["y0"] == 1 and changes["y11"] == 1
    assert all(changes[f"y{bit}"] == 0 for bit in range(1, 11))
    strobe = stimulus.levels["strobe"]
    # high across the rising edge of cycle 4 only
    assert strobe[1] == (clock_edge(4) - PERIOD / 4, 1)
    assert strobe[2] == (clock_edge(5) - PERIOD / 4, 0)


@pytest.mark.parametrize("word", [-1, 4096, 1.0, True, "7"])
def test_strobe_rejects_garbled_words(word):
    with pytest.raises(ValueError):
        Stimulus().strobe(4, word)


def test_hold_windows_follow_each_frame():
    stimulus, windows, frames, stop = schedule(CODES)
    assert len(windows) == len(CODES)
    for (begin, end), (first, last) in zip(windows, frames):
        assert last - first == pytest.approx(20 * PERIOD)
        assert last < begin < end
    assert stop > windows[-1][1]
    assert frames[0][0] > SETTLE


def test_flip_edges_follow_the_stretched_clock():
    from benches.athel_bench import clock_source
    from benches.flip import LONG_PHASE, schedule
    stimulus, stretched, flips, stop = schedule()
    (h1, h1_edge), (h3, h3_edge) = flips
    assert h1_edge == pytest.approx(clock_edge(22))
    assert h3_edge - h1_edge == pytest.approx(LONG_PHASE + PERIOD / 2)
    assert stop > h3_edge + LONG_PHASE
    source = clock_source(stretched)[0]
    times = [float(token) for token in source[source.index("(") + 1:-1].split()[0::2]]
    # the clk rises at each flip edge, give or take half an input edge
    assert any(abs(time - h1_edge) < 2e-9 for time in times)
    assert any(abs(time - h3_edge) < 2e-9 for time in times)


def test_gate_probes_name_every_drive_once():
    from benches.gates import probes
    from benches.gates_check import required_columns
    names = probes()
    assert len(set(names.values())) == len(names)
    missing = set(required_columns()) - set(names.values()) - {"idda"}
    assert not missing
