import pytest

from itadel import spice

GOOD = """
delay_ps            =  4.572056e-12 targ=  5.390259e-10 trig=  5.344538e-10
No. of Data Rows : 1200
Total analysis time (seconds) = 0.71
"""


def test_measures_are_read():
    values = spice.measures(GOOD, ["delay_ps"])
    assert values["delay_ps"] == pytest.approx(4.572056e-12)


def test_missing_or_failed_measure_raises():
    with pytest.raises(spice.SimulationError):
        spice.measures(GOOD, ["other"])
    with pytest.raises(spice.SimulationError):
        spice.measures("tpd = failed\nTotal analysis time (seconds) = 1\n", ["tpd"])


def test_log_of_an_unfinished_or_failed_run_is_refused():
    spice.check_log(GOOD)
    with pytest.raises(spice.SimulationError):
        spice.check_log("Doing analysis at TEMP = 25\n")
    with pytest.raises(spice.SimulationError):
        spice.check_log("Error: no such vector\nTotal analysis time (seconds) = 1\n")
    with pytest.raises(spice.SimulationError):
        spice.check_log("Warning: timestep too small; trouble\nTotal analysis time (seconds) = 1\n")


def test_corner_header_follows_the_limits(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    header = spice.corner_header("ss")
    assert "7nm_SS.pm" in header
    assert ".param vdd=0.665" in header
    assert ".param cspread=1.15" in header
    with pytest.raises(spice.SimulationError):
        spice.corner_header("nokit")


def test_netlist_includes_are_read_in(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "rx.spice").write_text(".subckt rx in out\n.ends\n")
    (tmp_path / "tree.spice").write_text(".subckt tree in leaf\n.ends\n")
    top = tmp_path / "top.spice"
    top.write_text(f'* cells\n.include "{tmp_path / "cells" / "rx.spice"}"\n.INCLUDE tree.spice\n')
    text = spice.read_netlist(top)
    assert ".subckt rx in out" in text and ".subckt tree in leaf" in text and ".include" not in text.lower()


def test_a_missing_include_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text('.include "nowhere.spice"\n')
    with pytest.raises(spice.SimulationError, match="no such netlist"):
        spice.read_netlist(top)


def test_bench_parameters_follow_signoff_header(tmp_path, monkeypatch):
    header = tmp_path / "signoff_header.spice"
    header.write_text(".include /kit/7nm_SS.pm\n.param vdd=0.665\n.param wirescale=1.0")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = spice.header_text("tt", period="250p", wirescale=2)
    lines = text.splitlines()
    assert lines[:3] == [".include /kit/7nm_SS.pm", ".param vdd=0.665", ".param wirescale=1.0"]
    assert lines[3:] == [".param period=250p", ".param wirescale=2"]
    assert spice.header_text("tt") == header.read_text() + "\n"


def test_corner_header_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = spice.header_text("ff", period="400p")
    assert "7nm_FF.pm" in text and text.rstrip().endswith(".param period=400p")


def test_supply_follows_signoff_header_at_a_crossing(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.temp 125\n.param vdd=0.735\n.param rspread=0.85\n.param vdd=0.665\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    assert spice.supply("ff") == 0.665
    assert spice.supply("tt") == 0.7
    header.write_text("* ff\n.temp 125\n")
    with pytest.raises(spice.SimulationError):
        spice.supply("ff")


def test_temperature_follows_signoff_header(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.temp 125.0\n.param vdd=0.665\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    assert spice.temperature("ff") == 125.0
    assert spice.temperature("ss") == 125
    header.write_text("* ff\n.param vdd=0.665\n")
    with pytest.raises(spice.SimulationError):
        spice.temperature("ff")
