import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from studies import branch_load  # noqa: E402
from itadel import bench, measure  # noqa: E402

VDD = 0.7
PERIOD = 250e-12
EDGE = 10e-12


def clock(time, delay, duty=0.5):
    """Rising edges crossing VDD/2 at delay + k * PERIOD."""
    phase = np.mod(time - delay + EDGE / 2, PERIOD)
    high = duty * PERIOD
    return VDD * np.clip(np.minimum(phase / EDGE, (high - phase) / EDGE + 1.0), 0.0, 1.0)


def wave_of(path, det, fall_extra=0.0):
    """rxin and every branch, each branch later than rxin by its own delay; fall_extra widens every
    branch's pulse so that its fall comes that much later than its rise."""
    time = np.arange(0.0, 4.4e-9, 0.05e-12)
    wave = {"time": time, "v(rxin)": clock(time, 400e-12)}
    for branch, delays in (("path", path), ("det", det)):
        for load, delay in delays.items():
            wave[f"v({branch}_{load})"] = clock(time, 400e-12 + delay, 0.5 + fall_extra / PERIOD)
    return wave


PATH = {"div8": 15.9e-12, "rxload": 15.6e-12, "followers": 16.3e-12, "bare": 13.6e-12}
DET = {"div8": 14.0e-12, "rxload": 14.0e-12, "followers": 14.0e-12, "bare": 14.0e-12}


def test_delays_of_known_branches():
    delays = branch_load.branch_delays(wave_of(PATH, DET, fall_extra=2e-12), VDD / 2)
    assert delays[("path", "div8", "rise")] == pytest.approx(15.9e-12, abs=0.01e-12)
    assert delays[("path", "bare", "fall")] == pytest.approx(15.6e-12, abs=0.01e-12)
    assert delays[("det", "rxload", "rise")] == pytest.approx(14.0e-12, abs=0.01e-12)


def test_differences_against_div8_keep_their_sign_and_the_worst_edge():
    delays = branch_load.branch_delays(wave_of(PATH, DET), VDD / 2)
    delays[("path", "rxload", "fall")] -= 0.3e-12
    delays[("path", "followers", "rise")] -= 0.9e-12
    differences, worst = branch_load.against_div8(delays)
    assert differences[("path", "bare", "rise")] == pytest.approx(-2.3e-12, abs=0.01e-12)
    assert differences[("path", "followers", "fall")] == pytest.approx(0.4e-12, abs=0.01e-12)
    # rise -0.3 against fall -0.6, and rise -0.5 against fall +0.4: the larger magnitude wins in either order
    assert worst[("path", "rxload")] == pytest.approx(-0.6e-12, abs=0.01e-12)
    assert worst[("path", "followers")] == pytest.approx(-0.5e-12, abs=0.01e-12)
    assert worst[("det", "bare")] == pytest.approx(0.0, abs=0.01e-12)
    assert ("path", "div8") not in worst


def test_a_missing_or_flat_branch_fails():
    wave = wave_of(PATH, DET)
    del wave["v(det_bare)"]
    with pytest.raises(bench.BenchError):
        branch_load.branch_delays(wave, VDD / 2)
    wave = wave_of(PATH, DET)
    wave["v(path_rxload)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasurementError):
        branch_load.branch_delays(wave, VDD / 2)
    wave = wave_of(PATH, DET)
    del wave["v(rxin)"]
    with pytest.raises(bench.BenchError):
        branch_load.branch_delays(wave, VDD / 2)
