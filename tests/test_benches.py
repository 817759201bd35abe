import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import codestep  # noqa: E402
import line  # noqa: E402
import lockstep  # noqa: E402
import loop  # noqa: E402
from itadel import bench  # noqa: E402

STEP = 0.25e-12
VDD = 0.7


def clock(time, period, delay=0.0, duty=0.5, edge=10e-12):
    phase = np.mod(time - delay, period)
    high = duty * period
    return VDD * np.clip(np.minimum(phase / edge, (high - phase) / edge + 1.0), 0.0, 1.0)


def line_paths(step_at=None, big=30e-12):
    base, coarse_step, fine_range = 100e-12, 14e-12, 45e-12
    paths = {}
    for c, f in line.CODES:
        delay = base + c * coarse_step + f / 31 * fine_range
        if step_at is not None and c >= step_at:
            delay += big - coarse_step
        paths[(c, f)] = (delay, 0.0)
    return paths


def test_line_figures_of_a_known_line():
    figures = line.figures(line_paths())
    assert figures["path_min_ps"] == pytest.approx(100.0)
    assert figures["path_max_ps"] == pytest.approx(100.0 + 47 * 14 + 45)
    assert figures["span_ps"] == pytest.approx(47 * 14 + 45)
    assert figures["fine_cover_ratio"] == pytest.approx(45 / 14)
    assert figures["fine_step_ps"] == pytest.approx(45 / 31)


@pytest.mark.parametrize("step_at", [1, 47])
def test_line_takes_the_largest_coarse_step_wherever_it_is(step_at):
    figures = line.figures(line_paths(step_at))
    assert figures["coarse_step_max_ps"] == pytest.approx(30.0)
    assert figures["coarse_step_min_ps"] == pytest.approx(14.0)
    assert figures["fine_cover_ratio"] == pytest.approx(45 / 30)


def test_line_refuses_a_missing_code_or_a_step_back():
    paths = line_paths()
    del paths[(24, 31)]
    with pytest.raises(bench.BenchError):
        line.figures(paths)
    paths = line_paths()
    paths[(13, 0)] = (paths[(12, 0)][0] - 1e-12, 0.0)
    with pytest.raises(bench.BenchError):
        line.figures(paths)


def loop_wave(error, lock_at, stop=60e-9, period=250e-12):
    time = np.arange(0.0, stop, STEP)
    wave = {"time": time,
            "v(xcore.rxin_ref)": clock(time, period, 100e-12),
            "v(xcore.rxin_fb)": clock(time, period, 100e-12 + error),
            "v(lock)": np.where(time > lock_at, VDD, 0.0),
            "v(ckdiv)": clock(time, 8 * period, 10e-12),
            "v(lol)": np.zeros_like(time),
            "v(stuck)": np.zeros_like(time)}
    for i in range(6):
        wave[f"v(c{i})"] = np.full_like(time, VDD if (10 >> i) & 1 else 0.0)
    for i in range(5):
        wave[f"v(f{i})"] = np.full_like(time, VDD if (15 >> i) & 1 else 0.0)
    return wave


@pytest.mark.parametrize("error", [2e-12, -3e-12])
def test_loop_error_has_its_size_and_sign(error):
    figures, _ = loop.analyse(loop_wave(error, 20e-9), VDD, 250e-12)
    assert figures["lock_error_ps"] == pytest.approx(error * 1e12, abs=0.02)
    assert figures["final_coarse"] == 10
    assert figures["final_fine"] == 15


def test_loop_fails_when_stuck_or_lol_rise_in_lock():
    for flag in ("v(stuck)", "v(lol)"):
        wave = loop_wave(1e-12, 20e-9)
        wave[flag] = np.where(wave["time"] > 40e-9, VDD, 0.0)
        with pytest.raises(bench.BenchError):
            loop.analyse(wave, VDD, 250e-12)


def test_loop_fails_without_lock_or_with_too_few_held_decisions():
    with pytest.raises(bench.BenchError):
        loop.analyse(loop_wave(1e-12, 70e-9), VDD, 250e-12)
    with pytest.raises(bench.BenchError):
        loop.analyse(loop_wave(1e-12, 45e-9), VDD, 250e-12)


def pulse_wave(narrow_node, narrow=60e-12, period=250e-12, frames=6):
    """Clocks at the driver and the leaf, one of which has one high pulse cut to narrow."""
    time = np.arange(0.0, frames * 8 * period, STEP)
    wave = {"time": time, "v(ckdiv)": clock(time, 8 * period, 10e-12)}
    start = 3 * 8 * period + 2 * period + 50e-12
    for node in ("v(xcore.trunk)", "v(leaf)"):
        signal = clock(time, period, 50e-12)
        if node == narrow_node:
            cut = (time >= start + narrow) & (time < start + period / 2 + 20e-12)
            signal = np.where(cut, 0.0, signal)
        wave[node] = signal
    return wave


@pytest.mark.parametrize("node, name", [("v(xcore.trunk)", "driver"), ("v(leaf)", "leaf")])
def test_codestep_finds_a_narrow_pulse_at_either_node(node, name):
    figures = codestep.pulse_figures(pulse_wave(node), VDD / 2, 250e-12, 1, 5, False)
    assert figures[f"{name}_min_pulse_pct"] == pytest.approx(22.0, abs=0.3)
    other = "leaf" if name == "driver" else "driver"
    assert figures[f"{other}_min_pulse_pct"] == pytest.approx(50.0, abs=0.5)


def test_codestep_refuses_a_run_without_frames():
    wave = pulse_wave(None, frames=1)
    with pytest.raises(bench.BenchError):
        codestep.pulse_figures(wave, VDD / 2, 250e-12, 1, 5, False)


def test_lockstep_counts_cycles_and_reads_the_sample():
    period = 250e-12
    time = np.arange(0.0, 24 * period, STEP)
    wave = {"time": time,
            "v(ckdiv)": clock(time, 8 * period, 30e-12),
            "v(xcore.rxin_ref)": clock(time, period, 20e-12),
            "v(q)": np.where(time > 12 * period, VDD, 0.0)}
    counts, samples = lockstep.frame_figures(wave, VDD / 2, 2 * period)
    assert counts == [8]
    assert samples == [1.0]
    with pytest.raises(bench.BenchError):
        lockstep.frame_figures({**wave, "v(ckdiv)": np.zeros_like(time)}, VDD / 2, 2 * period)
