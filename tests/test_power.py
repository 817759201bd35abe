import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import power  # noqa: E402

PERIOD = 250e-12
FRAME = power.FRAME_CYCLES * PERIOD
CORE = (ROOT / "spice" / "core.spice").read_text()


# energy over a window

def test_energy_of_a_constant_and_a_ramp():
    time = np.linspace(0.0, 4e-9, 401)
    assert power.energy(time, np.full_like(time, 1e-3), 1e-9, 3e-9) == pytest.approx(2e-12)
    # window ends between samples: 1 mW/ns ramp from 0.5 to 2.5 ns
    ramp = time * 1e6
    assert power.energy(time, ramp, 0.505e-9, 2.505e-9) == pytest.approx(0.5e6 * (2.505e-9 ** 2 - 0.505e-9 ** 2))


def test_energy_refuses_a_window_outside_the_run_or_garbled_input():
    time = np.linspace(0.0, 4e-9, 401)
    with pytest.raises(power.PowerError):
        power.energy(time, np.ones_like(time), 3e-9, 5e-9)
    with pytest.raises(power.PowerError):
        power.energy(time, np.ones_like(time), 3e-9, 2e-9)
    with pytest.raises(power.PowerError):
        power.energy(time, np.ones(10), 1e-9, 2e-9)


# weighting of hold and load frames

def test_decision_power_weights_two_holds_and_one_load():
    lengths = [FRAME, FRAME]
    for energies, loads in (([1e-12, 4e-12], [False, True]), ([4e-12, 1e-12], [True, False])):
        assert power.decision_power(energies, loads, lengths) == pytest.approx((2 * 1e-12 + 4e-12) / (3 * FRAME))


def test_decision_power_needs_both_kinds_of_frame():
    with pytest.raises(power.PowerError):
        power.decision_power([1e-12, 2e-12], [False, False], [FRAME, FRAME])
    with pytest.raises(power.PowerError):
        power.decision_power([1e-12, 2e-12], [True, True], [FRAME, FRAME])
    with pytest.raises(power.PowerError):
        power.decision_power([1e-12], [True, False], [FRAME])


# lock codes

def tables(coarse_step=14e-12, base=100e-12, fine_step=1.5e-12):
    coarse = base + coarse_step * np.arange(24)
    fine = fine_step * np.arange(32)
    return coarse, fine


def test_lock_codes_of_a_known_line():
    coarse, fine = tables()
    # 100 + 10 * 14 = 240 ps, and ten fine steps of 1.5 ps reach the period inside the tracking range
    assert power.lock_codes(coarse, fine, 255e-12) == (10, 10, 1)
    assert power.lock_codes(coarse, fine, 240e-12 + 23 * 1.5e-12) == (10, 23, -1)


def test_lock_codes_refuse_a_lock_past_the_table():
    coarse, fine = tables()
    with pytest.raises(power.PowerError):
        power.lock_codes(coarse, fine, 500e-12)
    with pytest.raises(power.PowerError):
        power.lock_codes(coarse, fine, 90e-12)


def test_coarse_table_interpolates_each_parity_apart():
    measured = {0: 100e-12, 1: 116e-12, 22: 100e-12 + 22 * 14e-12, 23: 116e-12 + 22 * 14e-12}
    table = power.coarse_table(measured, 24)
    assert table[10] == pytest.approx(100e-12 + 10 * 14e-12)
    assert table[11] == pytest.approx(116e-12 + 10 * 14e-12)
    with pytest.raises(power.PowerError):
        power.coarse_table(measured, 25)


# the core split by supply

def test_power_core_gives_every_block_its_own_supply():
    text = power.power_core(CORE)
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[-len(power.BLOCKS) - 1:] == [f"vdd_{name}" for name in power.BLOCKS] + ["vss"]
    instances = [line.split() for line in text.splitlines() if line.lower().startswith("x")]
    assert len(instances) == 9
    for fields in instances:
        assert "vdd" not in fields and f"vdd_{fields[-1]}" in fields


def test_power_core_refuses_a_device_on_the_shared_supply_or_a_missing_block():
    with pytest.raises(power.PowerError):
        power.power_core(CORE.replace(".ends", "Cleak vdd 0 1f\n.ends"))
    with pytest.raises(power.PowerError):
        power.power_core("\n".join(line for line in CORE.splitlines() if not line.startswith("xpd")))


# frames of a held loop

def test_frame_plan_loads_only_where_a_decision_moves_the_fine_code():
    frames = power.frame_plan((11, 9), 1, 3)
    warmup = [True] * power.WARMUP_FRAMES
    assert [load for _, _, load in frames] == warmup + [False, True, False, False, True, False, False, True]
    assert [fine for _, fine, _ in frames] == [9] * power.WARMUP_FRAMES + [9, 10, 10, 10, 9, 9, 9, 10]
    assert {coarse for coarse, _, _ in frames} == {11}
    words = power.code_words(frames[power.WARMUP_FRAMES - 1:power.WARMUP_FRAMES + 2])
    assert words == [(11 << 5) | 9, (1 << 12) | (11 << 5) | 9, (11 << 5) | 10]


def test_frames_must_carry_upd_exactly_where_they_load():
    bounds = [(k * FRAME, (k + 1) * FRAME) for k in range(3)]
    upd = np.array([0.5 * FRAME, 2.5 * FRAME])
    power.check_loads(bounds, upd, [True, False, True])
    with pytest.raises(power.PowerError):
        power.check_loads(bounds, upd, [True, True, False])


def edges(start, count, offset=0.0):
    return start + PERIOD * np.arange(count) + offset


def test_steady_phase_of_the_hold_frames():
    bounds = [(0.0, FRAME), (FRAME, 2 * FRAME)]
    refs = edges(10e-12, 16)
    leaves = edges(10e-12, 16, -0.4e-12)
    leaves[8:] += 1.5e-12
    assert power.check_steady(bounds, refs, leaves, [True, False]) == pytest.approx(-0.4e-12)
    assert power.check_steady(bounds, refs, leaves, [False, True]) == pytest.approx(1.1e-12)


def test_steady_refuses_a_missing_edge_or_a_moving_phase():
    bounds = [(0.0, FRAME)]
    refs = edges(10e-12, 8)
    with pytest.raises(power.PowerError):
        power.check_steady(bounds, refs, edges(10e-12, 7), [True])
    drifting = refs + np.linspace(0.0, 2e-12, 8)
    with pytest.raises(power.PowerError):
        power.check_steady(bounds, refs, drifting, [True])


def wave_of(frames, block_power_w, extra_load_w):
    """A sampled run: ckdiv rising every frame from 75 ps, one upd pulse in each loading frame, leaf edges
    on the reference, and each block drawing its own power plus extra in load frames."""
    time = np.arange(0.0, (len(frames) - 1) * FRAME + PERIOD, 0.5e-12)
    first = 75e-12
    phase = np.mod(time - first, FRAME)
    ckdiv = np.where(phase < FRAME / 2, 0.7, 0.0)
    ckdiv[time < first] = 0.0
    index = np.floor((time - first) / FRAME).astype(int) + 1
    index[time < first] = 0
    loading = np.array([frames[min(k, len(frames) - 1)][2] for k in index])
    upd = np.where(loading & (phase > 4 * PERIOD) & (phase < 5 * PERIOD), 0.7, 0.0)
    reference = np.where(np.mod(time - 10e-12, PERIOD) < PERIOD / 2, 0.7, 0.0)
    wave = {"time": time, "v(vdd)": np.full_like(time, 0.7), "v(ckdiv)": ckdiv, "v(xcore.upd)": upd,
            "v(xcore.rxin_ref)": reference, "v(xcore.rxin_fb)": reference.copy()}
    for name, watts in block_power_w.items():
        wave[f"i(v{name})"] = (watts + extra_load_w * loading) / 0.7
    return wave


def test_block_power_of_a_known_run():
    frames = power.frame_plan((11, 9), 1, 1)
    watts = {name: (index + 1) * 1e-5 for index, name in enumerate(power.BLOCKS)}
    result = power.block_power(wave_of(frames, watts, 3e-5), frames, 0.35)
    for name, value in watts.items():
        assert result[f"{name}_mw"] == pytest.approx((value + 1e-5) * 1e3, rel=2e-3)
    assert result["analog_mw"] == pytest.approx((sum(watts.values()) + len(watts) * 1e-5) * 1e3, rel=2e-3)
    assert result["load_frame_mw"] - result["hold_frame_mw"] == pytest.approx(len(watts) * 3e-5 * 1e3, rel=2e-3)


def test_block_power_refuses_a_missing_current_or_a_reversed_sense_source():
    frames = power.frame_plan((11, 9), 1, 1)
    watts = {name: 1e-5 for name in power.BLOCKS}
    wave = wave_of(frames, watts, 0.0)
    del wave["i(vpd)"]
    with pytest.raises(power.PowerError):
        power.block_power(wave, frames, 0.35)
    wave = wave_of(frames, watts, 0.0)
    wave["i(vtree)"] = -wave["i(vtree)"]
    with pytest.raises(power.PowerError):
        power.block_power(wave, frames, 0.35)


def test_block_power_passes_a_upd_raised_by_the_supply_ramp():
    frames = power.frame_plan((11, 9), 1, 1)
    watts = {name: 1e-5 for name in power.BLOCKS}
    wave = wave_of(frames, watts, 0.0)
    wave["v(xcore.upd)"][(wave["time"] > 80e-12) & (wave["time"] < 170e-12)] = 0.7
    assert power.block_power(wave, frames, 0.35)["analog_mw"] == pytest.approx(len(watts) * 0.01, rel=2e-3)


def test_block_power_refuses_lock_codes_never_loaded_before_the_judged_frames():
    frames = power.frame_plan((11, 9), 1, 1)
    watts = {name: 1e-5 for name in power.BLOCKS}
    wave = wave_of(frames, watts, 0.0)
    start = 75e-12 + (power.WARMUP_FRAMES - 2) * FRAME
    wave["v(xcore.upd)"][(wave["time"] > start) & (wave["time"] < start + FRAME)] = 0.0
    with pytest.raises(power.PowerError):
        power.block_power(wave, frames, 0.35)
