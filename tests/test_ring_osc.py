"""Slip edges of the behavioural ring against its parameters, in ngspice."""
import shutil
from pathlib import Path

import numpy as np
import pytest
from bench_module import load_bench

from datring.measure import crossings
from datring.spice import read_wrdata, run_deck

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "ring_osc.osdi"
divider = load_bench("divider")

VDD = 0.7
F_RING = 4e9
PINS = {12: (0, 0), 14: (VDD, 0), 16: (0, VDD)}
EDGES = {12: (2.99, 3.02), 14: (2.99, 3.02), 16: (2.98, 5.02)}


def slip_run(run_dir, ratio, parameters=""):
    n0, n1 = PINS[ratio]
    stop = 6 * ratio / F_RING
    deck = f"""* ring_osc slip edges at N = {ratio}
.control
pre_osdi {OSDI}
.endc
vdd vdd 0 {VDD}
vctrl vctrl 0 0.35
vn0 n0 0 {n0}
vn1 n1 0 {n1}
nring vdd 0 vctrl phase p0 p1 p2 p3 p4 p5 p6 p7 fb slip 0 0 0 0 n0 n1 ringmodel
.model ringmodel ring_osc c00={np.log(F_RING):.12g} {parameters}
.ic v(phase)=0.1
.control
tran 1p {stop:.6g} 0 2p uic
wrdata slip.txt v(fb) v(slip)
echo datring_run_complete
.endc
.end
"""
    run_deck(deck, run_dir, f"slip_n{ratio}", timeout=120)
    time, values = read_wrdata(Path(run_dir) / "slip.txt", 2)
    fb = crossings(time, values[:, 0], VDD / 2, "rise")
    rises = crossings(time, values[:, 1], VDD / 2, "rise")
    falls = crossings(time, values[:, 1], VDD / 2, "fall")
    leads, lags = divider.slip_distances(fb[1:], rises, falls, ratio / F_RING)
    return divider.ratio_slip_edges(ratio, leads, lags)


@pytest.fixture(scope="module")
def ngspice():
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert OSDI.is_file(), f"no {OSDI}, run make model"


@pytest.mark.parametrize("ratio", sorted(EDGES))
def test_slip_edges_follow_the_divider(ngspice, tmp_path, ratio):
    edges = slip_run(tmp_path, ratio)
    lead, lag = EDGES[ratio]
    assert edges[f"slip_lead_cycles_n{ratio}"] == pytest.approx(lead, abs=0.05)
    assert edges[f"slip_lag_cycles_n{ratio}"] == pytest.approx(lag, abs=0.05)


def test_slip_edges_move_with_their_parameters(ngspice, tmp_path):
    edges = slip_run(tmp_path, 16, "slip_lead_n16=1.5 slip_lag_n16=6.5")
    assert edges["slip_lead_cycles_n16"] == pytest.approx(1.5, abs=0.05)
    assert edges["slip_lag_cycles_n16"] == pytest.approx(6.5, abs=0.05)
