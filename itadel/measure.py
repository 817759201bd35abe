"""Edge and pulse measurements on sampled waveforms."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated; edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"edge must be rise, fall or both, not {edge!r}")
    time, value = _checked(time, value)
    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    v0, v1 = value[change], value[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def delays(time, start, stop, level, edge="rise", after=0.0):
    """Each stop edge less the latest start edge before it, for edges after a given time."""
    start_edges = crossings(time, start, level, edge)
    stop_edges = crossings(time, stop, level, edge)
    start_edges = start_edges[start_edges >= after]
    result = []
    for t_stop in stop_edges:
        earlier = start_edges[start_edges < t_stop]
        if earlier.size and t_stop >= after:
            result.append(t_stop - earlier[-1])
    if not result:
        raise MeasurementError("no stop edge follows a start edge")
    return np.array(result)


def pulse_widths(time, value, level, polarity="high"):
    """Widths of the complete high (or low) pulses of a waveform."""
    if polarity not in ("high", "low"):
        raise MeasurementError(f"polarity must be high or low, not {polarity!r}")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    first, second = (rises, falls) if polarity == "high" else (falls, rises)
    widths = []
    for t_start in first:
        later = second[second > t_start]
        if later.size:
            widths.append(later[0] - t_start)
    return np.array(widths)


def duty_cycles(time, value, level):
    """High time over period for each complete cycle, from rising edge to rising edge."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if rises.size < 2:
        raise MeasurementError("a duty cycle needs two rising edges")
    duties = []
    for t0, t1 in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > t0) & (falls < t1)]
        if inside.size != 1:
            raise MeasurementError("a cycle holds other than one falling edge")
        duties.append((inside[0] - t0) / (t1 - t0))
    return np.array(duties)


def mean_and_3sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasurementError("a spread needs at least two values")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a value is not finite")
    mean = float(values.mean())
    spread = 3.0 * float(values.std(ddof=1))
    return mean, mean - spread, mean + spread


def worst(values, sense):
    """The smallest (sense 'min') or largest ('max') of a set, refusing an empty one."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("nothing to pick a worst from")
    if sense == "min":
        return float(values.min())
    if sense == "max":
        return float(values.max())
    raise MeasurementError(f"sense must be min or max, not {sense!r}")


def phase_errors(time, reference, feedback, level):
    """Each feedback rising edge less the nearest reference rising edge: positive when feedback is late."""
    ref_edges = crossings(time, reference, level, "rise")
    fb_edges = crossings(time, feedback, level, "rise")
    if ref_edges.size < 2 or fb_edges.size == 0:
        raise MeasurementError("too few edges to compare feedback with reference")
    nearest = np.abs(fb_edges[:, None] - ref_edges[None, :]).argmin(axis=1)
    return fb_edges, fb_edges - ref_edges[nearest]


def held_since(time, flag, level):
    """Time the flag last rose and stayed high to the end, or None when it is low at the end or never rose."""
    time, flag = _checked(time, flag)
    if flag[-1] < level:
        return None
    rises = crossings(time, flag, level, "rise")
    if rises.size == 0:
        return float(time[0]) if flag[0] >= level else None
    return float(rises[-1])


def bits_to_code(bits, level):
    """Integer codes from bit waveforms given least significant first."""
    code = np.zeros(np.asarray(bits[0]).shape, dtype=int)
    for weight, bit in enumerate(bits):
        code |= (np.asarray(bit) >= level).astype(int) << weight
    return code
