"""Switch gate lines of the whole circuit while one supply is missing, read from a waveform table."""

import numpy as np

from benches.gates_check import WaveformError, high_intervals, read_table

# nmos gate lines that an enable gates, held low by their keepers while the enable is low
CHARGING = [f"{dac}_{gate}" for dac in ("d1", "d2") for gate in ("c1ref", "c1gnd", "c2ref", "c2gnd")]
GATED = CHARGING + ["d1_flip", "d2_flip", "cf_rst", "cs_out", "cs_cmr", "cs_cml", "cs_sum", "s1", "pre_out"]
# lines that follow a phase while their enable is low, so they may be high with vddd absent
FOLLOWING = ["d1_sstar", "d2_sstar", "cf_in", "cf_out"]
# a vref gate and a vss gate on one top plate short vref to vss
SHORTS = [(f"{dac}_{plate}ref", f"{dac}_{plate}gnd") for dac in ("d1", "d2") for plate in ("c1", "c2")]
TABLE = "lines.txt"


def nodes(lines):
    return [f"xdut.g_{line}" for line in lines]


def table_commands(path, lines, extra=()):
    """ngspice lines that write the lines and any further vectors to a table."""
    vectors = " ".join([f"v({node})" for node in nodes(lines)] + list(extra))
    return f"set wr_singlescale\nset wr_vecnames\nwrdata {path} {vectors}"


def load(path, lines):
    """Columns of the table under the lines' own names; every line must be there."""
    columns = read_table(path)
    named = dict(columns)
    for line, node in zip(lines, nodes(lines)):
        if node not in columns:
            raise WaveformError(f"{path} has no column for {node}")
        named[line] = columns[node]
    return named


def window(columns, begin, end):
    time = columns["time"]
    if not begin < end:
        raise WaveformError(f"empty window from {begin:.4e} to {end:.4e} s")
    inside = (time >= begin) & (time <= end)
    if not inside.any():
        raise WaveformError(f"the table has no point from {begin:.4e} to {end:.4e} s")
    return inside


def peak(columns, lines, begin, end):
    """Highest level of any of the lines within the window, and the line that reaches it."""
    inside = window(columns, begin, end)
    best = None
    for line in lines:
        level = float(np.max(columns[line][inside]))
        if best is None or level > best[0]:
            best = (level, line)
    return best


def longest_above(columns, lines, level, begin, end):
    """Longest time that one of the lines stays above level within the window, and that line."""
    inside = window(columns, begin, end)
    time = columns["time"][inside]
    best = (0.0, None)
    for line in lines:
        for start, stop in high_intervals(time, columns[line][inside], level):
            if stop - start > best[0]:
                best = (stop - start, line)
    return best


def short_peak(columns, pairs, begin, end):
    """Highest level that both gates of a pair reach at the same time, and the pair."""
    inside = window(columns, begin, end)
    best = None
    for first, second in pairs:
        level = float(np.max(np.minimum(columns[first][inside], columns[second][inside])))
        if best is None or level > best[0]:
            best = (level, (first, second))
    return best


def release(columns, lines, level, begin):
    """First time after begin from which every line stays below level to the end of the table, or None
    when a line is still above it at the end."""
    time = columns["time"]
    after = time >= begin
    if not after.any():
        raise WaveformError(f"the table ends before {begin:.4e} s")
    latest = begin
    for line in lines:
        values = columns[line][after]
        if values[-1] >= level:
            return None
        above = np.nonzero(values >= level)[0]
        if above.size:
            i = above[-1]
            t0, t1 = time[after][i], time[after][i + 1]
            v0, v1 = values[i], values[i + 1]
            latest = max(latest, t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return latest


def average(columns, name, begin, end):
    """Time average of a column over a window, by the trapezoid rule on the table's own points."""
    time = columns["time"]
    inside = window(columns, begin, end)
    values = columns[name][inside]
    span = time[inside]
    if span.size < 2:
        raise WaveformError(f"too few points for the average of {name} from {begin:.4e} to {end:.4e} s")
    return float(np.trapezoid(values, span) / (span[-1] - span[0]))


def join(first, second, offset):
    """One table of two runs, the second starting at offset."""
    if abs(first["time"][-1] - offset) > 1e-3 * offset:
        raise WaveformError(f"the first table ends at {first['time'][-1]:.4e} s, not at {offset:.4e} s")
    shared = set(first) & set(second)
    joined = {}
    for name in shared:
        if name == "time":
            joined[name] = np.concatenate([first[name], second[name][second[name] > 0] + offset])
        else:
            joined[name] = np.concatenate([first[name], second[name][second["time"] > 0]])
    return joined
