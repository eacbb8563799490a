#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
DAC_UNIT_F = 3e-12
CS_F = 5e-12
CS_OVER_CF = 1.0
BAND = "dec 20 1k 1g"

# gate levels, on then off, in the order of the subcircuit ports
ON = "vdda 0"
OFF = "0 vdda"
# an nmos-only gate has one line
NON = "vdda"
NOFF = "0"


def kt_over_c(capacitance, temp_k):
    """Sampled noise variance in V^2."""
    return BOLTZMANN * temp_k / capacitance


def frame_noise(temp_k, ota_sample_v2, ota_hold_v2, dac_unit_f=DAC_UNIT_F, cs_f=CS_F, gain=CS_OVER_CF):
    """Rms terms and their root sum of squares, all in volts at vout."""
    for value in (temp_k, ota_sample_v2, ota_hold_v2, dac_unit_f, cs_f, gain):
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"bad noise input {value}")
    variances = {
        # each pair leaves kT/(2C) after its flip
        "dac": 2 * kt_over_c(2 * dac_unit_f, temp_k) * gain**2,
        # two samples and two transfers
        "cs": 4 * kt_over_c(cs_f, temp_k) * gain**2,
        # h1 and h3
        "ota_sample": 2 * ota_sample_v2 * gain**2,
        "ota_hold": ota_hold_v2,
    }
    terms = {name: math.sqrt(v) for name, v in variances.items()}
    return terms, math.sqrt(sum(variances.values()))


def parse_noise(text):
    """Integrated noise vectors printed by ngspice, as (name, volts rms) in their order."""
    entries = []
    for line in text.splitlines():
        match = re.match(r"^(onoise_total[^=]*?)\s*=\s*(\S+)\s*$", line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"garbled noise line: {line.strip()}")
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"bad noise value: {line.strip()}")
            entries.append((match.group(1), value))
    if "onoise_total" not in dict(entries):
        raise ValueError("no onoise_total in the noise output")
    return entries


def total_v(entries):
    return dict(entries)["onoise_total"]


def share_v2(entries, prefixes):
    """Variance of the devices whose instance path starts with one of prefixes.

    Only the per-source vectors (device_source) are summed, because the per-device
    totals of OSDI models in this ngspice are not the sum of their sources."""
    names = {name for name, _ in entries}
    devices = {name for name in names if name != "onoise_total" and any(other.startswith(name + "_") for other in names)}
    sources = []
    for name, value in entries:
        owner = [device for device in devices if name.startswith(device + "_")]
        if owner:
            sources.append((owner[0], value))
    everything = sum(value**2 for _, value in sources)
    total = total_v(entries)
    if abs(everything - total**2) > 0.01 * total**2:
        raise ValueError("the noise sources do not add up to onoise_total")
    share = 0.0
    found = set()
    for device, value in sources:
        path = device[len("onoise_total_"):].split(".", 1)[-1]
        if path.startswith(prefixes):
            share += value**2
            found.add(device)
    if not found:
        raise ValueError(f"no device of {prefixes} in the noise output")
    return share


def cells_text(netlist):
    text = Path(netlist).read_text()
    for cell in ("ota", "bias", "summer", "dac_core"):
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I):
            raise ValueError(f"the netlist under test has no {cell}")
    return text


def deck(header, cells, config):
    if config == "h1":
        # cs_out, cs_cmr, cs_cml, cs_sum, cf_in, cf_out, cf_rst, pre, cs_pre
        summer = f"{ON} {NON} {NOFF} {NOFF} {NOFF} {OFF} {NON} {OFF} {NOFF}"
        # s1, s*, flip
        flip1 = f"{OFF} {NOFF} {ON}"
        output = "v(csa,csb)"
    else:
        summer = f"{OFF} {NOFF} {NOFF} {NOFF} {NON} {ON} {NOFF} {OFF} {NOFF}"
        flip1 = f"{OFF} {NON} {OFF}"
        output = "v(vout)"
    # c1ref, c1gnd, c2ref, c2gnd
    charge = f"{OFF} {NOFF} {OFF} {NOFF}"
    idle = f"{OFF} {NON} {OFF}"
    return f"""noise of the {config} configuration
.include {header}
{cells}
vdda vdda 0 {{vdd}}
vref vref_src 0 1.8
rref vref_src vref 100
vcm vcm_src 0 dc 0.6 ac 1
rcm vcm_src vcm 100
xbias vdda 0 vbp vcp vcn vbn bias
xota vcm sum vout vdda 0 vbp vcp vcn vbn ota
xsum sum vout vcm vref csa csb cfa cfb {summer} vdda 0 summer
xdac1 t11 t12 b1 vref vout sum {charge} {flip1} vdda 0 dac_core
xdac2 t21 t22 b2 vref vout sum {charge} {idle} vdda 0 dac_core
cload vout 0 5p
* the summing node floats; a choke with 0.9 V in series sets vout at 1.5 V and opens above 1 kHz
vfix vout fix 0.9
lfix fix sum 1g
* the open gates leave plates floating; 1 Tohm from every node keeps the operating point regular
.options rshunt=1e12
.control
noise {output} vcm {BAND} 1
setplot noise2
print all
.endc
.end
"""


def simulate(folder, header, cells, config):
    path = folder / f"noise_{config}.sp"
    path.write_text(deck(header, cells, config))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    (folder / f"noise_{config}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on the {config} configuration")
    return parse_noise(result.stdout)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    cells = cells_text(os.environ["SIGNOFF_NETLIST"])
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    amplifier = ("xota.", "xbias.")
    sample = simulate(folder, header, cells, "h1")
    hold = simulate(folder, header, cells, "hold")
    # the held output is not sampled, so the cf gates' own noise stays in it
    terms, total = frame_noise(temp_k, share_v2(sample, amplifier), share_v2(hold, amplifier + ("xsum.",)))

    print("note: an estimate from .noise of each phase configuration, because ngspice has no periodic noise analysis")
    print(f"sample_total_uv = {total_v(sample) * 1e6:.2f}")
    print(f"hold_total_uv = {total_v(hold) * 1e6:.2f}")
    for name, value in terms.items():
        print(f"{name}_uv = {value * 1e6:.2f}")
    print(f"vout_uv_rms = {total * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, RuntimeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
