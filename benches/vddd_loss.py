"""Whole circuit losing vddd in the middle of a conversion while vdda, vref and vcm stay up."""

import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.athel_bench import (CONTROLLER_VCD, ENABLE_BITS, PIN_LOAD, RAMP, Stimulus, clock_edge, clock_source,
                                 corner_files, deck, run, supply_ramps, vcd_changes)
from benches import supply_lines
from benches.gates_check import WaveformError

# 2047 splits as 1023 + 1024, so in bit 0 DAC1 charges a capacitor to vref and DAC2 one to vss
WORD = 2047
STROBE = 4
HELD_CYCLE = STROBE + 6
FALL_START = clock_edge(HELD_CYCLE) + 0.5e-6
FALL = 2e-6
FALL_END = FALL_START + FALL
HANDOFF = FALL_END + 1e-6
# the clamps let go 0.66 ms after vddd at ss_hot and 1.6 s after it at ss_cold (see the design notes,
# loss of vddd with vdda up)
HOLD = 2.0
HOLD_STEP = 1e-4
# with vddd at 0 the kit output inverters and the shifters' input inverters leave their outputs to
# leakage alone, and ngspice stops on those nets where the clamps let go. a resistor to vss on each
# settles the solver and leaves the nets at 0 V, where their leakage holds them. neither value holds
# at every corner (1 Tohm stopped at ss_cold, 1 Gohm at ss_hot), so the hold deck takes the second
# where the first stops
FLOATING = [f"xdut.c{bit}" for bit in range(ENABLE_BITS)] + ["xdut.cpclk"]
FLOATING += [f"xdut.xl{bit}.in" for bit in range(ENABLE_BITS)] + ["xdut.xlpclk.in"]
LEAKS = ("1e9", "1e12")
STOPPED = "Timestep too small"
GATE_OFF = 0.5
SHIFTERS = [f"xdut.e{bit}" for bit in range(ENABLE_BITS)] + ["xdut.pclkh"]
ABSENT = [f"xdut.xl{bit}.absent" for bit in range(ENABLE_BITS)] + ["xdut.xlpclk.absent"]
LINES = supply_lines.GATED + supply_lines.FOLLOWING
STATE = "state.ic"
# top-level nets that hold charge; every other top-level net is driven by a bench source
HELD_NETS = ("vout", "vref", "vcm")


def schedule():
    stimulus = Stimulus()
    stimulus.reset(1, 1)
    stimulus.strobe(STROBE, WORD)
    # clk stops high in bit 0, so the phi1 gates of that bit stay on when vddd goes
    clock = clock_source({HELD_CYCLE: 10 * HOLD})
    return stimulus, clock


def first_supplies():
    supplies = supply_ramps()
    supplies["vddd"] = f"pwl(0 0 {RAMP:.4e} {{vddd}} {FALL_START:.6e} {{vddd}} {FALL_END:.6e} 0)"
    return supplies


def held_supplies():
    return {"vdda": "dc {vdd}", "vddd": "dc 0", "vref_s": "dc 1.8", "vcm_s": "dc 0.6"}


def final_controls(vcd_text):
    """The controller's outputs where its run ends, as constant sources for the held run."""
    changes = vcd_changes(vcd_text)
    level = {"0": "0", "1": "{vddd}"}
    lines = []
    for bit in range(ENABLE_BITS + 1):
        wire = f"ctrl_q{bit}"
        if not changes.get(wire):
            raise ValueError(f"the controller run gave no values for {wire}")
        value = changes[wire][-1][1]
        if value not in level:
            raise ValueError(f"{wire} ends at {value}")
        pin = "pclk" if bit == ENABLE_BITS else f"ctl{bit}"
        lines.append(f"vctrl_{pin} {pin} 0 dc {level[value]}")
    return lines


def leaks(ohms):
    return [f"rleak{index} {net} 0 {ohms}" for index, net in enumerate(FLOATING)]


def stopped(log):
    """True when ngspice gave up on a step, as opposed to any other failure."""
    path = Path(log)
    return path.exists() and STOPPED in path.read_text(errors="replace")


def held_state(text):
    """The .ic lines of the first run's last point that belong to the circuit, its internal device
    nodes left to the operating point."""
    lines = []
    for line in text.splitlines():
        if not line.startswith(".ic"):
            continue
        match = re.match(r"^\.ic v\(([\w.]+)\) = (\S+)$", line.strip())
        if not match:
            raise ValueError(f"unread state line: {line.strip()}")
        node, value = match.groups()
        float(value)
        if node.startswith("xdut.") or node in HELD_NETS:
            lines.append(line.strip())
    if not any(line.startswith(".ic v(xdut.") for line in lines):
        raise ValueError("the first run left no circuit state")
    return lines


def figures(columns):
    end = columns["time"][-1]
    gates = supply_lines.release(columns, supply_lines.GATED, GATE_OFF, FALL_END)
    shifters = supply_lines.release(columns, SHIFTERS, GATE_OFF, FALL_END)
    held_end = shifters if shifters is not None else end
    held = supply_lines.peak(columns, supply_lines.GATED, FALL_END, FALL_END + 1e-6)
    if held[0] < GATE_OFF:
        return {"held": held}
    result = {
        "held": held,
        "short": supply_lines.short_peak(columns, supply_lines.SHORTS, FALL_START, end),
        "vref_held": supply_lines.average(columns, "i(vvref)", FALL_END, held_end),
        "vref_peak": float(np.max(np.abs(columns["i(vvref)"][columns["time"] >= FALL_START]))),
        "gates": gates,
        "shifters": shifters,
    }
    if shifters is not None and end - shifters > 0.1 * (end - FALL_END):
        result["vref_released"] = supply_lines.average(columns, "i(vvref)", shifters, end)
    return result


def main():
    folder, header, netlist = corner_files("vddd_loss")
    folder = Path(folder)

    stimulus, clock = schedule()
    probes = ["vdda", "vddd"] + SHIFTERS + ABSENT + supply_lines.nodes(LINES)
    vectors = [f"v({node})" for node in ["vddd"] + SHIFTERS + ABSENT] + ["i(vvref)"]
    table = supply_lines.table_commands(supply_lines.TABLE, LINES, vectors)
    text = deck("athel vddd lost, conversion", stimulus, HANDOFF, [], header, netlist, skew=False, clock=clock,
                supplies=first_supplies(), probes=probes)
    text = text.replace(".endc", f"{table}\nwrnodev {STATE}\n.endc")
    _, cpu_first = run(text, folder / "conversion", "vddd_loss")

    # the clamps act over milliseconds to seconds with every clock stopped, so the held part runs in a
    # deck of its own from the first run's last point, with a long step cap
    try:
        controls = final_controls((folder / "conversion" / CONTROLLER_VCD).read_text())
        state = held_state((folder / "conversion" / STATE).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"vddd_loss: {error}")
    (folder / "held").mkdir(parents=True, exist_ok=True)
    (folder / "held" / STATE).write_text("\n".join(state) + "\n")
    held_clock = ["vclk clk_s 0 dc {vddd}", "rclk clk_s clk 50", f"cclk clk 0 {PIN_LOAD}"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for ohms in LEAKS:
        text = deck("athel vddd lost, held", Stimulus([]), HOLD, [], header, netlist, skew=False, cosim=False,
                    clock=held_clock, supplies=held_supplies(), probes=probes,
                    extra=controls + leaks(ohms) + [f".include {STATE}"],
                    max_step=HOLD_STEP, uic=False)
        text = text.replace(".endc", f"{table}\n.endc")
        try:
            run(text, folder / "held", "vddd_loss")
        except RuntimeError:
            if ohms == LEAKS[-1] or not stopped(folder / "held" / "vddd_loss.log"):
                raise
            print(f"the hold deck stopped with {ohms} ohm on the floating nets, so it runs again with the next value")
            continue
        print(f"held_leak_ohm = {float(ohms):g}")
        break
    cpu_held = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    try:
        columns = supply_lines.join(supply_lines.load(folder / "conversion" / supply_lines.TABLE, LINES),
                                    supply_lines.load(folder / "held" / supply_lines.TABLE, LINES), HANDOFF)
        result = figures(columns)
    except WaveformError as error:
        raise SystemExit(f"vddd_loss: {error}")

    level, line = result["held"]
    if level < GATE_OFF:
        raise SystemExit(f"vddd_loss: no gate line was on when vddd went ({line} at {level:.3f} V)")
    print(f"gate_held_v = {level:.4f}")
    print(f"  highest held gate {line}")
    level, pair = result["short"]
    print(f"short_gate_v = {level:.4f}")
    print(f"  on {pair[0]} and {pair[1]}")
    print(f"vref_held_ua = {abs(result['vref_held']) * 1e6:.6f}")
    vref = abs(result["vref_held"])
    if "vref_released" in result:
        print(f"vref_released_ua = {abs(result['vref_released']) * 1e6:.6f}")
        vref = max(vref, abs(result["vref_released"]))
    print(f"vref_lost_ua = {vref * 1e6:.6f}")
    print(f"vref_peak_ua = {result['vref_peak'] * 1e6:.3f}")
    for name in ("gates", "shifters"):
        if result[name] is None:
            print(f"{name}_released = 0")
            print(f"  a {name[:-1]} is still above {GATE_OFF} V {HOLD:.3g} s after vddd")
        else:
            print(f"{name}_released = 1")
            print(f"{name[:-1]}_release_ms = {(result[name] - FALL_END) * 1e3:.4f}")
    print(f"cpu_s = {cpu_first + cpu_held:.1f}")


if __name__ == "__main__":
    main()
