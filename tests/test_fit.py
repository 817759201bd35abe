import re

import pytest

from itadel import fit

BLOCKS = {"rx_ps": 15.0, "gate_ps": 10.0, "fine0_ps": 11.0, "drv_ps": 16.0, "tree_ps": 22.0,
          "coarse_ps": [90.0 + 14.0 * c for c in range(48)], "fine_ps": [1.1 * f for f in range(32)]}
MUX = re.compile(r"^a\S+ \[(\S+) (\S+) k(\d)\] (\S+) beh_mux$")


def picked(text, cell, code):
    """The tap that a cell's multiplexer tree passes for a code, read from its netlist."""
    body = text[text.index(f".subckt {cell} "):]
    body = body[:body.index(".ends")]
    nodes = {}
    for line in body.splitlines():
        match = MUX.match(line)
        if match:
            low, high, bit, out = match.groups()
            nodes[out] = (low, high, int(bit))
    node = "sel"
    while node in nodes:
        low, high, bit = nodes[node]
        node = high if code >> bit & 1 else low
    return node


def tap_delay(text, cell, tap):
    return float(re.search(rf"\.model {cell}_{tap} d_buffer\(rise_delay=([0-9.]+)p", text).group(1))


def test_each_code_picks_its_own_tap():
    text = fit.table_standins(BLOCKS)
    assert [picked(text, "coarse_tab", c) for c in range(48)] == [f"tap{c}" for c in range(48)]
    assert [picked(text, "fine_tab", f) for f in range(32)] == [f"tap{f}" for f in range(32)]


def test_codes_past_47_act_as_47():
    text = fit.table_standins(BLOCKS)
    assert {picked(text, "coarse_tab", c) for c in range(48, 64)} == {"tap47"}


def test_taps_follow_the_table():
    text = fit.table_standins(BLOCKS)
    # path less the other blocks and the bridge's 4 ps
    assert tap_delay(text, "coarse_tab", "tap0") == pytest.approx(90.0 - 74.0 - 4.0)
    assert tap_delay(text, "coarse_tab", "tap47") - tap_delay(text, "coarse_tab", "tap46") == pytest.approx(14.0)
    assert tap_delay(text, "fine_tab", "tap31") - tap_delay(text, "fine_tab", "tap0") == pytest.approx(34.1)


def test_shift_moves_the_tree_alone():
    plain = fit.table_standins(BLOCKS)
    shifted = fit.table_standins(BLOCKS, shift_ps=2.5)
    tree = re.compile(r"beh_tree_rise=([0-9.]+)p")
    assert float(tree.search(shifted).group(1)) - float(tree.search(plain).group(1)) == pytest.approx(2.5)
    assert tap_delay(shifted, "coarse_tab", "tap5") == tap_delay(plain, "coarse_tab", "tap5")


def test_a_delay_under_a_picosecond_is_refused():
    with pytest.raises(fit.FitError, match="1 ps"):
        fit.table_standins({**BLOCKS, "coarse_ps": [70.0 + 14.0 * c for c in range(48)]})


def test_a_short_table_is_refused():
    with pytest.raises(fit.FitError, match="48 coarse"):
        fit.table_standins({**BLOCKS, "coarse_ps": BLOCKS["coarse_ps"][:40]})


def test_detector_delays_give_the_threshold():
    clock, data = fit.detector_delays(1.5)
    assert clock - data == pytest.approx(1.5) and min(clock, data) == pytest.approx(5.0)
    clock, data = fit.detector_delays(-2.0)
    assert clock - data == pytest.approx(-2.0) and min(clock, data) == pytest.approx(5.0)


def test_a_short_tree_passes_the_rest_to_the_driver():
    short = {**BLOCKS, "tree_ps": 12.0, "drv_ps": 10.0}
    text = fit.table_standins(short)
    tree = float(re.search(r"beh_tree_rise=([0-9.]+)p", text).group(1))
    driver = float(re.search(r"beh_drv_rise=([0-9.]+)p", text).group(1))
    assert tree == pytest.approx(5.0) and driver == pytest.approx(6.0)
