import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402
import pytest  # noqa: E402

from benches import jitter  # noqa: E402
from studies import jitter_kicks  # noqa: E402


def test_schedule_kicks_every_phase_of_every_target_once():
    plan = jitter_kicks.schedule()
    kicks = [entry for entry in plan if entry is not None]
    assert len(kicks) == len(set(kicks)) == len(jitter_kicks.TARGETS) * len(jitter_kicks.PHASES)
    assert plan[:jitter_kicks.SETTLE_EDGES] == [None] * jitter_kicks.SETTLE_EDGES
    assert all(plan[i] is None for i in range(0, len(plan) - 1, jitter_kicks.CLEAN_EVERY))
    assert plan[-1] is None


def test_kick_pulses_carry_the_kick_charge():
    text = jitter_kicks.kick_pwl([100e-12, 300e-12])
    values = text[len("pwl("):-1].split()
    times = np.array([float(t[:-1]) * 1e-12 for t in values[0::2]])
    currents = np.array([float(c) for c in values[1::2]])
    assert np.trapezoid(currents, times) == pytest.approx(2 * jitter_kicks.KICK_CHARGE)


def reads_for(plan, shift):
    """Read-node times of a plan: 20 ps for clean edges, plus shift(target, phase) for kicked ones."""
    reads = np.full((len(jitter_kicks.TARGETS), len(plan)), 20e-12)
    for index, entry in enumerate(plan):
        if entry is not None:
            target, phase = entry
            reads[target, index] += shift(target, phase)
    return reads


def test_sensitivities_known_answer_and_sign():
    plan = jitter_kicks.schedule()
    shift = lambda target, phase: -(1 + target) * 0.1e-12 * np.exp(-(phase / 6e-12) ** 2)
    table = jitter_kicks.sensitivities(plan, reads_for(plan, shift))
    middle = list(jitter_kicks.PHASES).index(0.0)
    assert table[0, middle] == pytest.approx(-0.1e-12 / jitter_kicks.KICK_CHARGE)
    assert table[1, middle] == pytest.approx(-0.2e-12 / jitter_kicks.KICK_CHARGE)
    assert abs(table[0, 0]) < 0.01 * abs(table[0, middle])


def test_sensitivities_refuse_an_unsettled_reference():
    plan = jitter_kicks.schedule()
    reads = reads_for(plan, lambda target, phase: 0.0)
    clean = [i for i, entry in enumerate(plan) if entry is None and i >= jitter_kicks.SETTLE_EDGES]
    reads[0, clean[-1]] += 0.05e-12
    with pytest.raises(jitter.JitterError):
        jitter_kicks.sensitivities(plan, reads)
