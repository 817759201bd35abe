import math

import numpy as np
import pytest

from itadel import model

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
