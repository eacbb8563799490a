"""Gate drives of the five-code run against their phase windows and the frame table."""

import itertools
import pathlib
import sys

import numpy as np

# a drive may rise 1 ns before its window opens and trail its close by 5 ns,
# which covers the driver's own delay into 100 fF at every corner
LEAD_NS = 1.0
LAG_NS = 5.0
SETTLE_NS = 400.0
DELAY_LIMIT_NS = 200.0
SKEW_LIMIT_NS = 20.0
# a preset that ended longer ago than this belongs to no phi1 edge
PRESET_SPAN_NS = 50.0
FRAME_CYCLES = 20

# the phase clock passes cycles 5 to 19 and the next frame's cycle 0
RUNNING_CYCLES = range(5, FRAME_CYCLES + 1)

PHASES = ["phi1", "phi1e", "phi2", "phi2e", "pre", "sample"]

ENABLES = ["d1_c1ref", "d1_c1gnd", "d1_c2ref", "d1_c2gnd", "d1_flip",
           "d2_c1ref", "d2_c1gnd", "d2_c2ref", "d2_c2gnd", "d2_flip",
           "samp", "s1", "xfer"]
PHI2_CLASS = {"s1", "xfer"}

CHARGING = ["c1ref", "c1gnd", "c2ref", "c2gnd"]


def _and(phase, enable):
    return lambda phases, latched: phases[phase] and latched[enable]


DRIVES = {}
for dac in ("d1", "d2"):
    for gate in CHARGING + ["flip"]:
        DRIVES[f"{dac}_{gate}"] = _and("phi1", f"{dac}_{gate}")
    DRIVES[f"{dac}_sstar"] = (
        lambda flip: lambda phases, latched:
        phases["phi2"] if latched[flip] else phases["sample"])(f"{dac}_flip")
DRIVES["s1"] = _and("phi2", "s1")
DRIVES["cs_out"] = _and("phi1", "samp")
DRIVES["cs_cmr"] = _and("phi1e", "samp")
DRIVES["cs_cml"] = _and("phi2", "xfer")
DRIVES["cs_sum"] = _and("phi2e", "xfer")
DRIVES["cf_in"] = lambda phases, latched: phases["phi2e"] or not latched["samp"]
DRIVES["cf_out"] = lambda phases, latched: phases["phi2"] or not latched["samp"]
DRIVES["cf_rst"] = _and("phi1", "d1_flip")
DRIVES["pre_out"] = _and("pre", "samp")
DRIVES["cs_pre"] = _and("pre", "samp")

# transmission gates have a complement line; the nmos-only gates have none
COMPLEMENTED = {f"{dac}_{gate}" for dac in ("d1", "d2") for gate in ("c1ref", "c2ref", "flip")}
COMPLEMENTED |= {"s1", "cs_out", "cf_out", "pre_out"}

SHIFTER_INPUTS = ["clk_low"] + [f"ctl_low{i}" for i in range(len(ENABLES))]
SHIFTER_OUTPUTS = ["clk_high"] + [f"e{i}" for i in range(len(ENABLES))]


class WaveformError(Exception):
    pass


def probe_names():
    """Circuit nodes of the whole-circuit deck and the names that the checker reads them under."""
    names = {"vdda": "vdda", "vddd": "vddd", "clk": "clk", "xdut.cpclk": "clk_low", "xdut.pclkh": "clk_high"}
    for bit in range(len(ENABLES)):
        names[f"xdut.c{bit}"] = f"ctl_low{bit}"
        names[f"xdut.e{bit}"] = f"e{bit}"
    for phase in PHASES:
        names[f"xdut.{phase}"] = phase
    for drive in DRIVES:
        names[f"xdut.g_{drive}"] = drive
        if drive in COMPLEMENTED:
            names[f"xdut.g_{drive}b"] = drive + "b"
    return names


def table_commands(path, names):
    """ngspice commands that write the probed nodes and the vdda current to a table."""
    vectors = " ".join(f"v({node})" for node in names) + " idda"
    return f"let idda = -i(vvdda)\nset wr_singlescale\nset wr_vecnames\nwrdata {path} {vectors}"


def rename_table(path, names):
    """Give the table's columns the checker's names."""
    path = pathlib.Path(path)
    if not path.exists():
        raise WaveformError(f"the run wrote no waveform table {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path.name} is empty")
    header = lines[0].split()
    renamed = [names.get(name[2:-1] if name.startswith("v(") else name, name) for name in header]
    path.write_text(" ".join(renamed) + "\n" + "\n".join(lines[1:]) + "\n")


def required_columns():
    names = ["vdda", "vddd", "idda", "clk"] + SHIFTER_INPUTS + SHIFTER_OUTPUTS + PHASES
    for drive in DRIVES:
        names.append(drive)
        if drive in COMPLEMENTED:
            names.append(drive + "b")
    return names


def read_table(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"cannot read {path}: {error}")
    if not header or rows.size == 0:
        raise WaveformError(f"{path} holds no data")
    if rows.shape[1] != len(header):
        raise WaveformError(f"{path} has {rows.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path} holds values that are not finite")
    columns = {}
    for index, name in enumerate(header):
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        columns[key] = rows[:, index]
    columns["time"] = rows[:, 0]
    return columns


def crossings(time, values, level):
    """Times where values cross level, as (time, +1 rising or -1 falling)."""
    above = values > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for i in change:
        v0, v1 = values[i], values[i + 1]
        t = time[i] + (level - v0) * (time[i + 1] - time[i]) / (v1 - v0)
        result.append((t, 1 if v1 > v0 else -1))
    return result


def high_intervals(time, values, level):
    intervals = []
    start = time[0] if values[0] > level else None
    for t, direction in crossings(time, values, level):
        if direction > 0:
            start = t
        elif start is not None:
            intervals.append((start, t))
            start = None
    if start is not None:
        intervals.append((start, time[-1]))
    return intervals


def is_high(intervals, t):
    return any(a <= t <= b for a, b in intervals)


def enable_steps(bit, launches, words):
    """Controller output of one enable as steps (time, value), each cycle's word set at its launch edge."""
    steps = [(-np.inf, False)]
    for cycle, time in sorted(launches.items()):
        steps.append((time, bool((words.get(cycle, 0) >> bit) & 1)))
    return steps


def latched_steps(input_steps, open_intervals):
    """Latch output as steps: it follows its input while open and holds while closed."""
    steps = [(-np.inf, False)]
    for start, end in open_intervals:
        steps.append((start, step_value(input_steps, start)))
        steps += [(t, value) for t, value in input_steps[1:] if start < t < end]
    return steps


def step_value(steps, t):
    value = steps[0][1]
    for when, level in steps:
        if when <= t:
            value = level
        else:
            break
    return value


def expected_intervals(logic, phase_intervals, latch_steps, breakpoints, t_end):
    segments = []
    points = sorted(set(breakpoints))
    points = [p for p in points if p < t_end] + [t_end]
    for a, b in zip(points[:-1], points[1:]):
        if b <= a:
            continue
        middle = 0.5 * (a + b)
        phases = {name: is_high(phase_intervals[name], middle) for name in phase_intervals}
        latched = {name: step_value(steps, middle) for name, steps in latch_steps.items()}
        if logic(phases, latched):
            if segments and abs(segments[-1][1] - a) < 1e-15:
                segments[-1] = (segments[-1][0], b)
            else:
                segments.append((a, b))
    return segments


def outside_length(interval, allowed):
    """Length of interval not covered by the union of allowed intervals."""
    a, b = interval
    covered = 0.0
    for s, e in allowed:
        lo, hi = max(a, s), min(b, e)
        if hi > lo:
            covered += hi - lo
    return (b - a) - covered


def intersect(first, second):
    result = []
    for a, b in first:
        for c, d in second:
            if min(b, d) > max(a, c):
                result.append((max(a, c), min(b, d)))
    return result


def merge(intervals):
    merged = []
    for a, b in sorted(intervals):
        if merged and a <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], b))
        else:
            merged.append((a, b))
    return merged


def frame_table(code):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
    from model.frame import cycle_enables
    return cycle_enables(code)


def analyze(columns, frames, table=frame_table):
    missing = [name for name in required_columns() if name not in columns]
    if missing:
        raise WaveformError("missing vectors: " + " ".join(missing[:8]))
    time = columns["time"] * 1e9
    if len(time) < 10 or np.any(np.diff(time) < 0):
        raise WaveformError("time column is short or not increasing")
    late = time > 0.5 * time[-1]
    vdda = float(np.median(columns["vdda"][late]))
    vddd = float(np.median(columns["vddd"][late]))
    if vdda < 1.0 or vddd < 0.5:
        raise WaveformError(f"supplies not up (vdda {vdda:.3g} V, vddd {vddd:.3g} V)")
    half = 0.5 * vdda
    settled = time >= SETTLE_NS
    t_settled = time[settled]

    def intervals_of(name, level=half):
        return high_intervals(t_settled, columns[name][settled], level)

    def edges_of(name, level=half):
        return crossings(t_settled, columns[name][settled], level)

    phase_intervals = {name: intervals_of(name) for name in PHASES}
    phase_edges = {name: edges_of(name) for name in PHASES}
    if len(phase_intervals["phi1"]) < 3 or len(phase_intervals["phi2"]) < 3:
        raise WaveformError("phases do not run")

    # gaps and early edges
    gaps, earlies = [], []
    for early, late_phase, other, other_early in (("phi1e", "phi1", "phi2", "phi2e"),
                                                  ("phi2e", "phi2", "phi1", "phi1e")):
        early_falls = [t for t, d in phase_edges[early] if d < 0]
        other_rises = sorted(t for name in (other, other_early)
                             for t, d in phase_edges[name] if d > 0)
        for t_fall in (t for t, d in phase_edges[late_phase] if d < 0):
            before = [t for t in early_falls if t <= t_fall]
            after = [t for t in other_rises if t > t_fall]
            if before:
                earlies.append(t_fall - before[-1])
            if after:
                gaps.append(after[0] - t_fall)
    if not gaps or not earlies:
        raise WaveformError("no gap or early edge found")

    # clock cycles from the controller's own clk, which the phase clock leaves out in cycles 1 to 4
    clock_edges = edges_of("clk", 0.5 * vddd)
    clock_rises = np.array([t for t, d in clock_edges if d > 0])
    clock_falls = np.array([t for t, d in clock_edges if d < 0])
    if len(clock_rises) < FRAME_CYCLES + 1:
        raise WaveformError("fewer clock cycles than one frame")

    # level-shifter delay, for an enable from the opening of its latch if that comes later
    delays = []
    for source, target in zip(SHIFTER_INPUTS, SHIFTER_OUTPUTS):
        opening = None
        if target != "clk_high":
            name = ENABLES[int(target[1:])]
            opening = phase_intervals["phi1" if name in PHI2_CLASS else "phi2"]
        outputs = edges_of(target)
        starts = []
        for t_in, direction in edges_of(source, 0.5 * vddd):
            start = t_in
            if opening is not None and not is_high(opening, t_in):
                start = next((a for a, _ in opening if a > t_in), None)
            # the controller's output cells are kit inverters, so an input falls as its enable rises
            starts.append((start, -direction))
        # input edges that meet one shut latch pass as one edge, or as none if they cancel
        for start, group in itertools.groupby(starts, key=lambda item: item[0]):
            group = list(group)
            if start is None or len(group) % 2 == 0:
                continue
            direction = group[-1][1]
            answer = [t for t, d in outputs if d == direction and t >= start]
            if answer and answer[0] - start < DELAY_LIMIT_NS:
                delays.append(answer[0] - start)
            else:
                delays.append(DELAY_LIMIT_NS)
    if not delays:
        raise WaveformError("no level-shifter edge found")

    # mean vdda current over the last frame
    t0, t1 = clock_rises[-FRAME_CYCLES - 1], clock_rises[-1]
    window = (time >= t0) & (time <= t1)
    current, span = columns["idda"][window], time[window]
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(span))
    driver_ua = charge / (span[-1] - span[0]) * 1e6

    # enables of the frame table, launched at the clk edges and latched as the shifters do
    words = {}
    running = set()
    for t_frame, code in frames:
        first = int(np.searchsorted(clock_rises, t_frame - 10.0))
        if first + FRAME_CYCLES > len(clock_rises):
            raise WaveformError(f"the frame at {t_frame:g} ns does not fit in the run")
        try:
            frame = table(code)
        except ValueError as error:
            raise WaveformError(f"no frame table for code {code}: {error}")
        for cycle, word in enumerate(frame):
            words[first + cycle] = word
        running.update(first + cycle for cycle in RUNNING_CYCLES)
    rise_launches = dict(enumerate(clock_rises))
    fall_launches = {}
    for t_fall in clock_falls:
        cycle = int(np.searchsorted(clock_rises, t_fall, side="right")) - 1
        fall_launches[cycle + 1] = t_fall
    latch_steps = {}
    for bit, name in enumerate(ENABLES):
        phi2_class = name in PHI2_CLASS
        launches = rise_launches if phi2_class else fall_launches
        opening = phase_intervals["phi1" if phi2_class else "phi2"]
        latch_steps[name] = latched_steps(enable_steps(bit, launches, words), opening)
    breakpoints = [t_settled[0]]
    for intervals in phase_intervals.values():
        for a, b in intervals:
            breakpoints += [a, b]
    for steps in latch_steps.values():
        breakpoints += [t for t, _ in steps[1:]]
    t_end = t_settled[-1]

    # one sample in the middle of each clk half, and one in each preset pulse
    halves = []
    for cycle, (t_rise, t_next) in enumerate(zip(clock_rises[:-1], clock_rises[1:])):
        falls = clock_falls[(clock_falls > t_rise) & (clock_falls < t_next)]
        if len(falls) != 1:
            raise WaveformError(f"clk cycle at {t_rise:g} ns has {len(falls)} falling edges")
        halves.append((0.5 * (t_rise + falls[0]), cycle in running))
        halves.append((0.5 * (falls[0] + t_next), False))
    samples = [t for t, _ in halves] + [0.5 * (a + b) for a, b in phase_intervals["pre"] if b < t_end]

    # phases run in the high half of a running cycle and rest in phi2 everywhere else
    pulse_errors = 0
    for t, phi1_half in halves:
        expected = {"phi1": phi1_half, "phi1e": phi1_half, "phi2": not phi1_half,
                    "phi2e": not phi1_half, "pre": False, "sample": True}
        for name, level in expected.items():
            if is_high(phase_intervals[name], t) != level:
                pulse_errors += 1

    # sample is the clock generator's own clock or phi2
    window_violations = 0
    allowed = merge([(a - LEAD_NS, b + LAG_NS)
                     for a, b in intervals_of("clk_high") + phase_intervals["phi2"]])
    for interval in phase_intervals["sample"]:
        if outside_length((interval[0], min(interval[1], t_end)), allowed) > 0.05:
            window_violations += 1

    drive_intervals, expected_intervals_by_drive = {}, {}
    skews = []
    for drive, logic in DRIVES.items():
        expected = expected_intervals(logic, phase_intervals, latch_steps, breakpoints, t_end)
        actual = intervals_of(drive)
        drive_intervals[drive] = actual
        expected_intervals_by_drive[drive] = expected
        allowed = merge([(a - LEAD_NS, b + LAG_NS) for a, b in expected])
        for interval in actual:
            if interval[1] >= t_end:
                interval = (interval[0], t_end)
            if outside_length(interval, allowed) > 0.05:
                window_violations += 1
        for t in samples:
            if is_high(actual, t) != is_high(expected, t):
                pulse_errors += 1
        if drive not in COMPLEMENTED:
            continue
        complement = edges_of(drive + "b")
        for t, direction in edges_of(drive):
            opposite = [abs(tc - t) for tc, dc in complement if dc == -direction]
            skews.append(min(opposite) if opposite else SKEW_LIMIT_NS)
            skews[-1] = min(skews[-1], SKEW_LIMIT_NS)

    # charging-gate overlaps, except where the frame asks for both (the clear cycle)
    overlap_violations = order_violations = 0
    for dac in ("d1", "d2"):
        names = [f"{dac}_{gate}" for gate in CHARGING]
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                both = intersect(expected_intervals_by_drive[first],
                                 expected_intervals_by_drive[second])
                allowed = merge([(a - LEAD_NS, b + LAG_NS) for a, b in both])
                for interval in intersect(drive_intervals[first], drive_intervals[second]):
                    if outside_length(interval, allowed) > 0:
                        overlap_violations += 1

        # charging gates must open after S*
        sstar_falls = [t for t, d in edges_of(f"{dac}_sstar") if d < 0]
        sstar = drive_intervals[f"{dac}_sstar"]
        for name in names:
            for t_fall in (t for t, d in edges_of(name) if d < 0):
                opened = [t for t in sstar_falls if t < t_fall]
                if is_high(sstar, t_fall) or not opened:
                    order_violations += 1

    # the output preset must be off before the flip gates close on phi1
    preset_leads = []
    preset_b = intervals_of("pre_outb")
    preset_off = ([b for _, b in drive_intervals["pre_out"]], [a for a, _ in preset_b])
    for t_rise in (t for t, d in phase_edges["phi1"] if d > 0):
        if is_high(drive_intervals["pre_out"], t_rise) or not is_high(preset_b, t_rise):
            order_violations += 1
            continue
        for ends in preset_off:
            before = [t for t in ends if t <= t_rise]
            if before and t_rise - before[-1] < PRESET_SPAN_NS:
                preset_leads.append(t_rise - before[-1])
    # a run without a preset converted nothing, which the pulse check counts as well
    if not preset_leads:
        order_violations += 1

    figures = {
        "window_violations": window_violations,
        "overlap_violations": overlap_violations,
        "order_violations": order_violations,
        "pulse_errors": pulse_errors,
        "gap_min_ns": min(gaps),
        "gap_max_ns": max(gaps),
        "early_min_ns": min(earlies),
        "early_max_ns": max(earlies),
        "ls_delay_max_ns": max(delays),
        "skew_max_ns": max(skews) if skews else SKEW_LIMIT_NS,
        "driver_ua": driver_ua,
    }
    if preset_leads:
        figures["preset_lead_min_ns"] = min(preset_leads)
    return figures


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, int):
            lines.append(f"{name} = {value}")
        else:
            lines.append(f"{name} = {value:.4g}")
    return "\n".join(lines)


def parse_frames(arguments):
    frames = []
    for argument in arguments:
        try:
            t_text, code_text = argument.split(":")
            frames.append((float(t_text), int(code_text)))
        except ValueError:
            raise WaveformError(f"a frame is given as START_NS:CODE, not {argument!r}")
    if not frames:
        raise WaveformError("no frame given")
    return frames


def main(argv, table=frame_table):
    if len(argv) < 3:
        print("usage: gates_check.py WAVEFORM_TABLE START_NS:CODE ...", file=sys.stderr)
        return 2
    try:
        figures = analyze(read_table(argv[1]), parse_frames(argv[2:]), table)
    except WaveformError as error:
        print(f"gates_check failed: {error}")
        return 1
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
