import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import numpy as np
import pytest

from itadel import blocks, fit

VDD = 0.7


def test_jumps_are_pulsed_twice():
    assert blocks.path_sequence([0, 1, 22, 23, 46, 47]) == [0, 1, 22, 22, 23, 46, 46, 47]
    assert blocks.path_sequence([5, 6, 7]) == [5, 6, 7]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_path_plan_keeps_codes_out_of_the_upd_window(corner):
    timing = blocks.pace(corner)
    plan = blocks.path_plan(blocks.path_sequence(blocks.SIMULATED_COARSE), timing)
    assert len(plan.launches) == len(plan.codes) == len(plan.upds) == len(plan.changes)
    assert np.all(np.diff(plan.launches) > timing.width)
    assert [code for _, code in plan.changes] == plan.codes
    for index in range(1, len(plan.codes)):
        change = plan.changes[index][0]
        upd, width = plan.upds[index]
        assert width == timing.upd_width
        assert change >= sum(plan.upds[index - 1]) + blocks.EDGE
        assert upd - change >= timing.lead - 1e-15
        # the pulse before has left the turn unit when upd rises
        assert upd > plan.launches[index - 1] + timing.width
    assert plan.stop > plan.launches[-1] + 2 * plan.codes[-1] * timing.stage
    # the last pulse returns while a upd loads, as every pulse before it does
    (tail, width), = plan.tail_upds
    last = plan.launches[-1]
    assert last + timing.width < tail < last + (2 * plan.codes[-1] + 2) * timing.stage
    longer = blocks.path_plan(plan.codes + plan.codes[-1:], timing)
    assert tail == pytest.approx(longer.upds[-1][0], abs=1e-15)


def test_path_plan_refuses_a_shortening_step():
    with pytest.raises(blocks.BlocksError):
        blocks.path_plan([3, 2], blocks.pace("tt"))


def test_path_sequence_takes_code_pairs():
    assert blocks.path_sequence([(0, 31), (0, 0), (12, 0), (13, 0)]) == [(0, 31), (0, 0), (12, 0), (12, 0), (13, 0)]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_path_plan_loads_fine_codes_on_an_idle_fine_line(corner):
    timing = blocks.pace(corner)
    stage = timing.stage
    sequence = blocks.path_sequence([(0, 31), (0, 0), (1, 0), (12, 0), (13, 0), (46, 0), (47, 0), (47, 31)])
    plan = blocks.path_plan([c for c, _ in sequence], timing, [f for _, f in sequence])
    assert len(plan.launches) == len(sequence) == len(plan.upds) == len(plan.fines)
    assert np.all(np.diff(plan.warmups + plan.launches) > timing.width)
    moved = [i for i in range(1, len(sequence)) if sequence[i][1] != sequence[i - 1][1]]
    assert len(plan.fine_upds) == len(moved) + 1 == len(plan.fine_changes)
    for (start, width), (change, fine), index in zip(plan.fine_upds[1:], plan.fine_changes[1:], moved):
        assert fine == sequence[index][1]
        assert start - change >= timing.lead - 1e-15
        before = plan.launches[index - 1] + blocks.FRONT_STAGES * stage + timing.width
        assert start > before + (2 * sequence[index - 1][0] + blocks.FINE_STAGES) * stage
        reach = plan.launches[index] + blocks.FRONT_STAGES * stage + 0.85 * (2 * sequence[index][0] + 1) * stage
        assert reach >= start + width + timing.settle
    assert plan.stop > plan.launches[-1] + (2 * plan.codes[-1] + blocks.FINE_STAGES) * stage


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_warmup_pulse_leaves_the_leaf_before_the_first_launch(corner):
    timing = blocks.pace(corner)
    plan = blocks.path_plan([0, 1], timing, [31, 0])
    assert len(plan.warmups) == blocks.WARMUP == len(plan.warmup_upds) == len(plan.warmup_changes)
    # the fine code at 31 lengthens the path by at most FINE_STAGES
    longest = (blocks.FRONT_STAGES + 6 + blocks.FINE_STAGES) * timing.stage
    assert plan.launches[0] > plan.warmups[-1] + timing.width + longest
    assert plan.warmup_upds[0][0] == blocks.FIRST_UPD
    text = blocks.path_sources(plan, timing, "2p")
    assert text.split("\n")[0].count("{vdd} ") >= 2 * (len(plan.launches) + len(plan.warmups))


def test_path_plan_without_fine_codes_keeps_code_zero():
    plan = blocks.path_plan([0, 1, 22], blocks.pace("tt"))
    assert plan.fine_changes == [(0.0, 0)]
    assert len(plan.fine_upds) == 1
    with pytest.raises(blocks.BlocksError):
        blocks.path_plan([0, 1], blocks.pace("tt"), [0])


def test_path_source_idles_high_with_low_pulses():
    text = blocks.source_pwl([100e-12, 400e-12], 80e-12)
    values = text[4:-1].split()[1::2]
    times = [float(t[:-1]) for t in text[4:-1].split()[0::2]]
    assert values[:4] == ["{vdd}", "{vdd}", "0", "0"]
    assert values[-1] == "{vdd}"
    assert times == sorted(times)
    assert times[2] - times[1] == pytest.approx(blocks.EDGE * 1e12)


def test_path_sources_drive_every_code_bit():
    plan = blocks.path_plan([0, 0, 1], blocks.pace("tt"), [31, 0, 0])
    text = blocks.path_sources(plan, blocks.pace("tt"), "2p")
    names = [line.split()[0] for line in text.splitlines() if line.startswith("v")]
    assert names == ["vsource", "vupd", "vfine_upd"] + [f"vc{b}" for b in range(6)] + [f"vf{b}" for b in range(5)]
    assert text.count("{vdd}") > 0 and "tmax=2p" in text


def test_code_bits_follow_the_changes():
    text = blocks.levels([(0.0, 5), (1e-9, 2)], 0)
    assert text.startswith("pwl(0.00p {vdd}")
    assert "1000.00p {vdd} 1015.00p 0" in text
    assert blocks.levels([(0.0, 5), (1e-9, 2)], 1).startswith("pwl(0.00p 0")


def test_pulse_times_increase():
    text = blocks.pulses([100e-12, 400e-12], 80e-12)
    times = [float(t[:-1]) for t in text[4:-1].split()[0::2]]
    assert times == sorted(times)


def test_unit_nodes():
    assert blocks.unit_nodes(0) == ("gated", "xcoarse.x0.sfe", "xcoarse.x0.ste")
    assert blocks.unit_nodes(5) == ("xcoarse.x2.fo", "xcoarse.x2.sfo", "xcoarse.x2.sto")
    assert blocks.unit_nodes(46) == ("xcoarse.f46", "xcoarse.x23.sfe", "xcoarse.x23.ste")


def ramp_wave(time, edges, rise=10e-12, start=0.0):
    """A node that toggles at each given time with a linear edge."""
    value = np.full_like(time, start)
    level = start
    for edge in edges:
        target = VDD - level
        value = np.where(time >= edge, level + (target - level) * np.clip((time - edge) / rise, 0, 1), value)
        level = target
    return value


def select_waves(plan, loaded=True):
    """Forward inputs and selects for a plan whose pulses reach unit u at launch + 10 ps a unit."""
    time = np.linspace(0, plan.stop, 20000)
    wave = {"time": time}
    units = {u for c in plan.codes for u in (c - 1, c) if u >= 0}
    for unit in units:
        forward, sf, st = blocks.unit_nodes(unit)
        arrivals = []
        for code, launch in zip(plan.codes, plan.launches):
            if code >= unit:
                arrivals += [launch + 10e-12 * unit, launch + 10e-12 * unit + 60e-12]
        wave[forward] = ramp_wave(time, arrivals, start=0.0 if unit % 2 == 0 else VDD)
        sf_level = np.zeros_like(time)
        for code, launch, (upd, _) in zip(plan.codes, plan.launches, plan.upds):
            if loaded or code != plan.codes[-1]:
                sf_level = np.where(time >= upd + 50e-12, VDD if unit < code else 0.0, sf_level)
        wave[sf] = sf_level
        wave[st] = VDD - sf_level
    return wave


def test_loaded_selects_pass():
    plan = blocks.path_plan([0, 1, 2, 3], blocks.pace("tt"))
    assert blocks.check_selects(select_waves(plan), plan, VDD) == pytest.approx(1.0)


def test_a_select_that_never_loaded_is_refused():
    plan = blocks.path_plan([0, 1, 2, 3], blocks.pace("tt"))
    with pytest.raises(blocks.BlocksError, match="reached unit"):
        blocks.check_selects(select_waves(plan, loaded=False), plan, VDD)


def path_waves(delays, plan):
    time = np.linspace(0, plan.stop + 1e-9, 40000)
    wave = {"time": time}
    for node, offset in zip(blocks.PATH_NODES, [0.0, 0.3, 0.6, 0.8, 1.0]):
        edges = []
        for launch, delay in zip(plan.launches, delays):
            start = launch + 20e-12 + offset * delay
            edges += [start, start + 80e-12]
        wave[node] = ramp_wave(time, edges)
    return wave


def test_path_delays_pair_overlapping_pulses():
    plan = blocks.path_plan([0, 1, 22, 23], blocks.pace("tt"))
    delays = [80e-12, 95e-12, 400e-12, 415e-12]
    rows = blocks.path_delays(path_waves(delays, plan), plan, VDD)
    assert rows[:, -1] == pytest.approx(delays, abs=0.1e-12)


def test_a_lost_pulse_is_refused():
    plan = blocks.path_plan([0, 1, 2], blocks.pace("tt"))
    wave = path_waves([80e-12, 95e-12, 110e-12], plan)
    wave["leaf"] = np.where(wave["time"] > plan.launches[2], 0.0, wave["leaf"])
    with pytest.raises(blocks.BlocksError, match="rising edges at leaf"):
        blocks.path_delays(wave, plan, VDD)


def test_parity_interpolation_is_exact_at_the_simulated_codes():
    measured = {0: 100.0, 1: 116.0, 22: 410.0, 23: 427.0, 46: 750.0, 47: 767.0}
    table = blocks.interpolate_by_parity(measured)
    assert len(table) == blocks.COARSE_CODES
    for code, value in measured.items():
        assert table[code] == value
    assert table[2] == pytest.approx(100.0 + 310.0 / 11)
    assert table[3] == pytest.approx(116.0 + 311.0 / 11)


def test_parity_interpolation_needs_both_ends():
    with pytest.raises(blocks.BlocksError):
        blocks.interpolate_by_parity({0: 1.0, 1: 2.0, 22: 3.0, 23: 4.0})


def test_path_check_refuses_a_step_out_of_line():
    good = {0: 100e-12, 1: 114e-12, 22: 408e-12, 23: 422e-12, 46: 744e-12, 47: 758e-12}
    blocks.check_path(good)
    bad = {**good, 23: 409e-12}
    with pytest.raises(blocks.BlocksError, match="did not load"):
        blocks.check_path(bad)


def test_fine_plan_loads_each_code_before_its_pulse():
    plan = blocks.fine_plan()
    if True:
        assert plan.codes[:32] == list(range(32)) and plan.codes[-2:] == [31, 0]
        for index in range(1, len(plan.codes)):
            launch = plan.launches[index - 1]
            change, code = plan.changes[index]
            assert code == plan.codes[index]
            assert plan.upds[index] < launch < change < plan.launches[index]


def test_fine_table_is_added_delay_over_code_zero():
    codes = blocks.FINE_SEQUENCE
    delays = [40e-12 + 1.5e-12 * c for c in codes[:-1]] + [40e-12]
    added = blocks.fine_table(codes, np.array(delays))
    assert added[0] == 0.0
    assert added[31] == pytest.approx(46.5e-12)


def test_fine_table_refuses_a_repeat_that_differs():
    codes = blocks.FINE_SEQUENCE
    delays = np.array([40e-12 + 1.5e-12 * c for c in codes[:-1]] + [40.3e-12])
    with pytest.raises(blocks.BlocksError, match="did not load or settle"):
        blocks.fine_table(codes, delays)


def test_fine_table_keeps_a_line_that_falls():
    codes = blocks.FINE_SEQUENCE
    delays = [40e-12 + 1.5e-12 * c - (12e-12 if c >= 16 else 0.0) for c in codes[:-1]] + [40e-12]
    added = blocks.fine_table(codes, np.array(delays))
    assert added[16] - added[15] == pytest.approx(-10.5e-12)


def fake_detector(threshold, inverted=False):
    calls = []

    def step(folder, corner, skew):
        calls.append(skew)
        decision = skew < threshold
        return skew + 0.01e-12, decision != inverted, 1.0

    return step, calls


def test_offset_bisection_finds_the_threshold(monkeypatch, tmp_path):
    step, calls = fake_detector(-0.37e-12)
    monkeypatch.setattr(blocks, "offset_step", step)
    offset, resolution, cpu, _ = blocks.detector_offset(tmp_path, "tt", bracket=10e-12, steps=8)
    assert len(calls) == 10
    assert cpu == 10.0
    assert resolution == pytest.approx(20e-12 / 2 ** 8)
    assert abs(offset - (-0.37e-12 + 0.01e-12)) <= resolution


def test_an_inverted_detector_is_refused(monkeypatch, tmp_path):
    step, _ = fake_detector(0.0, inverted=True)
    monkeypatch.setattr(blocks, "offset_step", step)
    with pytest.raises(blocks.BlocksError, match="inverted"):
        blocks.detector_offset(tmp_path, "tt")


def test_a_threshold_outside_the_bracket_is_refused(monkeypatch, tmp_path):
    step, _ = fake_detector(30e-12)
    monkeypatch.setattr(blocks, "offset_step", step)
    with pytest.raises(blocks.BlocksError, match="outside the bracket"):
        blocks.detector_offset(tmp_path, "tt")


def offset_wave(skew, sample_high, q_high):
    period = blocks.OFFSET_PERIOD
    time = np.linspace(0, blocks.OFFSET_CYCLES * period, 20000)
    ref = [period / 2 + k * period for k in range(blocks.OFFSET_CYCLES)]
    wave = {"time": time,
            "rxin_ref": ramp_wave(time, sorted(ref + [r + period / 2 for r in ref])),
            "rxin_fb": ramp_wave(time, sorted([r + skew for r in ref] + [r + skew + period / 2 for r in ref]))}
    wave["xpd.sample"] = np.full_like(time, VDD if sample_high else 0.0)
    wave["q"] = np.full_like(time, VDD if q_high else 0.0)
    return wave


def test_offset_decision_reads_error_and_sample():
    error, decision = blocks.offset_decision(offset_wave(-2e-12, True, True), VDD / 2)
    assert error == pytest.approx(-2e-12, abs=0.05e-12)
    assert decision is True


def test_offset_decision_is_the_held_q_not_a_late_sample():
    _, decision = blocks.offset_decision(offset_wave(0.0, True, False), VDD / 2)
    assert decision is False
    _, decision = blocks.offset_decision(offset_wave(0.0, False, True), VDD / 2)
    assert decision is True


def test_offset_decision_refuses_q_off_its_rails_or_changing():
    wave = offset_wave(0.0, True, True)
    wave["q"] = np.full_like(wave["time"], VDD / 2)
    with pytest.raises(blocks.BlocksError, match="not at a rail"):
        blocks.offset_decision(wave, VDD / 2)
    wave = offset_wave(0.0, True, True)
    wave["q"][wave["time"] > 3.9 * blocks.OFFSET_PERIOD] = 0.0
    with pytest.raises(blocks.BlocksError, match="different decisions"):
        blocks.offset_decision(wave, VDD / 2)


def test_stage_counts_along_the_path():
    for code in (0, 1, 10, 47):
        counts = blocks.line_stage_counts(code)
        coarse = sum(n for name, n in counts.items()
                     if name.startswith(("forward", "turn", "return")))
        assert coarse == 2 * code + 2
        assert sum(counts.values()) == 2 * code + 2 + 12
    assert blocks.line_stage_counts(10)["turn_even"] == 1
    assert "turn_odd" not in blocks.line_stage_counts(10)


NAND_CORE = [line.split() for line in """\
Nxa_p1 y a vdd vdd pmos_rvt nfin=4
Nxa_p2 y en vdd vdd pmos_rvt nfin=4
Nxa_n1 y a x.mid vss nmos_rvt nfin=4
Nxa_n2 x.mid en vss vss nmos_rvt nfin=4
Nxb_p z y vdd vdd pmos_rvt nfin=2
Nxb_n z y vss vss nmos_rvt nfin=2
Cw1 y 0 {0.15f*cspread*wirescale}
Cw2 x.mid 0 {0.15f*cspread*wirescale}
Cw3 z 0 {0.15f*cspread*wirescale}
Nxc_n w a vss vss nmos_rvt nfin=2""".splitlines()]


def test_stage_copy_holds_the_driving_stage_and_its_load():
    lines = blocks.stage_copy(NAND_CORE, blocks.Stage("nand", "y", "a", "path", "y"), "s0")
    text = "\n".join(lines)
    assert "Ns0_xa_n1 s0_out s0_in s0_x_mid 0 nmos_rvt nfin=4" in text
    assert "Ns0_xa_n2 s0_x_mid vdd 0 0 nmos_rvt nfin=4" in text
    assert "Ns0_xb_p vdd s0_out vdd vdd pmos_rvt nfin=2" in text
    assert "Ns0_xb_n 0 s0_out 0 0 nmos_rvt nfin=2" in text
    assert "Cs0_w1 s0_out 0" in text and "Cs0_w2 s0_x_mid 0" in text
    assert "Cs0_w3" not in text and "xc_n" not in text
    assert "Vns0 s0_in s0_drive dc 0 ac 1" in text


def test_stage_copy_needs_its_input_on_a_gate():
    with pytest.raises(blocks.BlocksError):
        blocks.stage_copy(NAND_CORE, blocks.Stage("nand", "y", "z", "path", "y"), "s0")


def test_fine_switches_stay_off():
    assert blocks.side_level("xfine.sel3") == "0"
    assert blocks.side_level("xfine.selb3") == "vdd"
    assert blocks.side_level("xcoarse.x1.sfe") == "vdd"


def test_edge_slope_of_a_ramp():
    time = np.linspace(0, 200e-12, 4001)
    wave = ramp_wave(time, [50e-12], rise=20e-12)
    assert blocks.edge_slope(time, wave, VDD, 10e-12) == pytest.approx(VDD / 20e-12, rel=1e-3)


def sample_blocks():
    return blocks.Blocks(
        corner="tt", coarse_ps=[77.0 + 14.3 * c for c in range(48)], simulated=(0, 1, 22, 23, 46, 47),
        fine_ps=[1.5 * f for f in range(32)], rx_ps=14.6, gate_ps=9.6, coarse0_ps=11.9, fine0_ps=10.5,
        drv_ps=14.4, tree_ps=18.2, offset_ps=-0.12, offset_resolution_ps=0.08, sample_noise_ps=0.05,
        line_jitter_ps=0.09, lock_code=10, select_margin=0.98, cpu_s=183.0, cpu_parts={"path": 118.0})


def test_figures_are_name_number_lines_for_the_fit():
    text = blocks.figures(sample_blocks())
    lines = text.splitlines()
    assert all(line.count(" = ") == 1 for line in lines)
    names = [line.split(" = ")[0] for line in lines]
    assert [n for n in names if n.startswith("coarse_") and n[7:-3].isdigit()] == \
        [f"coarse_{c}_ps" for c in range(48)]
    assert f"fine_31_ps" in names and "coarse_measured" in names
    assert "coarse_measured = 6" in lines
    assert sum(n.endswith("_simulated") for n in names) == 6
    figures = fit.read_figures(text)
    assert figures["coarse_step_mean_ps"] == pytest.approx(14.3)
    assert figures["fine_step_ps"] == pytest.approx(1.5)
    assert figures["cpu_path_s"] == 118.0


def test_pace_of_fast_devices_at_a_crossing_is_the_typical_one(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    header.write_text("* ff\n.temp -40\n.param vdd=0.735\n")
    assert blocks.pace("ff") == blocks.PACE["ff"]
    header.write_text("* ff\n.temp 125.0\n.param vdd=0.665\n")
    assert blocks.pace("ff") == blocks.PACE["tt"]
    header.write_text("* ff\n.temp -40\n.param vdd=0.735\n.param vdd=0.665\n")
    assert blocks.pace("ff") == blocks.PACE["tt"]
    assert blocks.pace("ss") == blocks.PACE["ss"]


def test_shared_measurements_are_simulated_once_and_read_back(monkeypatch, tmp_path):
    calls = []

    def simulated(corner, folder):
        calls.append(corner)
        return sample_blocks()

    monkeypatch.setattr(blocks, "measure", simulated)
    monkeypatch.setattr(blocks, "cache_key", lambda corner: f"key_{corner}")
    first, cached_first = blocks.measure_shared("ss", tmp_path / "a", cache=tmp_path / "cache")
    second, cached_second = blocks.measure_shared("ss", tmp_path / "b", cache=tmp_path / "cache")
    other, cached_other = blocks.measure_shared("ff", tmp_path / "c", cache=tmp_path / "cache")
    assert calls == ["ss", "ff"]
    assert (cached_first, cached_second, cached_other) == (False, True, False)
    assert second == first and isinstance(second.simulated, tuple)
    assert "cpu_s" not in blocks.figures(second, cpu=False)
    assert "cpu_path_s" in blocks.figures(second)


def test_cache_key_follows_the_netlist(monkeypatch, tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt a\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(blocks.spice, "header_text", lambda corner: f"* {corner}\n")
    key = blocks.cache_key("ss")
    assert blocks.cache_key("ss") == key and blocks.cache_key("ff") != key
    netlist.write_text(".subckt a\nN1 d g s b nmos_rvt nfin=2\n.ends\n")
    assert blocks.cache_key("ss") != key


def test_cache_key_follows_the_included_cells_not_the_bench_name(monkeypatch, tmp_path):
    cell = tmp_path / "fine.spice"
    cell.write_text(".subckt fine a\n.ends\n")
    monkeypatch.setattr(blocks.spice, "header_text", lambda corner: f"* {corner}\n")
    keys = []
    for name in ("model", "loop"):
        netlist = tmp_path / f"{name}.spice"
        netlist.write_text(f'* The cells of bench {name}\n.include "{cell}"\n')
        monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
        keys.append(blocks.cache_key("ss"))
    assert keys[0] == keys[1]
    cell.write_text(".subckt fine a\nN1 d g s b nmos_rvt nfin=2\n.ends\n")
    assert blocks.cache_key("ss") != keys[0]
