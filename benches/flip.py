"""The h1 and h3 flips from the preset: the output at the phi1e edge and the charge that Cs keeps,
each against its value after a long phase."""

import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.athel_bench import corner_files, EDGE, PERIOD, Stimulus, clock_edge, clock_source, deck, require, run
from model.endpoint import IDEAL_LSB

# 4095 splits as 0 + 4095: h1 flips DAC1 at 0 V, the largest step (1.2 V down from the preset),
# and h3 flips DAC2 at 1.8 V (0.6 V up)
WORD = 4095
STROBE = 4
FLIP_CYCLES = {"h1": STROBE + 18, "h3": STROBE + 19}
LONG_PHASE = 1.25e-6
RUNS = {
    "normal": {},
    "long": {cycle: LONG_PHASE for cycle in FLIP_CYCLES.values()},
}
CLK_THRESHOLD = 0.6
SETTLED_MARGIN = 20e-9

# bounds of the edges that the gap read is timed from; far wider than the clock generator's own
# timing, so that they catch a measure on the wrong edge or cycle and never judge the circuit
CLK_TOLERANCE = EDGE
EDGE_WINDOW = 50e-9
TIME_TOLERANCE = 0.2e-9



def schedule(high_times):
    """Stimulus, each flip's rising clk edge and high time, and the stop time, for one clock."""
    stimulus = Stimulus()
    stimulus.reset(1, 1)
    stimulus.strobe(STROBE, WORD)
    flips = {}
    time = clock_edge(FLIP_CYCLES["h1"])
    for name, cycle in FLIP_CYCLES.items():
        high = high_times.get(cycle, PERIOD / 2)
        flips[name] = (time, high)
        time += high + PERIOD / 2
    return stimulus, flips, time + PERIOD / 2


def measures(flips, threshold, long):
    """ngspice measures of one run; the output's readings only in the stretched one."""
    wanted = []
    for name, (edge, high) in flips.items():
        window = f"from={edge:.6e} to={edge + high + PERIOD / 2:.6e}"
        wanted += [
            (f"{name}_clk_fall", f"when v(clk)={CLK_THRESHOLD} fall=1 {window}"),
            (f"{name}_phi1_fall", f"when v(xdut.phi1)={threshold:.4g} fall=1 {window}"),
            (f"{name}_phi2_rise", f"when v(xdut.phi2)={threshold:.4g} rise=1 {window}"),
            (f"{name}_phi2e_rise", f"when v(xdut.phi2e)={threshold:.4g} rise=1 {window}"),
            # the earlier of the two, as (a + b - |a - b|) / 2
            (f"{name}_gap_end", f"= ({name}_phi2_rise + {name}_phi2e_rise"
                                f" - abs({name}_phi2_rise - {name}_phi2e_rise)) / 2"),
            (f"{name}_gap_time", f"= ({name}_phi1_fall + {name}_gap_end) / 2"),
            (f"{name}_csa", f"find v(xdut.csa) at=$&{name}_gap_time"),
            (f"{name}_csb", f"find v(xdut.csb) at=$&{name}_gap_time"),
            (f"{name}_sample", f"= {name}_csa - {name}_csb"),
        ]
    if not long:
        return wanted

    # vout at the normal phi1e edge, its lead over the rising clk edge taken from cycle 17
    reference = clock_edge(STROBE + 17)
    wanted += [
        ("early_fall", f"when v(xdut.phi1e)={threshold:.4g} fall=1 from={reference:.6e} to={reference + PERIOD:.6e}"),
        ("clk_rise", f"when v(clk)={CLK_THRESHOLD} rise=1 from={reference - 5e-9:.6e} to={reference + PERIOD / 2:.6e}"),
        ("lead", "= early_fall - clk_rise"),
    ]
    for name, (edge, high) in flips.items():
        wanted += [
            (f"{name}_early", f"= lead + {edge:.6e}"),
            (f"{name}_at_edge", f"find v(vout) at=$&{name}_early"),
            (f"{name}_settled", f"find v(vout) at={edge + high - SETTLED_MARGIN:.6e}"),
        ]
    return wanted


def settling_lsb(reading, settled):
    """Distance of a reading from its settled value in LSB, positive when the reading is the higher."""
    for value in (reading, settled):
        if not math.isfinite(value):
            raise RuntimeError(f"a settling reading is not a number: {value!r}")
    return (reading - settled) / IDEAL_LSB


def worst(figures):
    """Largest absolute value of the figures."""
    if not figures:
        raise RuntimeError("no flip figures to take the worst of")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RuntimeError(f"{name} is not a number: {value!r}")
    return max(abs(value) for value in figures.values())


def gap_time(scheduled_fall, clk_fall, phi1_fall, gap_end):
    """Middle of the gap between phi1 falling and the earlier of phi2 and phi2e rising, once each edge
    is shown to follow the falling clk edge that ends the flip."""
    times = {"clk_fall": clk_fall, "phi1_fall": phi1_fall, "gap_end": gap_end}
    for name, value in times.items():
        if not math.isfinite(value):
            raise RuntimeError(f"the {name} time is not a number: {value!r}")
    if abs(clk_fall - scheduled_fall) > CLK_TOLERANCE:
        raise RuntimeError(f"clk falls at {clk_fall:.6e} s, not at the scheduled {scheduled_fall:.6e} s")
    if not 0 < phi1_fall - clk_fall < EDGE_WINDOW:
        raise RuntimeError(f"phi1 falls {(phi1_fall - clk_fall) * 1e9:.1f} ns after clk, outside 0 to "
                           f"{EDGE_WINDOW * 1e9:.0f} ns")
    if not 0 < gap_end - phi1_fall < EDGE_WINDOW:
        raise RuntimeError(f"phi2 rises {(gap_end - phi1_fall) * 1e9:.1f} ns after phi1 falls, outside 0 to "
                           f"{EDGE_WINDOW * 1e9:.0f} ns")
    return (phi1_fall + gap_end) / 2


def gap_sample(values, flips, run_name):
    """Cs sample after each flip of one run, read at a checked gap time."""
    where = f"the {run_name} flip run"
    samples = {}
    for name, (edge, high) in flips.items():
        clk_fall, phi1_fall, phi2_rise, phi2e_rise, read_at, sample = require(
            values, [f"{name}_clk_fall", f"{name}_phi1_fall", f"{name}_phi2_rise", f"{name}_phi2e_rise",
                     f"{name}_gap_time", f"{name}_sample"], where)
        expected = gap_time(edge + high, clk_fall, phi1_fall, min(phi2_rise, phi2e_rise))
        if abs(read_at - expected) > TIME_TOLERANCE:
            raise RuntimeError(f"{where} read the {name} sample at {read_at:.6e} s, not at the gap's middle "
                               f"{expected:.6e} s")
        samples[name] = sample
    return samples


def figures(normal, long, normal_flips, long_flips):
    """Printed figures, in LSB, from the measures of the normal and the long run."""
    lead = require(long, ["lead"], "the long flip run")[0]
    if not PERIOD / 4 < lead < 3 * PERIOD / 4:
        raise RuntimeError(f"phi1e falls {lead * 1e9:.1f} ns after clk rises, far from the falling clk edge")

    result = {}
    for name in FLIP_CYCLES:
        at_edge, settled = require(long, [f"{name}_at_edge", f"{name}_settled"], "the long flip run")
        result[f"flip_{name}_lsb"] = settling_lsb(at_edge, settled)

    sampled = gap_sample(normal, normal_flips, "normal")
    settled = gap_sample(long, long_flips, "long")
    for name in FLIP_CYCLES:
        result[f"sample_{name}_lsb"] = settling_lsb(sampled[name], settled[name])

    result["flip_error_lsb"] = worst(result)
    return result


def threshold():
    """Half of vdda, where the phase lines are read."""
    try:
        return float(os.environ["SIGNOFF_VDD"]) / 2
    except (KeyError, ValueError):
        raise SystemExit("flip: SIGNOFF_VDD must name the corner's vdda") from None


def simulate(run_name, half, header, netlist, folder):
    high_times = RUNS[run_name]
    stimulus, flips, stop = schedule(high_times)
    text = deck(f"athel flips from the preset, {run_name} clock", stimulus, stop,
                measures(flips, half, run_name == "long"), header, netlist, skew=False,
                clock=clock_source(high_times), probes=("clk", "xdut.phi1", "xdut.phi1e", "xdut.phi2", "xdut.phi2e"))
    values, _ = run(text, Path(folder) / run_name, "flip")
    return values, flips


def main():
    folder, header, netlist = corner_files("flip")
    half = threshold()

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ThreadPoolExecutor(len(RUNS)) as pool:
        results = dict(zip(RUNS, pool.map(lambda name: simulate(name, half, header, netlist, folder), RUNS)))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    (normal, normal_flips), (long, long_flips) = results["normal"], results["long"]
    for name, value in figures(normal, long, normal_flips, long_flips).items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
