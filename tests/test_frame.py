import pytest

from model.frame import (
    BIT,
    ENABLES,
    FRAME_CYCLES,
    PHASE_CLOCK_BIT,
    PHI1_MASK,
    PHI2_MASK,
    Controller,
    cycle_enables,
    pin_halves,
    pin_word,
    plain_switching,
)
from model.splitter import split, switching


def high_in(enables, name):
    return [cycle for cycle, word in enumerate(enables) if word >> BIT[name] & 1]


def test_enable_order():
    assert len(ENABLES) == 13
    assert ENABLES[0] == "d1_c1ref" and ENABLES[4] == "d1_flip" and ENABLES[9] == "d2_flip"
    assert ENABLES[10] == "samp" and ENABLES[11] == "s1" and ENABLES[12] == "xfer"
    assert PHI1_MASK == 0x7FF
    assert PHI2_MASK == 0x1800
    assert PHASE_CLOCK_BIT == 13


def test_fixed_cycles():
    enables = cycle_enables(0)
    assert high_in(enables, "d1_c1gnd") == list(range(5, 18))
    assert high_in(enables, "d2_c2gnd") == [5]
    assert high_in(enables, "d1_flip") == [18]
    assert high_in(enables, "d2_flip") == [19]
    for name in ("samp", "xfer"):
        assert high_in(enables, name) == [18, 19]
    assert high_in(enables, "s1") == list(range(5, 18))
    assert all(word == 0 for word in enables[:5])


def test_known_word_2047():
    # 2047 = 1023 + 1024, so DAC1 converts 1023 and DAC2 converts 1024
    assert split(2047) == (1023, 1024)
    enables = cycle_enables(2047)
    t1 = switching(1023)
    t2 = switching(1024)
    assert t1 == (-1, 1, -1, 1, -1, 1, -1, 1, -1, 1, -1, 1)
    assert t2 == (1,) * 12

    assert high_in(enables, "d1_c2ref") == [6 + i for i in range(10) if t1[i] == -1]
    assert high_in(enables, "d1_c1ref") == [6 + i for i in range(10) if t1[i] == 1]
    assert high_in(enables, "d1_c1gnd") == [5, 17]
    assert high_in(enables, "d1_c2gnd") == [5, 16]
    assert high_in(enables, "d2_c1ref") == [16]
    assert high_in(enables, "d2_c1gnd") == [5] + list(range(6, 16)) + [17]
    assert high_in(enables, "d2_c2ref") == []
    assert high_in(enables, "d2_c2gnd") == [5]


def test_one_charging_gate_per_step():
    for y in (0, 1, 1365, 2047, 2048, 2731, 4095):
        enables = cycle_enables(y)
        for cycle in range(6, 18):
            for dac in ("d1", "d2"):
                gates = [f"{dac}_{plate}" for plate in ("c1ref", "c1gnd", "c2ref", "c2gnd")]
                assert sum(enables[cycle] >> BIT[g] & 1 for g in gates) == 1


def test_plain_switching_uses_c1_only():
    assert plain_switching() == (1,) * 12
    assert plain_switching(4) == (1, 1, 1, 1)


def test_phi1_enables_lead_by_half_a_cycle():
    halves = pin_halves(5)
    enables = cycle_enables(5)
    assert halves[2 * 5] == enables[5] | 1 << PHASE_CLOCK_BIT
    assert halves[2 * 5 + 1] & PHI1_MASK == enables[6] & PHI1_MASK
    assert halves[2 * 5 + 1] & PHI2_MASK == enables[5] & PHI2_MASK
    assert halves[2 * 19 + 1] == enables[19] & PHI2_MASK
    assert halves[2 * 19 + 1] == 1 << BIT["xfer"]


def phase_clock_cycles(halves):
    return [k // 2 for k, word in enumerate(halves) if word >> PHASE_CLOCK_BIT & 1]


def test_phase_clock_runs_in_cycles_that_switch():
    assert phase_clock_cycles(pin_halves(2047)) == [0] + list(range(5, 20))
    assert phase_clock_cycles(pin_halves(2047, after_frame=False)) == list(range(5, 20))
    # only ever in the clk-high half
    assert all(word >> PHASE_CLOCK_BIT == 0 for word in pin_halves(4095)[1::2])


def test_pin_word_known_answer():
    assert pin_word(0x1C10, 0x0005) == (0x1C10, 0x1805)
    assert pin_word(0x1C10, 0x0005, True) == (0x3C10, 0x1805)
    assert pin_word(0x0005, 0x1C10) == (0x0005, 0x0410)


def run(controller, steps):
    return [controller.step(*step) for step in steps]


def test_controller_refresh_and_strobe():
    controller = Controller()
    idle = run(controller, [(0, 0, 0)] * 2 + [(1, 0, 0)] * 4)
    assert all(half == (0, 0) for half in idle)

    first = run(controller, [(1, 1, 100)] + [(1, 0, 0)] * 19)
    assert [h for pair in first for h in pair] == pin_halves(100, after_frame=False)

    # a strobe inside the frame loads the next frame's word only
    second = run(controller, [(1, 0, 0)] * 9 + [(1, 1, 3000)] + [(1, 0, 0)] * 10)
    assert [h for pair in second for h in pair] == pin_halves(100)
    third = run(controller, [(1, 0, 0)] * FRAME_CYCLES)
    assert [h for pair in third for h in pair] == pin_halves(3000)


def test_controller_ignores_strobe_before_release():
    controller = Controller()
    early = run(controller, [(0, 0, 0), (1, 1, 5), (1, 1, 5), (1, 0, 0), (1, 0, 0)])
    assert all(half == (0, 0) for half in early)
    late = run(controller, [(1, 1, 7)] + [(1, 0, 0)] * 19)
    assert [h for pair in late for h in pair] == pin_halves(7, after_frame=False)


@pytest.mark.parametrize("cycle, phase_clock", [(19, 1), (3, 0), (4, 1), (0, 0)])
def test_reset_keeps_the_phase_clock_decided_before_it(cycle, phase_clock):
    # rst_n asserted in a cycle, so low at the edge that starts the next one
    controller = Controller()
    run(controller, [(0, 0, 0)] * 2 + [(1, 0, 0)] * 2 + [(1, 1, 2731)] + [(1, 0, 0)] * (FRAME_CYCLES + cycle))
    assert controller.cycle == cycle
    assert controller.step(0, 0, 0) == (phase_clock << PHASE_CLOCK_BIT, 0)
    assert controller.step(0, 0, 0) == (0, 0)
    assert run(controller, [(1, 0, 0)] * 2) == [(0, 0)] * 2
    released = run(controller, [(1, 1, 2731)] + [(1, 0, 0)] * 19)
    assert [h for pair in released for h in pair] == pin_halves(2731, after_frame=False)


def test_controller_garbled_inputs_fail():
    controller = Controller()
    with pytest.raises(ValueError):
        controller.step(2, 0, 0)
    with pytest.raises(TypeError):
        controller.step(1, 1, None)
    with pytest.raises(ValueError):
        controller.step(1, 1, 4096)
