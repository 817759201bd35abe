import numpy as np
import pytest

from itadel import measure


def square(period, duty, cycles=6, delay=0.0, step=1e-13, edge=10e-12):
    """Trapezoid clock of 0.7 V with straight edges."""
    time = np.arange(0.0, period * cycles, step)
    phase = np.mod(time - delay, period)
    high = duty * period
    value = np.clip(np.minimum(phase / edge, (high - phase) / edge + 1.0), 0.0, 1.0)
    return time, 0.7 * value


def test_crossing_of_a_ramp_is_exact():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.7, 0.0])
    assert measure.crossings(time, value, 0.35, "rise") == pytest.approx([0.5])
    assert measure.crossings(time, value, 0.35, "fall") == pytest.approx([1.5])
    assert measure.crossings(time, value, 0.35, "both") == pytest.approx([0.5, 1.5])


def test_delay_of_a_shifted_clock():
    time, start = square(250e-12, 0.5)
    _, stop = square(250e-12, 0.5, delay=37e-12)
    rising = measure.delays(time, start, stop, 0.35, "rise")
    falling = measure.delays(time, start, stop, 0.35, "fall")
    assert rising == pytest.approx(37e-12, abs=0.05e-12)
    assert falling == pytest.approx(37e-12, abs=0.05e-12)


def test_delay_sign_follows_the_order_of_the_signals():
    time, early = square(250e-12, 0.5)
    _, late = square(250e-12, 0.5, delay=20e-12)
    forward = measure.delays(time, early, late, 0.35).mean()
    backward = measure.delays(time, late, early, 0.35).mean()
    assert forward == pytest.approx(20e-12, abs=0.05e-12)
    assert backward == pytest.approx(230e-12, abs=0.05e-12)


def test_duty_and_pulse_widths():
    time, value = square(250e-12, 0.4)
    assert measure.duty_cycles(time, value, 0.35) == pytest.approx(0.4, abs=1e-3)
    high = measure.pulse_widths(time, value, 0.35, "high")
    low = measure.pulse_widths(time, value, 0.35, "low")
    assert high == pytest.approx(100e-12, abs=0.05e-12)
    assert low == pytest.approx(150e-12, abs=0.05e-12)


def test_worst_picks_either_end_in_either_order():
    assert measure.worst([3.0, 1.0, 2.0], "min") == 1.0
    assert measure.worst([1.0, 3.0, 2.0], "min") == 1.0
    assert measure.worst([3.0, 1.0, 2.0], "max") == 3.0
    assert measure.worst([1.0, 2.0, 3.0], "max") == 3.0


def test_spread_about_the_mean():
    mean, low, high = measure.mean_and_3sigma([1.0, 3.0])
    assert mean == 2.0
    assert high - mean == pytest.approx(3.0 * np.sqrt(2.0))
    assert mean - low == pytest.approx(3.0 * np.sqrt(2.0))


@pytest.mark.parametrize("bad", [
    (np.array([0.0]), np.array([0.0])),
    (np.array([0.0, 1.0]), np.array([0.0])),
    (np.array([1.0, 0.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 1.0]), np.array([0.0, np.nan])),
])
def test_garbled_waveforms_are_refused(bad):
    with pytest.raises(measure.MeasurementError):
        measure.crossings(bad[0], bad[1], 0.35)


def test_empty_inputs_are_refused():
    with pytest.raises(measure.MeasurementError):
        measure.worst([], "min")
    with pytest.raises(measure.MeasurementError):
        measure.mean_and_3sigma([1.0])
    time = np.linspace(0.0, 1e-9, 100)
    with pytest.raises(measure.MeasurementError):
        measure.delays(time, np.zeros(100), np.zeros(100), 0.35)
    with pytest.raises(measure.MeasurementError):
        measure.duty_cycles(time, np.zeros(100), 0.35)
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, np.zeros(100), 0.35, "up")


def test_phase_error_sign_and_size():
    time, reference = square(250e-12, 0.5, cycles=10)
    _, late = square(250e-12, 0.5, cycles=10, delay=3e-12)
    _, early = square(250e-12, 0.5, cycles=10, delay=247e-12)
    _, errors = measure.phase_errors(time, reference, late, 0.35)
    assert errors == pytest.approx(3e-12, abs=0.05e-12)
    _, errors = measure.phase_errors(time, reference, early, 0.35)
    assert errors[1:] == pytest.approx(-3e-12, abs=0.05e-12)


def test_held_flag():
    time = np.linspace(0.0, 10.0, 1001)
    flag = np.where(time > 4.0, 0.7, 0.0)
    assert measure.held_since(time, flag, 0.35) == pytest.approx(4.0, abs=0.02)
    dropped = np.where((time > 4.0) & (time < 8.0), 0.7, 0.0)
    assert measure.held_since(time, dropped, 0.35) is None
    twice = np.where((time > 2.0) & (time < 3.0) | (time > 6.0), 0.7, 0.0)
    assert measure.held_since(time, twice, 0.35) == pytest.approx(6.0, abs=0.02)
    assert measure.held_since(time, np.zeros_like(time), 0.35) is None


def test_bits_to_code_order():
    bits = [np.array([0.7, 0.0]), np.array([0.0, 0.7]), np.array([0.7, 0.7])]
    assert list(measure.bits_to_code(bits, 0.35)) == [5, 6]


def test_following_edges_over_a_path_longer_than_a_period():
    launches = 20e-12 + 250e-12 * np.arange(12)
    delay = np.full(10, 300e-12)
    delay[6] += 14e-12
    edges = launches[:10] + delay
    index, found = measure.follow_edges(launches, edges, 290e-12)
    assert list(index) == list(range(10))
    assert found == pytest.approx(delay, abs=1e-15)
    index, found = measure.follow_edges(launches, edges, 60e-12)
    assert found[0] == pytest.approx(50e-12, abs=1e-15)
    assert index[0] == 1


@pytest.mark.parametrize("launches, edges", [
    (np.array([0.0, 1.0, 2.0]), np.array([]),),
    (np.array([0.0, 1.0, 2.0]), np.array([1.5, 1.4])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.5, np.nan])),
    (np.array([0.0, 1.0, 2.0]), np.array([9.5])),
    (np.array([5.0, 6.0, 7.0]), np.array([4.9])),
])
def test_following_refuses_garbled_edges(launches, edges):
    with pytest.raises(measure.MeasurementError):
        measure.follow_edges(launches, edges, 0.2)


def test_slips_count_extra_and_missing_edges():
    assert measure.slips([3, 4, 4, 5, 7]) == (1, 1)
    assert measure.slips([3, 4, 5, 9]) == (0, 3)
    assert measure.slips([2, 3, 4]) == (0, 0)
    with pytest.raises(measure.MeasurementError):
        measure.slips([3, 5, 4])
    with pytest.raises(measure.MeasurementError):
        measure.slips([])


def test_steady_delay_is_the_last_edge_of_each_frame():
    steady = measure.steady_delays([1, 1, 2, 2, 2], [1.0, 2.0, 3.0, 5.0, 4.0])
    assert steady == {1: 2.0, 2: 4.0}
    with pytest.raises(measure.MeasurementError):
        measure.steady_delays([2, 1], [1.0, 2.0])


def test_move_beyond_the_net_change_keeps_size_and_sign():
    frame = [1, 1, 1, 2, 2, 2, 2, 3, 3, 3]
    delay = [10.0, 10.0, 10.0, 10.0, 24.0, 13.0, 13.0, 13.0, 10.0, 10.0]
    excess = measure.move_excess(frame, delay)
    assert np.all(np.isnan(excess[:3]))
    assert list(excess[3:]) == pytest.approx([0.0, 11.0, -11.0, 0.0, 0.0, 0.0, 0.0])
    falling = measure.move_excess(frame, [-d for d in delay])
    assert list(falling[3:]) == pytest.approx([0.0, -11.0, 11.0, 0.0, 0.0, 0.0, 0.0])
    shared = measure.move_excess([1, 1, 2, 2, 2], [10.0, 10.0, 2.0, 12.0, 12.0])
    assert list(shared[2:]) == pytest.approx([-8.0, 8.0, 0.0])


def test_move_excess_refuses_a_frame_without_edges():
    with pytest.raises(measure.MeasurementError):
        measure.move_excess([1, 1, 3], [1.0, 1.0, 2.0])


def test_widths_after_pairs_each_start_with_the_next_end():
    assert list(measure.widths_after([0.0, 10.0], [3.0, 12.0, 20.0])) == pytest.approx([3.0, 2.0])
    assert list(measure.widths_after([12.0, 5.0], [3.0, 12.0, 20.0])) == pytest.approx([8.0, 7.0])
    with pytest.raises(measure.MeasurementError):
        measure.widths_after([0.0, 25.0], [3.0, 12.0, 20.0])
    with pytest.raises(measure.MeasurementError):
        measure.widths_after([], [3.0])


def test_counts_between_bounds():
    assert list(measure.counts_between([0.0, 10.0, 20.0], [5.0, 10.0, 15.0, 16.0])) == [2, 2]
    assert list(measure.counts_between([0.0, 10.0, 20.0], [25.0])) == [0, 0]
    with pytest.raises(measure.MeasurementError):
        measure.counts_between([0.0, 10.0, 5.0], [1.0])
    with pytest.raises(measure.MeasurementError):
        measure.counts_between([0.0], [1.0])
