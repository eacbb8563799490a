import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

from model.frame import (
    CLEAR_CYCLE,
    ENABLES,
    FRAME_CYCLES,
    PHASE_CLOCK_BIT,
    PHASE_CLOCK_CYCLES,
    PHI1_MASK,
    cycle_enables,
    pin_halves,
)

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("ctrl_bench", ROOT / "benches" / "ctrl.py")
ctrl_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_bench)

GOOD = "summary: vectors 40 checks 160 failures 3 bit0_failures 1 unknown_outputs 2\n"


def test_summary_known_answer():
    assert ctrl_bench.summary_figures("mismatch: x\n" + GOOD, 40) == (3, 2)


@pytest.mark.parametrize(
    "log",
    [
        "",
        GOOD + GOOD,
        GOOD.replace("failures 3", "failures three"),
        GOOD.replace("vectors 40", "vectors 39"),
        GOOD.replace("checks 160", "checks 0"),
        "summary: vectors 40 checks 160 failures 3\n",
    ],
)
def test_summary_garbled_fails(log):
    with pytest.raises(ValueError):
        ctrl_bench.summary_figures(log, 40)


def test_bench_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ctrl_bench.main(["ctrl.py"]) != 0


def test_vectors_cover_every_code():
    steps = ctrl_bench.sequence()
    strobed = {word for rst_n, strobe, word, _ in steps if strobe and rst_n}
    assert set(range(4096)) <= strobed
    lines = ctrl_bench.vectors()
    assert len(lines) == len(steps)
    assert all(re.fullmatch(r"[0-9a-f]([0-9a-f]{3}|xxx)[0-3][0-9a-f]{3}[0-3][0-9a-f]{3}", line) for line in lines)


def test_vectors_carry_the_model():
    lines = ctrl_bench.vectors()
    steps = ctrl_bench.sequence()
    start = next(i for i, step in enumerate(steps) if step[1] and step[2] == 477)
    halves = pin_halves(477)
    for cycle in range(20):
        line = lines[start + cycle]
        assert int(line[4:8], 16) == halves[2 * cycle]
        assert int(line[8:12], 16) == halves[2 * cycle + 1]
        assert bool(int(line[0], 16) & ctrl_bench.BIT0_EDGE) == (cycle == CLEAR_CYCLE)


def test_vectors_hold_the_phase_clock_through_a_reset_in_cycle_19():
    steps = ctrl_bench.sequence()
    lines = ctrl_bench.vectors()
    start = max(i for i, step in enumerate(steps) if step[1] and step[2] == 1)
    assert all(step[0] for step in steps[start:start + FRAME_CYCLES])
    assert [step[0] for step in steps[start + FRAME_CYCLES:start + FRAME_CYCLES + 3]] == [0, 0, 1]
    assert lines[start + FRAME_CYCLES][4:] == f"{1 << PHASE_CLOCK_BIT:04x}0000"
    assert lines[start + FRAME_CYCLES + 1][4:] == "00000000"


def first_launch(enables):
    """Launch time of each enable's first rise and of the phase clock's (13), in cycles from the strobe edge."""
    times = {}
    for bit, name in enumerate(ENABLES):
        cycle = next(c for c, word in enumerate(enables) if word >> bit & 1)
        times[bit] = cycle - 0.5 if (1 << bit) & PHI1_MASK else float(cycle)
    times[PHASE_CLOCK_BIT] = float(min(c for c in PHASE_CLOCK_CYCLES if c > 0))
    return times


@pytest.fixture(scope="module")
def model_lines():
    """Vectors up to the end of the frame of code 2, and where that frame starts."""
    steps = ctrl_bench.sequence()
    start = next(i for i, step in enumerate(steps) if step[1] and step[2] == 2)
    lines = ctrl_bench.vectors()[:start + FRAME_CYCLES]
    assert int(lines[start][4:8], 16) >> PHASE_CLOCK_BIT == 1
    return lines, start


def simulate(folder, lines):
    log = ctrl_bench.simulate(folder, lines)
    bit0 = int(re.search(r"bit0_failures (\d+)", log).group(1))
    return ctrl_bench.summary_figures(log, len(lines)) + (bit0,)


def flip(line, position, bit):
    digits = list(line)
    digits[position] = f"{int(digits[position], 16) ^ 1 << bit:x}"
    return "".join(digits)


def test_testbench_passes_the_model(tmp_path, model_lines):
    assert simulate(tmp_path, model_lines[0]) == (0, 0, 0)


@pytest.mark.parametrize("position, bit, failures", [
    (4, 1, 2),   # phase_clk high half of cycle 0, expected low
    (8, 1, 2),   # phase_clk in a low half
    (11, 0, 2),  # an enable bit in a low half
])
def test_testbench_counts_each_wrong_pin(tmp_path, model_lines, position, bit, failures):
    lines, start = list(model_lines[0]), model_lines[1]
    lines[start] = flip(lines[start], position, bit)
    assert simulate(tmp_path, lines)[0] == failures


def test_testbench_checks_bit_0_at_the_clear_cycle(tmp_path, model_lines):
    lines = list(model_lines[0])
    edge = next(i for i, line in enumerate(lines) if int(line[0], 16) & ctrl_bench.BIT0_EDGE)
    lines[edge] = flip(lines[edge], 11, 1)
    assert simulate(tmp_path, lines)[2] == 1


def test_testbench_rejects_a_pin_past_bit_13(tmp_path, model_lines):
    lines, start = list(model_lines[0]), model_lines[1]
    lines[start - 1] = flip(lines[start - 1], 8, 2)
    with pytest.raises(ValueError):
        ctrl_bench.summary_figures(ctrl_bench.simulate(tmp_path, lines), len(lines))


def short_sequence():
    """Reset, a frame of code 1 with rst_n asserted in its cycle 19, and a frame of code 2730."""
    steps = [(1, 0, None, False)] * 3 + [(0, 0, None, True)] * 3 + [(1, 0, None, True)] * 2
    steps += [(1, 1, 1, True)] + [(1, 0, None, True)] * 19
    steps += [(0, 0, None, True)] * 2 + [(1, 0, None, True)] * 2
    steps += [(1, 1, 2730, True)] + [(1, 0, None, True)] * 19
    return steps


@pytest.mark.parametrize("change, failures, unknown, glitches", [
    (None, 0, 0, 0),
    # an asynchronous reset of run cuts cycle 0's high half after the reset in cycle 19
    (("always_ff @(posedge clk)\n    run <=",
      "always_ff @(posedge clk or negedge reset_n)\n    if (!reset_n) run <= 1'b0;\n    else run <="), 2, 0, 0),
    # a run that holds through reset stays unknown from power-up and keeps the phase clock going
    (("always_ff @(posedge clk)\n    run <=", "always_ff @(posedge clk)\n    if (reset_n) run <="), 18, 3, 0),
    # without the latch, cycle 4 of each frame gets a high half and the reset in cycle 19 cuts the
    # high half of the next cycle as soon as it starts
    (("assign phase_clk = clk & run_latched;", "assign phase_clk = clk & run;"), 7, 0, 1),
])
def test_testbench_catches_a_broken_clock_gate(tmp_path, monkeypatch, change, failures, unknown, glitches):
    source = (ROOT / "rtl" / "athel_ctrl.sv").read_text()
    if change:
        assert source.count(change[0]) == 1
        source = source.replace(*change)
    rtl = tmp_path / "athel_ctrl.sv"
    rtl.write_text(source)
    monkeypatch.setattr(ctrl_bench, "SOURCES", [rtl, ROOT / "rtl" / "athel_ctrl_tb.sv"])
    lines = ctrl_bench.vectors(short_sequence())
    log = ctrl_bench.simulate(tmp_path, lines)
    assert ctrl_bench.summary_figures(log, len(lines)) == (failures, unknown)
    assert log.count("not with a matching clk edge") == glitches


def test_cosim_smoke(tmp_path):
    # build the cosim model and resolve $ROOT as signoff would
    (tmp_path / "build" / "ctrl").mkdir(parents=True)
    (tmp_path / "benches").mkdir()
    subprocess.run(
        ["iverilog", "-g2012", "-s", "athel_ctrl_cosim", "-o", str(tmp_path / "build/ctrl/athel_ctrl_cosim.vvp"),
         str(ROOT / "rtl/athel_ctrl_cosim.sv"), str(ROOT / "rtl/athel_ctrl.sv")],
        check=True,
    )
    for source, target in ((ROOT / "benches/ctrl_cosim.inc", tmp_path / "benches/ctrl_cosim.inc"),
                           (ROOT / "tests/cases/cosim_smoke.sp", tmp_path / "cosim_smoke.sp")):
        target.write_text(source.read_text().replace("$ROOT", str(tmp_path)))

    run = subprocess.run(["ngspice", "-b", "cosim_smoke.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert "Unable to open" not in run.stdout + run.stderr
    found = {int(k): float(c) for k, c in re.findall(r"enable (\d+) rises at cycle (\S+)", run.stdout)}
    assert sorted(found) == list(range(14))

    # launch delay through bridges and buffer stays below 10 ns
    for bit, expected in first_launch(cycle_enables(477)).items():
        assert 0 < found[bit] - expected < 0.02, (ENABLES[bit], found[bit], expected)
