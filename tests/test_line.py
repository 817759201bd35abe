import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import line  # noqa: E402


def test_line_codes_cover_every_row():
    assert line.CODES == sorted(line.CODES, reverse=True)
    assert line.WARMUP == [line.CODES[0]] * len(line.WARMUP)
    codes = set(line.CODES)
    assert {(0, 0), (47, 31), (47, 0)} <= codes
    assert all((c, 0) in codes and (c, 31) in codes for c in line.FINE_AT)
    assert all((a, 0) in codes and (b, 0) in codes for a, b in line.COARSE_PAIRS)
    assert {a % 2 for a, _ in line.COARSE_PAIRS} == {0}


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


def test_line_stops_after_the_last_pulse():
    words = line.code_words(line.WARMUP + line.CODES)
    period = 250e-12
    last_launch = period / 4 + (8 * (len(words) - 1) - 5) * period
    assert line.stop_time(words, period) - last_launch > line.PATH_MIN_LIMIT
    assert line.stop_time(words, period) < (len(words) + 0.5) * 8 * period


def test_line_step_is_its_own(monkeypatch):
    monkeypatch.setattr(line.spice, "corners", lambda: {"ff": {"process": "ff"}, "ss": {"process": "ss"},
                                                        "tt": {"process": "tt"}})
    assert [line.line_step(c) for c in ("tt", "ss", "ff")] == ["2p", "2p", "1.5p"]
    assert [line.max_step(c) for c in ("tt", "ss", "ff")] == ["2p", "2p", "1p"]
