"""Five codes converted by the whole circuit, each from reset, with both pairs skewed."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.athel_bench import PLATES, SUM, PERIOD, Stimulus, clock_edge, deck, require, run
from model.endpoint import summary

CODES = [0, 4095, 1365, 2048, 2047]
RESET_CYCLES = 1
SYNC_CYCLES = 2
FRAME = 20


def schedule(codes):
    """Reset, strobe and the hold window of each code."""
    stimulus = Stimulus()
    cycle = 1
    windows = []
    frames = []
    for code in codes:
        stimulus.reset(cycle, RESET_CYCLES)
        start = cycle + RESET_CYCLES + SYNC_CYCLES
        stimulus.strobe(start, code)
        frames.append((clock_edge(start), clock_edge(start + FRAME)))
        # vout is held after h4 until the next frame's h1; read it while the next code starts
        done = clock_edge(start + FRAME)
        windows.append((done + 0.3 * PERIOD, done + 1.9 * PERIOD))
        cycle = start + FRAME
    stop = clock_edge(cycle + 2)
    return stimulus, windows, frames, stop


def measures(codes, windows, frames):
    lines = []
    for code, (begin, end) in zip(codes, windows):
        lines.append((f"vout_{code}", f"avg v(vout) from={begin:.6e} to={end:.6e}"))
    begin, end = frames[0][0], frames[-1][1]
    for supply in ("vvdda", "vvddd", "vvref", "vvcm"):
        for index, (first, last) in enumerate(frames):
            lines.append((f"i_{supply}_{index}", f"avg i({supply}) from={first:.6e} to={last:.6e}"))
    lines.append(("sum_min", f"min v({SUM}) from={begin:.6e} to={end:.6e}"))
    lines.append(("sum_max", f"max v({SUM}) from={begin:.6e} to={end:.6e}"))
    for index, plate in enumerate(PLATES):
        lines.append((f"plate_min_{index}", f"min v({plate}) from={begin:.6e} to={end:.6e}"))
        lines.append((f"plate_max_{index}", f"max v({plate}) from={begin:.6e} to={end:.6e}"))
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "build/fivecode"))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("fivecode: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner header and the cells")

    stimulus, windows, frames, stop = schedule(CODES)
    wanted = measures(CODES, windows, frames)
    values, cpu = run(deck("athel five-code conversion", stimulus, stop, wanted, header, netlist), folder, "fivecode")
    names = [name for name, _ in wanted]
    require(values, names, "the five-code run")

    outputs = {code: values[f"vout_{code}"] for code in CODES}
    result = summary(outputs)
    frame_count = len(frames)
    current = {supply: -sum(values[f"i_{supply}_{index}"] for index in range(frame_count)) / frame_count
               for supply in ("vvdda", "vvddd", "vvref", "vvcm")}
    plate_low = min(values[f"plate_min_{index}"] for index in range(len(PLATES)))
    plate_high = max(values[f"plate_max_{index}"] for index in range(len(PLATES)))

    print("figures from the schematic, controller co-simulated in Icarus")
    for code in CODES:
        print(f"vout_{code}_v = {outputs[code]:.6f}")
        print(f"error_{code}_lsb = {result['errors'][code]:.4f}")
    print(f"max_error_lsb = {result['max_error_lsb']:.4f}")
    print(f"offset_lsb = {result['offset_lsb']:.3f}")
    print(f"gain_error_pct = {result['gain_error_pct']:.4f}")
    print(f"supply_ma = {(current['vvdda'] + current['vvddd']) * 1e3:.4f}")
    print(f"vdda_ma = {current['vvdda'] * 1e3:.4f}")
    print(f"vddd_ma = {current['vvddd'] * 1e3:.5f}")
    print(f"vref_ua = {current['vvref'] * 1e6:.3f}")
    print(f"vcm_ua = {current['vvcm'] * 1e6:.3f}")
    print(f"sum_min_v = {values['sum_min']:.4f}")
    print(f"sum_max_v = {values['sum_max']:.4f}")
    print(f"plate_min_v = {plate_low:.4f}")
    print(f"plate_max_v = {plate_high:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
