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


def follow_edges(launches, edges, anchor):
    """Launch index and delay of each edge. Each edge is paired with the launch whose delay is nearest the
    delay of the edge before it (anchor for the first), so a path longer than a period is followed."""
    launches = np.asarray(launches, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if launches.ndim != 1 or edges.ndim != 1 or launches.size < 2 or edges.size == 0:
        raise MeasurementError("following edges needs two launches and one edge at least")
    if not (np.all(np.isfinite(launches)) and np.all(np.isfinite(edges)) and np.isfinite(anchor)):
        raise MeasurementError("an edge time is not finite")
    if np.any(np.diff(launches) <= 0) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times must increase strictly")
    spacing = float(np.median(np.diff(launches)))
    index = np.empty(edges.size, dtype=int)
    delay = np.empty(edges.size)
    previous = float(anchor)
    for i, edge in enumerate(edges):
        target = edge - previous
        j = int(np.argmin(np.abs(launches - target)))
        if abs(launches[j] - target) > spacing / 2 or launches[j] >= edge:
            raise MeasurementError(f"edge at {edge:.5g} s has no launch near a delay of {previous:.4g} s")
        index[i] = j
        delay[i] = edge - launches[j]
        previous = delay[i]
    return index, delay


def slips(index):
    """Edges beyond one a launch (extra) and launches with no edge (missing), from launch indices in order."""
    index = np.asarray(index)
    if index.ndim != 1 or index.size == 0:
        raise MeasurementError("no launch indices")
    steps = np.diff(index)
    if np.any(steps < 0):
        raise MeasurementError("launch indices go backwards")
    return int(np.count_nonzero(steps == 0)), int(np.sum(np.maximum(steps - 1, 0)))


def steady_delays(frame, delay):
    """Delay of the last edge of each frame, keyed by frame index."""
    frame = np.asarray(frame)
    delay = np.asarray(delay, dtype=float)
    if frame.ndim != 1 or frame.shape != delay.shape or frame.size == 0:
        raise MeasurementError("frames and delays must be one-dimensional and of equal length")
    if np.any(np.diff(frame) < 0):
        raise MeasurementError("frame indices go backwards")
    return {int(k): float(delay[np.nonzero(frame == k)[0][-1]]) for k in np.unique(frame)}


def move_excess(frame, delay):
    """How far each edge moved from the edge before it beyond the span from zero to its frame's net change,
    the frame's steady delay less the previous frame's. Signed, zero for a move inside the span, and NaN for
    the first frame, which has no net change."""
    steady = steady_delays(frame, delay)
    frame = np.asarray(frame)
    delay = np.asarray(delay, dtype=float)
    indices = sorted(steady)
    if indices != list(range(indices[0], indices[-1] + 1)):
        raise MeasurementError("a frame between the first and the last has no edge")
    excess = np.full(delay.size, np.nan)
    for i in range(1, delay.size):
        k = int(frame[i])
        if k == indices[0]:
            continue
        net = steady[k] - steady[k - 1]
        move = delay[i] - delay[i - 1]
        excess[i] = move - min(max(move, min(0.0, net)), max(0.0, net))
    return excess


def widths_after(starts, ends):
    """Time from each start edge to the first end edge after it."""
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    if starts.size == 0:
        raise MeasurementError("no start edge")
    later = np.searchsorted(ends, starts, side="right")
    if np.any(later >= ends.size):
        raise MeasurementError("a pulse has no end edge")
    return ends[later] - starts


def counts_between(bounds, events):
    """Events in each interval (bounds[k], bounds[k+1]]."""
    bounds = np.asarray(bounds, dtype=float)
    events = np.asarray(events, dtype=float)
    if bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise MeasurementError("intervals need two or more increasing bounds")
    placed = np.searchsorted(events, bounds, side="right")
    return np.diff(placed)


def decision_step(skews, decisions, least=2):
    """Skews and decisions sorted by skew, after checking them, for a fit of one step from high to low."""
    skews = np.asarray(skews, dtype=float)
    decisions = np.asarray(decisions)
    if skews.ndim != 1 or skews.shape != decisions.shape or skews.size < least:
        raise MeasurementError(f"skews and decisions must be one-dimensional, equal and at least {least} long")
    if not np.all(np.isfinite(skews)):
        raise MeasurementError("a skew is not finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasurementError("decisions must be 0 or 1")
    order = np.argsort(skews, kind="stable")
    return skews[order], decisions[order].astype(int)


def step_fit(skews, decisions):
    """Indices after which one step from high to low disagrees with the fewest sorted decisions, and that
    number. A boundary after sample i disagrees with the lows at or before it and the highs after it."""
    lows_before = np.cumsum(1 - decisions)[:-1]
    highs_after = decisions[::-1].cumsum()[::-1][1:]
    errors = lows_before + highs_after
    return np.flatnonzero(errors == errors.min()), int(errors.min())

