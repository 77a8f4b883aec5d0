import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import benchpost

ROOT = Path(__file__).resolve().parent.parent


def run_lo(tmp_path, flo=2.438e9):
    deck = tmp_path / "lo.sp"
    deck.write_text(f"""* LO source alone
.include {ROOT / 'benches' / 'board.sp'}
Xlo lop lon 0 lo_src flo={flo}
Rp lop 0 1Meg
Rn lon 0 1Meg
.control
set wr_singlescale
set wr_vecnames
tran 1p 2n 0 1p
wrdata {tmp_path / 'lo.dat'} v(lop) v(lon)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    return benchpost.read_table(tmp_path / "lo.dat")


def test_lo_starts_at_its_midpoint_and_swings_0p4_v(tmp_path):
    table = run_lo(tmp_path)
    t, p, n = table["time"], table["v(lop)"], table["v(lon)"]
    assert p[0] == pytest.approx(0.6, abs=1e-3)
    assert n[0] == pytest.approx(0.6, abs=1e-3)
    assert p.max() - p.min() == pytest.approx(0.4, abs=2e-3)
    assert np.max(np.abs(p + n - 1.2)) < 2e-3


def test_lo_edges_and_period(tmp_path):
    flo = 2.438e9
    table = run_lo(tmp_path, flo)
    t, p = table["time"], table["v(lop)"]
    rising = t[1:][(p[:-1] < 0.6) & (p[1:] >= 0.6) & (t[1:] > 100e-12)]
    assert np.diff(rising) == pytest.approx(1 / flo, rel=1e-3)
    low, high = 0.4 + 0.04, 0.8 - 0.04
    edge = t[(t > rising[0] - 60e-12) & (t < rising[0] + 60e-12) & (p > low) & (p < high)]
    # 10 to 90 % of a 40 ps linear edge
    assert edge.max() - edge.min() == pytest.approx(32e-12, abs=3e-12)


def test_lop_leads_lon_by_half_a_period(tmp_path):
    table = run_lo(tmp_path)
    t, p, n = table["time"], table["v(lop)"], table["v(lon)"]
    assert p[(t > 100e-12) & (t < 150e-12)].mean() > 0.75
    assert n[(t > 100e-12) & (t < 150e-12)].mean() < 0.45
