"""Error, noise and current budget of ATHEL, from which the capacitors and the OTA are sized."""

import math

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


if __name__ == "__main__":
    main()
