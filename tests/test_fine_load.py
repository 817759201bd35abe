import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))

import fine_load  # noqa: E402
import fine_step  # noqa: E402
from itadel import bench, measure  # noqa: E402

VDD = 0.7
PERIOD = 250e-12
RAMP = 10e-12
CODES = [0, 0, 31, 0, 16, 15, 16, 31, 0]
SEARCH = [False] * 7 + [True] * 2


def delay(code, rising):
    return 20e-12 + code * 1.5e-12 + (0.0 if rising else 1e-12)


def square(time, edges):
    value = np.zeros_like(time)
    for t, rising in sorted(edges):
        ramp = np.clip((time - t) / RAMP + 0.5, 0.0, 1.0)
        value = np.where(time >= t - RAMP / 2, VDD * ramp if rising else VDD * (1 - ramp), value)
        value = np.where(time >= t + RAMP / 2, VDD if rising else 0.0, value)
    return value


def waves(load_cycle=5.5, miss=None, split=None, runt=None):
    plan = fine_load.Plan(PERIOD, CODES, SEARCH, [0.0] * len(CODES))
    time = np.arange(0.0, plan.stop, 0.5e-12)
    inputs, outputs = [], []
    for rise, fall in plan.clock_edges():
        for t, rising in ((rise, True), (fall, False)):
            index, cycle = fine_load.frame_of(plan, t)
            loaded = cycle >= load_cycle and index != miss
            code = CODES[index] if loaded or index == 0 else CODES[index - 1]
            d = delay(code, rising)
            if index == split and 5.9 <= cycle < 6.6:
                d = 0.5 * (delay(CODES[index], rising) + delay(CODES[index - 1], rising))
            inputs.append((t, rising))
            outputs.append((t + d, rising))
            if index == runt and rising and 5.9 <= cycle < 6.1:
                outputs += [(t + d + 3 * RAMP, False), (t + d + 5 * RAMP, True)]
    wave = {"time": time, "v(in)": square(time, inputs), "v(out)": square(time, outputs)}
    return plan, wave


def test_clean_loads_pass_with_the_known_step_and_range():
    plan, wave = waves()
    figures, problems = fine_load.analyse(plan, wave, VDD, 2)
    assert problems == []
    assert figures["missed_loads"] == 0
    assert figures["extra_edges"] == 0
    assert figures["step_ps"] == pytest.approx(1.5, abs=0.02)
    assert figures["range_rise_ps"] == pytest.approx(46.5, abs=0.1)
    assert figures["code0_fall_ps"] == pytest.approx(21.0, abs=0.1)
    assert figures["narrowest_pulse_ps"] == pytest.approx(125.0 - 46.5 + 1.0, abs=0.5)


def test_a_frame_that_keeps_its_old_code_is_a_missed_load():
    plan, wave = waves(miss=4)
    _, problems = fine_load.analyse(plan, wave, VDD, 2)
    assert problems == [(4, "frame ends without code 16")]


def test_an_edge_between_two_codes_is_caught():
    plan, wave = waves(split=2)
    figures, problems = fine_load.analyse(plan, wave, VDD, 2)
    assert [frame for frame, _ in problems] == [2, 2]
    assert "between codes 0 and 31" in problems[0][1]


def test_a_search_pulse_on_the_old_code_is_caught():
    plan, wave = waves(miss=8)
    _, problems = fine_load.analyse(plan, wave, VDD, 2)
    assert {frame for frame, _ in problems} == {8}


def test_a_runt_counts_as_extra_edges_and_narrows_the_pulse():
    plan, wave = waves(runt=3)
    figures, _ = fine_load.analyse(plan, wave, VDD, 2)
    assert figures["extra_edges"] == 2
    assert figures["narrowest_pulse_ps"] < 25.0


def test_missing_or_flat_waveforms_are_refused():
    plan, wave = waves()
    with pytest.raises(KeyError):
        fine_load.analyse(plan, {"time": wave["time"], "v(in)": wave["v(in)"]}, VDD, 2)
    flat = dict(wave, **{"v(out)": np.zeros_like(wave["time"])})
    with pytest.raises((bench.BenchError, measure.MeasurementError)):
        fine_load.analyse(plan, flat, VDD, 2)


def test_upd_comes_only_in_frames_whose_code_changed():
    plan = fine_load.Plan(PERIOD, [0, 0, 5, 5, 6], [False] * 5, [0.0, 0.0, 10e-12, 0.0, 0.0])
    rises = [rise for rise, _ in plan.upd_pulses()]
    assert rises == pytest.approx([fine_load.START + 4 * PERIOD, fine_load.START + 20 * PERIOD + 10e-12,
                                   fine_load.START + 36 * PERIOD])
    assert all(fall - rise == pytest.approx(PERIOD) for rise, fall in plan.upd_pulses())


def test_step_figures_of_a_known_table_and_a_step_back():
    table = {(c, r): delay(c, r) for c in range(32) for r in (True, False)}
    result = fine_step.figures(table)
    assert result["range_rise_ps"] == pytest.approx(46.5)
    assert result["step_min_fall_ps"] == pytest.approx(1.5)
    assert result["rise_fall_ratio"] == pytest.approx(1.0)
    assert fine_step.cover(result, "ss", 1.0)["range_over_least_coarse"] == pytest.approx(46.5 / 17.3)
    table[(20, True)] = table[(18, True)]
    assert fine_step.figures(table)["step_min_rise_ps"] < 0
    del table[(7, False)]
    with pytest.raises(bench.BenchError):
        fine_step.figures(table)


def test_mismatch_shifts_one_device_and_sums_the_spread():
    import fine_mismatch
    text = (".subckt fine in out f0 f1 f2 f3 f4 upd vdd vss\nNline1n mid in vss vss nmos_rvt nfin=16\n"
            "Nline1p mid in vdd vdd pmos_rvt nfin=4\n.ends\n")
    shifted = fine_mismatch.shifted_cell(text, "Nline1p")
    assert ".subckt fine_Nline1p " in shifted
    assert "nfin=4 delvtrand=1.000000e-02" in shifted
    assert "nfin=16 delvtrand" not in shifted
    with pytest.raises(bench.BenchError):
        fine_mismatch.shifted_cell(text, "Nline9n")
    changes, spread = fine_mismatch.duty_spread([100e-12, 103e-12, 96e-12], 250e-12)
    assert changes == pytest.approx([3e-12, -4e-12])
    assert spread == pytest.approx(3 * 5e-12 / 250e-12 * 100)


def test_select_margin_is_the_gap_to_the_next_input_edge_and_goes_negative():
    time = np.arange(0.0, 1e-9, 0.5e-12)
    source = square(time, [(100e-12, True), (300e-12, False), (500e-12, True)])
    select = square(time, [(200e-12, True), (497e-12, False)])
    margin = fine_load.select_margin(time, select, source, VDD / 2, 0.1 * VDD, 0.9 * VDD)
    assert margin == pytest.approx(500e-12 - (497e-12 + 0.4 * RAMP), abs=0.2e-12)
    assert margin < 0


def test_history_allowance_is_wide_beyond_the_new_code_and_tight_towards_the_old():
    new, old = 70e-12, 13e-12
    assert fine_load.matches(74e-12, new, old, 0.5e-12)
    assert not fine_load.matches(77e-12, new, old, 0.5e-12)
    assert fine_load.matches(69e-12, new, old, 0.5e-12)
    assert not fine_load.matches(67e-12, new, old, 0.5e-12)
