import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

from model.frame import CLEAR_CYCLE, ENABLES, PHI1_MASK, cycle_enables, pin_halves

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
    assert all(re.fullmatch(r"[0-9a-f]([0-9a-f]{3}|xxx)[0-9a-f]{8}", line) for line in lines)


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


def first_launch(enables):
    """Launch time of each enable's first rise, in cycles from the strobe edge."""
    times = {}
    for bit, name in enumerate(ENABLES):
        cycle = next(c for c, word in enumerate(enables) if word >> bit & 1)
        times[bit] = cycle - 0.5 if (1 << bit) & PHI1_MASK else float(cycle)
    return times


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
    assert sorted(found) == list(range(16))

    # launch delay through bridges and buffer stays below 10 ns
    for bit, expected in first_launch(cycle_enables(477)).items():
        assert 0 < found[bit] - expected < 0.02, (ENABLES[bit], found[bit], expected)
