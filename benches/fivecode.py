"""Codes converted by the whole circuit, with both pairs skewed: the five codes each from reset, the
split jumps each from reset, the full-scale steps that bound the plate excursions, and the 24 codes of
the record each from reset."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.athel_bench import PLATES, SUM, PERIOD, Stimulus, clock_edge, deck, require, run
from benches.gates_check import WaveformError, analyze, format_figures, probe_names, read_table, rename_table, table_commands
from model.endpoint import summary
from model.frame import HOLD_CYCLES

CODES = [0, 4095, 1365, 2048, 2047]
# the end points, 1365 and 2731, and both sides of every major carry, 2^k - 1 and 2^k for k = 2 to 11
CODES24 = [0, 4095, 1365, 2731] + [code for k in range(2, 12) for code in ((1 << k) - 1, 1 << k)]

# each entry is converted after its own reset; a tuple is converted frame after frame
SETS = {
    "fivecode": CODES,
    "splitjump": [0, 4095, 2730, 2731, 2047, 2048],
    "excursion": [(0, 4095), (0, 2731), (0, 3413)],
    "codes24": CODES24,
}
JUMPS = [(2730, 2731), (2047, 2048)]
RESET_CYCLES = 1
SYNC_CYCLES = 2
FRAME = 20
WAVES = "waves.txt"
# a gate line below this has its nmos off at vcm, and above RESET_ON_V its reset is still on
GATE_OFF_V = 1.0
RESET_ON_V = 2.0
CF_VOLTS = "cf_volts"
CS_VOLTS = "cs_volts"


def words_of(codes):
    """The words in the order of their frames."""
    return [word for entry in codes for word in (entry if isinstance(entry, tuple) else (entry,))]


def schedule(codes):
    """Reset, strobe and the read window of each frame."""
    stimulus = Stimulus()
    cycle = 1
    windows = []
    frames = []
    for entry in codes:
        stimulus.reset(cycle, RESET_CYCLES)
        start = cycle + RESET_CYCLES + SYNC_CYCLES
        for word in entry if isinstance(entry, tuple) else (entry,):
            stimulus.strobe(start, word)
            frames.append((clock_edge(start), clock_edge(start + FRAME)))
            # vout is held after h4 until the next frame's h1; read it while the next frame starts
            done = clock_edge(start + FRAME)
            windows.append((done + 0.3 * PERIOD, done + 1.9 * PERIOD))
            start += FRAME
        cycle = start
    stop = clock_edge(cycle + 2)
    return stimulus, windows, frames, stop


def hold_spans(windows, frames, stop):
    """From each read window's start to the next frame's h1, or to the end of the run."""
    spans = []
    for index, (begin, _) in enumerate(windows):
        if index + 1 < len(frames):
            # the preset of h1 starts a few ns after this rising edge
            end = frames[index + 1][0] + HOLD_CYCLES[0] * PERIOD - 1e-9
        else:
            end = stop
        spans.append((begin, end))
    return spans


def hold_moves(reads, highs, lows, step):
    """Largest distance of each held vout from its read value, in steps of the end-point line."""
    if not (isinstance(step, float) and math.isfinite(step) and step > 0):
        raise ValueError(f"the end-point step {step!r} is not a positive voltage")
    moves = {}
    for code, read in reads.items():
        if code not in highs or code not in lows:
            raise ValueError(f"no hold extremes for code {code}")
        values = (read, highs[code], lows[code])
        if not all(isinstance(v, float) and math.isfinite(v) for v in values):
            raise ValueError(f"hold figures of code {code} are not finite voltages: {values}")
        if not lows[code] <= read <= highs[code]:
            raise ValueError(f"read value of code {code} lies outside its hold extremes")
        moves[code] = max(highs[code] - read, read - lows[code]) / step
    return moves


def jump_steps(outputs, jumps=JUMPS):
    """Output step across each split jump, in steps of the end-point line."""
    step = (outputs[4095] - outputs[0]) / 4095
    if not (math.isfinite(step) and step > 0):
        raise ValueError("the output does not rise from code 0 to code 4095")
    missing = [code for pair in jumps for code in pair if code not in outputs]
    if missing:
        raise ValueError(f"no output for codes {missing}")
    return {(low, high): (outputs[high] - outputs[low]) / step / (high - low) for low, high in jumps}


def reset_residues(left, gates, step, on_level):
    """Cf voltage left near the end of each h1 reset, in steps of the end-point line; each reading must
    come while the reset gates are still on, so that their closing charge is not in it."""
    if not (isinstance(step, float) and math.isfinite(step) and step > 0):
        raise ValueError(f"the end-point step {step!r} is not a positive voltage")
    if not left or set(left) != set(gates):
        raise ValueError("every frame needs the Cf voltage and the reset gate level")
    for index in left:
        values = (left[index], gates[index])
        if not all(isinstance(v, float) and math.isfinite(v) for v in values):
            raise ValueError(f"Cf figures of frame {index} are not finite voltages: {values}")
        if gates[index] < on_level:
            raise ValueError(f"the Cf reset of frame {index} is off ({gates[index]:.3f} V) where it is read")
    return {index: left[index] / step for index in left}


def measures(windows, frames, spans, excursions=False):
    """Measures by frame index; excursions adds each frame's own plate and summing-node extremes."""
    lines = []
    for index, (begin, end) in enumerate(windows):
        lines.append((f"vout_{index}", f"avg v(vout) from={begin:.6e} to={end:.6e}"))
    for index, (begin, end) in enumerate(spans):
        lines.append((f"hold_max_{index}", f"max v(vout) from={begin:.6e} to={end:.6e}"))
        lines.append((f"hold_min_{index}", f"min v(vout) from={begin:.6e} to={end:.6e}"))
    if excursions:
        for index, (first, last) in enumerate(frames):
            lines.append((f"frame_sum_min_{index}", f"min v({SUM}) from={first:.6e} to={last + PERIOD:.6e}"))
            lines.append((f"frame_sum_max_{index}", f"max v({SUM}) from={first:.6e} to={last + PERIOD:.6e}"))
            for plate_index, plate in enumerate(PLATES):
                lines.append((f"frame_plate_min_{index}_{plate_index}",
                              f"min v({plate}) from={first:.6e} to={last + PERIOD:.6e}"))
                lines.append((f"frame_plate_max_{index}_{plate_index}",
                              f"max v({plate}) from={first:.6e} to={last + PERIOD:.6e}"))
    # cf as it enters h1, and at the falling clk edge, where its reset has one early edge to go
    for index, (first, _) in enumerate(frames):
        h1 = first + HOLD_CYCLES[0] * PERIOD
        lines.append((f"cf_enter_{index}", f"find {CF_VOLTS} at={h1 - 2e-9:.6e}"))
        lines.append((f"cf_left_{index}", f"find {CF_VOLTS} at={h1 + PERIOD / 2:.6e}"))
        lines.append((f"cf_gate_{index}", f"find v(xdut.g_cf_rst) at={h1 + PERIOD / 2:.6e}"))
        # cs as its preset ends in h1 and h3
        for flip, cycle in zip(("h1", "h3"), HOLD_CYCLES):
            start = first + cycle * PERIOD
            lines.append((f"cs_preset_end_{flip}_{index}",
                          f"when v(xdut.g_cs_pre)={GATE_OFF_V} fall=1 from={start:.6e} to={start + PERIOD / 2:.6e}"))
            lines.append((f"cs_preset_{flip}_{index}", f"find {CS_VOLTS} at=$&cs_preset_end_{flip}_{index}"))
    begin, end = frames[0][0], frames[-1][1]
    for supply in ("vvdda", "vvddd", "vvref", "vvcm"):
        for index, (first, last) in enumerate(frames):
            lines.append((f"i_{supply}_{index}", f"avg i({supply}) from={first:.6e} to={last:.6e}"))
    lines.append(("sum_min", f"min v({SUM}) from={begin:.6e} to={end:.6e}"))
    lines.append(("sum_max", f"max v({SUM}) from={begin:.6e} to={end:.6e}"))
    for index, plate in enumerate(PLATES):
        lines.append((f"plate_min_{index}", f"min v({plate}) from={begin:.6e} to={end:.6e}"))
        lines.append((f"plate_max_{index}", f"max v({plate}) from={begin:.6e} to={end:.6e}"))
    lines.append(("vdda_v", f"avg v(vdda) from={begin:.6e} to={end:.6e}"))
    return lines


def conversion_deck(name, header, netlist):
    """The deck of a set, its measures, its words in frame order, its frames and the gate probes."""
    codes = SETS[name]
    words = words_of(codes)
    stimulus, windows, frames, stop = schedule(codes)
    spans = hold_spans(windows, frames, stop)
    wanted = measures(windows, frames, spans, excursions=name == "excursion")
    probes = probe_names()
    text = deck(f"athel {name} conversion", stimulus, stop, wanted, header, netlist, probes=list(probes),
                vectors=[(CF_VOLTS, "v(xdut.cfb) - v(xdut.cfa)"), (CS_VOLTS, "v(xdut.csa) - v(xdut.csb)")])
    text = text.replace(".endc", table_commands(WAVES, probes) + "\n.endc")
    return text, wanted, words, frames, probes


def main(argv):
    name = argv[1] if len(argv) > 1 else "fivecode"
    if name not in SETS:
        raise SystemExit(f"usage: fivecode.py [{'|'.join(SETS)}]")
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"build/{name}")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit(f"{name}: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner header and the cells")

    text, wanted, words, frames, probes = conversion_deck(name, header, netlist)
    values, cpu = run(text, folder, name)
    require(values, [name for name, _ in wanted], f"the {name} run")

    # the first frame of each code is its reading; a code met again is not read twice
    first = {}
    for index, word in enumerate(words):
        first.setdefault(word, index)
    outputs = {code: values[f"vout_{index}"] for code, index in first.items()}
    result = summary(outputs)
    frame_count = len(frames)
    current = {supply: -sum(values[f"i_{supply}_{index}"] for index in range(frame_count)) / frame_count
               for supply in ("vvdda", "vvddd", "vvref", "vvcm")}
    plate_low = min(values[f"plate_min_{index}"] for index in range(len(PLATES)))
    plate_high = max(values[f"plate_max_{index}"] for index in range(len(PLATES)))
    step = (outputs[4095] - outputs[0]) / 4095
    reads = {index: values[f"vout_{index}"] for index in range(frame_count)}
    moves = hold_moves(reads, {index: values[f"hold_max_{index}"] for index in range(frame_count)},
                       {index: values[f"hold_min_{index}"] for index in range(frame_count)}, step)

    residues = reset_residues({index: values[f"cf_left_{index}"] for index in range(frame_count)},
                              {index: values[f"cf_gate_{index}"] for index in range(frame_count)}, step, RESET_ON_V)

    print("figures from the schematic, controller run in Icarus through d_cosim and played into the transistors")
    for code, index in first.items():
        print(f"vout_{code}_v = {outputs[code]:.6f}")
        print(f"error_{code}_lsb = {result['errors'][code]:.4f}")
    print(f"max_error_lsb = {result['max_error_lsb']:.4f}")
    print(f"offset_lsb = {result['offset_lsb']:.3f}")
    print(f"gain_error_pct = {result['gain_error_pct']:.4f}")
    if name == "splitjump":
        steps = jump_steps(outputs)
        for (low, high), value in steps.items():
            print(f"step_{low}_{high}_lsb = {value:.4f}")
        print(f"jump_step_error_lsb = {max(abs(value - 1) for value in steps.values()):.4f}")
    print(f"supply_ma = {(current['vvdda'] + current['vvddd']) * 1e3:.4f}")
    print(f"vdda_ma = {current['vvdda'] * 1e3:.4f}")
    print(f"vddd_ma = {current['vvddd'] * 1e3:.5f}")
    print(f"vref_ua = {current['vvref'] * 1e6:.3f}")
    print(f"vcm_ua = {current['vvcm'] * 1e6:.3f}")
    print(f"sum_min_v = {values['sum_min']:.4f}")
    print(f"sum_max_v = {values['sum_max']:.4f}")
    print(f"plate_min_v = {plate_low:.4f}")
    print(f"plate_max_v = {plate_high:.4f}")
    print(f"plate_over_vdda_v = {plate_high - values['vdda_v']:.4f}")
    for index, plate in enumerate(PLATES):
        label = plate.split(".")[-1]
        print(f"{label}_min_v = {values[f'plate_min_{index}']:.4f}")
        print(f"{label}_max_v = {values[f'plate_max_{index}']:.4f}")
    if name == "excursion":
        for index, word in enumerate(words):
            low = min(values[f"frame_plate_min_{index}_{p}"] for p in range(len(PLATES)))
            high = max(values[f"frame_plate_max_{index}_{p}"] for p in range(len(PLATES)))
            print(f"frame{index}_word = {word}")
            print(f"frame{index}_sum_min_v = {values[f'frame_sum_min_{index}']:.4f}")
            print(f"frame{index}_sum_max_v = {values[f'frame_sum_max_{index}']:.4f}")
            print(f"frame{index}_plate_min_v = {low:.4f}")
            print(f"frame{index}_plate_max_v = {high:.4f}")
    for index, word in enumerate(words):
        print(f"hold_move_{index}_{word}_lsb = {moves[index]:.4f}")
    # the last frame's hold ends with the run, before any next h1
    print(f"hold_move_lsb = {max(moves[index] for index in range(frame_count - 1)):.4f}")
    for index, word in enumerate(words):
        print(f"cf_enter_{index}_{word}_v = {values[f'cf_enter_{index}']:.6f}")
        print(f"cf_left_{index}_{word}_lsb = {residues[index]:.4f}")
    print(f"cf_residue_lsb = {max(abs(value) for value in residues.values()):.4f}")
    presets = [values[f"cs_preset_{flip}_{index}"] for flip in ("h1", "h3") for index in range(frame_count)]
    print(f"cs_preset_min_v = {min(presets):.4f}")
    # gate drives against their windows; a failed check leaves only its own figures out
    try:
        rename_table(folder / WAVES, probes)
        gates = analyze(read_table(folder / WAVES), [(start * 1e9, word) for word, (start, _) in zip(words, frames)])
    except WaveformError as error:
        print(f"gate check failed: {error}")
    else:
        # the checker's supply figure is the logic's own current in a logic-only deck; here vdda
        # feeds the ota and bias too
        gates.pop("driver_ua", None)
        print(format_figures(gates))
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main(sys.argv)
