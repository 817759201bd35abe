import numpy as np
import pytest

from studies import offset, search
from itadel import measure

LEVEL = 0.35


def walk(boundary, step=0.25e-12, count=80, start=-10e-12):
    skews = start + step * np.arange(count)
    return skews, (skews < boundary).astype(int)


def test_offset_of_a_clean_step_is_its_boundary():
    skews, decisions = walk(3.1e-12)
    found, misfit = offset.decision_offset(skews, decisions)
    assert found == pytest.approx(3.1e-12, abs=0.13e-12)
    assert misfit == 0


def test_offset_sign_follows_the_boundary():
    late, _ = offset.decision_offset(*walk(4e-12))
    early, _ = offset.decision_offset(*walk(-4e-12))
    assert late == pytest.approx(4e-12, abs=0.13e-12)
    assert early == pytest.approx(-4e-12, abs=0.13e-12)


def test_offset_does_not_depend_on_sample_order():
    skews, decisions = walk(2e-12)
    forward, _ = offset.decision_offset(skews, decisions)
    backward, _ = offset.decision_offset(skews[::-1], decisions[::-1])
    assert forward == pytest.approx(backward)


def test_one_stray_sample_is_counted_and_does_not_move_the_boundary():
    skews, decisions = walk(0.0)
    decisions[5] = 0
    found, misfit = offset.decision_offset(skews, decisions)
    assert found == pytest.approx(0.0, abs=0.13e-12)
    assert misfit == 1


def test_offset_refuses_a_window_without_a_flip_or_garbled_input():
    skews, decisions = walk(1.0)
    with pytest.raises(measure.MeasurementError):
        offset.decision_offset(skews, decisions)
    with pytest.raises(measure.MeasurementError):
        offset.decision_offset(*walk(-9.9e-12))
    with pytest.raises(measure.MeasurementError):
        offset.decision_offset(skews[:-1], decisions)
    with pytest.raises(measure.MeasurementError):
        offset.decision_offset(skews, decisions * 2)
    skews[3] = np.nan
    with pytest.raises(measure.MeasurementError):
        offset.decision_offset(skews, (skews < 0).astype(int))


def square(time, period, delay, width):
    phase = np.mod(time - delay, period)
    return np.where((phase >= 0) & (phase < width), 0.7, 0.0)


def frame_waves(period, path, held, frames=3):
    """Ideal waveforms of the search frame: ckdiv, one gated pulse at edge 6, the feedback and q."""
    time = np.arange(0.0, (frames * 8 + 1) * period, 0.5e-12)
    frame = 8 * period
    wave = {"time": time,
            "v(rxin_ref)": square(time, period, 0.0, period / 2),
            "v(ckdiv)": square(time, frame, 0.1 * period, frame / 2),
            "v(gated)": square(time, frame, 6 * period + 20e-12, period + 10e-12),
            "v(rxin_fb)": square(time, frame, 6 * period + path, period),
            "v(q)": np.full_like(time, 0.7 if held else 0.0)}
    return wave


def test_frame_path_and_held_sample_are_read():
    samples, period = search.frame_samples(frame_waves(250e-12, 230e-12, True, frames=4), LEVEL)
    assert period == pytest.approx(250e-12, abs=1e-13)
    assert len(samples) >= 2
    for path, held in samples:
        assert path == pytest.approx(230e-12, abs=1e-12)
        assert held == 1
    assert search.wrong_samples(samples, period) == 0


def test_long_path_is_read_as_such():
    samples, period = search.frame_samples(frame_waves(250e-12, 1875e-12, False, frames=4), LEVEL)
    assert [round(path / period, 2) for path, _ in samples] == [7.5] * len(samples)
    assert search.wrong_samples(samples, period) == 0


def test_wrong_samples_counts_each_side_of_one_period():
    period = 250e-12
    assert search.wrong_samples([(240e-12, 1), (260e-12, 0)], period) == 0
    assert search.wrong_samples([(240e-12, 0), (260e-12, 0)], period) == 1
    assert search.wrong_samples([(260e-12, 1), (240e-12, 0)], period) == 2


def test_missing_or_garbled_frames_fail():
    with pytest.raises(measure.MeasurementError):
        search.wrong_samples([], 250e-12)
    with pytest.raises(measure.MeasurementError):
        search.wrong_samples([(np.nan, 1)], 250e-12)
    with pytest.raises(measure.MeasurementError):
        search.wrong_samples([(100e-12, 2)], 250e-12)
    wave = frame_waves(250e-12, 100e-12, True)
    wave["v(gated)"] = square(wave["time"], 250e-12, 20e-12, 125e-12)
    with pytest.raises(measure.MeasurementError):
        search.frame_samples(wave, LEVEL)
    wave = frame_waves(250e-12, 100e-12, True)
    wave["v(ckdiv)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasurementError):
        search.frame_samples(wave, LEVEL)
