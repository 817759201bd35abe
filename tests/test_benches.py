import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "studies"))

import codestep  # noqa: E402
import line  # noqa: E402
import lockstep  # noqa: E402
import loop_full as loop  # noqa: E402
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
    del paths[(0, 31)]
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


def from_edges(time, rises, falls, edge=10e-12):
    """High between each rise and the fall after it, with straight edges crossing VDD / 2 exactly there."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / edge + 0.5, 0.0, 1.0)
        down = np.clip((fall - time) / edge + 0.5, 0.0, 1.0)
        value = np.maximum(value, np.minimum(up, down))
    return VDD * value


PERIOD = 250e-12
FRAME = 8 * PERIOD
FINE, COARSE, BASE, FALL_SKEW = 1.5e-12, 13.5e-12, 300e-12, 3e-12


def path(code):
    return BASE + code[0] * COARSE + code[1] * FINE


def tracking_wave(codes, warmup_code, split=None, tail=2, runt_frame=None):
    """Two search frames, a tracking warm-up frame and one frame a code. A code loads at the fifth launch
    of its frame; split = (frame, polarity, ps) adds a delay to that polarity's edge at the load only."""
    frames = codestep.SEARCH_WARMUP + codestep.TRACKING_WARMUP + len(codes) + tail
    time = np.arange(0.0, frames * FRAME, STEP)
    frame_code = [warmup_code] * 3 + list(codes) + [codes[-1]] * tail
    starts = 30e-12 + FRAME * np.arange(frames)
    launches = 20e-12 + PERIOD * np.arange(int(frames * 8))
    edges = {"rise": [], "fall": []}
    gated = ([], [])
    for launch in launches:
        frame = int(np.count_nonzero(starts < launch))
        if frame >= frames:
            break
        cycle = int(round((launch - (starts[frame - 1] if frame else 0.0)) // PERIOD))
        if frame < 2:
            if frame == 1 and cycle == 5:
                gated[0].append(launch + 10e-12)
                gated[1].append(launch + PERIOD + 10e-12)
                edges["rise"].append(launch + path(warmup_code))
                edges["fall"].append(launch + PERIOD + path(warmup_code))
            continue
        code = frame_code[frame] if cycle >= 4 else frame_code[frame - 1]
        rise = launch + path(code)
        fall = launch + PERIOD / 2 + path(code) + FALL_SKEW
        if split and split[0] == frame and cycle == 4:
            rise += split[2] * 1e-12 if split[1] == "rise" else 0.0
            fall += split[2] * 1e-12 if split[1] == "fall" else 0.0
        edges["rise"].append(rise)
        edges["fall"].append(fall)
    driver = from_edges(time, np.array(edges["rise"]) - 20e-12, np.array(edges["fall"]) - 20e-12)
    if runt_frame is not None:
        middle = starts[runt_frame - 1] + 2.75 * PERIOD + path(frame_code[runt_frame])
        edges["rise"].append(middle - 10e-12)
        edges["fall"].append(middle + 10e-12)
    leaf = from_edges(time, edges["rise"], edges["fall"])
    return {"time": time, "v(ckdiv)": clock(time, FRAME, 30e-12),
            "v(xcore.rxin_ref)": clock(time, PERIOD, 20e-12 - 5e-12, edge=10e-12),
            "v(xcore.gated)": from_edges(time, *gated), "v(xcore.trunk)": driver, "v(leaf)": leaf}


HANDOVER = [(10, 30), (10, 31), (11, 24), (11, 25), (11, 24), (11, 23)]


def test_codestep_tracking_of_a_clean_handover():
    figures = codestep.tracking_figures(tracking_wave(HANDOVER, (10, 30)), VDD / 2, PERIOD, HANDOVER, (10, 30))
    assert figures["fine_step_ps"] == pytest.approx(1.5, abs=0.01)
    assert figures["coarse_step_ps"] == pytest.approx(13.5, abs=0.05)
    assert figures["step_ratio"] == pytest.approx(9.0, abs=0.05)
    assert figures["leaf_excess_fine"] == pytest.approx(0.0, abs=0.05)
    assert figures["leaf_handover_move_fine"] == pytest.approx(2.0, abs=0.05)
    assert figures["leaf_min_pulse_pct"] == pytest.approx(100 * (125 - 3 - 1.5) / 250, abs=0.05)
    assert figures["driver_min_pulse_pct"] == pytest.approx(figures["leaf_min_pulse_pct"], abs=0.05)
    assert figures["leaf_extra_pulses"] == 0 and figures["leaf_missing_pulses"] == 0


@pytest.mark.parametrize("polarity", ["rise", "fall"])
def test_codestep_tracking_catches_a_split_handover_on_either_edge(polarity):
    wave = tracking_wave(HANDOVER, (10, 30), split=(5, polarity, 10.5))
    figures = codestep.tracking_figures(wave, VDD / 2, PERIOD, HANDOVER, (10, 30))
    assert figures["leaf_excess_fine"] == pytest.approx(7.0, abs=0.05)
    assert figures[f"leaf_{polarity}_excess_ps"] == pytest.approx(10.5, abs=0.05)
    other = "fall" if polarity == "rise" else "rise"
    assert figures[f"leaf_{other}_excess_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["leaf_handover_move_fine"] == pytest.approx(9.0, abs=0.05)
    assert figures["step_ratio"] == pytest.approx(9.0, abs=0.05)
    narrowed = 125 + 3 - 10.5 if polarity == "rise" else 125 - 3 - 10.5
    assert figures["leaf_min_pulse_pct"] == pytest.approx(100 * narrowed / 250, abs=0.05)


def test_codestep_tracking_counts_a_runt_at_the_leaf():
    figures = codestep.tracking_figures(tracking_wave(HANDOVER, (10, 30), runt_frame=6), VDD / 2, PERIOD,
                                        HANDOVER, (10, 30))
    assert figures["leaf_extra_pulses"] == 2
    assert figures["driver_extra_pulses"] == 0
    assert figures["leaf_min_pulse_pct"] == pytest.approx(8.0, abs=0.1)


def test_codestep_tracking_refuses_missing_waves_and_frames():
    wave = tracking_wave(HANDOVER, (10, 30))
    with pytest.raises(bench.BenchError):
        codestep.tracking_figures({k: v for k, v in wave.items() if k != "v(leaf)"}, VDD / 2, PERIOD,
                                  HANDOVER, (10, 30))
    with pytest.raises(bench.BenchError):
        codestep.tracking_figures(wave, VDD / 2, PERIOD, HANDOVER * 3, (10, 30))
    with pytest.raises(bench.BenchError):
        codestep.tracking_figures({**wave, "v(xcore.gated)": np.zeros_like(wave["time"])}, VDD / 2, PERIOD,
                                  HANDOVER, (10, 30))


def search_wave(codes, runt_at=None, narrow_at=None, narrow_node=None):
    """One gated pulse a frame at its sixth launch; the leaf pulse of frame narrow_at is cut to 86 ps, and
    frame runt_at has a 20 ps runt before its pulse."""
    frames = codestep.SEARCH_WARMUP + len(codes) + 2
    time = np.arange(0.0, frames * FRAME, STEP)
    frame_code = [codes[0]] * 2 + list(codes) + [codes[-1]] * 2
    gated, rises, falls = [], [], []
    for frame in range(1, frames):
        launch = 30e-12 + FRAME * (frame - 1) + 5 * PERIOD - 10e-12
        gated.append(launch + 10e-12)
        rise = launch + 85e-12 + frame_code[frame][0] * 14.2e-12 + frame_code[frame][1] * FINE
        width = 86e-12 if frame == narrow_at else PERIOD
        if frame == runt_at:
            rises.append(rise - 60e-12)
            falls.append(rise - 40e-12)
        rises.append(rise)
        falls.append(rise + width)
    wave = {"time": time, "v(ckdiv)": clock(time, FRAME, 30e-12),
            "v(xcore.rxin_ref)": clock(time, PERIOD, 20e-12 - 5e-12),
            "v(xcore.gated)": from_edges(time, gated, np.array(gated) + PERIOD),
            "v(xcore.trunk)": from_edges(time, np.array(rises) - 20e-12, np.array(falls) - 20e-12),
            "v(leaf)": from_edges(time, rises, falls)}
    if narrow_node:
        full = search_wave(codes)
        other = "v(leaf)" if narrow_node == "v(xcore.trunk)" else "v(xcore.trunk)"
        wave[other] = full[other]
    return wave


def test_codestep_search_judges_each_gated_pulse():
    codes = codestep.search_sequence()
    jump = codestep.SEARCH_WARMUP + codes.index((47, 16))
    figures = codestep.search_figures(search_wave(codes), VDD / 2, PERIOD, codes)
    assert figures["leaf_extra_pulses"] == 0 and figures["leaf_missing_pulses"] == 0
    assert figures["leaf_min_pulse_pct"] == pytest.approx(100.0, abs=0.1)
    figures = codestep.search_figures(search_wave(codes, runt_at=jump + 3, narrow_at=jump), VDD / 2, PERIOD, codes)
    assert figures["jump_11_47_min_pulse_pct"] == pytest.approx(34.4, abs=0.1)
    assert figures["jump_0_32_min_pulse_pct"] == pytest.approx(100.0, abs=0.1)
    assert figures["leaf_min_pulse_pct"] == pytest.approx(8.0, abs=0.1)
    assert figures["leaf_extra_pulses"] == 1 and figures["driver_extra_pulses"] == 1
    assert figures["gated_extra_pulses"] == 0


@pytest.mark.parametrize("node, name, other", [("v(xcore.trunk)", "driver", "leaf"),
                                               ("v(leaf)", "leaf", "driver")])
def test_codestep_search_finds_a_narrow_pulse_at_either_node(node, name, other):
    codes = codestep.search_sequence()
    jump = codestep.SEARCH_WARMUP + codes.index((47, 16))
    figures = codestep.search_figures(search_wave(codes, narrow_at=jump, narrow_node=node), VDD / 2, PERIOD, codes)
    assert figures[f"{name}_min_pulse_pct"] == pytest.approx(34.4, abs=0.1)
    assert figures[f"{other}_min_pulse_pct"] == pytest.approx(100.0, abs=0.1)
    assert figures["jump_11_47_min_pulse_pct"] == pytest.approx(34.4, abs=0.1)


def test_codestep_search_refuses_a_frame_without_a_gated_pulse():
    codes = codestep.search_sequence()
    wave = search_wave(codes)
    with pytest.raises(bench.BenchError):
        codestep.search_figures({**wave, "v(xcore.gated)": np.zeros_like(wave["time"])}, VDD / 2, PERIOD, codes)


def test_codestep_lock_codes_and_sequences():
    assert codestep.lock_coarse(85.2e-12, 14.21e-12, 1.54e-12, 250e-12) == 10
    assert codestep.lock_coarse(85.2e-12, 14.21e-12, 1.54e-12, 400e-12) == 20
    assert codestep.lock_coarse(122.6e-12, 19.04e-12, 2.30e-12, 250e-12) == 5
    sequence = codestep.tracking_sequence(10, 9, stride=1, rounds=2)
    handovers = [(a, b) for a, b in zip(sequence, sequence[1:]) if a[0] != b[0]]
    # up from fine 23 to 23 + 1 - 9, down from fine 8 to 8 - 1 + 9
    assert handovers == [((10, 23), (11, 15)), ((11, 8), (10, 16))] * 2
    steps = [abs(b[1] - a[1]) for a, b in zip(sequence, sequence[1:]) if a[0] == b[0]]
    assert max(steps) == 1
    walk = codestep.override_walk((10, 16), (20, 5))
    assert walk[-1] == (20, 5) and len(walk) == 10
    moves = [(b[0] - a[0], b[1] - a[1]) for a, b in zip([(10, 16)] + walk, walk)]
    assert all(c == 1 and abs(f) <= 4 for c, f in moves)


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


# the core with stand-ins

def test_core_netlist_keeps_the_branch_dummy_only_behind_a_transistor_receiver(tmp_path, monkeypatch):
    core = tmp_path / "core.spice"
    core.write_text(".subckt itadel_core a b vdd vss\nxrx_fb a b c vdd vss rx\nxrxload_fb b vdd vss rxload\n"
                    "xpd c b vdd vss pd\n.ends\n")
    monkeypatch.setattr(bench, "CORE", core)
    assert "xrxload_fb b vdd vss rxload" in bench.core_netlist()
    assert "xrxload_fb b vdd vss rxload" in bench.core_netlist(["pd"])
    swapped = bench.core_netlist(["rx"])
    assert "rxload" not in swapped and "xrx_fb a b c vdd vss rx_beh" in swapped
    with pytest.raises(bench.BenchError):
        bench.core_netlist(["rxload"])
