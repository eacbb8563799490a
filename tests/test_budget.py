import math

import pytest

from model import budget


def test_ktc_known_value():
    assert budget.ktc(1e-12, 300) == pytest.approx(64.36e-6, rel=1e-3)
    assert budget.ktc(4e-12, 300) == pytest.approx(budget.ktc(1e-12, 300) / 2, rel=1e-9)


def test_noise_lines_match_hand_figures():
    rows, total = budget.noise_table()
    lines = dict(rows)
    assert lines["two dacs, kT/C of each 6 pF pair after its flip"] == pytest.approx(40.6e-6, rel=0.01)
    assert lines["two cs samples and two transfers, 5 pF"] == pytest.approx(62.9e-6, rel=0.01)
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in lines.values())), rel=1e-12)
    assert total < 120e-6


def test_residual_mismatch_is_second_order():
    first = budget.endpoint_inl_lsb(0.0025, codes=range(0, 4096, 13))
    second = budget.endpoint_inl_lsb(0.005, codes=range(0, 4096, 13))
    assert first < 0.03
    assert second / first == pytest.approx(4, rel=0.1)
    plain = budget.endpoint_inl_lsb(0.0025, compensated=False, codes=range(0, 4096, 13))
    assert plain > 100 * first


def test_slewing_takes_step_over_rate():
    rate, slewing, tau, left = budget.slew_and_settle(105e-6)
    assert rate == pytest.approx(105e-6 / 10.5e-12)
    assert slewing == pytest.approx(1.2 / 10e6)
    assert left > budget.slew_and_settle(2 * 105e-6)[3]


def test_more_gain_loses_less():
    assert budget.gain_error_lsb(85) < budget.gain_error_lsb(75)
    assert budget.gain_error_lsb(80) / budget.gain_error_lsb(86) == pytest.approx(2, rel=0.01)


def test_settling_tail_meets_its_own_target():
    tail = budget.tail_for_settling()
    assert budget.slew_and_settle(tail * budget.SLOW_COLD_CURRENT)[3] <= 0.2
    assert budget.slew_and_settle((tail - 2e-6) * budget.SLOW_COLD_CURRENT)[3] > 0.2


def test_rc_residue_known_answer():
    assert budget.rc_residue(1.8, 100e-9, 2e3, 10e-12) == pytest.approx(1.8 * math.exp(-5), rel=1e-12)
    resistance = 2 * 2626.1
    capacitance = 5.5e-12 + 0.03e-12 * 0.035e-12 / 0.065e-12
    expected = 1.8 * math.exp(-221.6e-9 / (resistance * capacitance)) / budget.LSB
    assert budget.reset_residue("ss_hot", 1) / budget.LSB == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(1.95, rel=0.01)


def test_reset_time_constant_matches_schematic():
    tau = 2 * budget.switch_resistance("ss_hot", "nmos", 1, budget.VCM) * budget.reset_capacitance("ss_hot")
    assert tau == pytest.approx(29e-9, rel=0.05)
    assert budget.switch_resistance("ss_hot", "nmos", 4, budget.VCM) == pytest.approx(2626.1 / 4, rel=1e-6)


def test_wider_reset_leaves_less_and_large_signal_start_leaves_more():
    for corner in budget.CORNERS:
        residues = [budget.reset_residue(corner, width) for width in (1, 2, 4)]
        assert residues[0] > residues[1] > residues[2]
        assert budget.reset_residue_large_signal(corner, 1) > budget.reset_residue(corner, 1)


def test_transmission_gate_takes_the_stronger_device():
    gate = budget.gate_resistance("ss_hot", (2, 6), 2.4)
    pmos = budget.switch_resistance("ss_hot", "pmos", 6, 2.4)
    assert gate == pytest.approx(pmos, rel=1e-3)
    assert budget.gate_resistance("ss_hot", (6, 2), 2.4) > 2 * gate


def test_flip_charge_of_known_steps():
    load = budget.LOAD + budget.VOUT_WIRE + budget.TOP_PLATES
    assert budget.flip_charge(0.6, 1.2, 5e-12) == pytest.approx(-1.2 * load - 1.2 * 5e-12, rel=1e-12)
    assert budget.flip_charge(2.4, 0.0, 5e-12) == pytest.approx(0.6 * load + 1.8 * 5e-12, rel=1e-12)
    assert budget.flip_charge(1.8, 1.2, 5e-12) == pytest.approx(0, abs=1e-20)
    assert budget.slewing_time(-12e-12, 120e-6, 10e-9) == pytest.approx(90e-9, rel=1e-12)


def test_settling_falls_with_wider_switches():
    built = budget.settling_worst("ss_hot", budget.FIRST_CUT)[0]
    proposed = budget.settling_worst("ss_hot", budget.BUILT)[0]
    assert built["h3"] > 0.2 > proposed["h3"]
    assert built["h4"] > 0.2 > proposed["h4"]
    narrow = budget.BUILT._replace(cs_cml=2, cs_sum=2)
    wide = budget.BUILT._replace(cs_cml=8, cs_sum=8)
    assert abs(budget.transfer_settling("ss_hot", wide, 1.8, 0.0, 1.8)) < abs(
        budget.transfer_settling("ss_hot", narrow, 1.8, 0.0, 1.8))


def test_transfer_moves_cs_onto_cf():
    error = budget.transfer_settling("tt", budget.BUILT, 0.9, 0.0, 0.9)
    assert abs(error) < 0.01 * budget.LSB
    assert budget.transfer_settling("tt", budget.BUILT, 0.0, 0.0, 0.0) == pytest.approx(0, abs=1e-12)


def test_garbled_inputs_raise():
    with pytest.raises(ValueError):
        budget.switch_resistance("ss_hot", "nmos", -1, budget.VCM)
    with pytest.raises(ValueError):
        budget.reset_residue("tt", 0)
    with pytest.raises(ValueError):
        budget.reset_residue_large_signal("tt", -4)
    with pytest.raises(ValueError):
        budget.rc_residue(1.8, 0.0, 1e3, 5e-12)
    with pytest.raises(ValueError):
        budget.integrate(lambda state: [0.0], [0.0], 0.0)
    with pytest.raises(ValueError):
        budget.switch_resistance("tt", "nmos", 2, 3.0)
    with pytest.raises(ValueError):
        budget.slewing_time(1e-12, 0.0, 10e-9)
    with pytest.raises(ValueError):
        budget.settling_error("tt", budget.BUILT, 4096)
    with pytest.raises(ValueError):
        budget.settling_by_code("tt", budget.BUILT, codes=(0, 2048))
    with pytest.raises(KeyError):
        budget.reset_residue("nokit", 4)
