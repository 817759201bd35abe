import math
import sys
from pathlib import Path

import numpy as np
import pytest

from itadel import model

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import run_logic  # noqa: E402

# coarse steps of 10 ps and fine steps of 1 ps, so a step ratio of exactly 10
LINEAR = dict(coarse_ps=[100.0 + 10.0 * c for c in range(48)], fine_ps=[float(f) for f in range(32)])
PERIOD = 399.5


def linear(**changes):
    return model.Params(**{**LINEAR, **changes})


def figures(**changes):
    lines = [f"coarse_{c}_ps = {100.0 + 10.0 * c}" for c in range(48)]
    lines += [f"fine_{f}_ps = {float(f)}" for f in range(32)]
    lines += ["offset_ps = 0.5", "sample_noise_ps = 0.2", "line_jitter_ps = 0.1"]
    for name, value in changes.items():
        lines = [line for line in lines if not line.startswith(f"{name} ")]
        if value is not None:
            lines.append(f"{name} = {value}")
    return "\n".join(["# line bench at tt", "span_ps = 470.0"] + lines) + "\n"


# lock from reset, worked by hand at 399.5 ps: coarse 32 16 24 28 30 29 ends at 28, fine 16 24 20 18 19
# ends at 19, calibration at coarse 29 tries 8 12 10 9 and ends at 9 (ratio 19 - 9 = 10), then tracking
# goes 10, 9, 10 and the second reversal raises lock. That is 18 decisions, the last at the 56th ckdiv
# rise after release, on edge start + 440, and the flag is first seen on the next edge.
def test_lock_count_by_hand():
    params = linear()
    assert model.lock_cycles(params, PERIOD, start_cycles=(1,), targets_ps=(0.0,)) == 442
    assert model.lock_cycles(params, PERIOD, start_cycles=(5,), targets_ps=(0.0,)) == 446

    loop = model.Loop(params, PERIOD, start_cycle=1)
    assert loop.run_to_lock() == 442
    assert (loop.divided.coarse, loop.divided.fine) == (29, 10)
    assert (loop.divided.ratio_even, loop.divided.ratio_odd) == (10, 10)
    assert loop.divided.calibrated


def test_lock_worst_over_starts_in_both_orders():
    params = linear()
    assert model.lock_cycles(params, PERIOD, start_cycles=(1, 8), targets_ps=(0.0,)) == 449
    assert model.lock_cycles(params, PERIOD, start_cycles=(8, 1), targets_ps=(0.0,)) == 449


def test_lock_within_limit_across_a_coarse_interval():
    params = linear(offset_ps=0.5, sample_noise_ps=0.3, line_jitter_ps=0.2)
    for period in (250.0, 400.0):
        cycles = model.lock_cycles(params, period, start_cycles=(1, 4, 8), seeds=(1, 2))
        assert 442 <= cycles <= model.LOCK_LIMIT


def test_no_lock_counts_past_the_limit():
    # the whole line is shorter than the period, so the search ends at 47/31 and parks
    assert model.lock_cycles(linear(), 1000.0, start_cycles=(1,), targets_ps=(0.0,), limit=700) == 701


def test_seeded_runs_repeat():
    params = linear(sample_noise_ps=1.0, line_jitter_ps=0.5)
    first = model.dither(params, 250.0, seed=7)
    again = model.dither(params, 250.0, seed=7)
    assert first.codes == again.codes


def test_fine_line_falling_at_its_top_bit_never_locks():
    # coarse steps of 14 ps and a fine step growing from 0.7 to 1.5 ps along the code; with the top bit
    # switching only half its loads, code 16 is eight loads shorter than code 15
    fine = np.concatenate(([0.0], np.cumsum(np.linspace(0.7, 1.5, 31))))
    coarse = [87.0 + 14.0 * c for c in range(48)]
    assert model.lock_cycles(model.Params(coarse_ps=coarse, fine_ps=fine), PERIOD, limit=900) <= 640
    broken = fine - np.where(np.arange(32) >= 16, 8 * fine[-1] / 31, 0.0)
    params = model.Params(coarse_ps=coarse, fine_ps=broken)
    assert model.lock_cycles(params, PERIOD, limit=900) == 901
    assert model.relock_cycles(params, PERIOD, limit=900) == 901


def test_dither_of_one_fine_step():
    result = model.dither(linear(), PERIOD)
    assert set(result.codes) == {(29, 9), (29, 10)}
    assert result.peak_to_peak_codes == pytest.approx(1.0)
    assert result.peak_to_peak_ps == pytest.approx(1.0)


def test_dither_follows_the_offset():
    # a sample reads short up to 1.2 ps long, so the errors of 0.5 and 1.5 ps straddle the offset
    result = model.dither(linear(offset_ps=1.2), PERIOD)
    assert set(result.codes) == {(29, 10), (29, 11)}


def test_relock_within_budget():
    params = linear()
    for period in (250.0, 400.0):
        cycles = model.relock_cycles(params, period, window_cycles=(0, 16, 31), positions=(1, 6))
        assert 72 < cycles <= 176


def test_frequency_step_relocks():
    cycles = model.freq_step_relock_cycles(linear(), positions=(1,))
    assert 192 < cycles <= model.CYCLE_CAP


def test_frequency_step_that_keeps_lock_has_not_relocked():
    # 0.2 ps is tracked without a fall of lock, which is no relock on a new period
    assert model.freq_step_relock_cycles(linear(), 250.0, 250.2, positions=(1,), limit=700) == 701
    assert model.freq_step_relock_cycles(linear(), 250.0, 400.0, positions=(1,), limit=700) == 616


def test_phase_step_from_preset_codes():
    # preset five fine steps long of the lock at 29/9.5: the first decision is at frame 4
    result = model.phase_step(linear(), PERIOD, 29, 15, 10, frames=20)
    assert result.latency_frames == 4
    assert result.decision_frames[:4] == [4, 7, 10, 13]
    assert result.codes[:5] == [(29, 14), (29, 13), (29, 12), (29, 11), (29, 10)]
    assert result.path_change_ps[:5] == pytest.approx([-1.0] * 5)
    assert result.error_ps[4] == pytest.approx(0.5)


def test_phase_step_timing():
    # a 5 ps step at frame 2 leaves the first read of the loop (taken in frame 1) short,
    # but the next two are long, so the first decision at frame 4 goes down; the second
    # hands over from fine 8 to 8 - 1 + 10 at the coarse code below
    result = model.phase_step(linear(), PERIOD, 29, 9, 10, step_ps=5.0, step_frame=2, frames=20)
    assert result.latency_frames == 2
    assert result.codes[:2] == [(29, 8), (28, 17)]
    assert result.path_change_ps[:2] == pytest.approx([-1.0, -1.0])

    late = model.phase_step(linear(), PERIOD, 29, 9, 10, step_ps=-5.0, step_frame=0, frames=20)
    assert late.latency_frames == 4
    assert late.codes[:2] == [(29, 10), (29, 11)]


# the loop bench's start, in ps from the loop's release at 740 ps: register reset released at 41 ps,
# six clk_hk edges 100 ps apart from 145 ps that write the presets, then clk_hk every 10 ns
BENCH_CLOCKS = {"register_release_ps": -699.0, "hk_edges_ps": [-595.0 + 100.0 * k for k in range(6)],
                "hk_phase_ps": 9265.0}


def test_phase_step_with_the_bench_start():
    # with a start-up ckdiv edge before the release the register reset reaches clk_div at frame 0; the
    # loop leaves reset at frame 2 and runs from frame 3, where lor, raised by the burst's unchanged
    # samples, clears the reads, so the first decision comes at frame 6 and the next three frames later
    startup = model.phase_step(linear(), PERIOD, 29, 15, 10, frames=12, start_cycle=3,
                               div_edges_ps=[-661.0], **BENCH_CLOCKS)
    assert startup.latency_frames == 6
    assert startup.decision_frames[:2] == [6, 9]
    assert startup.codes[:2] == [(29, 14), (29, 13)]

    # without it the register reset needs frames 0 and 1, and every step comes one frame later
    plain = model.phase_step(linear(), PERIOD, 29, 15, 10, frames=12, start_cycle=3, **BENCH_CLOCKS)
    assert plain.latency_frames == 7


def test_start_up_edges_must_precede_the_release():
    with pytest.raises(model.ModelError, match="start-up"):
        model.Loop(linear(), 250.0, register_release_ps=-699.0, div_edges_ps=[10.0])


def test_phase_step_handover_uses_the_preset_ratio():
    # at fine 23 a decision for more delay hands over to coarse 30 at 23 + 1 - 7 = 17
    result = model.phase_step(linear(), 420.0, 29, 23, 7, ratio_odd=12, frames=6)
    assert result.codes[0] == (30, 24 - 12)
    even = model.phase_step(linear(), 420.0, 28, 23, 7, ratio_odd=12, frames=6)
    assert even.codes[0] == (29, 24 - 7)


def test_frozen_loop_passes_jitter_at_0_db():
    frequencies = [10e6, 100e6]
    gains = model.jitter_transfer(linear(), 250.0, frequencies, 5.0, freeze=True)
    assert gains == pytest.approx([1.0, 1.0], abs=1e-9)


def test_slow_jitter_passes_through_the_running_loop():
    gain = model.jitter_transfer(linear(), 249.5, [1e6], 5.0)
    assert 20.0 * math.log10(gain[0]) == pytest.approx(0.0, abs=0.1)


def test_peaking_is_finite():
    peak = model.jitter_peaking_db(linear(sample_noise_ps=0.5), 250.0)
    assert 0.0 <= peak < 6.0


def test_figures_read_back():
    params = model.params_from_figures(figures())
    assert params.coarse_ps[47] == 570.0
    assert params.fine_ps[31] == 31.0
    assert (params.offset_ps, params.sample_noise_ps, params.line_jitter_ps) == (0.5, 0.2, 0.1)


@pytest.mark.parametrize("changes, named", [
    ({"coarse_17_ps": None}, "coarse_17_ps"),
    ({"line_jitter_ps": None}, "line_jitter_ps"),
    ({"fine_4_ps": "4.0ps"}, "fine_4_ps"),
    ({"offset_ps": "nan"}, "offset_ps"),
    ({"sample_noise_ps": "-0.2"}, "sample_noise_ps"),
    ({"fine_0_ps": "0.3"}, "fine_ps"),
    ({"coarse_9_ps": "1e"}, "coarse_9_ps"),
])
def test_bad_figures_fail(changes, named):
    with pytest.raises(model.ModelError, match=named):
        model.params_from_figures(figures(**changes))


def test_figure_printed_twice_must_agree():
    with pytest.raises(model.ModelError, match="offset_ps"):
        model.params_from_figures(figures() + "offset_ps = 0.7\n")


@pytest.mark.parametrize("changes, named", [
    ({"coarse_ps": LINEAR["coarse_ps"][:47]}, "coarse_ps"),
    ({"fine_ps": LINEAR["fine_ps"] + [32.0]}, "fine_ps"),
    ({"coarse_ps": LINEAR["coarse_ps"][:5] + [math.nan] + LINEAR["coarse_ps"][6:]}, "coarse_ps"),
    ({"fine_ps": [0.0] + [math.inf] * 31}, "fine_ps"),
    ({"coarse_ps": [-1.0] + LINEAR["coarse_ps"][1:]}, "coarse_ps"),
    ({"fine_ps": [0.5] + LINEAR["fine_ps"][1:]}, "fine_ps"),
    ({"line_jitter_ps": -1.0}, "line_jitter_ps"),
    ({"sample_noise_ps": "loud"}, "sample_noise_ps"),
])
def test_bad_params_fail(changes, named):
    with pytest.raises(model.ModelError, match=named):
        linear(**changes)


def test_bad_preset_fails():
    with pytest.raises(model.ModelError, match="ratio_even"):
        model.phase_step(linear(), PERIOD, 29, 9, 2)
    with pytest.raises(model.ModelError, match="start_cycle"):
        model.Loop(linear(), PERIOD, start_cycle=9)


def test_a_coarse_step_wider_than_the_calibration_window_never_locks():
    # ratio 20 against a window of 14 fine steps; ratio 12.5 fits
    narrow = linear(fine_ps=[0.5 * f for f in range(32)])
    fitting = linear(fine_ps=[0.8 * f for f in range(32)])
    assert model.lock_cycles(narrow, PERIOD, start_cycles=(1,), targets_ps=(-1.0,)) == model.CYCLE_CAP + 1
    assert model.lock_cycles(fitting, PERIOD, start_cycles=(1,), targets_ps=(-1.0,)) <= model.LOCK_LIMIT


def search_moved(period, offset, moved):
    """A search from reset whose target moves by moved ps once the coarse search is over, and the codes
    after each decision up to lock."""
    loop = model.Loop(linear(), period, path_offset_ps=offset)
    decisions = []
    while not loop.lock:
        edge = loop.advance()
        if loop.divided.phase == model.FINE_SEARCH and moved:
            loop.path_offset += moved
            moved = 0.0
        if edge.position == 0 and loop.divided.decided:
            decisions.append((loop.divided.phase, loop.divided.coarse, loop.divided.fine))
        assert loop.index < model.CYCLE_CAP
    return loop.divided, decisions


@pytest.mark.parametrize("moved, found, first_trial", [(10.0, 10, 22), (7.0, 13, 24), (14.0, 6, 18)])
def test_low_fine_result_calibrates_at_the_code_below(moved, found, first_trial):
    # the coarse search ends at 22, where the target then lies at fine 20.5 - moved. The same delay lies
    # ten codes higher at coarse 21, and the trials start eight above fine + 4 (16 above 12)
    divided, decisions = search_moved(312.5, -28.0, moved)
    calibration = [codes for phase, *codes in decisions if phase == model.CALIBRATE]
    tracking = [codes for phase, *codes in decisions if phase == model.TRACKING]
    assert divided.found_fine == found
    assert calibration[0] == [21, first_trial]
    assert tracking[0][0] == 21 and tracking[0][1] in (found + 10, found + 11)
    assert divided.cal_below and divided.calibrated
    assert (divided.ratio_even, divided.ratio_odd) == (10, 10)


def test_high_fine_result_still_calibrates_above():
    divided, decisions = search_moved(312.5, -28.0, -5.0)
    assert not divided.cal_below and divided.calibrated
    assert [codes for phase, *codes in decisions if phase == model.CALIBRATE][0] == [23, 6 + 8]
    assert (divided.ratio_even, divided.ratio_odd) == (10, 10)


def tracking_handovers(ratio, drift_ps, edges=20000):
    """Tracking from near lock at 312.5 ps with both ratios written, the path drifting by drift_ps a frame
    from frame 40: the error after each handover in tracking, by the parity of the pair's lower code."""
    preset = model.Preset(coarse=20, fine=12, ratio_even=ratio, start_track=True, ratio_written=True)
    loop = model.Loop(linear(), 312.5, preset=preset)
    errors = {0: [], 1: []}
    first = None
    codes, search = (loop.divided.coarse, loop.divided.fine), loop.divided.search
    while loop.index < edges:
        if loop.advance().position != 0:
            continue
        if loop.frame > 40:
            loop.path_offset += drift_ps
        new = (loop.divided.coarse, loop.divided.fine)
        if abs(new[0] - codes[0]) == 1 and not search and not loop.divided.search:
            errors[min(new[0], codes[0]) & 1].append(loop.path(new) - loop.period)
            first = errors[min(new[0], codes[0]) & 1][0] if first is None else first
        codes, search = new, loop.divided.search
    return first, errors


@pytest.mark.parametrize("ratio", [4, 20])
@pytest.mark.parametrize("drift_ps", [0.02, -0.02])
def test_wrong_ratio_is_learned_by_the_second_handover_of_each_parity(ratio, drift_ps):
    # the line spans ten fine steps a coarse step, so the first handover lands about |ratio - 10| steps
    # off (with 20 it loses lock and the search calibrates), and every later one of its pair within two
    first, errors = tracking_handovers(ratio, drift_ps)
    assert abs(first) > 4.0
    for parity in (0, 1):
        assert len(errors[parity]) >= 2
        assert max(abs(error) for error in errors[parity][1:]) <= 2.0


def tracking_side(coarse, fine, ratio):
    side = model.DividedSide(model.Preset(coarse=coarse, fine=fine, ratio_even=ratio, start_track=True,
                                          ratio_written=True))
    side.released = True
    while side.phase != model.TRACKING:
        side.edge(False, False, False, False)
    return side


def decide(side, up):
    """Three edges whose reads all give up."""
    for _ in range(3):
        side.edge(up, False, False, False)
    assert side.decided
    return side.coarse, side.fine


def test_learning_takes_out_the_drift_of_the_climb():
    # down, down, up from 20/16 is a dither drifting one fine code every three decisions. The climb from
    # fine 15 takes 21 decisions to the handover at fine 8 (decision 23), so the rate is 22 and the
    # accumulator starts at 11; it gains CLIMB_SPAN a decision and passes 22 once by the second reversal
    side = tracking_side(20, 16, 10)
    for up in [False, False, True] * 7 + [False]:
        decide(side, up)
    assert (side.coarse, side.fine) == (20, 8) and side.climb_down == 21

    assert decide(side, False) == (19, 17)
    assert (side.learn_rate, side.learn_acc, side.learn_shift) == (22, 11, 0)
    assert side.learn_fresh and side.learn_odd and not side.learn_up

    # the first decision turns back from the handover and is no reversal; the reversals are at 18 and 16
    assert decide(side, True) == (19, 18)
    assert not side.learn_reversed
    assert decide(side, False) == (19, 17)
    assert side.learn_reversed and side.learn_first == 18 and side.learn_shift == 1
    decide(side, False)
    assert decide(side, True) == (19, 17)

    # 2 * 10 - 2 * 17 + 18 + 16 - 1 + 2 * 1 = 21, rounded up to 11 for the odd pair only
    assert not side.learn_armed
    assert (side.ratio_odd, side.ratio_even) == (11, 10)


def test_learning_after_a_fast_climb_up():
    # up, up, down, up from 20/15 climbs a fine code every two decisions: the last decision at fine 15 or
    # less is the first, and the handover from 23 comes at the 17th, so the rate is 16 and the accumulator
    # starts at 8. It reaches the rate exactly at the first decision after the handover, and again at
    # the third, so the second reversal adds a shift of 2
    side = tracking_side(20, 15, 10)
    for up in [True, True, False, True] * 4:
        decide(side, up)
    assert (side.coarse, side.fine) == (20, 23) and side.climb_up == 15

    assert decide(side, True) == (21, 14)
    assert (side.learn_rate, side.learn_acc, side.learn_up, side.learn_odd) == (16, 8, True, False)
    assert decide(side, False) == (21, 13)
    assert (side.learn_acc, side.learn_shift) == (0, 1)
    assert decide(side, True) == (21, 14) and side.learn_first == 13
    assert decide(side, True) == (21, 15) and side.learn_shift == 2

    # 2 * 10 + 2 * 14 - 13 - 15 - 1 + 2 * 2 = 23, rounded up to 12 for the even pair only
    assert decide(side, False) == (21, 14)
    assert not side.learn_armed
    assert (side.ratio_even, side.ratio_odd) == (12, 10)


def test_learning_without_drift_keeps_a_right_ratio():
    # a dither at 9 and 8 that never stood at fine 16 leaves the climb count at its top, 63, so the
    # accumulator starts at 0 and passes 63 only at the eighth decision: the same reversals give 10
    side = tracking_side(20, 9, 10)
    for up in (False, True, False):
        decide(side, up)
    assert decide(side, False) == (19, 17)
    assert (side.learn_rate, side.learn_acc, side.learn_shift) == (63, 0, 0)
    for up in (True, False, False, True):
        decide(side, up)
    assert side.learn_shift == 0 and not side.learn_armed
    assert (side.ratio_odd, side.ratio_even) == (10, 10)


def test_restart_waits_for_the_end_of_freeze():
    # a step from 4.0 to 3.8 GHz with the rate latched raises a rate restart within a few windows
    for frozen in (True, False):
        loop = _locked_latched(250.0)
        codes = (loop.divided.coarse, loop.divided.fine)
        loop.divided.freeze = frozen
        loop.period = 1000.0 / 3.8
        held = searched = 0
        for _ in range(6000):
            loop.advance()
            held += loop.divided.rate_restart_held
            searched += loop.divided.search
        if frozen:
            assert held > 0 and searched == 0
            assert (loop.divided.coarse, loop.divided.fine) == codes
            loop.divided.freeze = False
            assert loop.run_until(lambda edge: loop.divided.search, 3 * model.FRAME) is not None
        else:
            assert held == 0 and searched > 0


def _locked_latched(period):
    loop = model.Loop(linear(), period)
    assert loop.run_to_lock() is not None
    loop.wait_latched()
    return loop


def override_frames(target, frames=10):
    loop = model.Loop(linear(), PERIOD)
    assert loop.run_to_lock() is not None
    assert (loop.divided.coarse, loop.divided.fine) == (29, 10)
    loop.divided.override, loop.divided.target = True, target
    rows = []
    while len(rows) < frames:
        if loop.advance().position == 0:
            rows.append((loop.divided.coarse, loop.divided.fine, loop.divided.search))
    return rows


def test_walk_never_moves_coarse_and_fine_one_way():
    up = override_frames((33, 30))
    assert [row[:2] for row in up[:9]] == [(30, 10), (31, 10), (32, 10), (33, 10), (33, 14), (33, 18), (33, 22),
                                           (33, 26), (33, 30)]
    down = override_frames((26, 2))
    assert [row[:2] for row in down[:5]] == [(28, 10), (27, 10), (26, 10), (26, 6), (26, 2)]
    apart = override_frames((25, 30))
    assert [row[:2] for row in apart[:5]] == [(28, 14), (27, 18), (26, 22), (25, 26), (25, 30)]
    for rows in (up, down, apart):
        assert not any(search for *_, search in rows)
        for (c0, f0, _), (c1, f1, _) in zip([(29, 10, False)] + rows, rows):
            assert abs(c1 - c0) <= 1 and abs(f1 - f0) <= 4 and (c1 - c0) * (f1 - f0) <= 0


def test_override_in_search_jumps_then_lowers_search():
    loop = model.Loop(linear(), PERIOD)
    loop.run_frames(4)
    assert loop.divided.search
    loop.divided.override, loop.divided.target = True, (40, 3)
    rows = []
    while len(rows) < 3:
        if loop.advance().position == 0:
            rows.append((loop.divided.coarse, loop.divided.fine, loop.divided.search, loop.divided.load))
    assert rows == [(40, 3, True, True), (40, 3, False, False), (40, 3, False, False)]


def test_held_loop_shows_the_preset_until_the_second_edge():
    preset = model.Preset(coarse=29, fine=15, start_track=True)
    side = model.DividedSide(preset)
    assert (side.coarse, side.fine, side.search, side.load) == (29, 15, False, True)
    side.edge(True, False, False, False)
    assert not side.started and (side.coarse, side.fine, side.search) == (29, 15, False)
    side.target = (30, 14)
    assert (side.coarse, side.fine) == (30, 14)
    # the first frame after start-up runs in search, so that every select of the line loads the preset
    side.edge(True, False, False, False)
    assert side.started and (side.coarse, side.fine, side.search) == (30, 14, True)
    assert side.phase == model.HOLD
    side.edge(True, False, False, False)
    assert (side.search, side.phase) == (False, model.HOLD)
    side.edge(True, False, False, False)
    assert side.phase == model.TRACKING

    search = model.DividedSide(model.Preset(coarse=29, fine=15))
    search.edge(True, False, False, False)
    search.edge(True, False, False, False)
    assert (search.coarse, search.fine, search.search, search.phase) == (32, 16, True, model.COARSE_SEARCH)


@pytest.mark.parametrize("table", ["tt", "ss", "ff", "ss_w2"])
def test_first_handover_after_a_calibration_below_on_the_path_tables(table):
    # targets within 1 ps of the path at fine 16 of the next coarse code leave the coarse search's last
    # decision to the line's 0.3 ps jitter; a search that ends a code high finds a fine result under 16
    tables = run_logic.load_tables(Path(__file__).resolve().parent / "cases" / "path_tables")
    params = model.Params(coarse_ps=tables[table]["path"], fine_ps=tables[table]["fine"], line_jitter_ps=0.3)
    above = min(c for c in range(model.COARSE_CODES) if params.path_ps(c, 16) > 250.0)
    below = []
    for seed in range(1, 61):
        offset = 250.0 - params.path_ps(above, 16) + (seed * 0.618034) % 1.0 * 2.0 - 1.0
        loop = model.Loop(params, 250.0, seed=seed, path_offset_ps=offset)
        assert loop.run_to_lock() is not None
        if not loop.divided.cal_below:
            continue
        assert loop.divided.calibrated
        codes = (loop.divided.coarse, loop.divided.fine)
        while loop.divided.coarse == codes[0]:
            if loop.advance().position == 0:
                loop.path_offset += 0.1 if seed % 2 else -0.1
            assert not loop.divided.search
        below.append(abs(loop.path((loop.divided.coarse, loop.divided.fine)) - loop.period))
    assert below and max(below) <= 2.0 * params.fine_step_ps


def test_start_in_tracking_walks_on_in_hold_after_release():
    # OVERRIDE moved four coarse codes while the loop is held, in the search frame that follows start-up,
    # so the codes jump there at once and tracking starts after search has fallen
    side = model.DividedSide(model.Preset(coarse=29, fine=15, start_track=True))
    side.edge(False, False, False, False)
    side.edge(False, False, False, False)
    side.target = (33, 15)
    side.released = True
    rows = []
    for _ in range(7):
        side.edge(False, False, False, False)
        rows.append((side.coarse, side.fine, side.search, side.div_run, side.phase))
    hold, tracking = model.HOLD, model.TRACKING
    assert rows[:3] == [(33, 15, True, False, hold), (33, 15, False, True, hold), (33, 15, False, True, tracking)]
    assert all(row[2:] == (False, True, tracking) for row in rows[3:])
