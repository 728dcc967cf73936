import re
import shutil
import subprocess

import pytest
from conftest import CASES


def measures():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    done = subprocess.run(["ngspice", "-b", "spad_check.spice"], cwd=CASES, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout))
    wanted = ["charge_high", "peak_low", "rise_low", "after_release"]
    missing = [name for name in wanted if name not in found]
    assert done.returncode == 0 and not missing, done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(found[name]) for name in wanted}


def test_spad_model():
    values = measures()
    assert abs(values["charge_high"]) < 1e-18, "a photon above breakdown plus excess must give no charge"
    assert values["peak_low"] == pytest.approx(3e-3, rel=0.02)
    assert 1.0e-9 < values["rise_low"] < 1.1e-9, "the avalanche builds up within about 50 ps of the photon"
    assert abs(values["after_release"]) < 1e-6, "the avalanche must stop for good after release"
