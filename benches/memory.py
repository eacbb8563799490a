"""Words converted back to back without reset: the first frame after each change against the next refresh frame."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.athel_bench import PERIOD, Stimulus, clock_edge, deck, require, run
from model.endpoint import IDEAL_LSB

WORDS = [0, 4095, 4095, 0, 0, 2048, 4095]
FRAME = 20
LIMIT_LSB = 0.1


def schedule(words):
    stimulus = Stimulus()
    stimulus.reset(1, 1)
    start = 4
    windows = []
    for index, word in enumerate(words):
        stimulus.strobe(start, word)
        first = clock_edge(start + FRAME)
        refresh = clock_edge(start + 2 * FRAME)
        # the output of a frame is held from h4 until the next frame's h1 (cycle 18)
        windows.append(((first + PERIOD, first + 16 * PERIOD), (refresh + PERIOD, refresh + 16 * PERIOD)))
        start += 2 * FRAME
    return stimulus, windows, clock_edge(start + 17)


def differences(words, values):
    rows = []
    for index, word in enumerate(words):
        first, refresh = require(values, [f"first_{index}", f"refresh_{index}"], "the memory run")
        rows.append((index, word, first, refresh, (first - refresh) / IDEAL_LSB))
    return rows


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        raise SystemExit("memory: run it through signoff sim, which names the corner header and the cells")

    stimulus, windows, stop = schedule(WORDS)
    wanted = []
    for index, (first, refresh) in enumerate(windows):
        wanted.append((f"first_{index}", f"avg v(vout) from={first[0]:.6e} to={first[1]:.6e}"))
        wanted.append((f"refresh_{index}", f"avg v(vout) from={refresh[0]:.6e} to={refresh[1]:.6e}"))
    values, cpu = run(deck("athel memory run", stimulus, stop, wanted, header, netlist),
                      folder, "memory")

    print("| order | word | first frame (V) | refresh frame (V) | difference (LSB) |")
    print("|---|---|---|---|---|")
    worst = 0.0
    for index, word, first, refresh, difference in differences(WORDS, values):
        worst = max(worst, abs(difference))
        print(f"| {index} | {word} | {first:.6f} | {refresh:.6f} | {difference:+.3f} |")
    print(f"\nworst difference {worst:.3f} LSB against {LIMIT_LSB} LSB")
    print(f"memory_worst_lsb = {worst:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
