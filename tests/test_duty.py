import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import duty  # noqa: E402
from itadel import bench, measure  # noqa: E402

VDD = 0.7
PERIOD = 250e-12


def clock(time, high_fraction, delay=30e-12, edge=12e-12, stretch=0.0):
    """A clock of given duty; stretch widens each later high pulse by that fraction of a period."""
    cycle = np.floor((time - delay) / PERIOD)
    phase = time - delay - cycle * PERIOD
    high = (high_fraction + stretch * np.maximum(cycle, 0)) * PERIOD
    wave = VDD * np.clip(np.minimum(phase / edge, (high - phase) / edge + 1.0), 0.0, 1.0)
    return np.where(time < delay, 0.0, wave)


TIME = np.arange(0.0, 1.6e-9, 0.25e-12)


@pytest.mark.parametrize("fraction", [0.53, 0.47])
def test_duty_of_a_known_clock(fraction):
    assert duty.steady_duty(TIME, clock(TIME, fraction), VDD / 2) == pytest.approx(fraction, abs=2e-4)


def test_inverted_clock_reads_the_complement():
    high = duty.steady_duty(TIME, clock(TIME, 0.56), VDD / 2)
    low = duty.steady_duty(TIME, VDD - clock(TIME, 0.56), VDD / 2)
    assert high == pytest.approx(0.56, abs=2e-4)
    assert low == pytest.approx(0.44, abs=2e-4)


def test_a_record_that_ends_before_the_last_fall_fails():
    short = TIME[TIME < 0.6e-9]
    with pytest.raises(measure.MeasurementError):
        duty.steady_duty(short, clock(short, 0.5), VDD / 2)


def test_too_few_rising_edges_fail():
    short = TIME[TIME < 0.5e-9]
    with pytest.raises(duty.DutyError):
        duty.steady_duty(short, clock(short, 0.5), VDD / 2)


def test_a_record_to_the_last_fall_is_enough():
    short = TIME[TIME < 0.7e-9]
    assert duty.steady_duty(short, clock(short, 0.52), VDD / 2) == pytest.approx(0.52, abs=2e-4)


def test_a_clock_of_another_period_fails():
    slow = clock(TIME * PERIOD / 255e-12, 0.5)
    with pytest.raises(duty.DutyError):
        duty.steady_duty(TIME, slow, VDD / 2)


def test_one_cycle_reads_the_second_pulse_alone():
    # a clock still settling: one cycle reads the pulse after the skipped one, two refuse the run
    settling = clock(TIME, 0.5, stretch=0.01)
    assert duty.steady_duty(TIME, settling, VDD / 2, cycles=1) == pytest.approx(0.51, abs=2e-4)
    with pytest.raises(duty.DutyError):
        duty.steady_duty(TIME, settling, VDD / 2, cycles=2)


def test_one_cycle_stops_after_the_second_fall():
    assert duty.last_edge(100e-12, PERIOD, cycles=1) == pytest.approx(100e-12 + 1.6 * PERIOD)
    short = TIME[TIME < duty.last_edge(30e-12, PERIOD, cycles=1)]
    assert duty.steady_duty(short, clock(short, 0.55), VDD / 2, cycles=1) == pytest.approx(0.55, abs=2e-4)


def test_a_flat_line_fails():
    with pytest.raises(measure.MeasurementError):
        duty.steady_duty(TIME, np.zeros_like(TIME), VDD / 2)


def test_a_clock_still_settling_fails():
    with pytest.raises(duty.DutyError):
        duty.steady_duty(TIME, clock(TIME, 0.5, stretch=0.01), VDD / 2)


def test_spread_is_mean_and_three_sigma_in_any_order():
    values = np.array([49.0, 50.0, 51.0, 52.0])
    sigma = float(np.std(values, ddof=1))
    for order in (values, values[::-1]):
        figures = duty.spread(order)
        assert figures["mean"] == pytest.approx(50.5)
        assert figures["high"] == pytest.approx(50.5 + 3 * sigma)
        assert figures["low"] == pytest.approx(50.5 - 3 * sigma)


def test_spread_refuses_one_value():
    with pytest.raises(measure.MeasurementError):
        duty.spread([50.0])


def test_held_state_at_the_longest_code_turns_at_the_last_unit():
    state = duty.held_state(47, 31)
    assert state["xcoarse.x0.sfe"] == 1 and state["xcoarse.x0.sfo"] == 1 and state["xcoarse.x0.sto"] == 0
    assert state["xcoarse.x23.sfe"] == 1 and state["xcoarse.x23.sfo"] == 0 and state["xcoarse.x23.sto"] == 1
    assert all(state[f"xfine.store{b}"] == 1 and state[f"xfine.selb{b}"] == 0 for b in range(5))
    assert state["xdiv8.search_q"] == 0 and state["xdiv8.en_q"] == 1


def test_held_state_at_an_even_code():
    state = duty.held_state(10, 5)
    assert state["xcoarse.x4.sfe"] == 1 and state["xcoarse.x4.sfo"] == 1 and state["xcoarse.x4.sto"] == 0
    assert state["xcoarse.x5.sfe"] == 0 and state["xcoarse.x5.sfo"] == 0 and state["xcoarse.x5.sto"] == 1
    assert [state[f"xfine.store{b}"] for b in range(5)] == [1, 0, 1, 0, 0]


def test_code_levels_follow_the_port_order():
    levels = duty.code_levels(47, 31)
    assert list(levels) == ["c0", "c1", "c2", "c3", "c4", "c5", "f0", "f1", "f2", "f3", "f4", "search", "load", "par"]
    assert [levels[f"c{b}"] for b in range(6)] == [1, 1, 1, 1, 0, 1]
    assert levels["par"] == 1 and duty.code_levels(10, 5)["par"] == 0


def test_check_held_refuses_a_lost_or_missing_node():
    state = {"a": 1, "b": 0}
    wave = {"v(xcore.a)": np.array([0.7, 0.69]), "v(xcore.b)": np.array([0.0, 0.01])}
    duty.check_held(wave, state, VDD)
    wave["v(xcore.b)"] = np.array([0.0, 0.6])
    with pytest.raises(bench.BenchError):
        duty.check_held(wave, state, VDD)
    with pytest.raises(bench.BenchError):
        duty.check_held({"v(xcore.a)": np.array([0.7])}, state, VDD)


def test_supply_takes_the_last_vdd():
    assert duty.supply("* ss\n.param vdd=0.7\n.param wirescale=1\n.param vdd=0.665\n") == pytest.approx(0.665)
    with pytest.raises(bench.BenchError):
        duty.supply("* ss\n.param wirescale=1\n")


CORE = """.subckt inv in out vdd vss
Np out in vdd vdd pmos_rvt nfin=4
Nn out in vss vss nmos_rvt nfin=2
.ends
.subckt itadel_core ref leaf vdd vss
xrx_ref ref a vdd vss inv
xcoarse a b vdd vss inv
xtree b leaf vdd vss inv
xpd leaf q vdd vss inv
.ends
"""


def draws(text):
    return {line.split()[0]: line.split()[-1] for line in text.splitlines() if "delvtrand" in line}


def test_one_block_keeps_the_draws_of_the_whole_chain():
    whole, kept_whole = duty.core_copy(CORE, 3, list(duty.CHAIN))
    alone, kept_alone = duty.core_copy(CORE, 3, ["coarse"])
    assert kept_whole == 6 and kept_alone == 2
    assert "Nxpd_p" not in draws(whole)
    assert draws(alone) == {k: v for k, v in draws(whole).items() if k.startswith("Nxcoarse_")}


def test_seeds_differ_and_nominal_has_no_mismatch():
    assert draws(duty.core_copy(CORE, 1, ["rx"])[0]) != draws(duty.core_copy(CORE, 2, ["rx"])[0])
    assert draws(duty.core_copy(CORE, None, ["rx"])[0]) == {}


def test_unknown_or_absent_blocks_fail():
    with pytest.raises(bench.BenchError):
        duty.core_copy(CORE, 1, ["pd"])
    with pytest.raises(bench.BenchError):
        duty.core_copy(CORE, 1, ["fine"])


def test_width_step_then_secant_hit_a_linear_source():
    def reference(width):
        return 0.49 + 0.8 * (width - 105e-12) / PERIOD

    widths = [105e-12]
    duties = [reference(widths[0])]
    widths.append(duty.next_width(widths, duties))
    assert widths[-1] == pytest.approx(107.5e-12)
    duties.append(reference(widths[-1]))
    widths.append(duty.next_width(widths, duties))
    assert reference(widths[-1]) == pytest.approx(0.5, abs=1e-9)


def test_width_follows_an_inverted_source():
    widths, duties = [105e-12, 107.5e-12], [0.51, 0.505]
    assert duty.next_width(widths, duties) == pytest.approx(110e-12)


@pytest.mark.parametrize("value", [0.5, 0.5009, 0.4991])
def test_reference_within_a_tenth_of_a_point_passes(value):
    duty.check_reference("seed1", value)


@pytest.mark.parametrize("value", [0.5011, 0.4989, 0.49, float("nan")])
def test_reference_off_fifty_fails(value):
    with pytest.raises(duty.DutyError):
        duty.check_reference("seed1", value)


def test_reference_deck_sets_the_width_and_loads_a_receiver():
    text = duty.reference_deck(1.2e-9, "3p", 107.49e-12)
    assert "107.490p 250.0p)" in text
    assert "xrx rxin_ref ck_path ck_det vdd 0 rx" in text
    assert "Rref ref rxin_ref {200*rspread}" in text


def test_deck_starts_the_clock_gate_from_the_reference_level():
    text = duty.deck(1e-9, "2p", duty.held_state(), 120e-12)
    assert ".ic v(xcore.gated)={0*vdd}" in text
    assert ".ic v(xcore.xdiv8.gate_na)={1*vdd}" in text
    # the gate toggles with the clock, so it is not among the nodes checked for their held state
    assert "gated" not in duty.held_state()
