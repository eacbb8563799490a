"""The h1 and h3 flips from the preset: the output's distance from its settled value at the phi1e edge."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.athel_bench import corner_files, PERIOD, SETTLE, Stimulus, clock_edge, clock_source, deck, require, run
from model.endpoint import IDEAL_LSB

# 4095 splits as 0 + 4095: h1 flips DAC1 at 0 V, the largest step (1.2 V down from the preset),
# and h3 flips DAC2 at 1.8 V (0.6 V up)
WORD = 4095
STROBE = 4
LONG_PHASE = 1.25e-6


def schedule():
    stimulus = Stimulus()
    stimulus.reset(1, 1)
    stimulus.strobe(STROBE, WORD)
    h1 = STROBE + 18
    h3 = h1 + 1
    h1_edge = clock_edge(h1)
    h3_edge = h1_edge + LONG_PHASE + PERIOD / 2
    stop = h3_edge + LONG_PHASE + PERIOD
    return stimulus, {h1: LONG_PHASE, h3: LONG_PHASE}, (("h1", h1_edge), ("h3", h3_edge)), stop


def measures(flips):
    reference = clock_edge(STROBE + 17)
    wanted = [
        ("early_fall", f"when v(xdut.phi1e)=1.5 fall=1 from={reference:.6e} to={reference + PERIOD:.6e}"),
        ("clk_rise", f"when v(clk)=0.6 rise=1 from={reference - 5e-9:.6e} to={reference + PERIOD / 2:.6e}"),
        ("lead", "= early_fall - clk_rise"),
    ]
    for name, edge in flips:
        wanted += [
            (f"{name}_sample", f"= lead + {edge:.6e}"),
            (f"{name}_at_edge", f"find v(vout) at=$&{name}_sample"),
            (f"{name}_settled", f"find v(vout) at={edge + LONG_PHASE - 20e-9:.6e}"),
        ]
    return wanted


def main():
    folder, header, netlist = corner_files("flip")

    stimulus, stretched, flips, stop = schedule()
    values, cpu = run(deck("athel flips from the preset", stimulus, stop, measures(flips), header, netlist,
                           skew=False, clock=clock_source(stretched), probes=("clk", "xdut.phi1e")),
                      folder, "flip")
    lead = require(values, ["lead"], "the flip run")[0]
    if not PERIOD / 4 < lead < 3 * PERIOD / 4:
        raise SystemExit(f"flip: phi1e falls {lead * 1e9:.1f} ns after clk rises, far from the falling clk edge")
    errors = {}
    for name, _ in flips:
        at_edge, settled = require(values, [f"{name}_at_edge", f"{name}_settled"], "the flip run")
        errors[name] = (at_edge - settled) / IDEAL_LSB
        print(f"flip_{name}_lsb = {errors[name]:.4f}")
    print(f"flip_error_lsb = {max(abs(value) for value in errors.values()):.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
