import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402
import pytest  # noqa: E402

import jitter  # noqa: E402
from itadel import blocks  # noqa: E402

VDD = 0.7
CASES = ROOT / "tests" / "cases" / "jitter"


@pytest.mark.parametrize("code", [0, 1, 13, 20, 29, 47])
def test_path_passes_each_stage_once(code):
    stages = jitter.path_stages(code)
    assert len(stages) == 2 * code + 14
    kinds = [s.kind for s in stages]
    assert kinds.count("forward_even") == (code + 1) // 2
    assert kinds.count("forward_odd") == code // 2
    assert kinds.count("return_even") == (code + 1) // 2
    assert kinds.count("return_odd") == code // 2
    turn = "even" if code % 2 == 0 else "odd"
    assert kinds.count(f"turn_{turn}") == kinds.count(f"return_{turn}_turn") == 1
    assert stages[0].inp == "rxin_ref" and stages[-1].out == "leaf"
    assert len({s.out for s in stages}) == len(stages)


def test_path_stage_counts_agree_with_the_block_measurements():
    for code in (12, 13):
        counts = blocks.line_stage_counts(code)
        kinds = [s.kind for s in jitter.path_stages(code)]
        for kind in ("forward_even", "forward_odd", "return_even", "return_odd"):
            assert kinds.count(kind) == counts[kind]


def test_odd_turn_goes_through_its_own_unit():
    turn, back = jitter.path_stages(13)[6 + 13:6 + 15]
    assert (turn.out, turn.inp) == ("xcoarse.x6.to", "xcoarse.x6.fo")
    assert (back.out, back.inp) == ("xcoarse.x6.ro", "xcoarse.x6.to")
    turn, back = jitter.path_stages(12)[6 + 12:6 + 14]
    assert (turn.out, turn.inp) == ("xcoarse.x6.te", "xcoarse.f12")
    assert (back.out, back.inp) == ("xcoarse.r12", "xcoarse.x6.te")


def test_code_outside_the_line_is_refused():
    with pytest.raises(jitter.JitterError):
        jitter.path_stages(48)


def test_representatives_count_every_stage_once():
    stages = jitter.path_stages(13)
    chosen = jitter.representatives(stages, 13)
    assert sum(count for _, count in chosen) == len(stages)
    units = {stage.kind: stage.unit for stage, _ in chosen}
    assert units["forward_even"] == 2 and units["forward_odd"] == 3
    assert units["return_even"] == 2 and units["return_odd"] == 3


def test_lock_code_is_nearest_the_period():
    assert jitter.lock_code(10, 380e-12, 10e-12) == 12
    assert jitter.lock_code(10, 420e-12, 10e-12) == 8
    assert jitter.lock_code(10, 396e-12, 10e-12) == 10
    assert jitter.lock_code(10, 406e-12, 10e-12) == 9
    with pytest.raises(jitter.JitterError):
        jitter.lock_code(10, 380e-12, -10e-12)


def test_unit_step_adds_forward_and_return_units():
    stages = jitter.path_stages(6)
    times, now = [], 0.0
    for stage in stages:
        now += {"forward_even": 8e-12, "forward_odd": 9e-12, "return_even": 10e-12,
                "return_odd": 11e-12}.get(stage.kind, 5e-12)
        times.append(now)
    assert jitter.unit_step(stages, np.array(times)) == pytest.approx(19e-12)


def test_unit_step_needs_units():
    stages = jitter.path_stages(1)
    with pytest.raises(jitter.JitterError):
        jitter.unit_step(stages, np.arange(len(stages)) * 1e-12)


def test_white_and_flicker_are_recovered():
    frequency = np.logspace(4, 10, 7)
    white, flicker = 1.5e-23, 1.5e-17
    white_fit, flicker_fit = jitter.white_and_flicker(frequency, np.sqrt(white + flicker / frequency))
    assert white_fit == pytest.approx(white, rel=1e-3)
    assert flicker_fit == pytest.approx(flicker, rel=1e-3)


def test_white_and_flicker_refuse_a_spectrum_of_another_shape():
    frequency = np.logspace(4, 10, 7)
    with pytest.raises(jitter.JitterError):
        jitter.white_and_flicker(frequency, 1e-12 * np.sqrt(frequency / 1e4))
    with pytest.raises(jitter.JitterError):
        jitter.white_and_flicker(frequency[:2], np.ones(2))
    with pytest.raises(jitter.JitterError):
        jitter.white_and_flicker(frequency, np.zeros(7))


def edge(start, end, crossing, slope, points=5):
    times = np.append(np.linspace(start, end, points), crossing)
    return jitter.Edge(crossing, start, end, slope, times, np.zeros(points + 1), np.zeros(points + 1))


def test_stage_timing_noise_known_answer():
    width, current, white, flicker = 10e-12, 100e-6, 2e-23, 4e-17
    e = edge(0.0, width, 4e-12, 5e10)
    currents = np.full(6, current)
    currents[-1] = -current
    thermal, flick, top, capacitance = jitter.stage_timing_noise(e, currents, np.full(5, white), np.full(5, flicker))
    assert thermal == pytest.approx(0.5 * white * width / current ** 2)
    assert flick == pytest.approx(flicker * width ** 2 / current ** 2)
    assert top == pytest.approx(1 / (2 * math.pi * width))
    assert capacitance == pytest.approx(current / 5e10)


def test_stage_timing_noise_weights_the_window_by_its_own_points():
    e = edge(0.0, 10e-12, 4e-12, 5e10)
    rising = jitter.stage_timing_noise(e, np.full(6, 1e-4), np.linspace(0, 4e-23, 5), np.full(5, 1e-17))[0]
    flat = jitter.stage_timing_noise(e, np.full(6, 1e-4), np.full(5, 2e-23), np.full(5, 1e-17))[0]
    assert rising == pytest.approx(flat)
    doubled = jitter.stage_timing_noise(e, np.full(6, 1e-4), np.full(5, 4e-23), np.full(5, 1e-17))[0]
    assert doubled == pytest.approx(2 * flat)


def ramp_wave(delays, period=400e-12, edges=3, width=10e-12):
    """Nodes that switch in turn after a launch, alternating in direction, sampled every 0.5 ps."""
    time = np.arange(0, edges * period + 300e-12, 0.5e-12)
    wave = {"time": time}
    launches = 50e-12 + period * np.arange(edges)
    for index, (node, delay) in enumerate(delays):
        value = np.zeros_like(time)
        for launch in launches:
            for start, high in ((launch + delay, 1.0), (launch + period / 2 + delay, 0.0)):
                ramp = np.clip((time - start) / width + 0.5, 0, 1)
                target = high if index % 2 == 0 else 1 - high
                mask = time >= start - width / 2
                value[mask] = (target * ramp + (1 - target) * (1 - ramp))[mask]
        wave[node] = VDD * value if index % 2 == 0 else VDD * value
    return wave, launches


def test_follow_finds_each_node_in_order():
    stage_list = [jitter.PathStage("rx_inverted", "a", "in"), jitter.PathStage("rx_buffered", "b", "a")]
    wave, launches = ramp_wave([("a", 20e-12), ("b", 35e-12)])
    found = jitter.follow(wave["time"], wave, stage_list, launches[1], VDD) - launches[1]
    assert found == pytest.approx([20e-12, 35e-12], abs=0.1e-12)


def test_follow_refuses_a_missing_node():
    stage_list = [jitter.PathStage("rx_inverted", "a", "in"), jitter.PathStage("rx_buffered", "c", "a")]
    wave, launches = ramp_wave([("a", 20e-12)])
    with pytest.raises(jitter.JitterError):
        jitter.follow(wave["time"], wave, stage_list, launches[0], VDD)


def test_swing_times_of_a_falling_and_a_rising_edge():
    time = np.arange(0, 100e-12, 0.1e-12)
    rising = VDD * np.clip((time - 40e-12) / 20e-12, 0, 1)
    start, end = jitter.swing_times(time, rising, 50e-12, VDD)
    assert (start, end) == pytest.approx((42e-12, 58e-12), abs=0.01e-12)
    start, end = jitter.swing_times(time, VDD - rising, 50e-12, VDD)
    assert (start, end) == pytest.approx((42e-12, 58e-12), abs=0.01e-12)
    with pytest.raises(jitter.JitterError):
        jitter.swing_times(time, np.full_like(time, VDD), 50e-12, VDD)


def test_settled_edges_pass_and_moved_edges_fail():
    stage_list = jitter.path_stages(0)
    rows = [np.linspace(0, 100e-12, 14), np.linspace(0, 100e-12, 14) + 0.05e-12]
    jitter.check_settled(stage_list, rows)
    rows[1][8] += 0.3e-12
    with pytest.raises(jitter.JitterError, match="xfine.mid"):
        jitter.check_settled(stage_list, rows)


def test_fine_level_follows_the_code():
    level = jitter.fine_level(16)
    assert level("xfine.sel4") == "vdd" and level("xfine.selb4") == "0"
    assert level("xfine.sel3") == "0" and level("xfine.selb3") == "vdd"
    assert level("xcoarse.x1.sfe") == "vdd"
    level = jitter.fine_level(3)
    assert level("xfine.sel0") == "vdd" and level("xfine.sel4") == "0"


def test_currents_are_read_by_name():
    currents = jitter.read_currents(CASES / "currents_good.txt", 3)
    assert currents == pytest.approx([-3.0e-5, -5.0e-5, -8.0e-5])
    with pytest.raises(jitter.JitterError):
        jitter.read_currents(CASES / "currents_missing.txt", 3)
    with pytest.raises(jitter.JitterError):
        jitter.read_currents(CASES / "currents_garbled.txt", 3)
    with pytest.raises(jitter.JitterError):
        jitter.read_currents(CASES / "no_such_file.txt", 3)


def noise(kind, out, thermal, flicker, unit=-1):
    return jitter.StageNoise(jitter.PathStage(kind, out, "x", unit), thermal, flicker, 1e10 * math.e, 1e-15)


def test_figures_split_by_block_and_part():
    stages = [noise("rx_inverted", "a", 4e-26, 0.0), noise("forward_even", "b", 9e-26, 1e-28, 2),
              noise("tree_leaf", "c", 0.0, 2e-28)]
    result = jitter.Jitter("ss", 13, 400e-12, 19e-12, stages, 1, {"path": 60.0, "noise": 10.0})
    figures = dict(jitter.figures(result))
    band = math.log(1e10 * math.e / jitter.BAND_BOTTOM)
    thermal, flicker = 13e-26, 3e-28 * band
    assert figures["rj_thermal_ps"] == pytest.approx(math.sqrt(thermal) * 1e12)
    assert figures["rj_flicker_ps"] == pytest.approx(math.sqrt(flicker) * 1e12)
    assert figures["rj_ps"] == pytest.approx(math.sqrt(thermal + flicker) * 1e12)
    assert figures["rj_rx_ps"] == pytest.approx(2e-13 * 1e12)
    assert figures["rj_tree_ps"] == pytest.approx(math.sqrt(2e-28 * band) * 1e12)
    assert figures["rj_tree_flicker_ps"] == pytest.approx(figures["rj_tree_ps"])
    assert figures["cpu_s"] == 70.0


def test_scaled_estimate_repeats_the_measured_unit():
    stages = jitter.path_stages(6)
    results = [jitter.StageNoise(s, 1e-26 * (3 if s.kind.startswith("forward") and s.unit == 2 else 1), 0.0,
                                 1e10, 1e-15) for s in stages]
    result = jitter.Jitter("tt", 6, 400e-12, 15e-12, results, 1)
    forward_even = [s for s in stages if s.kind == "forward_even"]
    assert result.variance(stages=result.scaled()) == pytest.approx(
        result.variance() + 2 * 1e-26 * (len(forward_even) - 1))


def test_plan_loads_both_lines_before_the_first_edge():
    text = jitter.plan_text(13, "ss")
    assert "vc0 c0 0 dc {vdd}" in text and "vc1 c1 0 dc 0" in text and "vc3 c3 0 dc {vdd}" in text
    assert "vf4 f4 0 dc {vdd}" in text and "vf3 f3 0 dc 0" in text
    assert ".save v(xcoarse.x6.to)" in text


def square(time, starts, delay, width=150e-12, edge=10e-12):
    value = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start - delay) / edge + 0.5, 0, 1)
        fall = np.clip((time - start - delay - width) / edge + 0.5, 0, 1)
        value = np.maximum(value, VDD * (rise - fall))
    return value


def line_wave(passed, stop=2.2e-9, path=50e-12):
    """Reference edges at every line edge, gate output and one later node only for the passed ones."""
    time = np.arange(0, stop, 0.5e-12)
    starts = jitter.FIRST_EDGE + jitter.PERIOD * np.arange(jitter.LINE_EDGES)
    return time, {"time": time, "rxin_ref": square(time, np.append(jitter.PRIME_EDGE, starts), 0.0),
                  "gated": square(time, passed, 30e-12), "leaf": square(time, passed, path),
                  "rxin_fb": square(time, passed, path + 5e-12)}, starts


def test_passed_edges_skip_those_the_gate_held_back():
    _, wave, starts = line_wave(jitter.FIRST_EDGE + jitter.PERIOD * np.arange(1, jitter.LINE_EDGES))
    found = jitter.passed_edges(wave, VDD)
    assert found.size == jitter.LINE_EDGES - 1
    assert found == pytest.approx(starts[1:], abs=1e-12)


def test_complete_edges_stop_at_one_the_run_cut_short():
    _, wave, starts = line_wave(jitter.FIRST_EDGE + jitter.PERIOD * np.arange(3), stop=1.22e-9)
    stage_list = [jitter.PathStage("gate_out", "gated", "x"), jitter.PathStage("tree_leaf", "leaf", "gated")]
    passed = jitter.passed_edges(wave, VDD)
    rows, paths = jitter.complete_edges(wave, stage_list, passed, VDD)
    assert len(passed) == 3 and len(rows) == 2
    assert paths == pytest.approx([55e-12] * 2, abs=0.2e-12)
    assert rows[0] == pytest.approx([30e-12, 50e-12], abs=0.2e-12)


def test_held_back_first_line_edge_is_seen():
    _, wave, _ = line_wave(jitter.FIRST_EDGE + jitter.PERIOD * np.arange(1, jitter.LINE_EDGES))
    assert jitter.held_back(wave, VDD)
    _, wave, _ = line_wave(jitter.FIRST_EDGE + jitter.PERIOD * np.arange(jitter.LINE_EDGES))
    assert not jitter.held_back(wave, VDD)


def test_plan_runs_one_period_past_the_last_edge():
    for edges in (3, 4):
        text = jitter.plan_text(13, "ss", edges)
        stop = float(text.split(".param tstop=")[1].split("p")[0]) * 1e-12
        assert stop == pytest.approx(jitter.FIRST_EDGE + edges * jitter.PERIOD + 100e-12)
        last = jitter.FIRST_EDGE + (edges - 1) * jitter.PERIOD
        assert f"{last * 1e12:.2f}p {{vdd}}" in text
