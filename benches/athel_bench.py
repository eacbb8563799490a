"""Whole-circuit transient of ATHEL in ngspice, the controller run first in Icarus through d_cosim."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 500e-9
EDGE = 2e-9
# pin and wire load on each digital input; 50 ohm into a bare gate makes a 0.1 ps pole that
# stops ngspice with 'timestep too small'
PIN_LOAD = "20f"
SETTLE = 2e-6
MAX_STEP = 2e-9
RELTOL = 1e-4
RAMP = 0.5e-6
WORD_BITS = 12
ENABLE_BITS = 13

# the controller's run; its output bridge has 0.15 ns edges
CONTROLLER_STEP = 2e-9
CONTROLLER_VCD = "controller.vcd"
CONTROLLER_SOURCES = "controller.inc"
BRIDGE_EDGE = 0.15e-9
PRINT_DIGITS = 15

# each plate that a flip or a transfer can push past a junction
PLATES = [
    "xdut.d1_top1", "xdut.d1_top2", "xdut.d1_bot",
    "xdut.d2_top1", "xdut.d2_top2", "xdut.d2_bot",
    "xdut.csa", "xdut.csb", "xdut.cfa", "xdut.cfb",
]
SUM = "xdut.sum"

EPSILON = 0.0025
UNIT_SIDE = 22.36e-6
CMIM_AREA = 1.5e-3       # F/m2
CMIM_PERIMETER = 40e-12  # F/m
TOP_PLATE_LOAD = 30e-15 + 10e-15


def corner_files(bench):
    """Run folder, corner header and cell netlist that signoff names for a command bench."""
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        raise SystemExit(f"{bench}: run it through signoff, which names the run folder, the corner header and the cells")
    return folder, header, netlist


def cmim(side):
    return CMIM_AREA * side * side + CMIM_PERIMETER * 4 * side


def skew_side(epsilon=EPSILON):
    """Side of the square cap_cmim that, across C2, skews the pair to epsilon."""
    c1 = 4 * cmim(UNIT_SIDE) + TOP_PLATE_LOAD
    extra = 2 * epsilon * c1 / (1 - epsilon)
    a, b = CMIM_AREA, 4 * CMIM_PERIMETER
    return (-b + (b * b + 4 * a * extra) ** 0.5) / (2 * a)


def clock_edge(cycle):
    """Rising clk edge that starts a cycle."""
    return SETTLE + cycle * PERIOD


class Stimulus:
    """Digital inputs at vddd level, each a list of (time, level) changes."""

    def __init__(self, names=None):
        if names is None:
            names = ["rst_n", "strobe"] + [f"y{bit}" for bit in range(WORD_BITS)]
        self.levels = {name: [(0.0, 0)] for name in names}

    def set(self, name, cycle, level):
        # inputs move a quarter period after the falling edge, far from the rising edge that samples them
        time = clock_edge(cycle) - PERIOD / 4
        self.levels[name].append((time, level))

    def reset(self, cycle, cycles=1):
        self.set("rst_n", cycle, 0)
        self.set("rst_n", cycle + cycles, 1)

    def strobe(self, cycle, word):
        if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 1 << WORD_BITS:
            raise ValueError(f"word {word!r} is not a 12-bit code")
        for bit in range(WORD_BITS):
            self.set(f"y{bit}", cycle, (word >> bit) & 1)
        self.set("strobe", cycle, 1)
        self.set("strobe", cycle + 1, 0)

    def sources(self):
        lines = []
        for name, changes in self.levels.items():
            points = []
            level = changes[0][1]
            points.append((0.0, level))
            for time, new in changes[1:]:
                if new == level:
                    continue
                points.append((time, level))
                points.append((time + EDGE, new))
                level = new
            text = " ".join(f"{t:.6e} {{vddd*{v}}}" for t, v in points)
            lines.append(f"v{name} {name}_s 0 pwl({text})")
            lines.append(f"r{name} {name}_s {name} 50")
            lines.append(f"c{name} {name} 0 {PIN_LOAD}")
        return lines


def clock_source(high_times=None, start=SETTLE):
    """2 MHz clk through 50 ohm; high_times stretches chosen cycles' high phase."""
    if not high_times:
        return [f"vclk clk_s 0 pulse(0 {{vddd}} {start - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
                f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})", "rclk clk_s clk 50", f"cclk clk 0 {PIN_LOAD}"]
    points = [(0.0, 0)]
    time = SETTLE
    for cycle in range(max(high_times) + 4):
        high = high_times.get(cycle, PERIOD / 2)
        points += [(time - EDGE / 2, 0), (time + EDGE / 2, 1), (time + high - EDGE / 2, 1),
                   (time + high + EDGE / 2, 0)]
        time += high + PERIOD / 2
    text = " ".join(f"{t:.6e} {{vddd*{v}}}" for t, v in points)
    return [f"vclk clk_s 0 pwl({text})", "rclk clk_s clk 50", f"cclk clk 0 {PIN_LOAD}"]


def supply_ramps(vdda_start=0.0, vddd_start=0.0, ramp=None):
    """Supplies and references; vref and vcm are made on the analog supply, so they follow vdda. A deck
    also takes a supply as the text of its source's value, such as "dc {vdd}"."""
    ramp = ramp or RAMP
    return {
        "vdda": (vdda_start, ramp, "{vdd}"),
        "vddd": (vddd_start, ramp, "{vddd}"),
        "vref_s": (vdda_start, ramp, "1.8"),
        "vcm_s": (vdda_start, ramp, "0.6"),
    }


def numerics():
    """Step cap and reltol of the whole-circuit decks; ATHEL_TIGHT=1 halves the one and divides the
    other by 3, for the convergence check."""
    if os.environ.get("ATHEL_TIGHT", "0") == "1":
        return MAX_STEP / 2, RELTOL / 3
    return MAX_STEP, RELTOL


class Deck(str):
    """Transistor deck text; controller is the deck that runs the controller alone, or None."""

    controller = None

    def replace(self, old, new, count=-1):
        edited = Deck(str.replace(self, old, new, count))
        edited.controller = self.controller
        return edited


def controller_deck(title, stimulus, stop, header, clock=None):
    """The controller alone in d_cosim on the bench's inputs, its outputs written as a VCD."""
    cosim = (ROOT / "benches" / "ctrl_cosim.inc").read_text().replace("$ROOT", str(ROOT))
    lines = [f"{title}, controller alone", f".include {header}", cosim]
    lines += clock or clock_source()
    lines += stimulus.sources()
    lines += [
        ".control",
        f"tran 20n {stop:.6e} 0 {CONTROLLER_STEP:.1e} uic",
        "eprvcd " + " ".join(f"ctrl_q{bit}" for bit in reversed(range(ENABLE_BITS + 1))) + f" > {CONTROLLER_VCD}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def vcd_changes(text):
    """Value changes of each one-bit wire of a VCD, as {name: [(seconds, '0'|'1'|'x'|'z')]}."""
    codes, changes, scale, time = {}, {}, None, None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("$timescale"):
            match = re.match(r"\$timescale\s+1\s*(ps|ns|fs)\s+\$end", line)
            if not match:
                raise ValueError(f"unread VCD timescale: {line}")
            scale = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9}[match.group(1)]
        elif line.startswith("$var"):
            match = re.match(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", line)
            if not match:
                raise ValueError(f"unread VCD variable: {line}")
            codes[match.group(1)] = match.group(2)
            changes[match.group(2)] = []
        elif line.startswith("#"):
            if scale is None:
                raise ValueError("VCD time before its timescale")
            time = int(line[1:]) * scale
        elif line.startswith("$"):
            continue
        elif line[0] in "01xzXZ" and line[1:] in codes:
            changes[codes[line[1:]]].append((0.0 if time is None else time, line[0].lower()))
        else:
            raise ValueError(f"unread VCD line: {line}")
    return changes


def controller_sources(changes):
    """PWL sources that play the controller's outputs with the output bridge's edges."""
    level = {"0": "0", "1": "{vddd}", "x": "{vddd/2}", "z": "{vddd/2}"}
    lines = []
    for bit in range(ENABLE_BITS + 1):
        wire = f"ctrl_q{bit}"
        pin = "pclk" if bit == ENABLE_BITS else f"ctl{bit}"
        if not changes.get(wire):
            raise ValueError(f"the controller run gave no values for {wire}")
        points = [(0.0, level[changes[wire][0][1]])]
        value = changes[wire][0][1]
        for time, new in changes[wire][1:]:
            if new == value:
                continue
            points += [(time, level[value]), (time + BRIDGE_EDGE, level[new])]
            value = new
        lines.append(f"vctrl_{pin} {pin} 0 pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")")
    return lines


def measure_lines(measures):
    """Control lines that take each measure, or each let figure (text "= ..."), and print it."""
    lines = []
    for name, text in measures:
        if text.startswith("= "):
            lines.append(f"let {name} {text}")
        else:
            lines.append(f"meas tran {name} {text}")
    # echo rounds to 6 digits whatever numdgt says, while print gives a vector's stored value. ngspice
    # keeps a measure's result to 7 digits, and a let figure to full precision
    lines.append(f"set numdgt={PRINT_DIGITS}")
    for name, _ in measures:
        lines += ['echo -n "@ "', f"print {name}"]
    return lines


def deck(title, stimulus, stop, measures, header, netlist, skew=True, cosim=True, clock=None, probes=(),
         supplies=None, extra=(), max_step=None, uic=True, vectors=()):
    """vectors are (name, expression) pairs defined after the transient for the measures to read;
    a measure takes no difference of two nodes, so such a difference is a vector of its own."""
    supplies = supplies or supply_ramps()
    default_step, reltol = numerics()
    max_step = max_step or default_step
    controls = " ".join(f"ctl{bit}" for bit in range(ENABLE_BITS))
    side = skew_side()
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/design/athel_analog.spice",
        # the controller takes no input from the transistors, so it runs first on the same inputs and
        # its outputs are played here, which spares this deck the event-driven bridges
        f".include {CONTROLLER_SOURCES}" if cosim else "",
        f"xdut vdda vddd 0 vref vcm vout pclk {controls} athel_analog",
        # every node starts at 0 and the supplies ramp, so no latch is left at a false operating point
    ]
    for name, supply in supplies.items():
        if isinstance(supply, str):
            lines.append(f"v{name.replace('_s', '')} {name} 0 {supply}")
            continue
        start, ramp, level = supply
        hold = f"{start:.4e} 0 " if start > 0 else ""
        lines.append(f"v{name.replace('_s', '')} {name} 0 pwl(0 0 {hold}{start + ramp:.4e} {level})")
    lines += [
        "rvref vref_s vref 100",
        "rvcm vcm_s vcm 100",
        "cload vout 0 5p",
    ]
    lines += clock or clock_source()
    lines += stimulus.sources()
    lines += extra
    if skew:
        # bench capacitor across C2 of each pair; the plate parasitics of C1 and C2 are alike
        for dac in ("d1", "d2"):
            lines.append(f"xskew{dac} xdut.{dac}_bot xdut.{dac}_top2 cap_cmim w={side * 1e6:.4f}u l={side * 1e6:.4f}u")
    saved = ["v(vout)", f"v({SUM})"] + [f"v({p})" for p in PLATES] + [
        "i(vvdda)", "i(vvddd)", "i(vvref)", "i(vvcm)"] + [f"v({probe})" for probe in probes]
    lines += [
        # trtol 1, the value ngspice takes with event nodes. at 7, or with a raised charge floor, runs
        # stop with "timestep too small" where a long step meets an rc ramp tripping its inverter (see
        # the design notes, run time). steps are capped at 2 ns, the clock edge
        f".options reltol={reltol:.3g} trtol=1",
        ".control",
        "save " + " ".join(saved),
        f"tran 20n {stop:.6e} 0 {max_step:.1e}" + (" uic" if uic else ""),
    ]
    lines += [f"let {name} = {expression}" for name, expression in vectors]
    lines += measure_lines(measures)
    lines += [".endc", ".end", ""]
    text = Deck("\n".join(lines))
    if cosim:
        text.controller = controller_deck(title, stimulus, stop, header, clock)
    return text


def ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env=os.environ.copy()).returncode
    if status != 0:
        raise RuntimeError(f"ngspice exited with {status}; see {log}")
    return log.read_text(errors="replace"), log


def run(deck_text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    controller = getattr(deck_text, "controller", None)
    if controller:
        (folder / CONTROLLER_VCD).unlink(missing_ok=True)
        text, log = ngspice(folder, f"{name}_controller", controller)
        parse(text, log)
        vcd = folder / CONTROLLER_VCD
        if not vcd.exists():
            raise RuntimeError(f"the controller run wrote no {CONTROLLER_VCD}; see {log}")
        sources = controller_sources(vcd_changes(vcd.read_text()))
        (folder / CONTROLLER_SOURCES).write_text("* controller outputs, written by athel_bench.py from "
                                                 f"{CONTROLLER_VCD}\n" + "\n".join(sources) + "\n")
    elif CONTROLLER_SOURCES in deck_text:
        raise RuntimeError("the deck plays the controller's outputs but carries no controller run")
    text, log = ngspice(folder, name, deck_text)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return parse(text, log), cpu


def parse(text, where="the log"):
    for line in text.splitlines():
        # d_cosim only warns when its compiled controller is missing, then runs on undriven
        if "Unable to open input file" in line:
            raise RuntimeError(f"the co-simulated controller did not load in {where}: {line.strip()}")
        if ("no such variable" in line or "no such vector" in line or "is not available" in line
                or re.search(r"\bfailed!?$", line)):
            raise RuntimeError(f"a measure failed in {where}: {line.strip()}")
    values = {}
    for line in text.splitlines():
        if not line.startswith("@"):
            continue
        match = re.match(r"^@ (\w+) = (\S+)\s*$", line)
        if not match:
            raise RuntimeError(f"unread measure line in {where}: {line.strip()!r}")
        name, value = match.groups()
        if name in values:
            raise RuntimeError(f"measure {name} is printed twice in {where}")
        try:
            values[name] = float(value)
        except ValueError:
            raise RuntimeError(f"measure {name} is not a number in {where}: {value!r}") from None
        if not math.isfinite(values[name]):
            raise RuntimeError(f"measure {name} is not finite in {where}: {value!r}")
    return values


def require(values, names, where="the run"):
    missing = [name for name in names if name not in values]
    if missing:
        raise RuntimeError(f"measures missing from {where}: {', '.join(missing)}")
    return [values[name] for name in names]
