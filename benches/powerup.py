"""Whole circuit from every node at 0, one supply 20 us after the other, in both orders."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.athel_bench import corner_files, PERIOD, Stimulus, clock_source, deck, require, run, supply_ramps
from benches import supply_lines
from benches.gates_check import WaveformError

FIRST = 1e-6
LATER = 21e-6
RAMP = 2e-6
CYCLES = 2
CHARGING = [f"xdut.g_{dac}_{gate}" for dac in ("d1", "d2") for gate in ("c1ref", "c1gnd", "c2ref", "c2gnd")]
# an nmos switch with its gate below this level conducts no more than leakage
GATE_OFF = 0.5
LINES = supply_lines.GATED + supply_lines.FOLLOWING


def windows(stop):
    """First supply's ramp and settling, the static window before the later supply, and the later ramp
    with the clocks that follow it."""
    static = FIRST + RAMP + 1e-6
    return {"first_ramp": (0.0, static), "absent": (static, LATER), "later_ramp": (LATER, stop)}


def measures(later_supply, stop):
    begin, end = windows(stop)["absent"]
    wanted = [
        ("vref_absent", f"avg i(vvref) from={begin:.4e} to={end:.4e}"),
        ("vcm_absent", f"avg i(vvcm) from={begin:.4e} to={end:.4e}"),
        ("later_full", f"find v({later_supply}) at={stop - 20e-9:.4e}"),
        ("later_level", "= 0.9 * later_full"),
        ("later_90", f"when v({later_supply})=$&later_level rise=1"),
        ("core_end", f"find v(xdut.xbias.nr) at={stop - 20e-9:.4e}"),
        ("core_half", "= core_end / 2"),
        ("core_up", "when v(xdut.xbias.nr)=$&core_half rise=last"),
    ]
    for index, gate in enumerate(CHARGING):
        wanted.append((f"gate_{index}", f"max v({gate}) from={begin:.4e} to={end:.4e}"))
    return wanted


def line_figures(columns, stop):
    """Highest gate line and the longest time that one spends above GATE_OFF, in each window of one
    supply order, as {window: ((level, line), (seconds, line))}."""
    figures = {}
    for name, (begin, end) in windows(stop).items():
        figures[name] = (supply_lines.peak(columns, supply_lines.GATED, begin, end),
                         supply_lines.longest_above(columns, supply_lines.GATED, GATE_OFF, begin, end))
    return figures


def main():
    folder, header, netlist = corner_files("powerup")

    figures = {"vref": 0.0, "vcm": 0.0, "start": 0.0, "gate": 0.0, "absent": 0.0, "ramp": 0.0, "ramp_ns": 0.0}
    cpu_total = 0.0
    for label, vdda_start, vddd_start, later in (("vdda_first", FIRST, LATER, "vddd"),
                                                 ("vddd_first", LATER, FIRST, "vdda")):
        clock_start = LATER + RAMP + 1e-6
        stop = clock_start + CYCLES * PERIOD
        text = deck(f"athel power-up, {label.replace('_', ' ')}", Stimulus(), stop, measures(later, stop),
                    header, netlist, skew=False, clock=clock_source(start=clock_start),
                    supplies=supply_ramps(vdda_start, vddd_start, RAMP),
                    probes=["vdda", "vddd", "xdut.xbias.nr"] + CHARGING + supply_lines.nodes(LINES))
        text = text.replace(".endc", supply_lines.table_commands(supply_lines.TABLE, LINES) + "\n.endc")
        values, cpu = run(text, Path(folder) / label, "powerup")
        cpu_total += cpu
        names = ["vref_absent", "vcm_absent", "later_90", "core_end", "core_up"]
        vref, vcm, later_90, core_end, core_up = require(values, names, "the power-up run")
        gates = require(values, [f"gate_{index}" for index in range(len(CHARGING))], "the power-up run")
        if not 0.04 < core_end < 0.15:
            raise SystemExit(f"powerup: the beta multiplier is not running in {label} ({core_end:.3f} V on its resistor)")
        try:
            columns = supply_lines.load(Path(folder) / label / supply_lines.TABLE, LINES)
            lines = line_figures(columns, stop)
        except WaveformError as error:
            raise SystemExit(f"powerup: {error}")
        following = supply_lines.peak(columns, supply_lines.FOLLOWING, *windows(stop)["absent"])
        start = max(0.0, core_up - later_90) * 1e6
        print(f"{label}_vref_ua = {abs(vref) * 1e6:.4f}")
        print(f"{label}_vcm_ua = {abs(vcm) * 1e6:.4f}")
        print(f"{label}_start_us = {start:.3f}")
        for name, ((level, line), (length, long_line)) in lines.items():
            print(f"{label}_gate_{name}_v = {level:.4f}")
            print(f"{label}_gate_{name}_ns = {length * 1e9:.1f}")
            print(f"  highest {line}, longest above {GATE_OFF} V {long_line or 'none'}")
        print(f"{label}_following_absent_v = {following[0]:.4f}")
        figures["vref"] = max(figures["vref"], abs(vref) * 1e6)
        figures["vcm"] = max(figures["vcm"], abs(vcm) * 1e6)
        figures["start"] = max(figures["start"], start)
        figures["gate"] = max(figures["gate"], max(gates))
        figures["absent"] = max(figures["absent"], lines["absent"][0][0])
        for ramp in ("first_ramp", "later_ramp"):
            figures["ramp"] = max(figures["ramp"], lines[ramp][0][0])
            figures["ramp_ns"] = max(figures["ramp_ns"], lines[ramp][1][0] * 1e9)

    print(f"vref_absent_ua = {figures['vref']:.4f}")
    print(f"vcm_absent_ua = {figures['vcm']:.4f}")
    print(f"charging_gate_absent_v = {figures['gate']:.4f}")
    print(f"gate_absent_v = {figures['absent']:.4f}")
    print(f"gate_ramp_v = {figures['ramp']:.4f}")
    print(f"gate_ramp_ns = {figures['ramp_ns']:.1f}")
    print(f"start_later_us = {figures['start']:.3f}")
    print(f"cpu_s = {cpu_total:.1f}")


if __name__ == "__main__":
    main()
