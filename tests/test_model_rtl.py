import math
import subprocess
from pathlib import Path

import pytest

from itadel import model

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "model_rtl_tb.sv"
LINEAR = model.Params(coarse_ps=[100.0 + 10.0 * c for c in range(48)], fine_ps=[float(f) for f in range(32)])

# the loop bench's start: register reset at -699 ps, a burst of clk_hk edges that writes the registers
# through tb/cosim_ctrl.v, then clk_hk every 10 ns
BURST = {"register_release_ps": -699.0, "hk_edges_ps": [-595.0 + 100.0 * k for k in range(6)], "hk_phase_ps": 9265.0}
SHORT_BURST = {**BURST, "hk_edges_ps": BURST["hk_edges_ps"][:4]}


class Recorded(model.Loop):
    """The model under the testbench's stimulus, with its outputs after every ckdiv edge of the frames."""

    def __init__(self, *args, drift_ps=0.0, move_ps=0.0, events=None, **kwargs):
        self.rows = {}
        self.drift_ps, self.move_ps = drift_ps, move_ps
        self.events = events or {}
        super().__init__(*args, **kwargs)

    def advance(self):
        edge = super().advance()
        side, events = self.divided, self.events
        if edge.position == 0:
            self.rows[self.index] = (side.coarse, side.fine, int(side.search), int(side.load), int(self.lock),
                                     side.ratio_even, side.ratio_odd)
            if self.index > 0:
                self.path_offset += self.drift_ps
        if self.move_ps and side.phase == model.FINE_SEARCH:
            self.path_offset += self.move_ps
            self.move_ps = 0.0
        if self.index == events.get("override_at"):
            side.override, side.target = True, events["target"]
        if self.index == events.get("override_end"):
            side.override = False
        if self.index == events.get("freeze_at"):
            side.freeze = True
        if self.index == events.get("freeze_end"):
            side.freeze = False
        if self.index == events.get("change_at"):
            self.period = events["new_period"]
        return edge


def setup(params, period, edges, preset, start_cycle, offset, drift_ps, move_ps, events, clocks):
    """Parameters of the testbench on the model's own timeline, shifted so that its first edge comes at 1 ns."""
    lead = model.HK_LEAD_CYCLES * model.HK_PERIOD_PS
    if clocks.get("register_release_ps") is not None:
        lead = max(lead, -clocks["register_release_ps"] + 2 * period)
    first = -int(math.ceil(lead / period)) - 1
    hk = sorted(clocks.get("hk_edges_ps", []))
    phase = clocks.get("hk_phase_ps", model.HK_PHASE_PS)
    if hk:
        regular = phase
        while regular - model.HK_PERIOD_PS > hk[-1]:
            regular -= model.HK_PERIOD_PS
    else:
        hk = [-lead + phase % model.HK_PERIOD_PS]
        regular = hk[0] + model.HK_PERIOD_PS
    release = clocks.get("register_release_ps")
    if release is None:
        release = (first - 1.0 / 3.0) * period - 300.0
    div = sorted(clocks.get("div_edges_ps", [])) or [0.0]
    events = events or {}
    values = {
        "PERIOD": period, "START_CYCLE": start_cycle, "FIRST": first, "LAST": edges,
        "BASE": (1 - first) * period + 1000.0, "REGISTER_RELEASE": release,
        "HK_COUNT": len(hk), "HK_REGULAR": regular, "HK_PERIOD": model.HK_PERIOD_PS,
        "DIV_COUNT": len(clocks.get("div_edges_ps", [])),
        "PRESET_COARSE": preset.coarse, "PRESET_FINE": preset.fine, "PRESET_RATIO": preset.ratio_even,
        "START_TRACK": int(preset.start_track), "WRITE_RATIO": int(preset.ratio_written),
        "OFFSET": offset, "MOVE": move_ps, "DRIFT": drift_ps, "OFFSET_PS": params.offset_ps,
        "OVERRIDE_AT": events.get("override_at", -1 << 20), "OVERRIDE_END": events.get("override_end", -1 << 20),
        "OVERRIDE_COARSE": events.get("target", (0, 0))[0], "OVERRIDE_FINE": events.get("target", (0, 0))[1],
        "FREEZE_AT": events.get("freeze_at", -1 << 20), "FREEZE_END": events.get("freeze_end", -1 << 20),
        "CHANGE_AT": events.get("change_at", 1 << 24), "NEW_PERIOD": events.get("new_period", period),
    }
    lines = [f"localparam {'real' if isinstance(v, float) else 'int'} {k} = {v!r};" for k, v in values.items()]
    lines += [f"real hk_times [0:{len(hk) - 1}] = '{{{', '.join(repr(float(t)) for t in hk)}}};",
              f"real div_times [0:{len(div) - 1}] = '{{{', '.join(repr(float(t)) for t in div)}}};",
              "real coarse_ps [0:47] = '{" + ", ".join(repr(float(v)) for v in params.coarse_ps) + "};",
              "real fine_ps [0:31] = '{" + ", ".join(repr(float(v)) for v in params.fine_ps) + "};"]
    return "\n".join(lines) + "\n"


def parse(text):
    rows = {}
    for line in text.splitlines():
        if not line.startswith("edge "):
            continue
        fields = line.split()[1:]
        if len(fields) != 8:
            raise ValueError(f"garbled line: {line}")
        rows[int(fields[0])] = tuple(int(v) if v.lstrip("-").isdigit() else None for v in fields[1:])
    if not rows:
        raise ValueError("no edge lines")
    return rows


def both(folder, period, edges, preset=None, start_cycle=1, offset=0.0, drift_ps=0.0, move_ps=0.0, events=None,
         clocks=None):
    """Outputs after each ckdiv edge from the controller in Icarus and from the model, by reference edge."""
    clocks = clocks or {}
    preset = preset or model.Preset()
    loop = Recorded(LINEAR, period, preset=preset, start_cycle=start_cycle, path_offset_ps=offset,
                    drift_ps=drift_ps, move_ps=move_ps, events=events, **clocks)
    while loop.index < edges:
        loop.advance()
    (folder / "setup.svh").write_text(setup(LINEAR, period, edges, preset, start_cycle, offset, drift_ps, move_ps,
                                            events, clocks))
    image = folder / "model_rtl.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image), str(BENCH),
                    str(ROOT / "tb" / "cosim_ctrl.v"), str(ROOT / "rtl" / "itadel_ctrl.sv")],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return parse(result.stdout), loop.rows


def differences(rtl, rows, since=0):
    compared = [n for n in sorted(rtl) if n >= since]
    assert len(compared) > 20 and all(n in rows for n in compared)
    return [(n, rtl[n], rows[n]) for n in compared if rtl[n] != rows[n]]


PRESET = model.Preset(coarse=29, fine=15, ratio_even=10, start_track=True, ratio_written=True)
CASES = {
    "search": dict(period=399.5, edges=1200, clocks=BURST),
    "search_cycle_5": dict(period=250.0, edges=1200, start_cycle=5, offset=-3.0, clocks=BURST),
    "search_lead": dict(period=399.5, edges=1200),
    "preset": dict(period=399.5, edges=600, preset=PRESET, start_cycle=3, clocks=BURST),
    "preset_lead": dict(period=399.5, edges=600, preset=model.Preset(coarse=29, fine=9, ratio_even=10,
                                                                      start_track=True, ratio_written=True)),
    "preset_unwritten_ratio": dict(period=399.5, edges=600, preset=model.Preset(coarse=29, fine=15, start_track=True),
                                   start_cycle=3, clocks=SHORT_BURST),
    "low_search": dict(period=312.5, edges=1500, offset=-28.0, move_ps=10.0, clocks=BURST),
    "low_search_13": dict(period=312.5, edges=1500, offset=-28.0, move_ps=7.0, clocks=BURST),
    "drift_up": dict(period=312.5, edges=12000, drift_ps=0.1, clocks=BURST),
    "drift_down": dict(period=312.5, edges=12000, drift_ps=-0.1, clocks=BURST),
    "ratio_4": dict(period=312.5, edges=12000, drift_ps=0.05, clocks=BURST,
                    preset=model.Preset(coarse=20, fine=12, ratio_even=4, start_track=True, ratio_written=True)),
    "ratio_20": dict(period=312.5, edges=12000, drift_ps=-0.05, clocks=BURST,
                     preset=model.Preset(coarse=20, fine=12, ratio_even=20, start_track=True, ratio_written=True)),
    "walk_apart": dict(period=399.5, edges=2400, clocks=BURST,
                       events=dict(override_at=700, target=(19, 28), override_end=1200)),
    "walk_one_way": dict(period=399.5, edges=2400, clocks=BURST,
                         events=dict(override_at=700, target=(40, 30), override_end=1200)),
    "walk_in_tracking": dict(period=399.5, edges=2400, clocks=BURST, preset=PRESET,
                             events=dict(override_at=700, target=(25, 3), override_end=1200)),
    "freeze_rate": dict(period=250.0, edges=16000, clocks=BURST,
                        events=dict(freeze_at=6000, change_at=6100, new_period=1000.0 / 3.8, freeze_end=11000)),
}


@pytest.mark.parametrize("name", CASES)
def test_model_follows_the_controller(tmp_path, name):
    rtl, rows = both(tmp_path, **CASES[name])
    assert differences(rtl, rows) == []


def test_preset_written_after_a_start_up_edge(tmp_path):
    # the loop bench writes CONTROL on its fourth clk_hk edge, after a start-up ckdiv edge at -661 ps but
    # before the divider's first frame, and the controller still shows the preset at once, in a search
    # frame so that every select of the line loads it
    clocks = {**SHORT_BURST, "div_edges_ps": [-661.0]}
    rtl, rows = both(tmp_path, 399.5, 600, preset=model.Preset(coarse=29, fine=15, start_track=True), start_cycle=3,
                     clocks=clocks)
    assert rtl[3][:3] == (29, 15, 1)
    assert differences(rtl, rows) == []


@pytest.mark.parametrize("text", ["", "edge 3 29 15 0 1 0 4\n", "edge 3 29 15 0 1 0 4 4 9\n"])
def test_garbled_testbench_output_fails(text):
    with pytest.raises(ValueError):
        parse(text)
