"""A whole-circuit bench run twice, as signed off and with tighter numerics, and how far each figure moves."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/athel.toml"
LIMIT_LSB = 0.05

# figures in LSB that each bench must print
FIGURES = {
    "fivecode": ["error_0_lsb", "error_4095_lsb", "error_1365_lsb", "error_2048_lsb", "error_2047_lsb",
                 "max_error_lsb"],
    "flip": ["flip_h1_lsb", "flip_h3_lsb", "sample_h1_lsb", "sample_h3_lsb", "flip_error_lsb"],
}


def figures(text, bench, corner):
    """name=value pairs of the line that signoff sim prints for one bench at one corner."""
    found = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(found) != 1:
        raise ValueError(f"expected one line of figures for {bench} at {corner}, found {len(found)}")
    # signoff sim shortens a long line to its first figures and "and N more"
    shown = re.sub(r" and \d+ more$", "", found[0].rstrip())
    values = {}
    for pair in shown.split(": ", 1)[1].split(", "):
        match = re.fullmatch(r"(\w+)=(\S+)", pair.strip())
        if not match:
            raise ValueError(f"cannot read {pair!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ValueError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
    return values


def moves(signed, tight, names):
    """Each named figure of the tight run less that of the signed-off run, and the largest move."""
    missing = [name for name in names if name not in signed or name not in tight]
    if missing:
        raise ValueError(f"figures missing: {', '.join(missing)}")
    rows = [(name, signed[name], tight[name], tight[name] - signed[name]) for name in names]
    return rows, max(abs(row[3]) for row in rows)


def simulate(bench, corner, tight, root=ROOT):
    environment = dict(os.environ, ATHEL_TIGHT="1" if tight else "0")
    # signoff sim also exits non-zero when a row of the bench is missed or has no figure yet, so
    # its exit status is not the bench's; a bench that did not run prints no line of figures
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=root, env=environment,
                            capture_output=True, text=True)
    return result.stdout + result.stderr


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    # the records under runs/ change while a batch of them is made, and change nothing that runs
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!runs"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown commit"
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if dirty.stdout.strip() else "")


def report(bench, corner, rows, largest):
    lines = [f"# {bench} at {corner}: signed-off numerics against tighter ones", "",
             f"Made by make converge on {commit()}. Schematic, controller run in Icarus and played into the transistors. "
             "The tight run halves the step cap and divides reltol by 3.", "",
             "| figure | signed off | tight | move |", "|---|---|---|---|"]
    lines += [f"| {name} | {first:.4f} | {second:.4f} | {move:+.4f} |" for name, first, second, move in rows]
    verdict = "within" if largest < LIMIT_LSB else "NOT within"
    lines += ["", f"Largest move {largest:.4f} LSB, {verdict} {LIMIT_LSB} LSB."]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3 or argv[1] not in FIGURES:
        print(f"usage: converge.py {{{','.join(FIGURES)}}} CORNER", file=sys.stderr)
        return 2
    bench, corner = argv[1], argv[2]
    # the tight run works in a copy of the project, because signoff sim empties the bench's run
    # folder at each start, so both runs can go at once
    with tempfile.TemporaryDirectory(prefix="athel-converge-") as scratch:
        copy = Path(scratch) / "athel"
        shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "signoff-runs", "runs"),
                        ignore_dangling_symlinks=True)
        shutil.rmtree(copy / "build" / "signoff", ignore_errors=True)
        with ThreadPoolExecutor(2) as pool:
            signed, tight = pool.map(lambda job: simulate(bench, corner, job[0], job[1]),
                                     ((False, ROOT), (True, copy)))
    try:
        rows, largest = moves(figures(signed, bench, corner), figures(tight, bench, corner), FIGURES[bench])
    except ValueError as error:
        print(f"converge: {error}\n--- signed-off run\n{signed}\n--- tight run\n{tight}", file=sys.stderr)
        return 1
    text = report(bench, corner, rows, largest)
    runs = ROOT / "runs"
    runs.mkdir(exist_ok=True)
    (runs / f"converge_{bench}_{corner}.md").write_text(text)
    print(text, end="")
    return 0 if largest < LIMIT_LSB else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
