"""Words converted back to back without reset: the first frame after each change against the next refresh frame."""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.athel_bench import corner_files, PERIOD, Stimulus, clock_edge, deck, require, run
from model.endpoint import IDEAL_LSB

# 0 -> 4095 -> 4095 -> 0 -> 0 and 2048 -> 4095, in three runs side by side; each run starts from
# reset and converts the word before each change, so every change sees the state it leaves
SEQUENCES = [[0, 4095, 4095], [4095, 0, 0], [2048, 4095]]
FRAME = 20
LIMIT_LSB = 0.1


def schedule(words):
    """The first word only sets the state, so it gets one frame; every later word gets two."""
    stimulus = Stimulus()
    stimulus.reset(1, 1)
    start = 4
    windows = []
    for position, word in enumerate(words):
        stimulus.strobe(start, word)
        first = clock_edge(start + FRAME)
        refresh = clock_edge(start + 2 * FRAME)
        # a frame's output is held from its h4 until the next frame's h1 in cycle 18
        windows.append(((first + PERIOD, first + 16 * PERIOD), (refresh + PERIOD, refresh + 16 * PERIOD)))
        start += (2 if position else 1) * FRAME
    return stimulus, windows, clock_edge(start + 17)


def convert(index, words, header, netlist, folder):
    stimulus, windows, stop = schedule(words)
    wanted = []
    for position, (first, refresh) in enumerate(windows):
        wanted.append((f"first_{position}", f"avg v(vout) from={first[0]:.6e} to={first[1]:.6e}"))
        if position:
            wanted.append((f"refresh_{position}", f"avg v(vout) from={refresh[0]:.6e} to={refresh[1]:.6e}"))
    values, cpu = run(deck(f"athel memory run {index}", stimulus, stop, wanted, header, netlist),
                      Path(folder) / f"run{index}", "memory")
    rows = []
    for position, word in enumerate(words[1:], start=1):
        first, refresh = require(values, [f"first_{position}", f"refresh_{position}"], "the memory run")
        rows.append((words[position - 1], word, first, refresh, (first - refresh) / IDEAL_LSB))
    return rows, cpu


def main():
    folder, header, netlist = corner_files("memory")

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ThreadPoolExecutor(len(SEQUENCES)) as pool:
        results = list(pool.map(lambda item: convert(item[0], item[1], header, netlist, folder),
                                enumerate(SEQUENCES)))

    print("| previous word | word | first frame (V) | refresh frame (V) | difference (LSB) |")
    print("|---|---|---|---|---|")
    worst = 0.0
    cpu_total = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    for rows, _ in results:
        for previous, word, first, refresh, difference in rows:
            worst = max(worst, abs(difference))
            print(f"| {previous} | {word} | {first:.6f} | {refresh:.6f} | {difference:+.3f} |")
    print(f"\nworst difference after a change {worst:.3f} LSB against {LIMIT_LSB} LSB")
    print(f"memory_worst_lsb = {worst:.4f}")
    print(f"cpu_s = {cpu_total:.1f}")


if __name__ == "__main__":
    main()
