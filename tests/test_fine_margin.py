import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))

import fine_margin  # noqa: E402
from itadel import model  # noqa: E402


def test_scaling_keeps_the_coarse_table_and_scales_every_fine_step():
    params = model.Params(coarse_ps=[100.0 + 10.0 * c for c in range(48)], fine_ps=[float(f) for f in range(32)])
    half = fine_margin.scaled(params, 0.5)
    assert list(half.coarse_ps) == list(params.coarse_ps)
    assert half.fine_ps[31] == pytest.approx(15.5)
    assert fine_margin.largest_ratio(half) == pytest.approx(20.0)


def test_a_garbled_table_is_refused(tmp_path):
    figures = tmp_path / "model.txt"
    figures.write_text("coarse_0_ps = x\n")
    with pytest.raises(SystemExit, match="fine_margin"):
        fine_margin.main([str(figures)])
