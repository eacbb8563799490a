import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("noise", ROOT / "benches" / "noise.py")
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)

HOT = 273.15 + 85


def noise_text(ota_input, ota_mirror, switch, total=None, device_total=1e-3):
    """ngspice's integrated noise printout for two ota devices and one switch, in volts rms."""
    if total is None:
        total = math.sqrt(ota_input**2 + ota_mirror**2 + switch**2)
    return "\n".join([
        f"onoise_total = {total:.10e}",
        f"onoise_total_n.xota.xinl.nsg13_hv_pmos = {device_total:.10e}",
        f"onoise_total_n.xota.xinl.nsg13_hv_pmos_idid = {ota_input * 0.8:.10e}",
        f"onoise_total_n.xota.xinl.nsg13_hv_pmos_igig = {ota_input * 0.6:.10e}",
        f"onoise_total_n.xota.xinl.nsg13_hv_pmos_flicker = {0:.10e}",
        f"onoise_total_n.xota.xrpl.nr1 = {device_total:.10e}",
        f"onoise_total_n.xota.xrpl.nr1_body thermal noise = {ota_mirror:.10e}",
        f"onoise_total_n.xsum.xncso.nsg13_hv_nmos = {device_total:.10e}",
        f"onoise_total_n.xsum.xncso.nsg13_hv_nmos_idid = {switch:.10e}",
    ])


def test_kt_over_c_of_one_picofarad():
    assert math.sqrt(noise.kt_over_c(1e-12, 300)) == pytest.approx(64.3e-6, abs=0.1e-6)


def test_capacitor_terms_at_85_c():
    terms, total = noise.frame_noise(HOT, 0.0, 0.0)
    assert terms["dac"] == pytest.approx(40.6e-6, abs=0.1e-6)
    assert terms["cs"] == pytest.approx(62.9e-6, abs=0.1e-6)
    assert total == pytest.approx(74.9e-6, abs=0.1e-6)


def test_ota_terms_add_as_squares():
    terms, total = noise.frame_noise(HOT, (30e-6) ** 2, (50e-6) ** 2)
    assert terms["ota_sample"] == pytest.approx(42.43e-6, abs=0.01e-6)
    assert terms["ota_hold"] == pytest.approx(50e-6, abs=0.01e-6)
    assert total == pytest.approx(99.52e-6, abs=0.05e-6)


def test_sample_counts_twice_and_hold_once():
    _, first = noise.frame_noise(HOT, (30e-6) ** 2, (50e-6) ** 2)
    _, second = noise.frame_noise(HOT, (50e-6) ** 2, (30e-6) ** 2)
    assert first == pytest.approx(99.52e-6, abs=0.05e-6)
    assert second == pytest.approx(107.26e-6, abs=0.05e-6)


def test_gain_scales_every_term():
    terms, _ = noise.frame_noise(HOT, (30e-6) ** 2, 0.0, gain=2.0)
    assert terms["dac"] == pytest.approx(81.2e-6, abs=0.2e-6)
    assert terms["ota_sample"] == pytest.approx(84.85e-6, abs=0.02e-6)


@pytest.mark.parametrize("bad", [-1.0, float("nan"), float("inf")])
def test_bad_inputs_fail(bad):
    with pytest.raises(ValueError):
        noise.frame_noise(HOT, bad, 0.0)
    with pytest.raises(ValueError):
        noise.frame_noise(bad, 0.0, 0.0)


def test_share_sums_sources_of_the_ota_only():
    entries = noise.parse_noise(noise_text(20e-6, 10e-6, 40e-6))
    assert noise.total_v(entries) == pytest.approx(math.sqrt(2100e-12), rel=1e-6)
    assert noise.share_v2(entries, ("xota.",)) == pytest.approx(500e-12, rel=1e-6)
    assert noise.share_v2(entries, ("xsum.",)) == pytest.approx(1600e-12, rel=1e-6)


def test_share_ignores_device_totals():
    low = noise.parse_noise(noise_text(20e-6, 10e-6, 40e-6, device_total=1e-9))
    high = noise.parse_noise(noise_text(20e-6, 10e-6, 40e-6, device_total=1e-2))
    assert noise.share_v2(low, ("xota.",)) == noise.share_v2(high, ("xota.",))


def test_sources_that_miss_the_total_fail():
    entries = noise.parse_noise(noise_text(20e-6, 10e-6, 40e-6, total=2 * math.sqrt(2100e-12)))
    with pytest.raises(ValueError):
        noise.share_v2(entries, ("xota.",))


def test_missing_ota_fails():
    entries = noise.parse_noise(noise_text(20e-6, 10e-6, 40e-6))
    with pytest.raises(ValueError):
        noise.share_v2(entries, ("xother.",))


def test_missing_total_fails():
    text = "\n".join(noise_text(20e-6, 10e-6, 40e-6).splitlines()[1:])
    with pytest.raises(ValueError):
        noise.parse_noise(text)


def test_empty_output_fails():
    with pytest.raises(ValueError):
        noise.parse_noise("Error: no such plot named noise2\n")


@pytest.mark.parametrize("value", ["abc", "-nan", "-1.0e-05", "1.2.3"])
def test_garbled_value_fails(value):
    text = noise_text(20e-6, 10e-6, 40e-6).replace("onoise_total_n.xota.xrpl.nr1_body thermal noise = 1.0000000000e-05",
                                                     f"onoise_total_n.xota.xrpl.nr1_body thermal noise = {value}")
    assert value in text
    with pytest.raises(ValueError):
        noise.parse_noise(text)
