import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from itadel import bench  # noqa: E402

PERIOD = 250e-12
VDD = 0.7
STEP = 0.25e-12


def square(time, edges_up, width):
    value = np.zeros_like(time)
    for up in edges_up:
        value[(time >= up) & (time < up + width)] = VDD
    return value


def step_wave(changes, first_frame=1.0e-9, frames=12, fine_step_ps=1.5, start=(11, 14), spacing=None):
    """Frames of eight cycles after release, codes changing right after the given frame edges, and a
    leaf whose error follows the fine code with one frame of delay."""
    time = np.arange(0, first_frame + frames * 8 * PERIOD, STEP)
    frame_starts = first_frame + np.arange(frames) * 8 * (spacing or PERIOD)
    wave = {"time": time, "v(ckdiv)": square(time, frame_starts, 4 * PERIOD)}
    coarse = np.full(time.size, start[0])
    fine = np.full(time.size, start[1])
    for frame, (new_coarse, new_fine) in changes:
        after = time >= frame_starts[frame] + 5e-12
        coarse[after], fine[after] = new_coarse, new_fine
    for bit in range(6):
        wave[f"v(c{bit})"] = ((coarse >> bit) & 1) * VDD
    for bit in range(5):
        wave[f"v(f{bit})"] = ((fine >> bit) & 1) * VDD
    references = np.arange(2 * PERIOD, time[-1] - PERIOD, PERIOD)
    leaves = []
    for edge in references:
        code = fine[np.searchsorted(time, edge - 4 * PERIOD)]
        leaves.append(edge + (code - 9) * fine_step_ps * 1e-12)
    wave["v(xcore.rxin_ref)"] = square(time, references, PERIOD / 2)
    wave["v(xcore.rxin_fb)"] = square(time, np.array(leaves), PERIOD / 2)
    return wave


def test_two_corrections_give_latency_and_path_change():
    wave = step_wave([(5, (11, 13)), (8, (11, 12))])
    seen = loop.analyse_step(wave, VDD, PERIOD, (11, 14), 5)
    assert seen["latency_frames"] == 5
    assert seen["moves_ps"] == pytest.approx([-1.5, -1.5], abs=0.05)
    assert seen["codes"] == [(11, 13), (11, 12)]


def test_a_correction_of_the_wrong_sign_fails():
    wave = step_wave([(5, (11, 15)), (8, (11, 14))])
    with pytest.raises(bench.BenchError, match="sign"):
        loop.analyse_step(wave, VDD, PERIOD, (11, 14), 5)


def test_corrections_not_three_frames_apart_fail():
    wave = step_wave([(5, (11, 13)), (10, (11, 12))])
    with pytest.raises(bench.BenchError, match="frames apart"):
        loop.analyse_step(wave, VDD, PERIOD, (11, 14), 5)


def test_one_correction_is_not_enough():
    wave = step_wave([(5, (11, 13))])
    with pytest.raises(bench.BenchError, match="code changes"):
        loop.analyse_step(wave, VDD, PERIOD, (11, 14), 5)


def test_frames_other_than_eight_cycles_fail():
    wave = step_wave([(5, (11, 13)), (8, (11, 12))], spacing=1.1 * PERIOD)
    with pytest.raises(bench.BenchError, match="not eight"):
        loop.analyse_step(wave, VDD, PERIOD, (11, 14), 5)


def test_step_error_takes_the_worst_of_latency_and_moves():
    seen = {"latency_frames": 5, "moves_ps": [-1.5, -1.2]}
    predicted = {"latency_frames": 5, "moves_ps": [-1.5, -1.5]}
    assert loop.step_error(seen, predicted) == pytest.approx(20.0)
    seen["latency_frames"] = 6
    assert loop.step_error(seen, predicted) == pytest.approx(20.0)
    seen["latency_frames"] = 7
    assert loop.step_error(seen, predicted) == pytest.approx(40.0)


def test_the_step_stays_inside_tracking():
    assert loop.step_codes(11, 9) == (11, 14, 5)
    assert loop.step_codes(11, 20) == (11, 15, -5)


def cut(wave, stop):
    keep = wave["time"] <= stop
    return {name: values[keep] for name, values in wave.items()}


def test_the_step_stops_after_the_last_correction_is_read():
    wave = step_wave([(5, (11, 13)), (8, (11, 12))], frames=12)
    stop = loop.step_stop(1.0e-9, 5, PERIOD)
    assert stop < 1.0e-9 + 10 * 8 * PERIOD
    seen = loop.analyse_step(cut(wave, stop), VDD, PERIOD, (11, 14), 5)
    assert seen["moves_ps"] == pytest.approx([-1.5, -1.5], abs=0.05)


def test_a_step_cut_before_its_last_frame_ends_fails():
    wave = step_wave([(5, (11, 13)), (8, (11, 12))], frames=12)
    early = loop.step_stop(1.0e-9, 5, PERIOD) - 2 * PERIOD
    with pytest.raises(bench.BenchError):
        loop.analyse_step(cut(wave, early), VDD, PERIOD, (11, 14), 5)


def test_standin_run_is_made_again_only_after_a_step_stop(tmp_path, monkeypatch):
    from itadel import spice

    calls = []

    def fake_run(deck, folder, timeout=0):
        calls.append((tmp_path / "params.spice").read_text())
        if len(calls) == 1:
            (tmp_path / "loop.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 6.05705e-09\n")
            raise spice.SimulationError("loop.sp: ngspice exit code 1")
        (tmp_path / "loop.log").write_text("Total analysis time (seconds) = 1\n")

    monkeypatch.setattr(loop, "stage_standins", lambda *args: tmp_path / "loop.sp")
    monkeypatch.setattr(loop, "build_controller", lambda *args: None)
    monkeypatch.setattr(loop, "write_params", lambda folder, period, stop, step: (tmp_path / "params.spice").write_text(step))
    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(spice, "read_wrdata", lambda path: {"ok": True})
    assert loop.run_standins(tmp_path, "ff", {}, 250e-12, 1e-8, (16, 14), 9) == {"ok": True}
    assert calls == ["0.5p", "0.4p"]

    calls.clear()

    def other_failure(deck, folder, timeout=0):
        calls.append(1)
        (tmp_path / "loop.log").write_text("Error: no such vector\n")
        raise spice.SimulationError("loop.sp: ngspice exit code 1")

    monkeypatch.setattr(spice, "run", other_failure)
    with pytest.raises(spice.SimulationError):
        loop.run_standins(tmp_path, "ff", {}, 250e-12, 1e-8, (16, 14), 9)
    assert calls == [1]


def test_the_start_up_search_frame_is_allowed_once():
    period = 250e-12
    frame = loop.frame_time(period, 1)
    time = np.linspace(0.0, loop.RELEASE + 10 * frame, 4001)
    # high before the release, low at it, then the start-up frame
    before = time < loop.RELEASE - 0.2 * frame
    start_up = (time > loop.RELEASE + 0.5 * frame) & (time < loop.RELEASE + 1.5 * frame)
    loop.check_one_search_frame(time, before | start_up, period)
    loop.check_one_search_frame(time, before, period)
    again = before | start_up | ((time > loop.RELEASE + 5 * frame) & (time < loop.RELEASE + 6 * frame))
    with pytest.raises(bench.BenchError, match="searched again"):
        loop.check_one_search_frame(time, again, period)
    late = (time > loop.RELEASE + 5 * frame) & (time < loop.RELEASE + 6 * frame)
    with pytest.raises(bench.BenchError, match="searched again"):
        loop.check_one_search_frame(time, late, period)
    long = (time > loop.RELEASE + 0.5 * frame) & (time < loop.RELEASE + 3 * frame)
    with pytest.raises(bench.BenchError, match="more than the one start-up frame"):
        loop.check_one_search_frame(time, long, period)
