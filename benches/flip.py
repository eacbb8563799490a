"""One h1 flip from the preset: the output's distance from its settled value at the phi1e edge."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.athel_bench import PERIOD, SETTLE, Stimulus, clock_source, deck, require, run
from model.endpoint import IDEAL_LSB

ENABLES = {"d1_c1ref": 0, "d1_c1gnd": 1, "d1_c2ref": 2, "d1_c2gnd": 3, "d1_flip": 4,
           "samp": 10, "cfrst": 11, "pre": 12, "cut": 13, "s1": 14}
CHARGE = 2
FLIP = 4
LONG_PHASE = 1.25e-6


def schedule(level):
    """DAC1 charged to vref (level 1) or to vss (level 0), then flipped in a stretched phi1."""
    stimulus = Stimulus([f"ctl{bit}" for bit in range(16)])
    plates = ("d1_c1ref", "d1_c2ref") if level else ("d1_c1gnd", "d1_c2gnd")
    for name in plates:
        stimulus.set(f"ctl{ENABLES[name]}", CHARGE, 1)
        stimulus.set(f"ctl{ENABLES[name]}", CHARGE + 1, 0)
    stimulus.set(f"ctl{ENABLES['s1']}", CHARGE, 1)
    stimulus.set(f"ctl{ENABLES['s1']}", CHARGE + 1, 0)
    for name in ("d1_flip", "samp", "cfrst", "pre", "cut"):
        stimulus.set(f"ctl{ENABLES[name]}", FLIP, 1)
    flip_edge = SETTLE + FLIP * PERIOD
    return stimulus, flip_edge


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        raise SystemExit("flip: run it through signoff, which names the corner header and the cells")

    errors = {}
    cpu_total = 0.0
    for level, label in ((1, "up"), (0, "down")):
        stimulus, flip_edge = schedule(level)
        reference = SETTLE + (FLIP - 1) * PERIOD
        settled = flip_edge + LONG_PHASE - 20e-9
        wanted = [
            ("early_fall", f"when v(xdut.phi1e)=1.5 fall=1 from={reference:.6e} to={reference + PERIOD:.6e}"),
            ("clk_rise", f"when v(clk)=0.6 rise=1 from={reference - 5e-9:.6e} to={reference + PERIOD / 2:.6e}"),
            ("sample", f"= early_fall - clk_rise + {flip_edge:.6e}"),
            ("at_edge", "find v(vout) at=$&sample"),
            ("settled", f"find v(vout) at={settled:.6e}"),
        ]
        values, cpu = run(deck(f"athel flip {label}", stimulus, flip_edge + LONG_PHASE + PERIOD, wanted,
                               header, netlist, skew=False, cosim=False, clock=clock_source({FLIP: LONG_PHASE}),
                               probes=("clk", "xdut.phi1e")),
                          Path(folder) / label, "flip")
        at_edge, settled_value = require(values, ["at_edge", "settled"], "the flip run")
        errors[label] = (at_edge - settled_value) / IDEAL_LSB
        cpu_total += cpu
        print(f"flip_{label}_lsb = {errors[label]:.4f}")

    print(f"flip_error_lsb = {max(abs(value) for value in errors.values()):.4f}")
    print(f"cpu_s = {cpu_total:.1f}")


if __name__ == "__main__":
    main()
