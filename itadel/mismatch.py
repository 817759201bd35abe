"""Seeded threshold mismatch written into a copy of a netlist."""

import math
import re

import numpy as np

SIGMA_ONE_FIN = 0.020
DEVICE = re.compile(r"^(N\S*)(\s+\S+){4}\s+(\S+)(.*)$", re.I)
NFIN = re.compile(r"\bnfin\s*=\s*([0-9.]+)", re.I)


class MismatchError(ValueError):
    pass


def apply(text, seed):
    """Give every FinFET instance a delvtrand of sigma 20 mV over the square root of its fins."""
    rng = np.random.default_rng(seed)
    out = []
    count = 0
    for line in text.splitlines():
        stripped = line.strip()
        if stripped[:1] in ("N", "n") and DEVICE.match(stripped):
            if "delvtrand" in stripped.lower():
                raise MismatchError(f"device already has a delvtrand: {stripped}")
            fins = NFIN.search(stripped)
            if not fins:
                raise MismatchError(f"device without nfin: {stripped}")
            sigma = SIGMA_ONE_FIN / math.sqrt(float(fins.group(1)))
            line = f"{line} delvtrand={rng.normal(0.0, sigma):.6e}"
            count += 1
        out.append(line)
    if count == 0:
        raise MismatchError("no FinFET instance found")
    return "\n".join(out) + "\n", count
