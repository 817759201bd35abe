import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop_full as loop  # noqa: E402
from itadel import measure  # noqa: E402

PERIOD = 250e-12


def frame_edges(frames, spur_cycle=None, spur=0.0, offset=0.0):
    starts = np.arange(frames) * 8 * PERIOD
    edges = (starts[:, None] + np.arange(8)[None, :] * PERIOD + 3e-12).ravel()
    errors = np.full(edges.size, offset)
    if spur_cycle is not None:
        errors[spur_cycle::8] += spur
    return edges, errors, starts


def test_frame_spur_of_one_late_cycle():
    edges, errors, starts = frame_edges(6, spur_cycle=4, spur=1.6e-12, offset=-0.3e-12)
    # one cycle in eight at +1.6 ps moves its mean 1.4 ps from the mean of all
    assert loop.frame_spur(edges, errors, starts, PERIOD) == pytest.approx(1.4e-12)


def test_frame_spur_sign_and_cycle_do_not_matter():
    late = loop.frame_spur(*frame_edges(6, spur_cycle=2, spur=2e-12), PERIOD)
    early = loop.frame_spur(*frame_edges(6, spur_cycle=7, spur=-2e-12), PERIOD)
    assert late == pytest.approx(early) == pytest.approx(1.75e-12)


def test_frame_spur_is_zero_without_a_spur():
    assert loop.frame_spur(*frame_edges(4, offset=2e-12), PERIOD) == pytest.approx(0.0, abs=1e-18)


def test_frame_spur_needs_every_cycle():
    edges, errors, starts = frame_edges(3)
    with pytest.raises(measure.MeasurementError):
        loop.frame_spur(edges[::2], errors[::2], starts, PERIOD)
    with pytest.raises(measure.MeasurementError):
        loop.frame_spur(edges, errors[:-1], starts, PERIOD)


def test_housekeeping_clock_has_the_burst_then_100_mhz():
    text = loop.housekeeping_clock(35e-9)
    assert text.startswith("vhk hk 0 pwl(")
    values = text[text.index("(") + 1:text.rindex(")")].split()
    times = [float(t) for t in values[0::2]]
    levels = values[1::2]
    assert times == sorted(times)
    rises = [times[i] for i in range(1, len(times)) if levels[i] == "{vdd}" and levels[i - 1] == "0"]
    assert rises[:5] == pytest.approx([110e-12, 210e-12, 310e-12, 410e-12, 510e-12])
    assert rises[5:] == pytest.approx([10.01e-9, 20.01e-9, 30.01e-9])
