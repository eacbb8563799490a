import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LOOP = (ROOT / "benches" / "loop.sp").read_text()

# a behavioural ota: gm into 1 Gohm to 1.5 V, a pole near 80 Hz, and an input offset
OTA = """.subckt ota inp inn out vdda vss vbp vcp vcn vbn
vos inp inpo {offset}
gm out mid inpo inn {gm}
rout out mid 1g
vmid mid 0 1.5
cp out 0 2p
.ends
"""


def gains(tmp_path, gm, offset=0.0, loop=LOOP):
    """The loop deck's open-loop block and gain lines run on the behavioural ota."""
    block = loop[loop.index("* open loop at 0.6"):loop.index(".control")]
    control = loop[loop.index("* open-loop gain"):loop.index("alter vgain acmag = 0")]
    deck = "\n".join([
        "weak-loop gain of a known amplifier",
        OTA.replace("{offset}", repr(offset)).replace("{gm}", repr(gm)),
        "vcm vcm 0 0.6", "vdda vdda 0 3.3", "vbp vbp 0 0", "vcp vcp 0 0", "vcn vcn 0 0", "vbn vbn 0 0",
        block, ".control", control,
        "print op1.level_06 op1.level_15 op1.level_24 ac1.g06 ac1.g15 ac1.g24", ".endc", ".end", ""])
    (tmp_path / "gain.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "gain.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = dict(re.findall(r"^(?:\w+\.)+(\w+) = (\S+)$", run.stdout, re.M))
    if len(values) != 6:
        raise RuntimeError(f"the gain deck printed {sorted(values)}:\n{run.stdout}{run.stderr}")
    return {name: float(value) for name, value in values.items()}


def test_known_gain_is_read(tmp_path):
    values = gains(tmp_path, 1e-4)
    for level in ("06", "15", "24"):
        assert 20 * math.log10(values[f"g{level}"]) == pytest.approx(100.0, abs=0.05)
    assert values["level_06"] == pytest.approx(0.6, abs=1e-3)
    assert values["level_24"] == pytest.approx(2.4, abs=1e-3)


def test_double_gain_reads_six_db_more(tmp_path):
    values = gains(tmp_path, 2e-4)
    assert 20 * math.log10(values["g15"]) == pytest.approx(106.02, abs=0.05)


def test_offset_moves_the_levels_a_hundredfold(tmp_path):
    values = gains(tmp_path, 1e-4, offset=50e-6)
    assert values["level_15"] - 1.5 == pytest.approx(-5e-3, abs=0.2e-3)
    assert 20 * math.log10(values["g15"]) == pytest.approx(100.0, abs=0.05)


def test_missing_block_fails(tmp_path):
    with pytest.raises(RuntimeError):
        gains(tmp_path, 1e-4, loop=LOOP.replace("vlev_24 lev_24 0 2.4\n", ""))
