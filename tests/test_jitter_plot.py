import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402
import pytest  # noqa: E402

from benches import jitter  # noqa: E402
from studies import jitter_plot  # noqa: E402

CASES = ROOT / "tests" / "cases" / "jitter"


def test_phase_noise_known_answer():
    rate = 1 / jitter.PERIOD
    thermal = 1e-25
    level = jitter_plot.phase_noise(thermal, 0.0, np.array([1e6]))[0]
    assert level == pytest.approx(10 * math.log10((2 * math.pi * rate) ** 2 * (2 * thermal / rate) / 2))
    flicker = jitter_plot.phase_noise(0.0, 1e-28, np.array([1e5, 1e6]))
    assert flicker[0] - flicker[1] == pytest.approx(10.0)


def test_block_sums_add_stages_of_each_block():
    rows = [{"block": "coarse", "thermal": 1e-26, "flicker": 2e-29},
            {"block": "coarse", "thermal": 3e-26, "flicker": 0.0},
            {"block": "tree", "thermal": 5e-26, "flicker": 1e-29}]
    sums = jitter_plot.block_sums(rows)
    assert sums["coarse"] == pytest.approx([4e-26, 2e-29])
    assert sums["tree"] == pytest.approx([5e-26, 1e-29])
    assert sums["rx"] == [0.0, 0.0]


def test_stage_table_is_read_and_a_garbled_one_refused():
    rows = jitter_plot.read_table(CASES / "stage_noise_good.txt")
    assert [row["block"] for row in rows] == ["rx", "coarse"]
    assert rows[1]["thermal"] == pytest.approx(4.5e-27)
    with pytest.raises(jitter.JitterError):
        jitter_plot.read_table(CASES / "stage_noise_short_row.txt")
    with pytest.raises(jitter.JitterError):
        jitter_plot.read_table(CASES / "no_such_table.txt")
