import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import run_logic  # noqa: E402


def write_halves(folder, name="tt", skip=None, extra=""):
    low = ["# known table"] + [f"path {c} 0 = {100 + 10 * c}" for c in range(25)]
    low += [f"path 24 {f} = {340 + 2 * f}" for f in (8, 16, 24, 31)]
    high = [f"path {c} 0 = {100 + 10 * c}" for c in range(24, 48)]
    lines = {"low": [l for l in low if l != skip], "high": [l for l in high if l != skip]}
    lines["high"].append(extra)
    for part, text in lines.items():
        (folder / f"table_{name}_{part}.out").write_text("\n".join(text) + "\n")
    return [folder / f"table_{name}_{part}.out" for part in ("low", "high")]


def test_known_table(tmp_path):
    path, fine = run_logic.build_table(run_logic.read_points(write_halves(tmp_path))[0])
    assert path[0] == pytest.approx(100.0)
    assert path[47] == pytest.approx(570.0)
    assert fine[0] == 0.0
    assert fine[4] == pytest.approx(8.0)
    assert fine[31] == pytest.approx(62.0)


def test_repository_tables_load():
    tables = run_logic.load_tables(run_logic.TABLE_DIR)
    assert set(tables) == {"tt", "ss", "ff", "ss_w2", "ss_narrow"}
    narrow = tables["ss_narrow"]
    least = min(b - a for a, b in zip(narrow["path"], narrow["path"][1:]))
    assert narrow["fine"][-1] < least


def test_missing_table_fails(tmp_path):
    files = write_halves(tmp_path)
    files[1].unlink()
    with pytest.raises(run_logic.TableError):
        run_logic.read_points(files)


def test_missing_code_fails(tmp_path):
    files = write_halves(tmp_path, skip="path 30 0 = 400")
    with pytest.raises(run_logic.TableError):
        run_logic.build_table(run_logic.read_points(files)[0])


def test_garbled_line_fails(tmp_path):
    files = write_halves(tmp_path, extra="path 40 0 = 4x0")
    with pytest.raises(run_logic.TableError):
        run_logic.read_points(files)


def test_halves_disagreeing_fail(tmp_path):
    files = write_halves(tmp_path, extra="path 24 0 = 352")
    with pytest.raises(run_logic.TableError):
        run_logic.read_points(files)


def write_fine(folder, name="tt", drop=None, garble=None, flat_at=None):
    lines = ["# known fine line"]
    for f in range(32):
        if f == drop:
            continue
        value = 10.0 + f * f / 10.0 if f != flat_at else 10.0 + (f - 1) * (f - 1) / 10.0
        lines.append(f"fine {f} = {value}" if f != garble else f"fine {f} = 1.2.3")
    (folder / f"fine_{name}.out").write_text("\n".join(lines) + "\n")
    return folder / f"fine_{name}.out"


def test_fine_per_code_known_answer(tmp_path):
    fine = run_logic.read_fine(write_fine(tmp_path))
    assert fine[0] == 0.0
    # steps grow along the code: 0.1 ps from code 0 to 1, 6.1 ps from 30 to 31
    assert fine[1] == pytest.approx(0.1)
    assert fine[31] - fine[30] == pytest.approx(6.1)


@pytest.mark.parametrize("case", [{"drop": 17}, {"garble": 5}, {"flat_at": 9}])
def test_fine_per_code_refuses_a_bad_file(tmp_path, case):
    with pytest.raises(run_logic.TableError):
        run_logic.read_fine(write_fine(tmp_path, **case))


def test_listed_misses_are_counted_apart(tmp_path):
    listed = tmp_path / "known.txt"
    listed.write_text("# scenario check reason\nlock_4g0 ratio_tt off by more than one\ndrift_ss handover_error left\n")
    known = run_logic.read_known(listed)
    text = "FAIL lock_4g0 ratio_tt: 12 against 10.97\nFAIL monitors lol: 1 violations\nfailed_checks = 2\n"
    unlisted, failed_listed, fixed = run_logic.split_failures(text, 2, known)
    assert unlisted == 1
    assert failed_listed == [("lock_4g0", "ratio_tt")]
    assert fixed == [("drift_ss", "handover_error")]


def test_listed_misses_refuse_a_count_that_does_not_match(tmp_path):
    with pytest.raises(RuntimeError):
        run_logic.split_failures("FAIL a b: x\n", 2, {})
    bad = tmp_path / "known.txt"
    bad.write_text("lock_4g0 ratio_tt\n")
    with pytest.raises(RuntimeError):
        run_logic.read_known(bad)
