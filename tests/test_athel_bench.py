import subprocess
from pathlib import Path

import pytest

from benches.athel_bench import (CMIM_AREA, EPSILON, PERIOD, SETTLE, Stimulus, clock_edge, cmim, measure_lines,
                                 parse, require, skew_side, TOP_PLATE_LOAD, UNIT_SIDE)
from benches.fivecode import CODES, schedule

ROOT = Path(__file__).resolve().parent.parent


def test_parse_reads_each_measure():
    text = "noise\n@ vout_0 = 6.012345600000000e-01\n@ i_vvdda_0 = -3.5e-04 \nother line\n"
    values = parse(text)
    assert values == {"vout_0": 0.60123456, "i_vvdda_0": -3.5e-4}


@pytest.mark.parametrize("text", [
    "@ Note: Simulation executed from .control section\n",
    "Warning from checkvalid: vector vout_0 is not available or has zero length.\n@ \n",
    "@ vout_0 = abc\n",
    "@ vout_0 = 6.0e-01\n@ vout_0 = 6.1e-01\n",
    "@ vout_0 = nan\n",
    "@ @ vout_1 = 6.0e-01\n",
    "@ vout_0 6.012e-01\n",
    "Error: &vout_0: no such variable.\n@ vout_1 = 0.6\n",
    "meas tran vout_0 avg v(vout) failed!\n@ vout_0 = 0.6\n",
    "Unable to open input file build/ctrl/athel_ctrl_cosim.vvp\n@ vout_0 = 0.6\n",
])
def test_parse_rejects_failed_or_garbled_measures(text):
    with pytest.raises(RuntimeError):
        parse(text)


def ngspice_measures(tmp_path, measures):
    circuit = (ROOT / "tests/cases/measure_print.sp").read_text()
    text = circuit + "\n".join([".control", "tran 10n 1u"] + measure_lines(measures) + [".endc", ".end", ""])
    (tmp_path / "measure_print.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "measure_print.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout + run.stderr


def test_measures_come_back_with_seven_digits_and_let_figures_in_full(tmp_path):
    log = ngspice_measures(tmp_path, [
        ("half", "find v(ramp) at=0.5u"),
        ("end_time", "when v(ramp)=0.617283945617 rise=1"),
        ("twice", "= half * 2"),
        ("third", "= 1 / 3"),
    ])
    values = parse(log)
    # 6 digits would give 0.617284 and 1.23457
    assert values["half"] == 0.6172839
    assert values["twice"] == pytest.approx(1.2345678, rel=1e-12)
    assert values["end_time"] == pytest.approx(0.5e-6, rel=1e-6)
    assert values["third"] == pytest.approx(1 / 3, rel=1e-14)


def test_a_failed_measure_in_ngspice_fails_the_parse(tmp_path):
    log = ngspice_measures(tmp_path, [("half", "find v(ramp) at=0.5u"), ("late", "find v(ramp) at=5u")])
    with pytest.raises(RuntimeError, match="failed"):
        parse(log)


def test_a_missing_vector_in_ngspice_fails_the_parse(tmp_path):
    log = ngspice_measures(tmp_path, [("half", "find v(ramp) at=0.5u"), ("ratio", "= half / missing")])
    with pytest.raises(RuntimeError):
        parse(log)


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


def test_gate_probes_name_every_drive_once():
    from benches.gates_check import probe_names as probes
    from benches.gates_check import required_columns
    names = probes()
    assert len(set(names.values())) == len(names)
    missing = set(required_columns()) - set(names.values()) - {"idda"}
    assert not missing


VCD = """$date today $end
$timescale 1 ps $end
$var wire 1 ! ctrl_q13 $end
$var wire 1 " ctrl_q0 $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#2000334
x!
#2251096
0!
#6250241
1"
1!
#6500000
0"
"""


def test_vcd_changes_keep_times_and_levels():
    from benches.athel_bench import vcd_changes
    changes = vcd_changes(VCD)
    assert changes["ctrl_q13"] == [(0.0, "0"), (pytest.approx(2.000334e-6), "x"), (pytest.approx(2.251096e-6), "0"),
                                   (pytest.approx(6.250241e-6), "1")]
    assert [level for _, level in changes["ctrl_q0"]] == ["0", "1", "0"]


@pytest.mark.parametrize("text", [
    VCD.replace("$timescale 1 ps $end", "$timescale 10 ps $end"),
    VCD.replace("#6250241", "#62x50241"),
    VCD.replace("1\"\n", "1?\n"),
])
def test_vcd_changes_reject_garbled_files(text):
    from benches.athel_bench import vcd_changes
    with pytest.raises(ValueError):
        vcd_changes(text)


def test_controller_sources_play_each_change_with_the_bridge_edge():
    from benches.athel_bench import BRIDGE_EDGE, ENABLE_BITS, controller_sources
    changes = {f"ctrl_q{bit}": [(0.0, "0")] for bit in range(ENABLE_BITS + 1)}
    changes["ctrl_q13"] = [(0.0, "0"), (2e-6, "x"), (2.25e-6, "0"), (6.25e-6, "1")]
    changes["ctrl_q0"] = [(0.0, "1"), (3e-6, "1"), (4e-6, "0")]
    lines = {line.split()[1]: line for line in controller_sources(changes)}
    assert len(lines) == ENABLE_BITS + 1
    pclk = lines["pclk"]
    points = pclk[pclk.index("(") + 1:-1].split()
    times = [float(t) for t in points[0::2]]
    levels = points[1::2]
    assert levels == ["0", "0", "{vddd/2}", "{vddd/2}", "0", "0", "{vddd}"]
    assert times[1:3] == [pytest.approx(2e-6), pytest.approx(2e-6 + BRIDGE_EDGE)]
    assert times[-1] == pytest.approx(6.25e-6 + BRIDGE_EDGE)
    ctl0 = lines["ctl0"]
    # a repeated value is no change; the fall starts at 4 us, not 3 us
    assert ctl0.endswith("pwl(0.000000e+00 {vddd} 4.000000e-06 {vddd} 4.000150e-06 0)")


def test_controller_sources_fail_on_a_missing_output():
    from benches.athel_bench import ENABLE_BITS, controller_sources
    changes = {f"ctrl_q{bit}": [(0.0, "0")] for bit in range(ENABLE_BITS)}
    with pytest.raises(ValueError, match="ctrl_q13"):
        controller_sources(changes)


def test_edited_deck_keeps_its_controller_run():
    from benches.fivecode import CODES, schedule
    from benches.athel_bench import CONTROLLER_SOURCES, deck
    stimulus, windows, frames, stop = schedule(CODES)
    text = deck("t", stimulus, stop, [], "header.spice", "cells.spice")
    assert CONTROLLER_SOURCES in text and "d_cosim" not in text and "d_cosim" in text.controller
    edited = text.replace(".endc", "echo done\n.endc")
    assert edited.controller == text.controller
    assert "trtol=1" in text


def test_deck_takes_a_held_supply_extra_lines_and_its_own_step():
    from benches.athel_bench import deck
    supplies = {"vdda": "dc {vdd}", "vddd": "dc 0", "vref_s": (1e-6, 2e-6, "1.8"), "vcm_s": "dc 0.6"}
    text = deck("t", Stimulus([]), 1.0, [], "header.spice", "cells.spice", skew=False, cosim=False,
                supplies=supplies, extra=[".include state.ic"], max_step=1e-4, uic=False)
    lines = text.splitlines()
    assert "vvddd vddd 0 dc 0" in lines and "vvdda vdda 0 dc {vdd}" in lines
    assert "vvref vref_s 0 pwl(0 0 1.0000e-06 0 3.0000e-06 1.8)" in lines
    assert ".include state.ic" in lines
    assert "tran 20n 1.000000e+00 0 1.0e-04" in lines
    assert not any(line.startswith("vrst_n") for line in lines)
    assert text.controller is None


def test_a_vector_of_two_nodes_is_measured_in_ngspice(tmp_path):
    circuit = (ROOT / "tests/cases/measure_print.sp").read_text() + "vhalf half 0 pwl(0 0 1u 0.5)\nrhalf half 0 1k\n"
    lines = [".control", "tran 10n 1u", "let across = v(ramp) - v(half)"]
    lines += measure_lines([("gap", "find across at=0.5u"), ("gap_back", "find across at=1u")])
    (tmp_path / "measure_print.sp").write_text(circuit + "\n".join(lines + [".endc", ".end", ""]))
    run = subprocess.run(["ngspice", "-b", "measure_print.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = parse(run.stdout + run.stderr)
    # ramp less half: 0.617284 - 0.25 at 0.5 us and 1.234568 - 0.5 at 1 us; the order of the nodes sets the sign
    assert values["gap"] == pytest.approx(0.3672839, abs=2e-7)
    assert values["gap_back"] == pytest.approx(0.7345679, abs=2e-7)


def test_deck_defines_its_vectors_after_the_transient_and_before_the_measures():
    from benches.athel_bench import deck
    text = deck("t", Stimulus([]), 1e-6, [("left", "find across at=0.5u")], "header.spice", "cells.spice",
                skew=False, cosim=False, vectors=[("across", "v(xdut.cfb) - v(xdut.cfa)")])
    lines = text.splitlines()
    tran = next(i for i, line in enumerate(lines) if line.startswith("tran "))
    vector = lines.index("let across = v(xdut.cfb) - v(xdut.cfa)")
    measure = lines.index("meas tran left find across at=0.5u")
    assert tran < vector < measure
