#!/usr/bin/env python3
"""Controller testbench in Icarus against vectors from the frame model."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.frame import CLEAR_CYCLE, FRAME_CYCLES, Controller  # noqa: E402

SOURCES = [ROOT / "rtl" / "athel_ctrl.sv", ROOT / "rtl" / "athel_ctrl_tb.sv"]
SUMMARY = re.compile(
    r"^summary: vectors (\d+) checks (\d+) failures (\d+) bit0_failures (\d+) unknown_outputs (\d+)$",
    re.MULTILINE,
)

STROBE, RST_N, CHECK, BIT0_EDGE = 1, 2, 4, 8


def sequence():
    """(rst_n, strobe, y, check) for each rising edge, with y None driven as x."""
    steps = []

    def frame(word, strobe_at=0, later=None):
        for cycle in range(FRAME_CYCLES):
            if cycle == strobe_at and word is not None:
                steps.append((1, 1, word, True))
            elif later and cycle == later[0]:
                steps.append((1, 1, later[1], True))
            else:
                steps.append((1, 0, None, True))

    # unreset start, reset, release with a strobe the synchronizer must drop
    steps += [(1, 0, None, False)] * 3
    steps += [(0, 0, None, True)] * 3
    steps += [(1, 1, 1234, True)] + [(1, 0, None, True)] * 5

    # every code, one strobe per frame
    for word in range(4096):
        frame(word)

    # refresh frames with the held word
    for _ in range(3):
        frame(None)

    # strobes inside frames load the next frame's word
    frame(None, later=(9, 2731))
    frame(None, later=(1, 1365))
    frame(None, later=(18, 2048))
    frame(None, later=(19, 2047))
    frame(None)

    # asynchronous reset in the middle of a frame
    frame(3413)
    steps += [(1, 0, None, True)] * 12
    steps += [(0, 0, None, True)] * 3
    steps += [(1, 0, None, True)] * 4
    frame(4095)
    frame(None)

    # reset asserted in cycle 19, which must still let cycle 0's phase clock through
    frame(1)
    steps += [(0, 0, None, True)] * 2
    steps += [(1, 0, None, True)] * 4
    frame(2730)
    frame(None)
    return steps


def vectors(steps=None):
    controller = Controller()
    lines = []
    for rst_n, strobe, word, check in steps or sequence():
        high, low = controller.step(rst_n, strobe, word if strobe else 0)
        flags = (STROBE if strobe else 0) | (RST_N if rst_n else 0) | (CHECK if check else 0)
        if controller.running and controller.cycle == CLEAR_CYCLE:
            flags |= BIT0_EDGE
        y_text = f"{word:03x}" if word is not None else "xxx"
        lines.append(f"{flags:01x}{y_text}{high:04x}{low:04x}")
    return lines


def summary_figures(log, vector_count):
    """failures and unknown_outputs from the testbench's closing line."""
    found = SUMMARY.findall(log)
    if len(found) != 1:
        raise ValueError(f"expected one summary line, found {len(found)}")
    count, checks, failures, _, unknown = (int(v) for v in found[0])
    if count != vector_count or checks == 0:
        raise ValueError(f"testbench ran {count} of {vector_count} vectors with {checks} checks")
    return failures, unknown


def simulate(run_dir, lines):
    """Build the testbench in run_dir and run it on the vector lines; returns the log."""
    run_dir = Path(run_dir)
    vector_file = run_dir / "ctrl_vectors.hex"
    vector_file.write_text("\n".join(lines) + "\n")

    binary = run_dir / "athel_ctrl_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "athel_ctrl_tb", "-o", str(binary)] + [str(s) for s in SOURCES],
        capture_output=True,
        text=True,
    )
    (run_dir / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed, see {run_dir / 'iverilog.log'}\n{build.stderr}")

    sim = subprocess.run(
        ["vvp", "-n", str(binary), f"+vectors={vector_file}", f"+count={len(lines)}"],
        capture_output=True,
        text=True,
        cwd=run_dir,
    )
    log = sim.stdout + sim.stderr
    (run_dir / "vvp.log").write_text(log)
    if sim.returncode != 0:
        raise RuntimeError(f"vvp failed, see {run_dir / 'vvp.log'}")
    return log


def main(argv):
    if len(argv) > 1:
        run_dir = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("error: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    lines = vectors()
    try:
        log = simulate(run_dir, lines)
    except RuntimeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith(("mismatch:", "error:")):
            print(line, file=sys.stderr)
    try:
        failures, unknown = summary_figures(log, len(lines))
    except ValueError as error:
        print(f"error: {error}, see {run_dir / 'vvp.log'}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
