import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import codestep_signoff as codestep  # noqa: E402
from itadel import bench  # noqa: E402

STEP = 0.25e-12
VDD = 0.7
PERIOD = 250e-12
FRAME = 8 * PERIOD
BASE, COARSE, FINE, FALL_SKEW = 300e-12, 13.5e-12, 1.5e-12, 3e-12


def path(code):
    return BASE + code[0] * COARSE + code[1] * FINE


def clock(time, period, delay=0.0, edge=10e-12):
    phase = np.mod(time - delay, period)
    high = period / 2
    return VDD * np.clip(np.minimum(phase / edge, (high - phase) / edge + 1.0), 0.0, 1.0)


def from_edges(time, rises, falls, edge=10e-12):
    """High from each rise to the first fall after it, with straight edges crossing VDD / 2 exactly there."""
    value = np.zeros_like(time)
    falls = np.sort(falls)
    for rise in np.sort(rises):
        later = falls[falls > rise]
        fall = later[0] if later.size else time[-1] + 1.0
        up = np.clip((time - rise) / edge + 0.5, 0.0, 1.0)
        down = np.clip((fall - time) / edge + 0.5, 0.0, 1.0)
        value = np.maximum(value, np.minimum(up, down))
    return VDD * value


def frame_of(launch):
    """Frame and cycle of a launch: ckdiv rises 10 ps after the launch of cycle 0, from 30 ps on."""
    frame = int(np.count_nonzero(30e-12 + FRAME * np.arange(200) < launch))
    cycle = int(round((launch - 20e-12) / PERIOD)) - FRAME_CYCLES * (frame - 1)
    return frame, cycle


FRAME_CYCLES = 8


def search_wave(codes, narrow_at=None, runt_at=None, no_leaf_at=None):
    """One gated pulse a frame at cycle 6, its leaf pulse 1.15 periods wide, after a glitch on both in the
    supply ramp; frame narrow_at gets a leaf pulse of 86 ps, frame runt_at a 20 ps runt before its pulse,
    and frame no_leaf_at no leaf pulse."""
    frame_code = [codes[0]] * codestep.LEAD + list(codes) + [codes[-1]] * 2
    frames = len(frame_code)
    time = np.arange(0.0, frames * FRAME, STEP)
    gated, rises, falls = [100e-12], [130e-12], [160e-12]
    for frame in range(1, frames):
        launch = 20e-12 + FRAME * (frame - 1) + 6 * PERIOD
        gated.append(launch + 15e-12)
        if frame == no_leaf_at:
            continue
        rise = launch + path(frame_code[frame])
        if frame == runt_at:
            rises.append(rise - 60e-12)
            falls.append(rise - 40e-12)
        rises.append(rise)
        falls.append(rise + (86e-12 if frame == narrow_at else 1.15 * PERIOD))
    return {"time": time, "v(ckdiv)": clock(time, FRAME, 30e-12),
            "v(xcore.rxin_ref)": clock(time, PERIOD, 20e-12 - 5e-12),
            "v(xcore.gated)": from_edges(time, gated, np.array(gated) + np.where(np.arange(len(gated)), 1.1, 0.1)
                                         * PERIOD),
            "v(leaf)": from_edges(time, rises, falls)}


def test_search_reads_each_path_and_pulse():
    codes = codestep.SEARCH_CODES
    table, extra, missing = codestep.search_pulses(search_wave(codes), VDD / 2, PERIOD, codes)
    assert sorted(table) == list(range(codestep.LEAD, codestep.LEAD + len(codes)))
    assert extra == 0 and missing == 0
    for row in table.values():
        assert row["path"] == pytest.approx(path(row["code"]), abs=0.05e-12)
        assert row["pulse_pct"] == pytest.approx(115.0, abs=0.1)


def test_search_finds_a_narrow_pulse_a_runt_and_a_missing_pulse():
    codes = codestep.SEARCH_CODES
    jump = codestep.LEAD + 1
    table, extra, missing = codestep.search_pulses(search_wave(codes, narrow_at=jump), VDD / 2, PERIOD, codes)
    assert table[jump]["pulse_pct"] == pytest.approx(34.4, abs=0.1)
    assert table[jump + 1]["pulse_pct"] == pytest.approx(115.0, abs=0.1)
    table, extra, missing = codestep.search_pulses(search_wave(codes, runt_at=jump + 2), VDD / 2, PERIOD, codes)
    assert extra == 1 and missing == 0
    assert table[jump + 2]["pulse_pct"] == pytest.approx(8.0, abs=0.1)
    table, extra, missing = codestep.search_pulses(search_wave(codes, no_leaf_at=jump), VDD / 2, PERIOD, codes)
    assert missing == 1 and jump not in table


def test_search_refuses_a_missing_wave_or_gated_pulse():
    codes = codestep.SEARCH_CODES
    wave = search_wave(codes)
    with pytest.raises(bench.BenchError):
        codestep.search_pulses({k: v for k, v in wave.items() if k != "v(leaf)"}, VDD / 2, PERIOD, codes)
    with pytest.raises(bench.BenchError):
        codestep.search_pulses({**wave, "v(xcore.gated)": np.zeros_like(wave["time"])}, VDD / 2, PERIOD, codes)
    with pytest.raises(bench.BenchError):
        codestep.search_pulses(wave, VDD / 2, PERIOD, codes * 3)


def linear_paths(codes, coarse=COARSE, fine=FINE):
    return {code: BASE + code[0] * coarse + code[1] * fine for code in codes}


def test_calibration_of_a_known_line():
    found = codestep.calibrate(linear_paths(codestep.SEARCH_CODES), (("a", 440e-12), ("b", 640e-12)))
    assert found["fine_step"] == pytest.approx(FINE)
    # 300 + 16 * 1.5 + 13.5 c: nearest 440 at c = 9 (445.5), nearest 640 at c = 23 (634.5)
    assert found["lock"] == {"a": 9, "b": 23}
    assert found["ratio"] == {"a": 9, "b": 9}
    assert found["step"]["a"] == pytest.approx(COARSE)
    found = codestep.calibrate(linear_paths(codestep.SEARCH_CODES, 2 * COARSE, 2 * FINE), (("a", 440e-12),))
    assert found["fine_step"] == pytest.approx(2 * FINE)
    # 300 + 16 * 3 + 27 c: nearest 440 at c = 3 (429)
    assert found["lock"] == {"a": 3}


def test_calibration_follows_the_local_coarse_step():
    paths = linear_paths(codestep.SEARCH_CODES)
    for code in paths:
        if code[0] >= 32:
            paths[code] += (code[0] - 11) * 6e-12
    found = codestep.calibrate(paths, (("a", 440e-12), ("b", 900e-12)))
    # from 11 to 32 the step is 13.5 + 6 * 21 / 21 ps
    assert found["step"]["b"] == pytest.approx(19.5e-12)
    assert found["ratio"]["b"] == 13
    assert found["step"]["a"] == pytest.approx(COARSE)


def test_calibration_refuses_bad_paths():
    paths = linear_paths(codestep.SEARCH_CODES)
    with pytest.raises(bench.BenchError):
        codestep.calibrate({k: v for k, v in paths.items() if k != (32, 0)}, (("a", 440e-12),))
    with pytest.raises(bench.BenchError):
        codestep.calibrate(linear_paths(codestep.SEARCH_CODES, COARSE, -FINE), (("a", 440e-12),))
    with pytest.raises(bench.BenchError):
        codestep.calibrate({**paths, (47, 31): BASE}, (("a", 440e-12),))
    for fine in (COARSE, COARSE / 30):
        with pytest.raises(bench.BenchError):
            codestep.calibrate(linear_paths(codestep.SEARCH_CODES, COARSE, fine), (("a", 440e-12),))


def test_handover_sequence_follows_the_controller():
    codes, search, handovers = codestep.handover_sequence([(10, 9), (20, 8)])
    assert codes == [(9, 16), (9, 16), (10, 8), (10, 16), (11, 8), (10, 16), (9, 24),
                     (19, 16), (19, 16), (20, 9), (20, 16), (21, 9), (20, 16), (19, 23)]
    assert search == [True] + [False] * 6 + [True] + [False] * 6
    assert handovers == [(1, 2), (1, 4), (1, 5), (1, 6), (8, 9), (8, 11), (8, 12), (8, 13)]
    # both parities of the changing unit, up and down, at each lock code
    assert [codestep.changing_unit(codes[k - 1], codes[k]) for _, k in handovers] == [9, 10, 10, 9,
                                                                                       19, 20, 20, 19]


def test_words_take_one_search_flag_or_one_a_code():
    assert codestep.words([(1, 2), (3, 4)], True) == [0x822, 0x822, 0x864]
    assert codestep.words([(1, 2), (3, 4)], [True, False]) == [0x822, 0x822, 0x064]
    with pytest.raises(bench.BenchError):
        codestep.words([(1, 2), (3, 4)], [True])


def test_blocks_are_distinct_lock_codes_in_order():
    assert codestep.handover_blocks([(20, 8), (10, 9)]) == [(10, 9), (20, 8)]
    assert codestep.handover_blocks([(10, 9), (10, 9)]) == [(10, 9)]


@pytest.mark.parametrize("locks", [[], [(0, 9)], [(10, 9), (47, 9)], [(10, 17)], [(10, 1)]])
def test_blocks_refuse_no_lock_code_one_at_an_end_or_a_ratio_out_of_range(locks):
    with pytest.raises(bench.BenchError):
        codestep.handover_blocks(locks)


def test_unit_probes_name_the_enable_and_forward_input_of_each_parity():
    assert codestep.unit_probes(0) == ("xcore.xcoarse.x0.ene", "xcore.xcoarse.in")
    assert codestep.unit_probes(10) == ("xcore.xcoarse.x5.ene", "xcore.xcoarse.f10")
    assert codestep.unit_probes(11) == ("xcore.xcoarse.x5.ef", "xcore.xcoarse.x5.fo")


def test_enable_margins_measure_from_the_edges_on_both_sides():
    time = np.arange(0.0, 4e-9, 1e-12)
    frames = np.array([1e-9, 2e-9, 3e-9])
    codes = [(10, 16), (11, 8)]
    forward = clock(time, PERIOD, 5e-12)
    # the enable of unit 10 opens 40 ps after an edge at its input in the handover's frame, after the
    # lead word and the word before it
    opening = 2e-9 + 3 * PERIOD + 10e-12 + 40e-12
    enable = np.where(time > opening, VDD, 0.0)
    wave = {"time": time, "v(xcore.xcoarse.x5.ene)": enable, "v(xcore.xcoarse.f10)": forward}
    margins = codestep.enable_margins(wave, VDD / 2, frames, codes, [(0, 1)])
    assert margins[0]["unit"] == 10
    assert margins[0]["after_edge"] == pytest.approx(40e-12, abs=2e-12)
    assert margins[0]["before_edge"] == pytest.approx(PERIOD / 2 - 40e-12, abs=2e-12)
    with pytest.raises(bench.BenchError):
        codestep.enable_margins({"time": time, "v(xcore.xcoarse.f10)": forward}, VDD / 2, frames, codes,
                                [(0, 1)])
    with pytest.raises(bench.BenchError):
        codestep.enable_margins({**wave, "v(xcore.xcoarse.x5.ene)": np.zeros_like(time)}, VDD / 2, frames,
                                codes, [(0, 1)])


def tracking_wave(codes, split=None, shift=None, runt=None, tail=2, stale=None):
    """A launch a period; a frame's code reaches the edges launched from its cycle 5. split = (frame,
    polarity) lets that polarity's edge at cycle 5 take the coarse part alone; shift = (frame, polarity, s)
    delays that polarity's edge at cycle 6; runt = frame puts a 20 ps pulse in the low half of cycle 6."""
    frame_code = [codes[0]] * codestep.LEAD + list(codes) + [codes[-1]] * tail
    frames = len(frame_code)
    time = np.arange(0.0, frames * FRAME + 2e-9, STEP)
    rises, falls = [], []
    for launch in 20e-12 + PERIOD * np.arange(frames * FRAME_CYCLES):
        frame, cycle = frame_of(launch)
        if frame >= frames:
            break
        code = frame_code[frame] if cycle >= 5 or frame == 0 else frame_code[frame - 1]
        if stale is not None and frame >= stale:
            code = (frame_code[stale - 1][0], code[1])
        delays = {"rise": path(code), "fall": path(code) + FALL_SKEW}
        for polarity in ("rise", "fall"):
            if split == (frame, polarity) and cycle == 5:
                delays[polarity] = path((code[0], frame_code[frame - 1][1])) + (polarity == "fall") * FALL_SKEW
            if shift and shift[:2] == (frame, polarity) and cycle == 6:
                delays[polarity] += shift[2]
        rises.append(launch + delays["rise"])
        falls.append(launch + PERIOD / 2 + delays["fall"])
        if runt == frame and cycle == 6:
            rises.append(launch + PERIOD / 2 + delays["fall"] + 50e-12)
            falls.append(launch + PERIOD / 2 + delays["fall"] + 70e-12)
    return {"time": time, "v(ckdiv)": clock(time, FRAME, 30e-12),
            "v(xcore.rxin_ref)": clock(time, PERIOD, 20e-12 - 5e-12),
            "v(xcore.gated)": np.zeros_like(time),
            "v(leaf)": from_edges(time, rises, falls)}


BLOCKS = codestep.handover_blocks([(10, 9), (20, 9)])
# handover frames of the run, one a row, in the order of the rows
HANDOVER_FRAMES = [codestep.LEAD + frame for frame in (2, 4, 5, 6, 9, 11, 12, 13)]


def tracking(**options):
    codes, _, handovers = codestep.handover_sequence(BLOCKS)
    # predictions a few picoseconds off, as the search paths are
    predicted = {code: path(code) + 4e-12 for code in codes}
    return codestep.tracking_pulses(tracking_wave(codes, **options), VDD / 2, PERIOD, codes, handovers,
                                    predicted, FINE)


def test_tracking_of_clean_handovers():
    rows, extra, missing = tracking()
    assert extra == 0 and missing == 0
    assert [(row["from"], row["to"]) for row in rows] == [
        ((9, 16), (10, 8)), ((10, 16), (11, 8)), ((11, 8), (10, 16)), ((10, 16), (9, 24)),
        ((19, 16), (20, 8)), ((20, 16), (21, 8)), ((21, 8), (20, 16)), ((20, 16), (19, 24))]
    for row in rows:
        # each handover moves the path by 1.5 ps, and the fall is 3 ps later than the rise
        assert 48.0 < row["pulse_pct"] < 50.0
        assert row["excess_fine"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("polarity, row", [("rise", 2), ("fall", 2), ("rise", 1), ("fall", 5)])
def test_tracking_catches_a_split_handover(polarity, row):
    rows, extra, missing = tracking(split=(HANDOVER_FRAMES[row], polarity))
    # the coarse part alone moves one edge by 13.5 ps, 12 ps past the net change of 1.5 ps either way
    assert rows[row]["excess_fine"] == pytest.approx(8.0, abs=0.02)
    for other in set(range(8)) - {row}:
        assert rows[other]["excess_fine"] == pytest.approx(0.0, abs=0.02)
    assert extra == 0 and missing == 0


@pytest.mark.parametrize("polarity, sign", [("rise", 1), ("fall", 1), ("rise", -1), ("fall", -1)])
def test_tracking_finds_a_narrow_pulse_of_either_level(polarity, sign):
    frame = codestep.LEAD + 4
    rows, _, _ = tracking(shift=(frame, polarity, sign * 60e-12))
    # a later rise or an earlier fall narrows the high pulse, which is the wider by the fall's skew
    wider = (sign if polarity == "rise" else -sign) * FALL_SKEW
    assert rows[1]["pulse_pct"] == pytest.approx(100 * (PERIOD / 2 - 60e-12 + wider) / PERIOD, abs=0.05)
    assert rows[0]["pulse_pct"] > 48.0 and rows[3]["pulse_pct"] > 48.0


def test_tracking_refuses_a_handover_whose_coarse_part_never_loaded():
    with pytest.raises(bench.BenchError):
        tracking(stale=HANDOVER_FRAMES[0])


def test_tracking_counts_a_runt():
    rows, extra, missing = tracking(runt=codestep.LEAD + 2)
    assert extra >= 1
    assert rows[0]["pulse_pct"] == pytest.approx(8.0, abs=0.1)


def test_tracking_refuses_a_short_run_or_a_dead_leaf():
    codes, _, handovers = codestep.handover_sequence(BLOCKS)
    predicted = {code: path(code) for code in codes}
    wave = tracking_wave(codes)
    with pytest.raises(bench.BenchError):
        codestep.tracking_pulses(wave, VDD / 2, PERIOD, codes * 3, handovers, predicted, FINE)
    with pytest.raises((bench.BenchError, codestep.measure.MeasurementError)):
        codestep.tracking_pulses({**wave, "v(leaf)": np.zeros_like(wave["time"])}, VDD / 2, PERIOD, codes,
                                 handovers, predicted, FINE)


@pytest.mark.parametrize("row", [0, 3, 4, 7])
def test_tracking_keeps_a_narrow_pulse_to_its_own_handover(row):
    rows, _, _ = tracking(shift=(HANDOVER_FRAMES[row], "rise", 60e-12))
    pulses = [r["pulse_pct"] for r in rows]
    assert pulses[row] == pytest.approx(100 * (PERIOD / 2 - 60e-12 + FALL_SKEW) / PERIOD, abs=0.05)
    assert sorted(pulses)[1] > 48.0


def test_jump_pulses_name_each_jump_and_refuse_a_missing_one():
    table = {k + codestep.LEAD: {"code": code, "pulse_pct": 100.0 + k}
             for k, code in enumerate(codestep.SEARCH_CODES)}
    assert codestep.jump_pulses(table) == {(11, 47): 101.0, (47, 0): 102.0, (0, 32): 103.0, (6, 32): 105.0}
    del table[codestep.LEAD + 4]
    with pytest.raises(bench.BenchError):
        codestep.jump_pulses(table)


def test_worst_handover_is_the_narrowest_in_either_order():
    up = {"from": (12, 23), "to": (13, 15), "pulse_pct": 47.7}
    down = {"from": (13, 8), "to": (12, 16), "pulse_pct": 36.6}
    assert codestep.worst_handover([up, down]) is down
    assert codestep.worst_handover([down, up]) is down
    with pytest.raises(codestep.measure.MeasurementError):
        codestep.worst_handover([])


def test_narrowest_takes_the_smallest_in_either_order_and_zero_on_a_slip():
    assert codestep.narrowest([45.0, 41.0], 0) == 41.0
    assert codestep.narrowest([41.0, 45.0], 0) == 41.0
    assert codestep.narrowest([45.0, 41.0], 1) == 0.0
    with pytest.raises(codestep.measure.MeasurementError):
        codestep.narrowest([], 0)
