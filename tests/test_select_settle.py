import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))

import select_settle  # noqa: E402

VDD = 0.7
TIME = np.arange(0.0, 2e-9, 1e-12)
LAUNCH = 1e-9
HOP = 10e-12


def step(at, rising=True):
    edge = np.clip((TIME - at) / 5e-12, 0.0, 1.0)
    return VDD * (edge if rising else 1.0 - edge)


def level(high):
    return np.full_like(TIME, VDD if high else 0.0)


def idle_line(code, late=None):
    """Waves of a line whose pulse leaves at LAUNCH and turns at code; late moves one select."""
    wave = {"time": TIME}
    for unit in range(select_settle.UNITS):
        node = select_settle.forward_input(unit)
        if unit <= code:
            wave[node] = step(LAUNCH + unit * HOP, rising=unit % 2 == 0)
        else:
            wave[node] = level(unit % 2 == 1)
        forward, turn = select_settle.select_nodes(unit)
        wave[forward] = level(unit < code)
        wave[turn] = level(unit >= code)
    # unit 2 loads its turn select 120 ps before the pulse reaches it
    wave[select_settle.select_nodes(2)[1]] = step(LAUNCH + 2 * HOP - 120e-12, rising=False)
    if late is not None:
        unit, moment = late
        wave[select_settle.select_nodes(unit)[0]] = step(moment, rising=unit < code)
    return wave


def test_settled_line_has_no_wrong_unit_and_its_margin():
    wrong, margin, latest = select_settle.check_selects(idle_line(3), VDD / 2, 3, LAUNCH, 0.5e-9)
    assert wrong == []
    assert margin == pytest.approx(120e-12, abs=1e-12)
    assert latest == pytest.approx(LAUNCH + 2 * HOP - 120e-12 + 2.5e-12, abs=1e-12)


def test_select_moving_after_the_pulse_is_wrong():
    wave = idle_line(3, late=(1, LAUNCH + HOP + 20e-12))
    wrong, _, _ = select_settle.check_selects(wave, VDD / 2, 3, LAUNCH, 0.5e-9)
    assert wrong == [1]


def test_code_off_by_one_is_caught():
    wrong, _, _ = select_settle.check_selects(idle_line(4), VDD / 2, 3, LAUNCH, 0.5e-9)
    assert wrong == [3]


def test_missing_probe_fails():
    wave = idle_line(3)
    del wave[select_settle.select_nodes(5)[1]]
    with pytest.raises(KeyError):
        select_settle.check_selects(wave, VDD / 2, 3, LAUNCH, 0.5e-9)


def test_probes_name_every_unit_once():
    nodes = select_settle.probes()
    assert len(nodes) == len(set(nodes))
    assert "v(xcore.xcoarse.x23.sto)" in nodes
    assert "v(xcore.xcoarse.f2)" in nodes


def clock_wave(period, delay, rising=True):
    phase = np.mod(TIME - delay, period)
    high = np.clip(np.minimum(phase / 5e-12, (period / 2 - phase) / 5e-12 + 1.0), 0.0, 1.0)
    return VDD * (high if rising else 1.0 - high)


def test_upd_phase_against_the_turn_unit():
    period = 250e-12
    wave = {"time": TIME}
    wave["v(xcore.rxin_ref)"] = clock_wave(period, 0.0)
    wave["v(ckdiv)"] = step(0.1e-9) - step(1.0e-9) + step(1.9e-9)
    # odd turn unit 5: the reference rise reaches it as a falling fo, here 80 ps after each reference edge
    wave[select_settle.forward_input(5)] = clock_wave(period, 80e-12, rising=False)
    wave["v(xcore.upd)"] = step(1.0e-9 + 80e-12 + 150e-12) - step(1.0e-9 + 80e-12 + 400e-12)
    wave[select_settle.enable_node(5)] = step(1.0e-9 + 80e-12 + 170e-12)
    result = select_settle.upd_phase(wave, VDD / 2, 5)
    assert result["upd_after_edge_ps"] == pytest.approx(150.0, abs=1.0)
    assert result["enable_after_edge_ps"] == pytest.approx(170.0, abs=1.0)
    # the falling half of the turn unit's input is 125 ps after its edge, so 25 ps from upd
    assert result["upd_nearest_edge_ps"] == pytest.approx(25.0, abs=1.0)
