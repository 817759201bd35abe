import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))

import track_to_search as study  # noqa: E402
from itadel import bench, measure  # noqa: E402

VDD = 0.7
PERIOD = 250e-12
FRAME = 8 * PERIOD
STEP = 0.5e-12
EDGE = 10e-12
# leaf path of the tracking code, and fine output to leaf
TRACKING_PATH = 1.2e-9
OUT_TO_LEAF = 100e-12
SEARCH_PATHS = [790e-12, 800e-12, 800e-12, 816e-12]
FIRST_SEARCH = 6
UPD_AFTER_FRAME = 4 * PERIOD + 20e-12
TOK_LATE = 5e-12


def from_edges(time, rises, falls):
    """High from each rise to the first fall after it, crossing VDD / 2 exactly at the edges."""
    value = np.zeros_like(time)
    falls = np.sort(falls)
    for rise in np.sort(rises):
        later = falls[falls > rise]
        fall = later[0] if later.size else time[-1] + 1.0
        up = np.clip((time - rise) / EDGE + 0.5, 0.0, 1.0)
        down = np.clip((fall - time) / EDGE + 0.5, 0.0, 1.0)
        value = np.maximum(value, np.minimum(up, down))
    return VDD * value


def frame_start(k):
    return 30e-12 + (k - 1) * FRAME


def launch(k, cycle):
    return 20e-12 + (k - 1) * FRAME + cycle * PERIOD


def wave(stored_late=False, drop_pulse_at=None, mid_bit=False, tracked=False):
    """Lead, warm-up and four tracking frames with a pulse every cycle, the first search frame with tracking pulses
    at cycles 0 to 2, then one wide pulse a frame at cycle 6. The register holds 11 until the first search
    frame's upd falls, or with stored_late until the second's. tok follows upd by TOK_LATE, and with tracked
    the tracked latch is high across the first search frame's tok fall."""
    time = np.arange(0.0, (FIRST_SEARCH + 4.5) * FRAME, STEP)
    gated, gated_falls, outs, out_falls = [], [], [], []
    for k in range(0, FIRST_SEARCH + 1):
        for cycle in range(8 if k < FIRST_SEARCH else 3):
            start = launch(k, cycle)
            gated += [start + 15e-12]
            gated_falls += [start + 15e-12 + PERIOD / 2]
            outs += [start + TRACKING_PATH - OUT_TO_LEAF]
            out_falls += [outs[-1] + PERIOD / 2]
    for index, path in enumerate(SEARCH_PATHS):
        k = FIRST_SEARCH + index
        if k == drop_pulse_at:
            continue
        start = launch(k, 6)
        gated += [start + 15e-12]
        gated_falls += [start + 15e-12 + 1.1 * PERIOD]
        outs += [start + path - OUT_TO_LEAF]
        out_falls += [outs[-1] + 1.15 * PERIOD]
    outs, out_falls = np.array(outs), np.array(out_falls)
    rises_ref = 20e-12 + PERIOD * np.arange(int(time[-1] / PERIOD) + 1)
    upd = [frame_start(k) + UPD_AFTER_FRAME for k in range(1, FIRST_SEARCH + 4)]
    loaded = frame_start(FIRST_SEARCH + int(stored_late)) + UPD_AFTER_FRAME + PERIOD + 20e-12
    stored = np.where(time < loaded, 11, 16)
    frames = frame_start(1) + FRAME * np.arange(12)
    result = {
        "time": time,
        "v(ckdiv)": from_edges(time, frames, frames + FRAME / 2),
        "v(xcore.rxin_ref)": from_edges(time, rises_ref, rises_ref + PERIOD / 2),
        "v(xcore.gated)": from_edges(time, gated, gated_falls),
        "v(xcore.fine_out)": from_edges(time, outs, out_falls),
        "v(leaf)": from_edges(time, outs + OUT_TO_LEAF, out_falls + OUT_TO_LEAF),
        "v(xcore.upd)": from_edges(time, upd, np.array(upd) + PERIOD),
        "v(xcore.tok)": from_edges(time, np.array(upd) + TOK_LATE, np.array(upd) + TOK_LATE + PERIOD),
        "v(xcore.xfine.tracked)": np.zeros_like(time),
        "v(xcore.xfine.armed)": np.zeros_like(time),
        "v(xcore.xfine.search_load)": np.zeros_like(time),
        "v(xcore.xfine.load)": from_edges(time, [loaded - 10e-12], [loaded + 40e-12]),
    }
    for bit in range(5):
        result[f"v(xcore.xfine.store{bit})"] = VDD * ((stored >> bit) & 1).astype(float)
    if tracked:
        first_tok = upd[FIRST_SEARCH - 1] + TOK_LATE
        result["v(xcore.xfine.tracked)"] = from_edges(time, [first_tok + 100e-12], [first_tok + PERIOD + 60e-12])
    if mid_bit:
        result["v(xcore.xfine.store2)"] = np.full_like(time, VDD / 2)
    return result


FRAMES = study.sequence(5, 8)


def test_sequence_steps_fine_then_searches_at_the_start_code():
    assert FRAMES[0] == (True, 5, 8)
    assert FRAMES[1:5] == [(False, 5, 8), (False, 5, 9), (False, 5, 10), (False, 5, 11)]
    assert FRAMES[5:] == [(True, 32, 16)] * 3 + [(True, 32, 24)]
    assert study.words(FRAMES)[:3] == [0x8A8, 0x8A8, 0x0A8]
    assert study.words(FRAMES)[-1] == 0xC18
    assert study.restart(FRAMES) == (5, 4)


def test_restart_needs_one_run_of_searches_at_the_end():
    with pytest.raises(bench.BenchError):
        study.restart(FRAMES + [(False, 32, 16)])
    with pytest.raises(bench.BenchError):
        study.restart(FRAMES[:-2])


def test_sequence_refuses_codes_it_cannot_tell_apart_or_hold():
    with pytest.raises(bench.BenchError):
        study.sequence(5, 13)
    with pytest.raises(bench.BenchError):
        study.sequence(48, 8)
    with pytest.raises(bench.BenchError):
        study.sequence(5, 29)


def test_figures_read_paths_steps_and_register():
    figures = study.figures(wave(), VDD, PERIOD, FRAMES)
    assert figures["first_search_path_ps"] == pytest.approx(790.0, abs=0.5)
    assert figures["second_search_path_ps"] == pytest.approx(800.0, abs=0.5)
    assert figures["fine_step_ps"] == pytest.approx(2.0, abs=0.1)
    assert figures["path_difference_fine"] == pytest.approx(-5.0, abs=0.3)
    assert figures["tracking_fine_less_start"] == -5
    assert figures["stored_before_restart"] == 11
    assert figures["stored_at_launch"] == 16
    assert figures["stored_is_start"] == 1
    assert figures["load_opens_before_launch"] == 1
    assert figures["search_load_opens_before_launch"] == 0
    assert figures["tracked_at_tok_fall"] == 0
    assert figures["tok_rise_less_upd_rise_ps"] == pytest.approx(5.0, abs=0.5)


def test_tracked_is_read_at_the_fall_of_tok():
    assert study.figures(wave(tracked=True), VDD, PERIOD, FRAMES)["tracked_at_tok_fall"] == 1


def test_tracking_edges_against_upd():
    figures = study.figures(wave(), VDD, PERIOD, FRAMES)
    # cycle 0 of the first search frame reaches the fine output 70 ps into upd, high for 125 ps
    assert figures["out_edges_during_upd"] == 2
    assert figures["out_high_at_upd_rise"] == 0
    upd_rise = frame_start(FIRST_SEARCH) + UPD_AFTER_FRAME
    last = launch(FIRST_SEARCH, 2) + TRACKING_PATH - OUT_TO_LEAF + PERIOD / 2
    assert figures["last_tracking_edge_to_upd_rise_ps"] == pytest.approx((last - upd_rise) * 1e12, abs=0.5)
    assert figures["upd_rise_to_frame_ps"] == pytest.approx(UPD_AFTER_FRAME * 1e12, abs=0.5)


def test_a_late_load_shows_the_old_code():
    figures = study.figures(wave(stored_late=True), VDD, PERIOD, FRAMES)
    assert figures["stored_at_launch"] == 11
    assert figures["stored_at_second_launch"] == 16
    assert figures["stored_is_start"] == 0


def test_paths_only_skips_the_probes():
    data = wave()
    for name in study.PROBES:
        data.pop(name, None)
    figures = study.figures(data, VDD, PERIOD, FRAMES, probes=False)
    assert figures["path_difference_fine"] == pytest.approx(-5.0, abs=0.3)
    assert "stored_at_launch" not in figures


def test_differences_keep_their_sign():
    assert study.differences(810e-12, 800e-12, 800e-12, 816e-12)["path_difference_fine"] == pytest.approx(5.0)
    assert study.differences(800e-12, 810e-12, 800e-12, 816e-12)["path_difference_fine"] == pytest.approx(-5.0)
    with pytest.raises(measure.MeasurementError):
        study.differences(810e-12, 800e-12, 816e-12, 800e-12)


def test_a_frame_without_its_gated_pulse_fails():
    with pytest.raises(bench.BenchError, match="frame 7 has no gated pulse"):
        study.figures(wave(drop_pulse_at=FIRST_SEARCH + 1), VDD, PERIOD, FRAMES)


def test_a_missing_vector_fails():
    for name in ("v(leaf)", "v(xcore.upd)", "v(xcore.tok)", "v(xcore.xfine.tracked)", "v(xcore.xfine.store3)"):
        data = wave()
        del data[name]
        with pytest.raises(bench.BenchError, match="missing"):
            study.figures(data, VDD, PERIOD, FRAMES)


def test_a_bit_between_levels_fails():
    with pytest.raises(bench.BenchError, match="between levels"):
        study.figures(wave(mid_bit=True), VDD, PERIOD, FRAMES)
