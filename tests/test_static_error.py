import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import static_error  # noqa: E402
from itadel import bench, measure  # noqa: E402

VDD = 0.7
PERIOD = static_error.PERIOD
EDGE = 10e-12


def clock(time, period, delay):
    """Rising edges crossing VDD/2 at delay + k * period."""
    phase = np.mod(time - delay + EDGE / 2, period)
    high = period / 2
    return VDD * np.clip(np.minimum(phase / EDGE, (high - phase) / EDGE + 1.0), 0.0, 1.0)


def vernier_wave(threshold, first=-2e-12, step=0.5e-12, cycles=12, instance="xseed1", disagree_at=None):
    """A copy whose feedback walks from first by step a cycle and whose detector reads high while the
    feedback is earlier than threshold."""
    start = 150e-12
    time = np.arange(0.0, start + (cycles + 1.5) * PERIOD, 0.05e-12)
    wave = {"time": time,
            f"v({instance}.rxin_ref)": clock(time, PERIOD, start),
            f"v({instance}.rxin_fb)": clock(time, PERIOD + step, start + first)}
    sample = np.zeros_like(time)
    held = np.zeros_like(time)
    for k in range(cycles + 1):
        edge = start + k * PERIOD
        high = first + k * step < threshold
        sample[(time >= edge + 0.5 * PERIOD) & (time < edge + PERIOD)] = VDD * high
        if k == disagree_at:
            high = not high
        held[(time >= edge + PERIOD) & (time < edge + 1.5 * PERIOD)] = VDD * high
    wave[f"v({instance}.xpd.sample)"] = sample
    wave[f"v({instance}.q)"] = held
    return wave


# decision boundary

def test_boundary_between_the_last_high_and_the_first_low():
    skews = np.arange(-2.0, 2.01, 0.5) * 1e-12
    decisions = (skews < 0.3e-12).astype(int)
    boundary, misfit = static_error.decision_boundary(skews, decisions)
    assert boundary == pytest.approx(0.25e-12)
    assert misfit == 0


def test_boundary_does_not_depend_on_the_order_of_the_samples():
    skews = np.arange(-2.0, 2.01, 0.5) * 1e-12
    decisions = (skews < -0.8e-12).astype(int)
    order = np.random.default_rng(7).permutation(skews.size)
    assert static_error.decision_boundary(skews[order], decisions[order]) == \
        static_error.decision_boundary(skews, decisions)
    assert static_error.decision_boundary(skews, decisions)[0] == pytest.approx(-0.75e-12)


def test_boundary_in_the_first_interval_is_kept():
    skews = np.arange(-2.0, 2.01, 0.5) * 1e-12
    assert static_error.decision_boundary(skews, (skews < -1.9e-12).astype(int))[0] == pytest.approx(-1.75e-12)


def test_a_stray_sample_is_counted_and_outvoted():
    skews = np.arange(-2.0, 2.01, 0.5) * 1e-12
    decisions = (skews < 0.3e-12).astype(int)
    decisions[1] = 0
    boundary, misfit = static_error.decision_boundary(skews, decisions)
    assert boundary == pytest.approx(0.25e-12)
    assert misfit == 1


@pytest.mark.parametrize("decisions", [[0, 0, 0, 1, 1, 1], [1, 1, 1, 1, 1, 1], [0, 0, 0, 0, 0, 0]])
def test_a_window_without_a_turn_from_high_to_low_is_refused(decisions):
    skews = np.arange(6) * 0.5e-12
    with pytest.raises(measure.MeasurementError, match="does not hold"):
        static_error.decision_boundary(skews, decisions)


@pytest.mark.parametrize("skews, decisions", [
    ([0.0, 1e-12, np.nan], [1, 0, 0]),
    ([0.0, 1e-12, 2e-12], [1, 2, 0]),
    ([0.0, 1e-12], [1, 0, 0]),
    ([0.0], [1]),
])
def test_garbled_samples_are_refused(skews, decisions):
    with pytest.raises(measure.MeasurementError):
        static_error.decision_boundary(skews, decisions)


# waveforms of a copy

def test_copy_offset_reads_skews_and_decisions():
    wave = vernier_wave(0.6e-12)
    vernier = static_error.Vernier(0.0, 4e-12, 0.5e-12, 2)
    edges, skews = static_error.copy_skews(wave, "xseed1", VDD / 2, vernier.warmup)
    assert skews[0] == pytest.approx(-1e-12, abs=0.01e-12)
    assert np.diff(skews) == pytest.approx(0.5e-12, abs=0.01e-12)
    offset, misfit = static_error.copy_offset(wave, "xseed1", VDD / 2, vernier)
    assert offset == pytest.approx(0.75e-12, abs=0.02e-12)
    assert misfit == 0


def test_late_feedback_gives_a_positive_skew():
    wave = vernier_wave(8e-12, first=5e-12, step=0.0)
    _, skews = static_error.copy_skews(wave, "xseed1", VDD / 2, 2)
    assert np.all(skews == pytest.approx(5e-12, abs=0.01e-12))


def test_q_against_the_sample_is_refused():
    wave = vernier_wave(0.6e-12, disagree_at=5)
    with pytest.raises(bench.BenchError, match="disagree"):
        static_error.copy_offset(wave, "xseed1", VDD / 2, static_error.Vernier(0.0, 4e-12, 0.5e-12, 2))


def test_a_missing_probe_is_refused():
    wave = vernier_wave(0.6e-12)
    with pytest.raises(bench.BenchError, match="xseed2"):
        static_error.copy_skews(wave, "xseed2", VDD / 2, 2)


def test_too_few_edges_are_refused():
    wave = vernier_wave(0.6e-12, cycles=2)
    with pytest.raises(bench.BenchError, match="edges"):
        static_error.copy_skews(wave, "xseed1", VDD / 2, 3)


@pytest.mark.parametrize("decisions, side", [
    ([1, 1, 0, 0], 0), ([0, 0, 0, 0], -1), ([1, 1, 1, 1], 1), ([0, 1, 1, 0], -1), ([1, 0, 0, 1], 1),
])
def test_window_side_points_towards_the_turn(decisions, side):
    assert static_error.window_side(decisions) == side


def test_a_seed_outside_its_window_is_run_again_towards_its_turn(monkeypatch, tmp_path):
    centres = []

    def fake_simulate(folder, corner, seeds, params):
        first = 24e-12 + params["lead"] + static_error.WARMUP * params["step"]
        centres.append(first + static_error.SPREAD_SPAN / 2)
        return vernier_wave(-6.1e-12, first=first - static_error.WARMUP * params["step"],
                            step=params["step"], cycles=params["cycles"], instance="xseed4"), 10.0

    monkeypatch.setattr(static_error, "simulate", fake_simulate)
    offset, misfit, cpu, moved = static_error.seed_offset(tmp_path, "tt", 4, 0.0, 24e-12, 0.0, VDD / 2)
    assert moved == 2 and cpu == 30.0
    assert centres == pytest.approx([0.0, -3.5e-12, -7e-12], abs=0.01e-12)
    assert offset == pytest.approx(-6.25e-12, abs=0.02e-12)
    assert misfit == 0


def test_a_seed_whose_turn_is_never_found_fails(monkeypatch, tmp_path):
    def fake_simulate(folder, corner, seeds, params):
        return vernier_wave(1.0, step=params["step"], cycles=params["cycles"], instance="xseed4"), 1.0

    monkeypatch.setattr(static_error, "simulate", fake_simulate)
    with pytest.raises(bench.BenchError, match="no turn"):
        static_error.seed_offset(tmp_path, "tt", 4, 0.0, 24e-12, 0.0, VDD / 2)


# figures

def test_static_error_widens_the_spread_by_the_dither_on_both_sides():
    offsets = np.array([-0.5, 0.1, 0.4, -0.2, 0.7]) * 1e-12
    mean, sigma, low, high = static_error.static_error(offsets, 0.8e-12)
    assert mean == pytest.approx(0.1e-12)
    assert sigma == pytest.approx(np.std(offsets, ddof=1))
    assert low == pytest.approx(0.1e-12 - 3 * sigma - 0.8e-12)
    assert high == pytest.approx(0.1e-12 + 3 * sigma + 0.8e-12)
    assert static_error.static_error(offsets[::-1], 0.8e-12) == pytest.approx((mean, sigma, low, high))


@pytest.mark.parametrize("dither", [-0.1e-12, np.nan])
def test_a_negative_or_missing_dither_is_refused(dither):
    with pytest.raises(measure.MeasurementError):
        static_error.static_error([0.0, 1e-12], dither)


def test_dither_error_is_half_the_largest_step():
    table = np.array([0.0, 1.0, 3.0, 4.5, 5.0]) * 1e-12
    assert static_error.dither_error(table) == pytest.approx(1.0e-12)
    assert static_error.dither_error(table[::-1] * -1 + 5e-12) == pytest.approx(1.0e-12)


@pytest.mark.parametrize("table", [[0.0], [0.0, np.nan, 1e-12]])
def test_a_short_or_garbled_fine_table_is_refused(table):
    with pytest.raises(measure.MeasurementError):
        static_error.dither_error(table)


# deck

def test_shifts_spread_the_seeds_over_one_step():
    moves = np.array(static_error.shifts(20, 0.5e-12))
    assert np.all(moves >= -0.25e-12) and np.all(moves < 0.25e-12)
    assert np.unique(np.round(moves * 1e15)).size == 20
    assert np.histogram(moves, bins=4, range=(-0.25e-12, 0.25e-12))[0].min() >= 4


def test_a_move_shifts_the_whole_window():
    vernier = static_error.Vernier(0.0, 4e-12, 0.5e-12, 2)
    assert vernier.params(24e-12, 0.2e-12)["lead"] - vernier.params(24e-12)["lead"] == pytest.approx(0.2e-12)


def test_vernier_window_starts_at_the_centre_less_half_the_span():
    vernier = static_error.Vernier(-0.5e-12, 4e-12, 0.5e-12, 2)
    params = vernier.params(24e-12)
    first = 24e-12 + params["lead"] + vernier.warmup * vernier.step
    assert first == pytest.approx(-2.5e-12)
    assert first + (vernier.judged - 1) * vernier.step == pytest.approx(1.5e-12)
    assert params["cycles"] == vernier.warmup + vernier.judged - 1
    assert params["delay"] + params["lead"] >= 150e-12 - 1e-18


CELLS = """.subckt rx in outa outb vdd vss
Np1 inverted in vdd vdd pmos_lvt nfin=11
Nn1 inverted in vss vss nmos_lvt nfin=8
Np2 outa inverted vdd vdd pmos_lvt nfin=8
Nn2 outb inverted vss vss nmos_lvt nfin=6
.ends
.subckt pd ck d strobe q vdd vss
Np q ck vdd vdd pmos_rvt nfin=4
Nn q d vss vss nmos_rvt nfin=4
.ends
"""


def test_each_copy_has_its_own_cells_source_and_probes():
    text = static_error.copies_text([None, 3, 4], CELLS)
    for seed in (3, 4):
        assert re.search(rf"^xseed{seed} source_ref source_fb_seed{seed} vdd 0 static_error_pair_seed{seed}$",
                         text, re.M)
        assert re.search(rf"^xrx_ref .* rx_rx_ref_seed{seed}$", text, re.M)
        assert re.search(rf"^xpd ck_det fb_det strobe q vdd vss pd_pd_seed{seed}$", text, re.M)
        assert f"v(xseed{seed}.xpd.sample)" in text
    assert re.search(r"^xnominal source_ref source_fb_nominal vdd 0 static_error_pair$", text, re.M)
    assert re.search(r"^vseed3 source_fb_seed3 0 pulse\(0 \{vdd\} \{delay\+lead\} ", text, re.M)
    draws = re.findall(r"delvtrand=(\S+)", text)
    assert len(draws) == 2 * (4 + 4 + 2) and len(set(draws)) == len(draws)
    assert "delvtrand" not in static_error.pair_blocks(static_error.PAIR.read_text())[0][0]


def test_a_seed_draws_the_same_devices_every_time():
    first = static_error.seeded_pair(*static_error.pair_blocks(static_error.PAIR.read_text())[:1], 5, CELLS)
    second = static_error.seeded_pair(*static_error.pair_blocks(static_error.PAIR.read_text())[:1], 5, CELLS)
    assert first == second
