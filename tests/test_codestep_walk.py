import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies"))

from codestep import override_walk  # noqa: E402

DOWN = [(13, 20), (12, 20), (11, 20), (10, 20), (9, 20), (8, 20), (7, 20), (6, 20), (5, 20), (4, 20),
        (4, 16), (4, 12), (4, 8), (4, 4)]
UP = [(5, 4), (6, 4), (7, 4), (8, 4), (9, 4), (10, 4), (11, 4), (12, 4), (13, 4), (14, 4),
      (14, 8), (14, 12), (14, 16), (14, 20)]
ACROSS_UP = [(5, 16), (6, 12), (7, 8), (8, 4), (9, 4), (10, 4), (11, 4), (12, 4), (13, 4), (14, 4)]
ACROSS_DOWN = [(13, 8), (12, 12), (11, 16), (10, 20), (9, 20), (8, 20), (7, 20), (6, 20), (5, 20), (4, 20)]


@pytest.mark.parametrize("start, end, codes", [
    ((14, 20), (4, 4), DOWN),
    ((4, 4), (14, 20), UP),
    ((4, 20), (14, 4), ACROSS_UP),
    ((14, 4), (4, 20), ACROSS_DOWN),
])
def test_walk_known_answers(start, end, codes):
    assert override_walk(start, end) == codes


@pytest.mark.parametrize("start, end", [((14, 20), (4, 4)), ((4, 4), (14, 20)), ((4, 20), (14, 4)),
                                        ((14, 4), (4, 20)), ((0, 31), (47, 0)), ((47, 31), (0, 0))])
def test_walk_never_moves_coarse_and_fine_the_same_way(start, end):
    before = start
    for after in override_walk(start, end):
        coarse, fine = after[0] - before[0], after[1] - before[1]
        assert abs(coarse) <= 1 and abs(fine) <= 4
        assert coarse * fine <= 0
        before = after
    assert before == end


def test_walk_from_its_own_target_has_no_frames():
    assert override_walk((9, 17), (9, 17)) == []
