from pathlib import Path

import numpy as np
import pytest

from benches import supply_lines, vddd_loss
from benches.vddd_loss import FALL_END, FALL_START, SHIFTERS

ROOT = Path(__file__).resolve().parent.parent


def vcd(finals):
    names = [f"ctrl_q{bit}" for bit in range(len(finals))]
    codes = [chr(33 + index) for index in range(len(names))]
    lines = ["$timescale 1 ps $end"]
    lines += [f"$var wire 1 {code} {name} $end" for code, name in zip(codes, names)]
    lines += ["$enddefinitions $end", "#0"] + [f"0{code}" for code in codes] + ["#5000000"]
    lines += [f"{level}{code}" for code, level in zip(codes, finals)]
    return "\n".join(lines) + "\n"


def test_final_controls_hold_each_output_at_its_last_level():
    finals = ["0"] * 14
    finals[2] = finals[6] = finals[13] = "1"
    lines = vddd_loss.final_controls(vcd(finals))
    assert len(lines) == 14
    assert "vctrl_ctl2 ctl2 0 dc {vddd}" in lines and "vctrl_pclk pclk 0 dc {vddd}" in lines
    assert "vctrl_ctl0 ctl0 0 dc 0" in lines and "vctrl_ctl12 ctl12 0 dc 0" in lines


def test_final_controls_fail_on_an_unknown_or_missing_output():
    finals = ["0"] * 14
    finals[5] = "x"
    with pytest.raises(ValueError, match="ctrl_q5"):
        vddd_loss.final_controls(vcd(finals))
    with pytest.raises(ValueError, match="ctrl_q13"):
        vddd_loss.final_controls(vcd(["0"] * 13))


def test_held_state_keeps_the_circuit_and_its_charged_nets():
    text = (ROOT / "tests/cases/vddd_loss_state.ic").read_text()
    lines = vddd_loss.held_state(text)
    assert ".ic v(xdut.e2) = 3.3" in lines
    assert ".ic v(xdut.xdac1.xc1a.1) = 1.03111e-09" in lines
    assert ".ic v(vout) = 0.592772" in lines
    assert not any("ctl2" in line or "v(clk)" in line for line in lines)
    assert len(lines) == 7


def test_held_state_fails_on_a_garbled_or_empty_state():
    text = (ROOT / "tests/cases/vddd_loss_state.ic").read_text()
    with pytest.raises(ValueError):
        vddd_loss.held_state(text.replace("= 3.3", "= 3.3.1"))
    with pytest.raises(ValueError):
        vddd_loss.held_state(text.replace(".ic v(vout) = ", ".ic v(vout) "))
    with pytest.raises(ValueError):
        vddd_loss.held_state("\n".join(line for line in text.splitlines() if "xdut" not in line))


def loss_table(release, short_level=0.0, held_current=-0.2e-6, released_current=0.05e-6):
    time = np.concatenate([np.linspace(0.0, FALL_END + 1e-6, 2001), np.linspace(FALL_END + 1.001e-6, 0.1, 20001)])
    table = {"time": time}
    held = np.where(time < release, 3.3, 0.0)
    for line in supply_lines.GATED:
        table[line] = np.zeros_like(time)
    table["d1_c2ref"] = held
    table["d2_c1gnd"] = held
    table["d1_c1ref"] = np.where(time > FALL_START, short_level, 0.0)
    table["d1_c1gnd"] = np.where(time > FALL_START, short_level, 0.0)
    for node in SHIFTERS:
        table[node] = np.zeros_like(time)
    table["xdut.e2"] = np.where(time < release - 1e-6, 3.3, 0.0)
    table["i(vvref)"] = np.where(time < release, held_current, released_current)
    return table


def test_figures_time_the_release_from_the_end_of_the_fall():
    release = FALL_END + 7.84e-3
    result = vddd_loss.figures(loss_table(release))
    assert result["held"] == (pytest.approx(3.3), "d1_c2ref")
    assert result["gates"] - FALL_END == pytest.approx(7.84e-3, abs=2e-5)
    assert result["shifters"] - FALL_END == pytest.approx(7.839e-3, abs=2e-5)
    assert result["vref_held"] == pytest.approx(-0.2e-6, rel=0.02)
    assert result["vref_released"] == pytest.approx(0.05e-6, rel=0.02)
    assert result["short"][0] == pytest.approx(0.0)


def test_figures_see_a_short_and_a_line_that_never_lets_go():
    result = vddd_loss.figures(loss_table(1.0, short_level=1.2))
    assert result["short"] == (pytest.approx(1.2), ("d1_c1ref", "d1_c1gnd"))
    assert result["gates"] is None and result["shifters"] is None
    assert "vref_released" not in result
    assert result["vref_held"] == pytest.approx(-0.2e-6, rel=0.02)


def test_figures_stop_where_no_gate_was_on():
    table = loss_table(FALL_START)
    result = vddd_loss.figures(table)
    assert result["held"][0] < vddd_loss.GATE_OFF
    assert set(result) == {"held"}


def test_only_a_step_stop_counts_as_stopped(tmp_path):
    from benches.vddd_loss import stopped
    log = tmp_path / "vddd_loss.log"
    log.write_text('doAnalyses: TRAN:  Timestep too small; time = 0.000562486, timestep = 1.25e-16: trouble with node "xdut.c0"\n')
    assert stopped(log)
    log.write_text("Error: no such vector v(xdut.e0)\n")
    assert not stopped(log)
    assert not stopped(tmp_path / "none.log")
