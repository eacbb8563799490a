"""Gate drives of the whole circuit through codes 2047 and 2048, against their phase windows."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.athel_bench import corner_files, PERIOD, Stimulus, clock_edge, deck, run
from benches.gates_check import COMPLEMENTED, DRIVES, PHASES, WaveformError, analyze, format_figures, read_table

CODES = [2047, 2048]
FRAME = 20


def probes():
    """Circuit nodes and the names that the checker reads them under."""
    names = {"vdda": "vdda", "vddd": "vddd", "clk": "clk", "xdut.cpclk": "clk_low", "xdut.pclkh": "clk_high"}
    for bit in range(13):
        names[f"xdut.c{bit}"] = f"ctl_low{bit}"
        names[f"xdut.e{bit}"] = f"e{bit}"
    for phase in PHASES:
        names[f"xdut.{phase}"] = phase
    for drive in DRIVES:
        names[f"xdut.g_{drive}"] = drive
        if drive in COMPLEMENTED:
            names[f"xdut.g_{drive}b"] = drive + "b"
    return names


def schedule():
    stimulus = Stimulus()
    cycle = 1
    frames = []
    for code in CODES:
        stimulus.reset(cycle, 1)
        start = cycle + 3
        stimulus.strobe(start, code)
        frames.append((clock_edge(start), code))
        cycle = start + FRAME
    return stimulus, frames, clock_edge(cycle + 1)


def main():
    folder, header, netlist = corner_files("gates")

    stimulus, frames, stop = schedule()
    names = probes()
    vectors = " ".join(f"v({node})" for node in names) + " idda"
    text = deck("athel gate windows", stimulus, stop, [], header, netlist, probes=list(names),
                skew=False)
    # the waveforms go to a table that the checker reads under its own names
    text = text.replace(".endc", f"let idda = -i(vvdda)\nset wr_singlescale\nset wr_vecnames\n"
                                 f"wrdata waves.txt {vectors}\n.endc")
    values, cpu = run(text, folder, "gates")
    table = Path(folder) / "waves.txt"
    if not table.exists():
        raise SystemExit("gates: the run wrote no waveform table")
    lines = table.read_text().splitlines()
    header_names = lines[0].split()
    renamed = [names.get(name[2:-1] if name.startswith("v(") else name, name) for name in header_names]
    table.write_text(" ".join(renamed) + "\n" + "\n".join(lines[1:]) + "\n")

    try:
        figures = analyze(read_table(table), [(start * 1e9, code) for start, code in frames])
    except WaveformError as error:
        raise SystemExit(f"gates: {error}")
    # the checker's supply figure is the logic's own current in a logic-only deck; here vdda feeds the
    # ota and bias too, so it is left out
    figures.pop("driver_ua", None)
    print("figures from the schematic, controller co-simulated in Icarus")
    print(format_figures(figures))
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
