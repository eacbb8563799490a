"""Error, noise and current budget of ATHEL, from which the capacitors and the OTA are sized."""

import math
from collections import namedtuple

BOLTZMANN = 1.380649e-23
HOT = 273.15 + 85

VREF = 1.8
LSB = VREF / 4096
BITS = 12

# capacitors
UNIT = 0.75e-12
PAIR = 8 * UNIT                 # C1 + C2 of one dac
CS = 5e-12
CF = 5e-12
LOAD = 5e-12
SUM_NODE = 0.4e-12              # switches, wires and the ota input on the summing node

# ota, typical and slow cold
TAIL_TT = 150e-6
SLOW_COLD_CURRENT = 0.65        # beta multiplier on rppd at ss_cold against tt
GM_PER_AMP = 20                 # input pair gm/Id, moderate inversion
NOISE_FACTOR = 1.8              # 1 + gm of sinks and mirror over gm of the input pair
GAMMA = 2 / 3

SINK_RATIO = 1.1                # each sink against the tail, for symmetric slewing
BIAS_CURRENT = 40e-6
LOGIC_CURRENT = 30e-6           # clkgen, level shifters, latches and drivers at 2 MHz
CONTROLLER_CURRENT = 10e-6
SUPPLY_LIMIT = 0.45e-3

HALF_PHASE = 205e-9             # after the gaps and the early edge
PRESET_STEP = 1.2               # largest h1 or h3 step after the preset to vref
SLEW_LOAD = 10.5e-12            # vout in h1: load, cs, and the flipped pair through the summing node
LINEAR_STEP = 0.15              # what is left to settle linearly when slewing ends

# hv switches
COX = 4.6e-3                    # F/m2, thick gate oxide
GATE_LENGTH = 0.43e-6

# switch widths in um, nmos or (nmos, pmos)
Widths = namedtuple("Widths", "cf_reset csa_preset csb_preset cs_out cs_cmr cs_cml cs_sum cf_in cf_out")
FIRST_CUT = Widths(cf_reset=1, csa_preset=(2, 6), csb_preset=0, cs_out=(2, 6), cs_cmr=2, cs_cml=2, cs_sum=2,
                   cf_in=2, cf_out=(2, 6))
BUILT = Widths(cf_reset=4, csa_preset=(4, 12), csb_preset=4, cs_out=(4, 12), cs_cmr=4, cs_cml=3, cs_sum=6,
               cf_in=2, cf_out=(2, 6))
NARROW_SAMPLING = BUILT._replace(cs_out=(2, 6), cs_cmr=2)
WIDTH_SETS = (("first cut", FIRST_CUT), ("built", BUILT), ("first-cut cs sampling", NARROW_SAMPLING))
RESET_WIDTHS = (1, 2, 4)
FLIP_BOTTOM = 2
FLIP_TOP = (2, 6)

# corners of signoff/athel.limits.toml
# gap and early edge are the shortest of the five-code run at each corner (commit b3fdaf1)
Corner = namedtuple("Corner", "vdda temp passives gap early")
CORNERS = {
    "tt": Corner(3.3, 27, 1.0, 19.7e-9, 6.7e-9),
    "ss_hot": Corner(3.0, 85, 1.1, 23.4e-9, 8.0e-9),
    "ss_cold": Corner(3.0, -20, 1.1, 23.9e-9, 8.1e-9),
    "ff_cold": Corner(3.6, -20, 0.9, 16.1e-9, 5.4e-9),
}
HALF_PERIOD = 250e-9
# a gate line rises through its driver's pass gate about 5 ns after its phase (cf_rst at ss_hot);
# its fall is taken as undelayed, which shortens every window
LINE_DELAY = 5e-9

# on-resistance of one 1 um switch in kohm um, gate at vdda (nmos, l 0.45 um) or at 0 (pmos,
# l 0.4 um), both ends at 0.6, 1.8 and 2.4 V; printed by benches/switches.sp through signoff sim
# at each corner
SWITCH_LEVELS = (0.6, 1.8, 2.4)
SWITCH_KOHM_UM = {
    "tt": {"nmos": (1.7731, 4.6395, 1856.6), "pmos": (1.435e10, 13.53, 6.7973)},
    "ss_hot": {"nmos": (2.6261, 16.988, 1.7331e7), "pmos": (4.8806e7, 15.226, 8.5157)},
    "ss_cold": {"nmos": (1.7236, 11.814, 6.5792e9), "pmos": (8.2332e11, 13.155, 7.0249)},
    "ff_cold": {"nmos": (1.281, 2.2772, 7.3412), "pmos": (7.9116e11, 11.95, 5.5965)},
}

# current of the cf reset pair (two 1 um nmos in series through vcm) against the voltage on cf,
# from the same deck
RESET_LEVELS = (0.3, 0.6, 0.9, 1.2, 1.5, 1.8)
RESET_PAIR_UA = {
    "tt": (83.131, 158.46, 221.07, 268.73, 301.99, 323.65),
    "ss_hot": (55.995, 105.97, 145.97, 174.46, 192.77, 204.03),
    "ss_cold": (84.073, 153.5, 202.16, 231.34, 247.18, 256.01),
    "ff_cold": (115.17, 220.14, 308.78, 378.64, 430.04, 465.39),
}

# ota tail and short-circuit transconductance from the same deck; unity-gain frequencies and the
# lowest phase margin from benches/loop.sp
Ota = namedtuple("Ota", "tail gm unity_flip unity_transfer margin")
OTA = {
    "tt": Ota(142.15e-6, 1.0560e-3, 18.78e6, 10.79e6, 61.9),
    "ss_hot": Ota(142.89e-6, 0.92258e-3, 19.20e6, 9.60e6, 60.3),
    "ss_cold": Ota(110.42e-6, 0.96278e-3, 17.60e6, 9.55e6, 61.7),
    "ff_cold": Ota(147.89e-6, 1.2227e-3, 19.70e6, 12.24e6, 63.3),
}

# wire and plate loads of the schematics
VCM = 0.6
VOUT_WIRE = 0.16e-12            # summer, top level and ota output
TOP_PLATES = 0.08e-12           # both top plates of the flipped pair
CF_PLATES = (0.03e-12, 0.035e-12)


def ktc(capacitance, temperature=HOT):
    return math.sqrt(BOLTZMANN * temperature / capacitance)


def ota_sampled_noise(feedback, load, temperature=HOT):
    """rms noise of a single-stage ota in feedback, integrated over its own bandwidth."""
    return math.sqrt(2 * GAMMA * NOISE_FACTOR * BOLTZMANN * temperature / (feedback * load))


def noise_table():
    flip_feedback = PAIR / (PAIR + SUM_NODE)
    hold_feedback = CF / (CF + SUM_NODE)
    flip_load = LOAD + CS + PAIR * SUM_NODE / (PAIR + SUM_NODE)
    hold_load = LOAD + CF * (1 - hold_feedback)
    rows = [
        ("two dacs, kT/C of each 6 pF pair after its flip", math.sqrt(2) * ktc(PAIR)),
        ("two cs samples and two transfers, 5 pF", 2 * ktc(CS)),
        ("ota sampled in h1 and h3", math.sqrt(2) * ota_sampled_noise(flip_feedback, flip_load)),
        ("ota in the hold", ota_sampled_noise(hold_feedback, hold_load)),
    ]
    total = math.sqrt(sum(value ** 2 for _, value in rows))
    return rows, total


def gain_error_lsb(gain_db, v1=0.9):
    """Charge that cs takes from the summing node after h2 but not after h4 (V1 short by 1.08/A)."""
    gain = 10 ** (gain_db / 20)
    return 1.08 * v1 / gain / LSB


def gain_curve_inl_lsb(low_db, high_db, span=1.8, feedback=PAIR / (PAIR + SUM_NODE)):
    """Bow of the end-point line when the gain falls from high_db mid-range to low_db at the ends."""
    return span * abs(1 / 10 ** (low_db / 20) - 1 / 10 ** (high_db / 20)) / feedback / LSB / 2


def slew_and_settle(tail):
    slew_rate = tail / SLEW_LOAD
    slewing = PRESET_STEP / slew_rate
    feedback = PAIR / (PAIR + SUM_NODE)
    bandwidth = GM_PER_AMP * tail / 2 / (2 * math.pi * SLEW_LOAD)
    tau = 1 / (2 * math.pi * feedback * bandwidth)
    left = HALF_PHASE - slewing
    error = LINEAR_STEP * math.exp(-left / tau) if left > 0 else LINEAR_STEP
    return slew_rate, slewing, tau, error / LSB


def injection_lsb(width_n, width_p, nonlinear=0.1, share=0.5, swing=0.9):
    """Signal-dependent charge of a flip gate at vout that reaches the summing node.

    The part linear in the output moves only the gain, so only its nonlinear share counts.
    """
    charge = (width_n + width_p) * GATE_LENGTH * COX * swing / 2
    return nonlinear * share * charge / CF / LSB


def converted(y, epsilon, compensated=True):
    """vout - vcm for a word, both dacs skewed alike, from the exact recursion."""
    from model.splitter import WORD_BITS, dac_output, split, switching
    total = 0.0
    for x in split(y):
        modes = switching(x) if compensated else (1,) * WORD_BITS
        total += dac_output(x, modes, epsilon, vref=VREF)
    return total


def endpoint_inl_lsb(epsilon, compensated=True, codes=range(4096)):
    low = converted(0, epsilon, compensated)
    high = converted(4095, epsilon, compensated)
    step = (high - low) / 4095
    return max(abs(converted(y, epsilon, compensated) - low - y * step) / step for y in codes)


def settling_dnl_lsb(tail):
    """2730 splits as 1365 + 1365 and 2731 as 0 + 2731, so the h1 step grows from 0.6 V to 1.2 V."""
    rate = tail / SLEW_LOAD
    feedback = PAIR / (PAIR + SUM_NODE)
    bandwidth = GM_PER_AMP * tail / 2 / (2 * math.pi * SLEW_LOAD)
    tau = 1 / (2 * math.pi * feedback * bandwidth)
    left = [LINEAR_STEP * math.exp(-(HALF_PHASE - step / rate) / tau) for step in (0.6, 1.2)]
    return abs(left[1] - left[0]) / LSB


def tail_for_settling(error_lsb=0.2):
    """Least typical tail whose slow cold share slews and settles the 1.2 V step in time."""
    tail = 50e-6
    while slew_and_settle(tail * SLOW_COLD_CURRENT)[3] > error_lsb:
        tail += 1e-6
    return tail


def interpolate(points, values, x):
    if not points[0] <= x <= points[-1]:
        raise ValueError(f"{x} lies outside {points[0]} to {points[-1]}")
    for index in range(1, len(points)):
        if x <= points[index]:
            share = (x - points[index - 1]) / (points[index] - points[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])


def switch_resistance(corner, device, width, level):
    """One switch of width um with both ends at level.

    Conductance is interpolated between the measured levels.
    """
    if width <= 0:
        raise ValueError(f"switch width must be positive, got {width} um")
    conductance = [1 / (kohm_um * 1e3) for kohm_um in SWITCH_KOHM_UM[corner][device]]
    return 1 / (interpolate(SWITCH_LEVELS, conductance, level) * width)


def gate_resistance(corner, width, level):
    """An nmos of width um, or a transmission gate given as (nmos, pmos) widths."""
    if isinstance(width, tuple):
        nmos, pmos = width
        return 1 / (1 / switch_resistance(corner, "nmos", nmos, level)
                    + 1 / switch_resistance(corner, "pmos", pmos, level))
    return switch_resistance(corner, "nmos", width, level)


def capacitors(corner):
    """Pair, cs and cf with the corner's cap_cmim."""
    scale = CORNERS[corner].passives
    return PAIR * scale, CS * scale, CF * scale


def clip(current, limit):
    return max(-limit, min(limit, current))


def integrate(derivative, state, duration, step=0.1e-9):
    """Fourth-order Runge-Kutta over duration."""
    if duration <= 0:
        raise ValueError(f"a phase must last, got {duration * 1e9:.3g} ns")
    count = max(1, round(duration / step))
    h = duration / count
    for _ in range(count):
        k1 = derivative(state)
        k2 = derivative([x + h / 2 * k for x, k in zip(state, k1)])
        k3 = derivative([x + h / 2 * k for x, k in zip(state, k2)])
        k4 = derivative([x + h * k for x, k in zip(state, k3)])
        state = [x + h / 6 * (a + 2 * b + 2 * c + d) for x, a, b, c, d in zip(state, k1, k2, k3, k4)]
    return state


# phase windows, each from its gate line's rise
def reset_window(corner):
    return HALF_PERIOD - CORNERS[corner].gap - LINE_DELAY


def flip_window(corner):
    """From the flip gates closing to the phi1e edge, where csb is released."""
    return HALF_PERIOD - CORNERS[corner].gap - CORNERS[corner].early - LINE_DELAY


def transfer_window(corner):
    """From cs_cml and cf_out closing to the phi2e edge, where cs_sum and cf_in open."""
    return HALF_PERIOD - CORNERS[corner].gap - CORNERS[corner].early - LINE_DELAY


def preset_window(corner):
    return CORNERS[corner].gap - LINE_DELAY


# cf reset
def rc_residue(voltage, time, resistance, capacitance):
    if time <= 0 or resistance <= 0 or capacitance <= 0:
        raise ValueError(f"rc residue needs a positive time, resistance and capacitance, "
                         f"got {time}, {resistance}, {capacitance}")
    return voltage * math.exp(-time / (resistance * capacitance))


def reset_capacitance(corner):
    """Cf with the corner's cap_cmim and its two plate loads in series."""
    first, second = CF_PLATES
    return capacitors(corner)[2] + first * second / (first + second)


def reset_residue(corner, width, voltage=VREF):
    """Both reset gates alike, in series through vcm, at their resistance with both ends at vcm."""
    resistance = 2 * switch_resistance(corner, "nmos", width, VCM)
    return rc_residue(voltage, reset_window(corner), resistance, reset_capacitance(corner))


def reset_residue_large_signal(corner, width, voltage=VREF):
    """As reset_residue, but the discharge down to 0.3 V follows the measured current of the pair.

    With 1.8 V across, the pair passes only 0.6 to 0.8 of its small-signal current, so the first
    part of the discharge takes longer than the rc gives.
    """
    if width <= 0:
        raise ValueError(f"switch width must be positive, got {width} um")
    capacitance = reset_capacitance(corner)
    current = [value * 1e-6 * width for value in RESET_PAIR_UA[corner]]
    knee = RESET_LEVELS[0]
    count = 300
    h = (voltage - knee) / count
    inverse = [1 / interpolate(RESET_LEVELS, current, knee + index * h) for index in range(count + 1)]
    large = capacitance * h * (sum(inverse) - (inverse[0] + inverse[-1]) / 2)
    left = reset_window(corner) - large
    if left <= 0:
        raise ValueError(f"the reset window ends {-left * 1e9:.1f} ns before cf is down to {knee} V")
    resistance = 2 * switch_resistance(corner, "nmos", width, VCM)
    return rc_residue(knee, left, resistance, capacitance)


# ota charge and slewing in h1 and h3
def flip_charge(level, cs_start, cs):
    """Charge that the ota delivers from the preset until vout settles at level.

    The flipped pair brings its own charge and the summing node ends where it began, so only the
    load with its wires, the top plates and cs take charge from the ota.
    """
    return (LOAD + VOUT_WIRE + TOP_PLATES) * (level - VREF) + cs * (level - VCM - cs_start)


def flip_time_constant(corner):
    """Closed-loop time constant of h1 or h3, with cs lumped into the load."""
    pair, cs, _ = capacitors(corner)
    feedback = pair / (pair + SUM_NODE)
    load = LOAD + VOUT_WIRE + TOP_PLATES + cs + pair * SUM_NODE / (pair + SUM_NODE)
    return load / (feedback * OTA[corner].gm), feedback


def slewing_time(charge, tail, tau):
    """Slewing ends where the error is the slew rate times tau, so it lasts Q/I - tau."""
    if tail <= 0 or tau <= 0:
        raise ValueError(f"tail and time constant must be positive, got {tail}, {tau}")
    return max(abs(charge) / tail - tau, 0.0)


def flip_slewing(corner, level, cs_start):
    """Charge, slewing time, tau, time left and the linear error left at phi1e, in volts."""
    tau, feedback = flip_time_constant(corner)
    tail = OTA[corner].tail
    charge = flip_charge(level, cs_start, capacitors(corner)[1])
    slewing = slewing_time(charge, tail, tau)
    left = flip_window(corner) - slewing
    start = min(abs(charge) / (tail * tau), 1.0) * tail / (feedback * OTA[corner].gm)
    return charge, slewing, tau, left, start * math.exp(-max(left, 0.0) / tau)


# settling of h1 to h4
def preset_hold(corner, widths):
    """Voltage on cs when the preset ends, from 0 V. With csb left floating cs takes no charge."""
    if widths.csb_preset == 0:
        return 0.0
    path = gate_resistance(corner, widths.csa_preset, VREF) + gate_resistance(corner, widths.csb_preset, VCM)
    return (VREF - VCM) - rc_residue(VREF - VCM, preset_window(corner), path, capacitors(corner)[1])


def flip_settling(corner, widths, level, cs_start):
    """h1 or h3 from the preset: errors of the cs sample at phi1e and of vout and csa at phi1.

    vout drives the load, the flipped pair through its gates into the summing node, and cs through
    cs_out and cs_cmr to vcm. The ota is one transconductance clipped at the tail current; its own
    poles are left out because the loop deck gives the h1 and h2 loops 84 to 88 degrees of margin.
    """
    pair, cs, _ = capacitors(corner)
    ota = OTA[corner]
    load = LOAD + VOUT_WIRE + TOP_PLATES
    pair_path = gate_resistance(corner, FLIP_BOTTOM, VCM) + gate_resistance(corner, FLIP_TOP, level) / 2
    cs_path = gate_resistance(corner, widths.cs_out, level) + gate_resistance(corner, widths.cs_cmr, VCM)
    target = level - VCM

    def network(state, sampling):
        vout, node, held, sample = state
        flip = (vout - held - node) / pair_path
        into_cs = (vout - sample - VCM) / cs_path if sampling else 0.0
        drive = clip(ota.gm * (VCM - node), ota.tail)
        return [(drive - flip - into_cs) / load, flip / SUM_NODE, flip / pair, into_cs / cs]

    state = integrate(lambda x: network(x, True), [VREF, VCM, target, cs_start], flip_window(corner))
    sample_error = state[3] - target
    state = integrate(lambda x: network(x, False), state, CORNERS[corner].early)
    return sample_error, state[0] - level


def transfer_settling(corner, widths, vout_start, cf_start, held):
    """h2 or h4: cs, holding held, empties through cs_cml and cs_sum onto cf across the ota.

    Returns the charge left on cs at the phi2e edge as volts at the output; it is lost when cs_sum
    opens.
    """
    _, cs, cf = capacitors(corner)
    ota = OTA[corner]
    load = LOAD + VOUT_WIRE
    level = min(max(VCM + cf_start + held * cs / cf, SWITCH_LEVELS[0]), SWITCH_LEVELS[-1])
    cf_path = gate_resistance(corner, widths.cf_out, level) + gate_resistance(corner, widths.cf_in, VCM)
    cs_path = gate_resistance(corner, widths.cs_cml, VCM) + gate_resistance(corner, widths.cs_sum, VCM)

    def network(state):
        vout, node, feedback, sample = state
        through_cf = (vout - feedback - node) / cf_path
        from_cs = (VCM - sample - node) / cs_path
        drive = clip(ota.gm * (VCM - node), ota.tail)
        return [(drive - through_cf) / load, (through_cf + from_cs) / SUM_NODE, through_cf / cf, from_cs / cs]

    state = integrate(network, [VCM + vout_start, VCM, cf_start, held], transfer_window(corner))
    return -cs * state[3] / cf


FLIP_CASES = {"h1": (0.0, 0.9), "h3": (0.0, 1.2, 1.8)}
TRANSFER_CASES = {"h2": ((0.9, 0.0),), "h4": ((0.9, 0.9), (0.0, 1.8))}


def settling_rows(corner, widths):
    """Every case of every phase: phase, v1 or v2, and the errors in LSB."""
    _, cs, cf = capacitors(corner)
    start = preset_hold(corner, widths)
    rows = []
    for phase, steps in FLIP_CASES.items():
        for step in steps:
            sample, vout = flip_settling(corner, widths, VCM + step, start)
            rows.append((phase, step, sample / LSB, vout / LSB))
    for phase, cases in TRANSFER_CASES.items():
        for first, second in cases:
            if phase == "h2":
                error = transfer_settling(corner, widths, first, 0.0, first)
                rows.append((phase, first, error / LSB, None))
            else:
                error = transfer_settling(corner, widths, second, first * cs / cf, second)
                rows.append((phase, second, error / LSB, None))
    return rows


def settling_worst(corner, widths):
    """Largest error of each phase and their sum, in LSB."""
    worst = {}
    for phase, _, error, _ in settling_rows(corner, widths):
        worst[phase] = max(worst.get(phase, 0.0), abs(error))
    return worst, sum(worst.values())


SETTLING_CODES = (0, 1365, 2047, 2048, 2730, 2731, 4095)


def settling_error(corner, widths, y):
    """Output error of word y left by h1 to h4, in volts, each phase starting settled.

    Cs/Cf is one, so the sample errors of h1 and h3 and the charge left behind in h2 and h4 add
    at the output as they are.
    """
    from model.splitter import check_word, split
    _, cs, cf = capacitors(corner)
    first, second = (x * VREF / 4096 for x in split(check_word(y)))
    start = preset_hold(corner, widths)
    h1 = flip_settling(corner, widths, VCM + first, start)[0]
    h2 = transfer_settling(corner, widths, first, 0.0, first)
    h3 = flip_settling(corner, widths, VCM + second, start)[0]
    h4 = transfer_settling(corner, widths, second, first * cs / cf, second)
    return h1 + h2 + h3 + h4


def settling_by_code(corner, widths, codes=SETTLING_CODES):
    """Largest error over the codes and the largest distance from their end-point line, in LSB."""
    from model.endpoint import endpoint_errors
    errors = {y: settling_error(corner, widths, y) for y in codes}
    largest = max(abs(error) for error in errors.values())
    endpoint = endpoint_errors({y: y * LSB + error for y, error in errors.items()})
    return largest / LSB, max(abs(value) for value in endpoint.values())


def supply_table(tail=TAIL_TT):
    rows = [
        ("ota, both sinks at 1.1 times the tail", 2 * SINK_RATIO * tail),
        ("bias", BIAS_CURRENT),
        ("clkgen, level shifters, latches, drivers", LOGIC_CURRENT),
        ("controller at vddd", CONTROLLER_CURRENT),
    ]
    return rows, sum(value for _, value in rows)


def inl_table(gain_db=85, epsilon=0.0025):
    rows = [
        ("residual epsilon squared", endpoint_inl_lsb(epsilon, codes=range(0, 4096, 7))),
        ("signal-dependent injection, flip gates 2/6 um", injection_lsb(2e-6, 6e-6)),
        (f"ota finite gain at {gain_db} dB", gain_error_lsb(gain_db) + gain_curve_inl_lsb(gain_db, gain_db + 10)),
        ("incomplete settling at tt", slew_and_settle(TAIL_TT)[3]),
        ("capacitor voltage coefficient and junctions (allocation)", 0.10),
        ("charge lost in summing-node excursions (allocation)", 0.10),
    ]
    return rows, sum(value for _, value in rows)


def main():
    print("INL at typical, worst-case sum")
    rows, total = inl_table()
    for label, value in rows:
        print(f"  {label:58s} {value:6.3f} LSB")
    print(f"  {'total, limit 1 LSB':58s} {total:6.3f} LSB")

    print("\nSupply current at typical")
    rows, total = supply_table()
    for label, value in rows:
        print(f"  {label:45s} {value * 1e3:6.3f} mA")
    print(f"  {'total, limit 0.45 mA':45s} {total * 1e3:6.3f} mA")
    needed = tail_for_settling()
    print(f"  a tail of {needed * 1e6:.0f} uA at tt settles the ss_cold step to 0.2 LSB; "
          f"the total is then {supply_table(needed)[1] * 1e3:.3f} mA")

    print("\nNoise at 85 C")
    rows, total = noise_table()
    for label, value in rows:
        print(f"  {label:52s} {value * 1e6:6.1f} uV")
    print(f"  {'total, limit 120 uV':52s} {total * 1e6:6.1f} uV")

    print("\nOTA finite gain")
    for gain in (75, 80, 85, 90):
        print(f"  {gain} dB: h2 loss {gain_error_lsb(gain):.3f} LSB at V1 0.9 V, "
              f"bow {gain_curve_inl_lsb(gain, gain + 10):.3f} LSB for 10 dB less gain at the ends")

    print("\nSlewing and settling of the 1.2 V step in 205 ns")
    for label, tail in (("tt", TAIL_TT), ("ss_cold", TAIL_TT * SLOW_COLD_CURRENT)):
        rate, slewing, tau, error = slew_and_settle(tail)
        print(f"  {label:8s} tail {tail * 1e6:5.1f} uA: {rate / 1e6:5.1f} V/us, slewing {slewing * 1e9:5.1f} ns, "
              f"tau {tau * 1e9:4.1f} ns, left {error:.2g} LSB")

    print("\nSignal-dependent injection of a flip gate at vout")
    for width_n, width_p in ((1e-6, 3e-6), (2e-6, 6e-6), (4e-6, 12e-6)):
        print(f"  n {width_n * 1e6:.0f} um, p {width_p * 1e6:.0f} um: {injection_lsb(width_n, width_p):.3f} LSB")

    print("\nResidual epsilon squared, end-point INL over 4096 codes")
    for epsilon in (0.0025, 0.005):
        print(f"  epsilon {epsilon}: compensated {endpoint_inl_lsb(epsilon):.4f} LSB, "
              f"plain switching {endpoint_inl_lsb(epsilon, compensated=False):.3f} LSB")

    print("\nDNL at the 2730 to 2731 step from h1 settling")
    for label, tail in (("tt", TAIL_TT), ("ss_cold", TAIL_TT * SLOW_COLD_CURRENT)):
        print(f"  {label:8s} {settling_dnl_lsb(tail):.3g} LSB")

    print("\nSwitches and OTA by corner, from benches/switches.sp and benches/loop.sp")
    print(f"  {'':8s} {'nmos 0.6':>8s} {'nmos 1.8':>8s} {'pmos 1.8':>8s} {'pmos 2.4':>8s} kohm um "
          f"{'tail':>6s} {'gm':>6s} {'unity h1, h2':>13s} {'margin':>6s}")
    for corner, ota in OTA.items():
        nmos, pmos = SWITCH_KOHM_UM[corner]["nmos"], SWITCH_KOHM_UM[corner]["pmos"]
        print(f"  {corner:8s} {nmos[0]:8.2f} {nmos[1]:8.2f} {pmos[1]:8.2f} {pmos[2]:8.2f} {'':7s} "
              f"{ota.tail * 1e6:4.0f} uA {ota.gm * 1e3:4.2f} mS {ota.unity_flip / 1e6:5.1f}, "
              f"{ota.unity_transfer / 1e6:4.1f} MHz {ota.margin:4.1f} deg")

    print(f"\nCf reset residue of {VREF} V at the end of h1 (limit 0.05 LSB): rc, and rc after the "
          f"measured large-signal start; first cut {FIRST_CUT.cf_reset} um, built {BUILT.cf_reset} um")
    for corner in CORNERS:
        cells = []
        for width in RESET_WIDTHS:
            tau = 2 * switch_resistance(corner, "nmos", width, VCM) * reset_capacitance(corner)
            cells.append(f"{width} um tau {tau * 1e9:4.1f} ns {reset_residue(corner, width) / LSB:8.2g} "
                         f"{reset_residue_large_signal(corner, width) / LSB:8.2g}")
        print(f"  {corner:8s} {reset_window(corner) * 1e9:5.1f} ns: " + " | ".join(cells) + " LSB")

    print("\nOTA charge in h1 and h3 from the preset, and slewing at each corner's tail")
    print(f"  {'':8s} {'':14s} {'step':>6s} {'charge':>8s} {'cs empty':>8s} {'slewing':>8s} {'tau':>6s} "
          f"{'left':>7s} {'linear error':>12s}")
    for corner in CORNERS:
        for label, level in (("h1, h3 code 0", VCM), ("h3 code 4095", VCM + VREF)):
            charge, slewing, tau, left, error = flip_slewing(corner, level, VREF - VCM)
            empty = flip_charge(level, 0.0, capacitors(corner)[1])
            print(f"  {corner:8s} {label:14s} {level - VREF:+5.1f} V {charge * 1e12:+6.2f} pC {empty * 1e12:+6.2f} pC "
                  f"{slewing * 1e9:5.1f} ns {tau * 1e9:4.1f} ns {left * 1e9:5.1f} ns {error / LSB:9.2g} LSB")

    print("\nSettling of h1 to h4 at ss_hot, wcs passives (LSB): cs sample at phi1e and vout at phi1,")
    print("or charge left on cs at phi2e")
    sets = [(name, settling_rows("ss_hot", widths)) for name, widths in WIDTH_SETS]
    for name, widths in WIDTH_SETS:
        print(f"  {name}: cs holds {preset_hold('ss_hot', widths):.3f} V after the preset")
    print(f"  {'':10s} " + " ".join(f"{name:>24s}" for name, _ in sets))
    for index, (phase, step, _, _) in enumerate(sets[0][1]):
        cells = []
        for _, rows in sets:
            _, _, error, vout = rows[index]
            cells.append(f"{error:+9.4f} {vout:+9.4f}" if vout is not None else f"{error:+9.4f} {'':9s}")
        print(f"  {phase} {step:3.1f} V " + " ".join(f"{cell:>24s}" for cell in cells))

    print("\nSettling at every corner (limit 0.2 LSB): worst of each phase, their sum, and over codes "
          f"{', '.join(map(str, SETTLING_CODES))}")
    print(f"  {'':8s} {'':24s} {'h1':>6s} {'h2':>6s} {'h3':>6s} {'h4':>6s} {'sum':>6s} {'codes':>6s} {'line':>6s}")
    for corner in CORNERS:
        for name, widths in WIDTH_SETS:
            worst, total = settling_worst(corner, widths)
            largest, endpoint = settling_by_code(corner, widths)
            print(f"  {corner:8s} {name:24s} " + " ".join(f"{worst[phase]:6.3f}" for phase in ("h1", "h2", "h3", "h4"))
                  + f" {total:6.3f} {largest:6.3f} {endpoint:6.3f}")


if __name__ == "__main__":
    main()
