"""Whole-circuit benches too long for CI, run at chosen corners and recorded under runs/."""

import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.converge import CONFIG, commit

ROOT = Path(__file__).resolve().parent.parent
WHOLE_CIRCUIT = {"fivecode", "splitjump", "excursion", "flip", "powerup", "memory", "codes24"}
CROSSINGS = "benches/crossings.toml"

# what each record is for, and its bound where the plan gives one
PURPOSE = {
    "splitjump": ("2730, 2731, 2047 and 2048 each from reset, with 0 and 4095 for the end points. "
                  "The step across each split jump must be within 0.3 LSB of one LSB."),
    "excursion": ("0 then 4095, 0 then 2731 and 0 then 3413, frame after frame, each pair after a reset. "
                  "Every plate must stay within -0.3 V and vdda + 0.3 V."),
    "fivecode": "The five codes each from reset.",
    "loop": "A crossing corner of benches/crossings.toml (see the design notes, crossing corners).",
    "startup": "A crossing corner of benches/crossings.toml.",
    "noise": "A crossing corner of benches/crossings.toml.",
    "flip": "A crossing corner of benches/crossings.toml.",
    "powerup": "A crossing corner of benches/crossings.toml.",
    "codes24": ("0, 4095, 1365 and 2731, and both sides of every major carry (2^k - 1 and 2^k for k = 2 to 11), "
                "each from reset, from the configuration benches/codes24.toml. Each code's error from the "
                "end-point line, and the largest."),
    "memory": ("Words back to back without reset, each run from reset: 0, 4095, 4095; 4095, 0, 0; 2048, 4095. "
               "The first frame after each change must match the next refresh frame within 0.1 LSB."),
}


def simulate(bench, corner, extra, config=CONFIG):
    out = ROOT / "build" / "record" / f"{bench}_{corner}{'_' + '_'.join(option.lstrip('-') for option in extra) if extra else ''}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)] + list(extra)
    started = time.time()
    # signoff sim also exits non-zero when a row is missed, so the figures line decides
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return " ".join(command[1:]), result.stdout + result.stderr, time.time() - started, out


def log_figures(folder):
    """name = value lines that a bench printed in its log in folder; a deck logs to run.log."""
    folder = Path(folder)
    log = folder / "command.log" if (folder / "command.log").exists() else folder / "run.log"
    values = {}
    if log.exists():
        for line in log.read_text(errors="replace").splitlines():
            match = re.fullmatch(r"(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)", line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def sample_figures(out, bench, corner):
    """Figures that each mismatch sample's run printed, as {sample: {name: value}}."""
    folders = sorted((Path(out) / "spec" / bench).glob(f"{corner}_sample_*"))
    return {folder.name.rsplit("_", 1)[-1]: log_figures(folder) for folder in folders}


def log_table(folder):
    """Markdown table lines that a bench printed in its log in folder."""
    log = Path(folder) / "command.log"
    if not log.exists():
        return []
    return [line.strip() for line in log.read_text(errors="replace").splitlines() if line.startswith("|")]


def bench_figures(out, bench, corner):
    """Figures that the bench printed at the nominal corner, in order."""
    return log_figures(Path(out) / "spec" / bench / corner)


def report(bench, corner, command, text, wall, values, samples=None, made_on=None, target=None, table=()):
    source = ("Schematic, controller run in Icarus and played into the transistors."
              if bench in WHOLE_CIRCUIT else "Schematic.")
    lines = [f"# {bench} at {corner}", "", f"Made by `{command}` (make {target or bench}) on {made_on or commit()}, "
             f"{time.strftime('%Y-%m-%d')}. {source} Wall time {wall / 60:.0f} min.", "", PURPOSE.get(bench, ""), ""]
    if not values:
        lines += ["The run gave no figures. Its output:", "", "```", text.strip(), "```"]
        return "\n".join(lines) + "\n", False
    lines += ["| figure | value |", "|---|---|"]
    lines += [f"| {name} | {value:g} |" for name, value in values.items()]
    if table:
        lines += ["", "As the bench printed it:", ""] + table
    rows = [line for line in text.splitlines() if line.startswith("row ")]
    if rows:
        lines += ["", "Rows as signoff sim judged them at this corner:", ""] + [f"- {row}" for row in rows]
    ok = True
    if samples is not None:
        names = [name for name in values if name.startswith("error_") or name == "max_error_lsb"]
        lines += ["", "Mismatch samples (kit mismatch models on, on top of the skew):", "",
                  "| sample | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
        for sample, figures_of in samples.items():
            row = [f"{figures_of[name]:g}" if name in figures_of else "no value" for name in names]
            ok &= all(name in figures_of for name in names)
            lines.append(f"| {sample} | " + " | ".join(row) + " |")
        if not samples:
            lines.append("No sample ran.")
            ok = False
    return "\n".join(lines) + "\n", ok


def target_of(bench, config, extra):
    """The make target that makes a record."""
    if "--samples" in extra:
        return "mismatch"
    if Path(config) == Path(CROSSINGS):
        return "crossings"
    return bench


def main(argv):
    if len(argv) < 3:
        print("usage: record.py BENCH CORNER [CORNER ...] [-- SIGNOFF_SIM_OPTIONS]", file=sys.stderr)
        return 2
    config = CONFIG
    if argv[1] == "--config":
        config, argv = argv[2], argv[:1] + argv[3:]
    bench = argv[1]
    # the commit is read before the runs, which take most of an hour
    made_on = commit()
    corners, extra = argv[2:], []
    if "--" in corners:
        split = corners.index("--")
        corners, extra = corners[:split], corners[split + 1:]
    with ThreadPoolExecutor(len(corners)) as pool:
        results = list(pool.map(lambda corner: simulate(bench, corner, extra, config), corners))
    runs = ROOT / "runs"
    runs.mkdir(exist_ok=True)
    status = 0
    for corner, (command, text, wall, out) in zip(corners, results):
        samples = sample_figures(out, bench, corner) if "--samples" in extra else None
        target = target_of(bench, config, extra)
        record, ok = report(bench, corner, command, text, wall, bench_figures(out, bench, corner), samples, made_on,
                            target, log_table(Path(out) / "spec" / bench / corner))
        suffix = "_" + "_".join(option.lstrip("-") for option in extra) if extra else ""
        (runs / f"{bench}_{corner}{suffix}.md").write_text(record)
        print(record)
        status |= 0 if ok else 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
