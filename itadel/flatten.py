"""Flattening of a subcircuit hierarchy, so that each device instance can carry its own mismatch."""

from itadel.netlist import NetlistError, element_nets, logical_lines


def parse(text):
    """Subcircuit definitions: name -> (ports, element lines)."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        stripped = line.strip()
        lower = stripped.lower()
        if not stripped or stripped[0] == "*":
            continue
        if lower.startswith(".subckt"):
            fields = stripped.split()
            if current is not None:
                raise NetlistError("nested .subckt")
            current = (fields[1].lower(), [p for p in fields[2:] if "=" not in p], [])
            continue
        if lower.startswith(".ends"):
            if current is None:
                raise NetlistError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
            continue
        if current is not None and stripped[0] != ".":
            current[2].append(stripped)
    if current is not None:
        raise NetlistError("subcircuit not closed by .ends")
    return subckts


def _expand(subckts, name, mapping, prefix, out, depth=0):
    if depth > 20:
        raise NetlistError("subcircuit hierarchy deeper than 20 levels")
    if name not in subckts:
        raise NetlistError(f"subcircuit '{name}' is not defined")
    ports, body = subckts[name]
    for line in body:
        tokens = line.split()
        nets = element_nets(line)

        def local(net):
            key = net.lower()
            if key in mapping:
                return mapping[key]
            if key in ("0", "gnd"):
                return "0"
            return f"{prefix}{net}"

        if tokens[0][0].lower() == "x":
            child = [t for t in tokens[1:] if "=" not in t][-1].lower()
            child_ports = subckts.get(child, (None,))[0]
            if child_ports is None:
                raise NetlistError(f"subcircuit '{child}' is not defined")
            if len(child_ports) != len(nets):
                raise NetlistError(f"{tokens[0]}: {len(nets)} nodes for {len(child_ports)} ports of {child}")
            if any("=" in t for t in tokens[1:]):
                raise NetlistError(f"{tokens[0]}: instance parameters are not flattened")
            child_map = {p.lower(): local(n) for p, n in zip(child_ports, nets)}
            _expand(subckts, child, child_map, f"{prefix}{tokens[0]}.", out, depth + 1)
        else:
            count = len(nets)
            new_nets = [local(n) for n in nets]
            name_token = tokens[0]
            out.append(" ".join([name_token[0] + prefix.replace(".", "_") + name_token[1:]]
                                + new_nets + tokens[1 + count:]))


def flatten(text, top):
    """One .subckt named top, with every device of the hierarchy below it and unique names."""
    subckts = parse(text)
    key = top.lower()
    if key not in subckts:
        raise NetlistError(f"subcircuit '{top}' is not defined")
    ports = subckts[key][0]
    out = []
    _expand(subckts, key, {p.lower(): p for p in ports}, "", out)
    return "\n".join([f".subckt {top} {' '.join(ports)}"] + out + [".ends"]) + "\n"
