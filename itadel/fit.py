"""Delays of the behavioural stand-ins, taken from the figures that the line bench printed."""

import argparse
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
NEEDED = ["rx_ps", "gate_ps", "coarse0_ps", "fine0_ps", "drv_ps", "tree_ps",
          "coarse_step_mean_ps", "fine_step_ps"]


class FitError(ValueError):
    pass


def read_figures(text):
    figures = {m.group(1): float(m.group(2)) for m in FIGURE.finditer(text)}
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise FitError(f"the line bench output lacks {missing}")
    return figures


def behavioural_params(figures, detector_ck_ps=5.0, detector_d_ps=None):
    pairs = {
        "rx": figures["rx_ps"], "gate": figures["gate_ps"], "coarse0": figures["coarse0_ps"],
        "fine0": figures["fine0_ps"], "drv": figures["drv_ps"], "tree": figures["tree_ps"],
    }
    lines = [f".param beh_{name}_rise={value:.4g}p beh_{name}_fall={value:.4g}p" for name, value in pairs.items()]
    lines.append(f".param beh_coarse_step={figures['coarse_step_mean_ps']:.4g}p")
    lines.append(f".param beh_fine_step={figures['fine_step_ps']:.4g}p")
    detector_d_ps = detector_ck_ps if detector_d_ps is None else detector_d_ps
    lines.append(f".param beh_pd_ck={detector_ck_ps:.4g}p beh_pd_d={detector_d_ps:.4g}p")
    return "\n".join(lines) + "\n"


MUX_PS = 1.0
BRIDGE_PS = 4.0


def _mux_tree(prefix, taps, bits):
    """Binary tree of 2:1 multiplexers picking taps[code]; codes past the last tap pick the last."""
    lines = []
    level = [taps[min(i, len(taps) - 1)] for i in range(1 << bits)]
    for bit in range(bits):
        upper = []
        for i in range(0, len(level), 2):
            node = f"{prefix}m{bit}_{i // 2}" if bit < bits - 1 else f"{prefix}sel"
            lines.append(f"a{prefix}m{bit}_{i // 2} [{level[i]} {level[i + 1]} k{bit}] {node} beh_mux")
            upper.append(node)
        level = upper
    return lines


def _table_cell(name, port_bits, delays_ps, inputs="upd", trailing=""):
    """A stand-in whose delay at each code is one tap off the input, picked by latched code bits."""
    bits = len(port_bits)
    ports = " ".join(port_bits)
    digital = " ".join(f"d{i}" for i in range(bits))
    lines = [f".subckt {name} in out {ports} {inputs} vdd vss {trailing}".rstrip(),
             f"aadc [in {ports} upd] [ind {digital} updd] beh_adc"]
    lines += [f"al{i} d{i} updd NULL NULL k{i} k{i}b beh_latch" for i in range(bits)]
    taps = []
    for code, delay in enumerate(delays_ps):
        tap = f"tap{code}"
        lines.append(f"a{tap} ind {tap} {name}_{tap}")
        lines.append(f".model {name}_{tap} d_buffer(rise_delay={delay:.4f}p fall_delay={delay:.4f}p)")
        taps.append(tap)
    lines += _mux_tree("", taps, bits)
    lines += ["adac [sel] [out] beh_dac", ".ends"]
    return lines


def table_standins(blocks, shift_ps=0.0):
    """Coarse and fine stand-ins that follow a measured code-to-delay table, with the other blocks'
    delays. blocks maps rx_ps, gate_ps, fine0_ps, drv_ps, tree_ps, coarse_ps (48) and fine_ps (32,
    added delay over code 0). The multiplexer trees cost 11 ps, which is taken off the tree stand-in and,
    where the tree is too short for it (ff), partly off the driver, because XSPICE raises any delay under
    1 ps to 1 ps and the coarse line at code 0 is short at ff.
    shift_ps moves the tree stand-in alone, to cancel what the bridges add at the simulator's step."""
    needed = ["rx_ps", "gate_ps", "fine0_ps", "drv_ps", "tree_ps", "coarse_ps", "fine_ps"]
    missing = [key for key in needed if key not in blocks]
    if missing:
        raise FitError(f"the block measurements lack {missing}")
    coarse, fine = list(blocks["coarse_ps"]), list(blocks["fine_ps"])
    if len(coarse) != 48 or len(fine) != 32:
        raise FitError(f"a table of 48 coarse and 32 fine codes is needed, not {len(coarse)} and {len(fine)}")
    overhead = 11 * MUX_PS
    outside = blocks["rx_ps"] + blocks["gate_ps"] + blocks["fine0_ps"] + blocks["drv_ps"] + blocks["tree_ps"]
    coarse_delays = [path - outside - BRIDGE_PS for path in coarse]
    fine_delays = [blocks["fine0_ps"] + added - BRIDGE_PS for added in fine]
    # the tree stand-in takes what it can of the multiplexers' delay and the driver the rest
    from_tree = min(overhead, max(blocks["tree_ps"] - BRIDGE_PS - 1.0, 0.0))
    tree = blocks["tree_ps"] - from_tree + shift_ps
    driver = blocks["drv_ps"] - (overhead - from_tree)
    low = min(coarse_delays + fine_delays + [tree - BRIDGE_PS, driver - BRIDGE_PS])
    if low < 1.0:
        raise FitError(f"a stand-in delay of {low:.2f} ps is under the 1 ps that XSPICE can give")
    figures = {"rx_ps": blocks["rx_ps"], "gate_ps": blocks["gate_ps"], "coarse0_ps": coarse_delays[0],
               "fine0_ps": blocks["fine0_ps"], "drv_ps": driver, "tree_ps": tree,
               "coarse_step_mean_ps": 0.0, "fine_step_ps": 0.0}
    text = behavioural_params(figures, blocks.get("detector_ck_ps", 5.0), blocks.get("detector_d_ps", 5.0))
    text += "\n".join(_table_cell("coarse_tab", [f"c{i}" for i in range(6)], coarse_delays,
                                   trailing="search")) + "\n"
    text += "\n".join(_table_cell("fine_tab", [f"f{i}" for i in range(5)], fine_delays,
                                   inputs="upd tok par")) + "\n"
    return text


def detector_delays(offset_ps, base_ps=5.0):
    """Clock and data delays of the detector stand-in whose sample is high when the feedback edge less
    the reference edge is under offset_ps."""
    return base_ps + max(offset_ps, 0.0), base_ps + max(-offset_ps, 0.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("line_output", help="file holding the line bench's printed figures")
    args = parser.parse_args(argv)
    try:
        with open(args.line_output) as handle:
            figures = read_figures(handle.read())
    except (OSError, FitError) as error:
        sys.exit(f"fit: {error}")
    sys.stdout.write(f"* generated by itadel.fit from {args.line_output}\n")
    sys.stdout.write(behavioural_params(figures))


if __name__ == "__main__":
    main()
