"""The model bench's cut (design review R4) on a known tank: a transconductor into a tank with a
coupled secondary. Cut at the transconductor's own current, block 1 times block 2 is the chain;
cut at the tank's current, with the tank again in block 2, the cascade reads high by about Q."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent / "cases" / "cascade_tank.sp"


def run_deck(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)", done.stdout, re.M))
    for name in ("chain", "cut", "tank", "out_per_cut"):
        assert name in values, f"the deck printed no {name}"
    return values


def test_the_cut_current_cascades_exactly(tmp_path):
    values = run_deck(tmp_path)
    assert values["cut"] * values["out_per_cut"] == pytest.approx(values["chain"], rel=1e-5)


def test_the_tank_current_counts_the_tank_twice(tmp_path):
    values = run_deck(tmp_path)
    assert values["tank"] * values["out_per_cut"] / values["chain"] > 3
