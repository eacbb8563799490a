"""Switch enables of the conversion frame, the reference of the controller."""

from .splitter import WORD_BITS, check_word, split, switching

ENABLES = (
    "d1_c1ref", "d1_c1gnd", "d1_c2ref", "d1_c2gnd", "d1_flip",
    "d2_c1ref", "d2_c1gnd", "d2_c2ref", "d2_c2gnd", "d2_flip",
    "samp", "s1", "xfer",
)
BIT = {name: i for i, name in enumerate(ENABLES)}
PHI1_MASK = (1 << BIT["s1"]) - 1
PHI2_MASK = ((1 << len(ENABLES)) - 1) & ~PHI1_MASK
PHASE_CLOCK_BIT = len(ENABLES)

FRAME_CYCLES = 20
CLEAR_CYCLE = 5
FIRST_BIT_CYCLE = 6
HOLD_CYCLES = (18, 19)

# cycle 0 ends the previous frame's h4
PHASE_CLOCK_CYCLES = (0,) + tuple(range(CLEAR_CYCLE, FRAME_CYCLES))


def plain_switching(bits=WORD_BITS):
    """Mode I at every step, the uncompensated sequence."""
    return (1,) * bits


def _charge(prefix, bit_value, mode):
    plate = "c1" if mode == 1 else "c2"
    target = "ref" if bit_value else "gnd"
    return 1 << BIT[f"{prefix}_{plate}{target}"]


def cycle_enables(y):
    """The 13-bit enable word of each of the 20 cycles of a frame converting y.

    Bits 0 to 10 act in the cycle's phi1 and bits 11 and 12 in its phi2.
    """
    check_word(y, WORD_BITS, "y")
    words = split(y)
    modes = [switching(x) for x in words]
    enables = [0] * FRAME_CYCLES

    enables[CLEAR_CYCLE] = sum(1 << BIT[name] for name in ("d1_c1gnd", "d1_c2gnd", "d2_c1gnd", "d2_c2gnd"))
    for i in range(WORD_BITS):
        cycle = FIRST_BIT_CYCLE + i
        for prefix, x, t in zip(("d1", "d2"), words, modes):
            enables[cycle] |= _charge(prefix, (x >> i) & 1, t[i])
    for cycle in range(CLEAR_CYCLE, FIRST_BIT_CYCLE + WORD_BITS):
        enables[cycle] |= 1 << BIT["s1"]

    first, second = HOLD_CYCLES
    enables[first] |= 1 << BIT["d1_flip"]
    enables[second] |= 1 << BIT["d2_flip"]
    for cycle in HOLD_CYCLES:
        for name in ("samp", "xfer"):
            enables[cycle] |= 1 << BIT[name]
    return enables


def pin_word(current, following, phase_clock=False):
    """Controller pins {phase_clk, ctl} in the two halves of a cycle.

    phi1-class enables are launched at the falling edge before their cycle,
    so the phi2 half already shows the next cycle's phi1 enables. phase_clk
    is clk gated, so it can only be high in the clk-high half.
    """
    high = current | (1 << PHASE_CLOCK_BIT if phase_clock else 0)
    low = (current & PHI2_MASK) | (following & PHI1_MASK)
    return high, low


def pin_halves(y, after_frame=True):
    """Pins in each half-cycle of a frame that is followed by another frame.

    after_frame tells whether a frame came before, whose h4 cycle 0 ends.
    """
    enables = cycle_enables(y)
    halves = []
    for cycle in range(FRAME_CYCLES):
        following = enables[cycle + 1] if cycle + 1 < FRAME_CYCLES else 0
        phase_clock = cycle in PHASE_CLOCK_CYCLES and (cycle > 0 or after_frame)
        halves.extend(pin_word(enables[cycle], following, phase_clock))
    return halves


class Controller:
    """Cycle-level reference of the controller's sequencing.

    step() takes the inputs held before one rising clock edge and returns
    the pins in the clk-high and clk-low halves of the cycle that the edge starts.
    """

    def __init__(self):
        self.reset_history = [0, 0]
        self.phase_clock_next = False
        self._clear()

    def _clear(self):
        self.word = 0
        self.frame_word = 0
        self.running = False
        self.cycle = 0
        self.enables = [0] * FRAME_CYCLES

    def step(self, rst_n, strobe, y):
        for name, value in (("rst_n", rst_n), ("strobe", strobe)):
            if value not in (0, 1) or isinstance(value, float):
                raise ValueError(f"{name} must be 0 or 1, got {value!r}")
        if strobe:
            check_word(y, WORD_BITS, "y")

        # the clock gate was set in the previous cycle and ignores the reset
        phase_clock = self.phase_clock_next
        self.phase_clock_next = False

        # two-flop release of the asynchronous reset
        released = all(self.reset_history) and rst_n
        self.reset_history = [self.reset_history[1], rst_n]
        if not released:
            self._clear()
            return pin_word(0, 0, phase_clock)

        start = self.cycle == FRAME_CYCLES - 1 if self.running else bool(strobe)
        if start:
            self.frame_word = y if strobe else self.word
            self.enables = cycle_enables(self.frame_word)
            self.cycle = 0
            self.running = True
        elif self.running:
            self.cycle += 1
        if strobe:
            self.word = y

        if not self.running:
            return pin_word(0, 0, phase_clock)
        # a refresh frame always follows, so cycle 19 is followed by cycle 0
        self.phase_clock_next = (self.cycle + 1) % FRAME_CYCLES in PHASE_CLOCK_CYCLES
        current = self.enables[self.cycle]
        following = self.enables[self.cycle + 1] if self.cycle + 1 < FRAME_CYCLES else 0
        return pin_word(current, following, phase_clock)
