"""Word splitting and compensated switching of the two-capacitor serial DAC.

The equations follow P. Rombouts, L. Weyten, J. Raman and S. Audenaert,
"Capacitor Mismatch Compensation for the Quasi-Passive Switched-Capacitor
DAC", IEEE Transactions on Circuits and Systems I, 1998, Sections II and III.
A switching vector holds t[i] for bit i, LSB first: +1 is mode I (C1 is
charged), -1 is mode II (C2 is charged).
"""

from fractions import Fraction

WORD_BITS = 12
LEVELS = WORD_BITS // 2


def check_word(value, bits=WORD_BITS, name="word"):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{name} must be an int, got {type(value).__name__} {value!r}")
    if not 0 <= value < 1 << bits:
        raise ValueError(f"{name} {value} is outside 0 to {(1 << bits) - 1}")
    return value


def _check_bits(bits):
    check_word(bits, 64, "bit count")
    if bits < 1:
        raise ValueError("bit count must be at least 1")


def _check_levels(levels):
    check_word(levels, 32, "level count")
    if levels < 1:
        raise ValueError("level count must be at least 1")


def _check_modes(modes, bits):
    modes = tuple(modes)
    if len(modes) != bits:
        raise ValueError(f"switching vector has {len(modes)} entries, expected {bits}")
    for t in modes:
        if isinstance(t, bool) or not isinstance(t, int) or t not in (1, -1):
            raise ValueError(f"switching vector entries must be +1 or -1, got {t!r}")
    return modes


def compensated_set(levels=LEVELS):
    """S_N for a 2N-bit DAC, built from S_1 by Properties 1 to 3."""
    _check_levels(levels)
    members = {0, 1, 3}
    for n in range(2, levels + 1):
        quarter = 1 << (2 * n - 2)
        lower = set(members)
        shifted = {quarter + x for x in members if x < quarter // 2}
        kept = lower | shifted
        mirrored = {4 * quarter - x for x in kept if x > 0}
        members = kept | mirrored
    return frozenset(members)


def coefficients(x, bits=WORD_BITS):
    """a[i] = (x mod 2^i) - b[i] 2^i, so that 2^n F(x, t) / (eps Vref) = sum t[i] a[i]."""
    _check_bits(bits)
    check_word(x, bits, "x")
    return [(x & ((1 << i) - 1)) - (((x >> i) & 1) << i) for i in range(bits)]


def error_sum(x, modes, bits=WORD_BITS):
    modes = _check_modes(modes, bits)
    return sum(t * a for t, a in zip(modes, coefficients(x, bits)))


def linear_error(x, modes, bits=WORD_BITS):
    """Linearized error of equation (3) in units of eps Vref."""
    return Fraction(error_sum(x, modes, bits), 1 << bits)


def switching(x, bits=WORD_BITS):
    """Greedy switching vector, MSB first, steering the running error sum toward zero."""
    a = coefficients(x, bits)
    modes = [1] * bits
    total = 0
    for i in reversed(range(bits)):
        if a[i] != 0 and total != 0 and (total > 0) == (a[i] > 0):
            modes[i] = -1
        total += modes[i] * a[i]
    return tuple(modes)


# state machine form of the greedy vector, as in the controller
# the running sum of a member is always 0, r, r - 2^i, 2r or 2(r - 2^i) with r = x mod 2^i
ZERO, ABOVE, BELOW, ABOVE_TWICE, BELOW_TWICE = range(5)

MODE_TABLE = {
    (ZERO, 0, 1): (1, ABOVE),
    (ZERO, 1, 1): (1, BELOW),
    (ABOVE, 0, 1): (-1, ZERO),
    (ABOVE, 1, 1): (1, ABOVE_TWICE),
    (BELOW, 0, 1): (1, BELOW_TWICE),
    (BELOW, 1, 0): (-1, ZERO),
    (BELOW, 1, 1): (-1, ZERO),
    (ABOVE_TWICE, 0, 1): (-1, ABOVE),
    (BELOW_TWICE, 1, 1): (-1, BELOW),
}


def switching_by_states(x, bits=WORD_BITS):
    """The greedy vector from a five-state machine; equal to switching() on members of S_N."""
    _check_bits(bits)
    check_word(x, bits, "x")
    modes = [1] * bits
    state = ZERO
    for i in reversed(range(bits)):
        key = (state, (x >> i) & 1, int(x & ((1 << i) - 1) != 0))
        modes[i], state = MODE_TABLE.get(key, (1, ZERO))
    return tuple(modes)


def split(y, levels=LEVELS):
    """y = x1 + x2 with x1 <= x2, both in S_N, by reducing y one level at a time."""
    _check_levels(levels)
    check_word(y, 2 * levels, "y")

    # reduce: each level leaves y* below 2^(2k-2) and records how x1 comes back
    value = y
    steps = []
    for k in range(levels, 1, -1):
        quarter = 1 << (2 * k - 2)
        threshold = (2 * quarter + 1) // 3
        top, low = divmod(value, quarter)
        upper = low >= threshold
        if top == 1 and upper:
            steps.append((quarter, -1))
            value = quarter - low
        else:
            head = 1 if top == 2 and not upper else top
            steps.append((head * quarter, 1))
            value = low

    # rebuild x1 = add[k] + sign[k] x1*
    x = 1 if value == 2 else value
    for add, sign in reversed(steps):
        x = add + sign * x
    return (x, y - x) if 2 * x <= y else (y - x, x)


def dac_output(x, modes, epsilon, bits=WORD_BITS, vref=1):
    """Equation (2) by its recursion, C1 = C(1 - eps) and C2 = C(1 + eps), LSB first."""
    _check_bits(bits)
    check_word(x, bits, "x")
    modes = _check_modes(modes, bits)
    for name, number in (("epsilon", epsilon), ("vref", vref)):
        if isinstance(number, (bool, str)) or number is None:
            raise TypeError(f"{name} must be a number, got {number!r}")
    if not -1 < epsilon < 1:
        raise ValueError(f"epsilon {epsilon} is outside -1 to 1")

    c1 = 1 - epsilon
    c2 = 1 + epsilon
    voltage = 0 * vref
    for i in range(bits):
        level = vref if (x >> i) & 1 else 0 * vref
        if modes[i] == 1:
            voltage = (c1 * level + c2 * voltage) / (c1 + c2)
        else:
            voltage = (c2 * level + c1 * voltage) / (c1 + c2)
    return voltage
