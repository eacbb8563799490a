"""The pair bench on a stand-in core of ideal capacitors, whose epsilon is known."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PAIR = (ROOT / "benches" / "pair.sp").read_text()
CORE = ROOT / "tests" / "cases" / "pair_core.spice"


def run_pair(folder, cone, ctwo, cinj=0.0, core=None, deck=PAIR):
    """The pair deck after its title line gets vdd, as signoff gives it, and the stand-in core."""
    title, body = deck.split("\n", 1)
    core_text = CORE.read_text() if core is None else core
    (folder / "core.spice").write_text(core_text)
    text = "\n".join([title, f".param vdd=3.3 cone={cone!r} ctwo={ctwo!r} cinj={cinj!r}", ".include core.spice", body])
    (folder / "pair.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=120)
    output = run.stdout + run.stderr
    # as signoff does, any ngspice error voids the run
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.I)]
    if run.returncode != 0 or errors:
        raise RuntimeError(f"the pair deck failed ({run.returncode}): {errors}\n{output[-2000:]}")
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}
    missing = {"pair_epsilon_pct", "pair_epsilon_abs_pct"} - set(values)
    if missing:
        raise RuntimeError(f"the pair deck printed no {sorted(missing)}:\n{output[-2000:]}")
    return values


def known(cone, ctwo, cinj=0.0):
    """Epsilon in percent of the stand-in; s1's coupling loads each plate as well."""
    return (ctwo - cone) / (ctwo + cone + 2 * cinj) * 100


@pytest.mark.parametrize("cone, ctwo", [(1e-12, 1.1e-12), (1.1e-12, 1e-12)])
def test_known_epsilon_with_its_sign_in_both_orders(tmp_path, cone, ctwo):
    values = run_pair(tmp_path, cone, ctwo)
    assert values["pair_epsilon_pct"] == pytest.approx(known(cone, ctwo), rel=1e-3)
    assert (values["pair_epsilon_pct"] > 0) == (ctwo > cone)
    assert values["pair_epsilon_abs_pct"] == pytest.approx(abs(known(cone, ctwo)), rel=1e-3)


def test_an_epsilon_near_the_limit_is_read(tmp_path):
    values = run_pair(tmp_path, 3e-12, 3.003e-12)
    assert values["pair_epsilon_abs_pct"] == pytest.approx(known(3e-12, 3.003e-12), rel=1e-2)


def test_charge_common_to_both_orders_cancels(tmp_path):
    values = run_pair(tmp_path, 1e-12, 1.1e-12, cinj=5e-15)
    assert values["pair_epsilon_pct"] == pytest.approx(known(1e-12, 1.1e-12, 5e-15), rel=1e-3)
    # one order alone takes s1's charge for a capacitor difference
    assert abs(values["order_a_only_epsilon_pct"] - values["pair_epsilon_pct"]) > 1.0
    assert values["s1_shift_mv"] > 1.0


def test_a_netlist_without_dac_core_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_pair(tmp_path, 1e-12, 1.1e-12, core=CORE.read_text().replace("dac_core", "dac_other"))


def test_a_core_whose_s1_does_not_join_the_plates_fails(tmp_path):
    core = CORE.read_text().replace("ss1 top1 top2 s1 vss swon", "")
    with pytest.raises(RuntimeError):
        run_pair(tmp_path, 1e-12, 1.1e-12, core=core)


def test_swapped_charging_gates_fail(tmp_path):
    core = CORE.read_text().replace("sref1 top1 vref c1ref", "sref1 top1 vref c2ref")
    with pytest.raises(RuntimeError):
        run_pair(tmp_path, 1e-12, 1.1e-12, core=core)
