import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import line  # noqa: E402
from itadel import blocks  # noqa: E402

VDD = 0.7


def test_line_codes_cover_every_row():
    coarse = [c for c, _ in line.CODES]
    assert coarse == sorted(coarse)
    codes = set(line.CODES)
    assert {(0, 0), (47, 31), (47, 0)} <= codes
    assert all((c, 0) in codes and (c, 31) in codes for c in line.FINE_AT)
    assert all((a, 0) in codes and (b, 0) in codes for a, b in line.COARSE_PAIRS)
    assert {a % 2 for a, _ in line.COARSE_PAIRS} == {0}


def pulse_wave(delays, launches, stop=3e-9, step=0.5e-12, rise=10e-12, width=80e-12):
    """Every node of the path pulsing once for each launch, each node the given delay after the one ahead."""
    time = np.arange(0.0, stop, step)
    wave = {"time": time}
    offsets = np.concatenate(([5e-12], 5e-12 + np.cumsum(delays)))
    for node, offset in zip(line.NODES, offsets):
        value = np.zeros_like(time)
        for launch in launches:
            start = launch + offset
            value = np.maximum(value, np.clip(np.minimum((time - start) / rise, (start + width - time) / rise + 1),
                                              0.0, 1.0))
        wave[node] = VDD * value
    wave["fine_out"] = wave["fine_out"].copy()
    return wave


def small_plan(launches, codes):
    return blocks.PathPlan([c for c, _ in codes], list(launches), [], [], launches[-1] + 1e-9,
                           [f for _, f in codes], [(0.0, 50e-12)], [(0.0, codes[0][1])])


def test_pulse_edges_give_each_block_its_delay():
    delays = [14e-12, 9e-12, 11e-12, 12e-12, 16e-12, 18e-12]
    launches = [200e-12, 600e-12, 1000e-12]
    plan = small_plan(launches, [(0, 31), (0, 0), (1, 0)])
    table = line.pulse_edges(pulse_wave(delays, launches), VDD / 2, plan)
    assert table.shape == (3, len(line.NODES))
    paths = line.measured_paths(table, plan)
    assert paths[(0, 0)][0] == pytest.approx(sum(delays), abs=0.05e-12)
    assert paths[(0, 0)][2] == pytest.approx(delays, abs=0.05e-12)
    assert paths[(0, 0)][1] == pytest.approx(600e-12 + 5e-12 + 5e-12, abs=0.05e-12)


def test_measured_paths_keep_the_last_pulse_of_a_code():
    table = np.array([[0.0, 100e-12], [1e-9, 1.12e-9], [2e-9, 2.15e-9]])
    plan = small_plan([0.0, 1e-9, 2e-9], [(12, 0), (12, 0), (13, 0)])
    paths = line.measured_paths(table, plan)
    assert paths[(12, 0)][0] == pytest.approx(120e-12)
    assert paths[(13, 0)][0] == pytest.approx(150e-12)


def test_pulse_edges_refuse_a_lost_pulse_or_a_missing_node():
    delays = [14e-12, 9e-12, 11e-12, 12e-12, 16e-12, 18e-12]
    launches = [200e-12, 600e-12, 1000e-12]
    plan = small_plan(launches, [(0, 31), (0, 0), (1, 0)])
    wave = pulse_wave(delays, launches)
    lost = dict(wave, leaf=np.where(wave["time"] > 900e-12, 0.0, wave["leaf"]))
    with pytest.raises(line.bench.BenchError):
        line.pulse_edges(lost, VDD / 2, plan)
    missing = {k: v for k, v in wave.items() if k != "trunk"}
    with pytest.raises(line.bench.BenchError):
        line.pulse_edges(missing, VDD / 2, plan)


def test_pulse_edges_refuse_nodes_out_of_order():
    delays = [14e-12, 9e-12, -30e-12, 12e-12, 16e-12, 18e-12]
    launches = [200e-12, 600e-12]
    plan = small_plan(launches, [(0, 31), (0, 0)])
    with pytest.raises(line.bench.BenchError):
        line.pulse_edges(pulse_wave(delays, launches), VDD / 2, plan)


def test_fine_load_must_find_the_fine_line_idle():
    delays = [14e-12, 9e-12, 11e-12, 12e-12, 16e-12, 18e-12]
    launches = [200e-12, 600e-12]
    wave = pulse_wave(delays, launches)
    plan = small_plan(launches, [(0, 31), (0, 0)])
    plan.fine_upds = [(400e-12, 150e-12)]
    line.check_fine_loads(wave, VDD / 2, plan)
    plan.fine_upds = [(200e-12, 150e-12)]
    with pytest.raises(line.bench.BenchError):
        line.check_fine_loads(wave, VDD / 2, plan)




def staged_frames(monkeypatch, tmp_path, **kwargs):
    monkeypatch.setattr(line.bench, "stage", lambda *args, **kw: tmp_path / "line.sp")
    monkeypatch.setattr(line.bench, "build_vvp", lambda *args, **kw: None)
    monkeypatch.setattr(line.spice, "run", lambda *args, **kw: "")
    monkeypatch.setattr(line.spice, "read_wrdata", lambda path: {})
    monkeypatch.setattr(line.spice, "corners", lambda: {"ff": {"process": "ff", "vdd": 0.735},
                                                        "ss": {"process": "ss", "vdd": 0.665}})
    words = line.code_words([(0, 0)] * 4)
    line.run_frames(tmp_path, kwargs.pop("corner"), words, 250e-12, **kwargs)
    return (tmp_path / "frames.spice").read_text().splitlines()


def test_line_frames_keep_their_length_and_step_for_other_benches(monkeypatch, tmp_path):
    lines = staged_frames(monkeypatch, tmp_path, corner="ff")
    assert lines == [".param tref=2.5e-10", ".param tstop=1.1e-08", ".param tmax=1p"]
    lines = staged_frames(monkeypatch, tmp_path, corner="ss")
    assert lines[2] == ".param tmax=2p"


def test_line_frames_take_a_stop_step_and_options(monkeypatch, tmp_path):
    lines = staged_frames(monkeypatch, tmp_path, corner="ff", stop=5e-9, step="2p",
                          options=["method=gear"])
    assert lines == [".param tref=2.5e-10", ".param tstop=5e-09", ".param tmax=2p", ".option method=gear"]


def test_line_options_follow_the_deck_own():
    deck = (ROOT / "benches" / "line.sp").read_text().splitlines()
    assert deck.index(".include frames.spice") > deck.index(".option method=trap klu")
    assert deck.index(".include frames.spice") < [i for i, l in enumerate(deck) if l.startswith(".tran")][0]


def test_path_deck_takes_its_plan_before_the_run():
    deck = (ROOT / "benches" / "blocks_path.sp").read_text().splitlines()
    tran = [i for i, l in enumerate(deck) if l.startswith(".tran")][0]
    assert deck.index(".include plan.spice") < tran
    assert any(l.startswith("xdiv8 ck_path ck_path 0 0 gated") for l in deck)


def test_line_step_is_its_own(monkeypatch):
    monkeypatch.setattr(line.spice, "corners", lambda: {"ff": {"process": "ff"}, "ss": {"process": "ss"},
                                                        "tt": {"process": "tt"}})
    assert [line.line_step(c) for c in ("tt", "ss", "ff")] == ["2p", "2p", "1.5p"]
    assert [line.max_step(c) for c in ("tt", "ss", "ff")] == ["2p", "2p", "1p"]
