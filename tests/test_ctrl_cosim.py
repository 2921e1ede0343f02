#-------------------------------------------------------------------------------
# test_ctrl_cosim.py   control logic inside ngspice co-simulation
#-------------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IMAGE = ROOT / "build" / "rtl" / "guerun_ctrl"


def test_two_conversions_in_cosimulation():
    assert IMAGE.exists(), "build the logic first with make rtl"
    run = subprocess.run(["ngspice", "-b", "tests/cases/ctrl_cosim.sp"], cwd=ROOT,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True,
                         timeout=300)
    found = re.findall(r"^failures = (\d+)", run.stdout, re.MULTILINE)
    assert found, "the co-simulation deck printed no failure count"
    assert found[-1] == "0", run.stdout[-2000:]
