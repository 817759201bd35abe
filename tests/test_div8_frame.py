import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))

import div8_frame  # noqa: E402

VDD = 0.7
PERIOD = 250e-12
FRAMES = 5
TIME = np.arange(0.0, FRAMES * 8 * PERIOD, 1e-12)


def pulses(spans):
    """0/VDD wave high over each (begin, end) in reference edges, with 5 ps ramps."""
    wave = np.zeros_like(TIME)
    for begin, end in spans:
        rise = np.clip((TIME - begin * PERIOD) / 5e-12, 0.0, 1.0)
        fall = np.clip((TIME - end * PERIOD) / 5e-12, 0.0, 1.0)
        wave = np.maximum(wave, VDD * (rise - fall))
    return wave


def waves(search=True, load=True, strobe_at=7, upd_without_load=False):
    frames = range(FRAMES)
    delay = 0.12
    wave = {"time": TIME}
    wave["v(ck_path)"] = pulses([(k, k + 0.5) for k in range(8 * FRAMES)])
    wave["v(ckdiv)"] = pulses([(8 * f + delay, 8 * f + 4 + delay) for f in frames])
    wave["v(search)"] = VDD * np.full_like(TIME, float(search))
    wave["v(load)"] = VDD * np.full_like(TIME, float(load))
    wave["v(upd)"] = pulses([(8 * f + 4 + delay, 8 * f + 5 + delay) for f in frames
                             if load or upd_without_load])
    if search:
        wave["v(gated)"] = pulses([(8 * f + 6.05, 8 * f + 7.1) for f in frames])
    else:
        wave["v(gated)"] = pulses([(k + 0.05, k + 0.55) for k in range(8 * FRAMES)])
    wave["v(strobe)"] = pulses([(8 * f + strobe_at + delay, 8 * f + strobe_at + 1 + delay) for f in frames])
    wave["v(q)"] = pulses([(8 * f + 7.7, 8 * f + 15.7) for f in frames if f % 2 == 0])
    return wave


def faults(**options):
    rows, period = div8_frame.frame_rows(waves(**options), VDD / 2)
    assert abs(period - PERIOD) < 1e-13
    return rows, [div8_frame.frame_faults(row) for row in rows]


def test_search_frame_on_time():
    rows, found = faults()
    assert all(not f for f in found)
    assert abs(rows[0]["gated_rises"][0] - 6.06) < 0.02
    # q changes at edge 7.7 and ckdiv rises 0.42 periods later
    assert abs(rows[0]["q_margin_ps"] - 0.42 * PERIOD * 1e12) < 2


def test_tracking_frame_has_eight_pulses():
    _, found = faults(search=False)
    assert all(not f for f in found)


def test_strobe_an_edge_early_is_a_fault():
    _, found = faults(strobe_at=6)
    assert all(any("strobe" in text for text in f) for f in found)


def test_upd_without_load_is_a_fault():
    _, found = faults(load=False, upd_without_load=True)
    assert all(any("without load" in text for text in f) for f in found)


def test_missing_wave_fails():
    wave = waves()
    del wave["v(strobe)"]
    try:
        div8_frame.frame_rows(wave, VDD / 2)
    except KeyError:
        return
    raise AssertionError("a missing wave was measured")
