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
