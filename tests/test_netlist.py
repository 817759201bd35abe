import pytest

from itadel import flatten, mismatch, netlist

INVERTER = """.subckt inv a y vdd vss
Nn1 y a vss vss nmos_rvt nfin=4
Np1 y a vdd vdd pmos_rvt nfin=16
.ends
.subckt pair in out vdd vss
x1 in mid vdd vss inv
x2 mid out vdd vss inv
.ends
"""


def test_wire_load_on_internal_nets_only():
    text = netlist.add_wire_load(INVERTER)
    assert text.count("Cwire") == 1
    assert "Cwire0 mid 0 {0.15f*cspread*wirescale}" in text


def test_subcircuit_multiplier_is_refused():
    with pytest.raises(netlist.NetlistError):
        netlist.add_wire_load(".subckt a x vdd vss\nx1 x y vdd vss inv m=2\n.ends\n")


def test_unclosed_or_unknown_lines_are_refused():
    with pytest.raises(netlist.NetlistError):
        netlist.add_wire_load(".subckt a x vdd vss\nNn1 x x vss vss nmos_rvt nfin=2\n")
    with pytest.raises(netlist.NetlistError):
        netlist.add_wire_load(".subckt a x vdd vss\nE1 x 0 y 0 1\n.ends\n")


def test_flatten_gives_every_device_its_own_name_and_nets():
    flat = flatten.flatten(INVERTER, "pair")
    lines = [l for l in flat.splitlines() if l.startswith("N")]
    assert len(lines) == 4
    assert len({l.split()[0] for l in lines}) == 4
    assert "Nx1_n1 mid in vss vss nmos_rvt nfin=4" in flat
    assert "Nx2_p1 out mid vdd vdd pmos_rvt nfin=16" in flat


def test_flatten_refuses_a_missing_subcircuit():
    with pytest.raises(netlist.NetlistError):
        flatten.flatten(".subckt a x vdd vss\nx1 x y vdd vss nothere\n.ends\n", "a")


def test_mismatch_scales_with_fins_and_repeats_with_the_seed():
    flat = flatten.flatten(INVERTER, "pair")
    first, count = mismatch.apply(flat, seed=7)
    again, _ = mismatch.apply(flat, seed=7)
    other, _ = mismatch.apply(flat, seed=8)
    assert count == 4
    assert first == again
    assert first != other

    text = ".subckt s a vdd vss\n" + "".join(
        f"Nn{i} a a vss vss nmos_rvt nfin={1 if i % 2 else 16}\n" for i in range(4000)) + ".ends\n"
    shifted, _ = mismatch.apply(text, seed=1)
    one_fin, sixteen = [], []
    for line in shifted.splitlines():
        if "delvtrand" in line:
            value = float(line.split("delvtrand=")[1])
            (one_fin if "nfin=1 " in line else sixteen).append(value)
    import numpy as np
    assert np.std(one_fin) == pytest.approx(0.020, rel=0.08)
    assert np.std(sixteen) == pytest.approx(0.005, rel=0.08)


def test_mismatch_refuses_devices_without_fins():
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(".subckt s a vdd vss\nNn1 a a vss vss nmos_rvt\n.ends\n", seed=1)


def test_fit_reads_every_figure_and_refuses_a_short_list():
    from itadel import fit
    text = "\n".join(f"{name} = {i + 1}.5" for i, name in enumerate(fit.NEEDED))
    params = fit.behavioural_params(fit.read_figures(text))
    assert ".param beh_rx_rise=1.5p beh_rx_fall=1.5p" in params
    assert ".param beh_fine_step=8.5p" in params
    with pytest.raises(fit.FitError):
        fit.read_figures("rx_ps = 3\n")
