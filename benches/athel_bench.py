"""Whole-circuit transient of ATHEL in ngspice, the controller co-simulated in Icarus."""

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
        names = names or ["rst_n", "strobe"] + [f"y{bit}" for bit in range(WORD_BITS)]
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
    """Supplies and references; vref and vcm are made on the analog supply, so they follow vdda."""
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


def deck(title, stimulus, stop, measures, header, netlist, skew=True, cosim=True, clock=None, probes=(),
         supplies=None):
    supplies = supplies or supply_ramps()
    max_step, reltol = numerics()
    controller = ""
    if cosim:
        controller = (ROOT / "benches" / "ctrl_cosim.inc").read_text().replace("$ROOT", str(ROOT))
    controls = " ".join(f"ctl{bit}" for bit in range(ENABLE_BITS))
    side = skew_side()
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/design/athel_analog.spice",
        controller,
        f"xdut vdda vddd 0 vref vcm vout pclk {controls} athel_analog",
        # every node starts at 0 and the supplies ramp, so no latch is left at a false operating point
    ]
    for name, (start, ramp, level) in supplies.items():
        hold = f"{start:.4e} 0 " if start > 0 else ""
        lines.append(f"v{name.replace('_s', '')} {name} 0 pwl(0 0 {hold}{start + ramp:.4e} {level})")
    lines += [
        "rvref vref_s vref 100",
        "rvcm vcm_s vcm 100",
        "cload vout 0 5p",
    ]
    lines += clock or clock_source()
    lines += stimulus.sources()
    if skew:
        # bench capacitor across C2 of each pair; the plate parasitics of C1 and C2 are alike
        for dac in ("d1", "d2"):
            lines.append(f"xskew{dac} xdut.{dac}_bot xdut.{dac}_top2 cap_cmim w={side * 1e6:.4f}u l={side * 1e6:.4f}u")
    saved = ["v(vout)", f"v({SUM})"] + [f"v({p})" for p in PLATES] + [
        "i(vvdda)", "i(vvddd)", "i(vvref)", "i(vvcm)"] + [f"v({probe})" for probe in probes]
    lines += [
        # step control stays at ngspice's own: with the co-simulated controller it cuts trtol to 1;
        # xtrtol 7 or a charge floor of 0.1 or 1 pC took up to three times fewer steps but stopped
        # the runs with "timestep too small" (see the design notes, run time). steps are capped at
        # 2 ns, the clock edge, because a long step that runs into an edge after a quiet stretch
        # can make the newton iteration diverge
        f".options reltol={reltol:.3g}",
        ".control",
        "save " + " ".join(saved),
        f"tran 20n {stop:.6e} 0 {max_step:.1e} uic",
    ]
    for name, text in measures:
        if text.startswith("= "):
            lines.append(f"let {name} {text}")
        else:
            lines.append(f"meas tran {name} {text}")
        lines.append(f'echo "@ {name} $&{name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(deck_text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env=os.environ.copy()).returncode
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = log.read_text(errors="replace")
    if status != 0:
        raise RuntimeError(f"ngspice exited with {status}; see {log}")
    return parse(text, log), cpu


def parse(text, where="the log"):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^@ (\w+) (\S*)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            values[name] = float(value)
        except ValueError:
            raise RuntimeError(f"measure {name} is not a number in {where}: {value!r}") from None
    for line in text.splitlines():
        # d_cosim only warns when its compiled controller is missing, then runs on undriven
        if "Unable to open input file" in line:
            raise RuntimeError(f"the co-simulated controller did not load in {where}: {line.strip()}")
        if "no such variable" in line or re.search(r"\bfailed!?$", line):
            raise RuntimeError(f"a measure failed in {where}: {line.strip()}")
    return values


def require(values, names, where="the run"):
    missing = [name for name in names if name not in values]
    if missing:
        raise RuntimeError(f"measures missing from {where}: {', '.join(missing)}")
    return [values[name] for name in names]
