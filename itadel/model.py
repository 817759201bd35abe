"""Phase-domain model of the Itadel loop, with the controller of rtl/itadel_ctrl.sv as built."""

import copy
import math
import re
from dataclasses import dataclass, field

import numpy as np

COARSE_CODES = 48
FINE_CODES = 32
COARSE_MAX = 47
FINE_MAX = 31
COARSE_START = 32
FINE_START = 16
RATIO_RESET = 4
RATIO_LEAST = 3
RATIO_MOST = 24
CAL_SPAN = 19
CAL_GAP = 4
CAL_LOW_MOST = 12
HANDOVER_HIGH = 23
HANDOVER_LOW = 8
RUN_LIMIT = 8
CLIMB_SPAN = 8
CLIMB_MOST = 63
RESTART_LIMIT = 3
RATE_LEAST, RATE_MOST = 96, 164
RATE_CLEAR_LEAST, RATE_CLEAR_MOST = 98, 162
FLICKER_CYCLES = 64
WINDOW = 32
GRAY_WRAP = 1024

FRAME = 8
HK_PERIOD_PS = 10000.0
HK_PHASE_PS = 3100.0
HK_LEAD_CYCLES = 6
RELEASE_FRACTION = 1.0 / 3.0

LOCK_LIMIT = 640
CYCLE_CAP = 4 * LOCK_LIMIT

COARSE_SEARCH, FINE_SEARCH, CALIBRATE, TRACKING, HOLD, PARKED = range(6)


class ModelError(ValueError):
    pass


@dataclass
class Params:
    """Path from the reference receiver input to the leaf, path_ps(c, f) = coarse_ps[c] + fine_ps[f],
    and the detector: a sample reads short when the leaf error plus a Gaussian of rms sample_noise_ps
    lies below offset_ps. Each leaf edge carries its own Gaussian jitter of rms line_jitter_ps."""

    # a table that falls somewhere is taken as measured, so that the loop's answer to it shows in the rows
    coarse_ps: np.ndarray
    fine_ps: np.ndarray
    offset_ps: float = 0.0
    sample_noise_ps: float = 0.0
    line_jitter_ps: float = 0.0

    def __post_init__(self):
        self.coarse_ps = _table("coarse_ps", self.coarse_ps, COARSE_CODES)
        self.fine_ps = _table("fine_ps", self.fine_ps, FINE_CODES)
        if self.coarse_ps[0] <= 0.0:
            raise ModelError("coarse_ps[0] is not a positive delay")
        if self.fine_ps[0] != 0.0:
            raise ModelError(f"fine_ps[0] is {self.fine_ps[0]}, it must be 0")
        for name in ("offset_ps", "sample_noise_ps", "line_jitter_ps"):
            value = _number(name, getattr(self, name))
            if name != "offset_ps" and value < 0.0:
                raise ModelError(f"{name} is negative ({value})")
            setattr(self, name, value)

    def path_ps(self, coarse, fine):
        return float(self.coarse_ps[min(coarse, COARSE_MAX)] + self.fine_ps[fine])

    @property
    def fine_step_ps(self):
        return float(self.fine_ps[-1] / FINE_MAX)

    def coarse_step_near(self, delay_ps):
        """Coarse step of the unit at which the path at fine 16 is nearest delay_ps."""
        code = int(np.argmin(np.abs(self.coarse_ps + self.fine_ps[FINE_START] - delay_ps)))
        code = min(code, COARSE_MAX - 1)
        return float(self.coarse_ps[code + 1] - self.coarse_ps[code])


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number ({value!r})") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite ({value})")
    return value


def _table(name, values, length):
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a table of numbers") from None
    if array.shape != (length,):
        raise ModelError(f"{name} has shape {array.shape}, {length} values are needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ModelError(f"{name}[{bad[0]}] is not finite ({array[bad[0]]})")
    return array


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


def params_from_figures(text):
    """Params from printed bench figures, lines 'name = number'. Lines naming anything else are skipped,
    and a figure printed twice must read the same both times."""
    wanted = [f"coarse_{c}_ps" for c in range(COARSE_CODES)] + [f"fine_{f}_ps" for f in range(FINE_CODES)]
    wanted += ["offset_ps", "sample_noise_ps", "line_jitter_ps"]
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"{name} is garbled: '{line.strip()}'") from None
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite: '{line.strip()}'")
        if name in values and values[name] != value:
            raise ModelError(f"{name} is printed twice, as {values[name]} and {value}")
        values[name] = value
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ModelError(f"no figure for {', '.join(missing[:6])}" + (" and more" if len(missing) > 6 else ""))
    return Params(coarse_ps=[values[f"coarse_{c}_ps"] for c in range(COARSE_CODES)],
                  fine_ps=[values[f"fine_{f}_ps"] for f in range(FINE_CODES)],
                  offset_ps=values["offset_ps"], sample_noise_ps=values["sample_noise_ps"],
                  line_jitter_ps=values["line_jitter_ps"])


@dataclass
class Preset:
    """Register presets written while the loop is held in reset: OVERRIDE codes with CONTROL.start_track,
    and RATIO. They are taken as written before clk_div first runs after the register reset, so the
    outputs show them from the start. The RATIO register sets both parities to one value; the model can
    set them apart."""

    coarse: int = COARSE_START
    fine: int = FINE_START
    ratio_even: int = RATIO_RESET
    ratio_odd: int = None
    start_track: bool = False
    ratio_written: bool = False

    def __post_init__(self):
        if self.ratio_odd is None:
            self.ratio_odd = self.ratio_even
        if not 0 <= self.coarse <= 63 or not 0 <= self.fine <= FINE_MAX:
            raise ModelError(f"preset codes {self.coarse}/{self.fine} are outside the registers")
        for name in ("ratio_even", "ratio_odd"):
            if not RATIO_LEAST <= getattr(self, name) <= RATIO_MOST:
                raise ModelError(f"{name} {getattr(self, name)} is outside {RATIO_LEAST} to {RATIO_MOST}")


def _majority(a, b, c):
    return (a and b) or (a and c) or (b and c)


class DividedSide:
    """clk_div domain of itadel_ctrl: reset sequencer, search, calibration, tracking, lock and stuck.

    freeze, override and target stand for the clk_div copies of CONTROL.freeze, CONTROL.override and the
    OVERRIDE codes, taken from the next edge on without the register handshake."""

    def __init__(self, preset):
        self.preset = preset
        self.freeze = self.override = False
        self.target = (preset.coarse, preset.fine)
        self.released = False
        self.config_released = True
        self.config_meta = self.config_run = True
        self.started = self.started_meta = False
        self.div_run_meta = self.div_run = False
        self.lor_meta = self.lor_sync = self.lor_seen = False
        self.rate_stuck_meta = self.rate_stuck_sync = False
        self.rate_restart_meta = self.rate_restart_sync = self.rate_restart_seen = False
        self.ratio_even = self.ratio_odd = RATIO_RESET
        self.calibrated = False
        self.lock_count = self.lol_count = 0
        self.div_count = 0
        self.decided = False
        self.coarse_q, self.fine_q, self.search_q = self.preset_coarse, self.preset_fine, not self.preset_hold
        self._hold()

    # control registers as the clk_div side sees them
    @property
    def cfg_override(self):
        return bool(self.override)

    @property
    def cfg_start_track(self):
        return self.preset.start_track

    @property
    def preset_hold(self):
        return self.cfg_override or self.cfg_start_track

    @property
    def cfg_coarse(self):
        return min(self.target[0], COARSE_MAX) if self.preset_hold else COARSE_START

    @property
    def cfg_fine(self):
        return self.target[1]

    @property
    def preset_coarse(self):
        return self.cfg_coarse

    @property
    def preset_fine(self):
        return self.cfg_fine if self.preset_hold else FINE_START

    def _walk(self):
        """Codes of the next walk frame towards the override or preset codes, and whether they are there."""
        coarse_q, fine_q, target_coarse, target_fine = self.coarse_q, self.fine_q, self.cfg_coarse, self.cfg_fine
        at = coarse_q == target_coarse and fine_q == target_fine
        if self.search_q:
            return target_coarse, target_fine, at

        # coarse and fine never step the same way in one frame
        coarse_walks = target_coarse != coarse_q
        walk_up = target_coarse > coarse_q
        fine_up = target_fine > fine_q
        fine_walks = not coarse_walks or fine_up != walk_up
        coarse = coarse_q if not coarse_walks else coarse_q + 1 if walk_up else coarse_q - 1
        if not fine_walks:
            fine = fine_q
        elif abs(target_fine - fine_q) <= 4:
            fine = target_fine
        else:
            fine = fine_q + 4 if fine_up else fine_q - 4
        return coarse, fine, at

    def _hold(self, at_preset=False):
        if self.cfg_override:
            self.phase = HOLD
        elif self.cfg_start_track:
            self.phase = TRACKING if at_preset else HOLD
        else:
            self.phase = COARSE_SEARCH
        self.load_q = True
        self.trial = 5
        self.coarse_base = 0
        self.fine_base = 0
        self.found_fine = 0
        self.cal_base = 0
        self.cal_below = False
        self.reads = 0
        self.first_read = self.second_read = False
        self.last_up = self.have_direction = False
        self.reversals = 0
        self.locked = False
        self.run = self.extreme = self.restarts = 0
        self.park_stuck = self.lol_q = False
        self.rate_restart_held = False
        self.learn_armed = self.learn_up = self.learn_odd = self.learn_reversed = self.learn_fresh = False
        self.learn_from = self.learn_ratio = self.learn_first = 0
        self.learn_rate, self.learn_acc, self.learn_shift = CLIMB_MOST, 0, 0
        self.climb_up = self.climb_down = CLIMB_MOST

    def _held_codes(self):
        """Codes of a held loop: the preset on the first edge, then the search start, or a walk."""
        if not self.started:
            # the first frame after start-up runs in search, so that every select of the line loads the preset
            self.coarse_q, self.fine_q, self.search_q = self.preset_coarse, self.preset_fine, True
        elif not self.preset_hold:
            self.coarse_q, self.fine_q, self.search_q = COARSE_START, FINE_START, True
        else:
            coarse, fine, at = self._walk()
            self.coarse_q, self.fine_q, self.search_q = coarse, fine, self.search_q and not at

    # outputs
    @property
    def coarse(self):
        return self.coarse_q if self.started else self.preset_coarse

    @property
    def fine(self):
        return self.fine_q if self.started else self.preset_fine

    @property
    def search(self):
        return self.search_q if self.started else not self.preset_hold

    @property
    def load(self):
        return self.load_q if self.started else True

    @property
    def stuck(self):
        return (self.div_run and self.park_stuck) or self.rate_stuck_sync

    @property
    def lol(self):
        return self.div_run and self.lol_q

    @property
    def locked_level(self):
        return self.div_run and self.locked

    def edge(self, pd_q, lor_raw, rate_stuck, rate_restart_toggle):
        """One rising edge of clk_div, with the detector's held sample and the housekeeping flops' outputs."""
        self.decided = False
        # two flops, since the supply ramp can give one edge before the presets are written
        started, started_meta = self.started_meta, self.config_released
        at_preset = self.started and self._walk()[2] and not self.search_q
        if not self.div_run:
            self._held_codes()
        if not self.config_run:
            # div_cfg_n low: the loop, the monitor crossings and the Gray count stay in reset
            self._hold(at_preset)
            self.div_run = self.div_run_meta = False
            self.lor_meta = self.lor_sync = self.lor_seen = False
            self.rate_stuck_meta = self.rate_stuck_sync = False
            self.rate_restart_meta = self.rate_restart_sync = self.rate_restart_seen = False
            self.div_count = 0
            if self.config_released:
                self.config_run, self.config_meta = self.config_meta, True
            self.started, self.started_meta = started, started_meta
            return
        events = {"learn_done": False, "learn_odd": False, "cal_done": False, "cal_ok": False,
                  "begin_search": False, "lock_rise": False, "lol_event": False, "learn_value": 0,
                  "cal_ratio": 0}
        if self.div_run:
            self._loop(pd_q, events)
        else:
            self._hold(at_preset)

        # ratio register and counts
        if not self.div_run and self.preset.ratio_written:
            self.ratio_even, self.ratio_odd = self.preset.ratio_even, self.preset.ratio_odd
            self.calibrated = False
        elif self.div_run and events["learn_done"]:
            if events["learn_odd"]:
                self.ratio_odd = events["learn_value"]
            else:
                self.ratio_even = events["learn_value"]
        elif self.div_run and events["cal_done"]:
            if events["cal_ok"]:
                self.ratio_even = self.ratio_odd = events["cal_ratio"]
            self.calibrated = events["cal_ok"]
        elif self.div_run and events["begin_search"]:
            self.calibrated = False
        if self.div_run and events["lock_rise"]:
            self.lock_count += 1
        if self.div_run and events["lol_event"]:
            self.lol_count += 1

        # crossings from clk_hk
        self.lor_seen, self.lor_sync, self.lor_meta = self.lor_sync, self.lor_meta, lor_raw
        self.rate_stuck_sync, self.rate_stuck_meta = self.rate_stuck_meta, rate_stuck
        self.rate_restart_seen, self.rate_restart_sync, self.rate_restart_meta = (
            self.rate_restart_sync, self.rate_restart_meta, rate_restart_toggle)

        if self.released:
            self.div_run, self.div_run_meta = self.div_run_meta, True
        self.div_count = (self.div_count + 1) % GRAY_WRAP
        self.started, self.started_meta = started, started_meta

    def _loop(self, pd_q, events):
        coarse_q, fine_q, trial = self.coarse_q, self.fine_q, self.trial
        decide = self.reads == 2
        vote = _majority(self.first_read, self.second_read, pd_q)
        coarse_odd = bool(coarse_q & 1)

        # search arithmetic
        coarse_kept = coarse_q if vote else self.coarse_base
        bit = (1 << (trial - 1)) if trial else 0
        coarse_trial = min(coarse_kept | bit, COARSE_MAX)
        fine_kept = fine_q if vote else self.fine_base
        fine_trial = (fine_kept | bit) & FINE_MAX
        offset_kept = (fine_kept - self.cal_base) & FINE_MAX
        offset_trial = offset_kept | bit
        if self.cal_below:
            cal_ratio = (fine_kept - self.found_fine) & FINE_MAX
        else:
            cal_ratio = (self.found_fine - fine_kept) & FINE_MAX

        phase, coarse_next, fine_next, search_next = self.phase, coarse_q, fine_q, self.search_q
        trial_next, reads_next = trial, self.reads
        coarse_base_next, fine_base_next = self.coarse_base, self.fine_base
        found_fine_next, cal_base_next, cal_below_next = self.found_fine, self.cal_base, self.cal_below
        last_up_next, have_direction_next = self.last_up, self.have_direction
        reversals_next, locked_next = self.reversals, self.locked
        run_next, extreme_next = self.run, self.extreme
        restarts_next, park_next, lol_next = self.restarts, self.park_stuck, self.lol_q
        learn = dict(armed=self.learn_armed, up=self.learn_up, odd=self.learn_odd, start=self.learn_from,
                     ratio=self.learn_ratio, first=self.learn_first, reversed=self.learn_reversed,
                     fresh=self.learn_fresh, rate=self.learn_rate, acc=self.learn_acc, shift=self.learn_shift)
        climb_up_next, climb_down_next = self.climb_up, self.climb_down
        ratio_up = self.ratio_odd if coarse_odd else self.ratio_even
        ratio_down = self.ratio_even if coarse_odd else self.ratio_odd
        if vote:
            handover = fine_q >= HANDOVER_HIGH and coarse_q != COARSE_MAX
        else:
            handover = fine_q <= HANDOVER_LOW and coarse_q != 0
        begin_search = clear_lock = counted_restart = False
        lock_rise = lol_event = cal_done = cal_ok = learn_done = False
        learn_value = 0

        learn_odd = self.learn_odd
        rate_restart = self.rate_restart_sync != self.rate_restart_seen
        rate_restart_now = rate_restart or self.rate_restart_held
        # under freeze no decision is made, so a restart waits for its end
        boundary = decide or phase in (PARKED, HOLD) or self.rate_stuck_sync
        rate_held_next = rate_restart_now and not boundary
        coarse_walk, fine_walk, walk_at = self._walk()

        if self.rate_stuck_sync:
            clear_lock = True
            phase, search_next, reads_next = PARKED, False, 0
        elif phase == PARKED:
            if not self.park_stuck:
                restarts_next = 0
                begin_search = True
        elif self.cfg_override or (phase == HOLD and self.cfg_start_track and (self.search_q or not walk_at)):
            clear_lock = True
            phase, search_next, reads_next = HOLD, self.search_q and not walk_at, 0
            coarse_next, fine_next = coarse_walk, fine_walk
        elif phase == HOLD:
            if self.cfg_start_track:
                phase, reads_next = TRACKING, 0
            else:
                begin_search = True
        elif rate_restart_now and boundary:
            clear_lock = begin_search = True
        elif self.lor_sync and not self.lor_seen:
            # reference back after a loss: lock is requalified from the held codes
            clear_lock = True
            reads_next = 0
        elif self.freeze:
            reads_next = 0
        elif not decide:
            reads_next = self.reads + 1
        else:
            reads_next = 0
            self.decided = True
            if phase == COARSE_SEARCH:
                if trial:
                    coarse_base_next, coarse_next, trial_next = coarse_kept, coarse_trial, trial - 1
                else:
                    coarse_next, fine_base_next, fine_next = coarse_kept, 0, FINE_START
                    trial_next, phase = 4, FINE_SEARCH
            elif phase == FINE_SEARCH:
                if trial:
                    fine_base_next, fine_next, trial_next = fine_kept, fine_trial, trial - 1
                elif fine_kept >= FINE_START and coarse_q != COARSE_MAX:
                    base = fine_kept - CAL_SPAN if fine_kept > CAL_SPAN else 0
                    found_fine_next, cal_base_next, fine_base_next = fine_kept, base, base
                    coarse_next, fine_next, cal_below_next = coarse_q + 1, base + 8, False
                    trial_next, phase = 3, CALIBRATE
                elif fine_kept < FINE_START and coarse_q != 0:
                    # or at the code below, where the same delay lies higher in the fine range
                    base = FINE_START if fine_kept > CAL_LOW_MOST else fine_kept + CAL_GAP
                    found_fine_next, cal_base_next, fine_base_next = fine_kept, base, base
                    coarse_next, fine_next, cal_below_next = coarse_q - 1, base + 8, True
                    trial_next, phase = 3, CALIBRATE
                else:
                    fine_next, cal_done, search_next, phase = fine_kept, True, False, TRACKING
            elif phase == CALIBRATE:
                if trial:
                    fine_base_next = fine_kept
                    fine_next = (self.cal_base + offset_trial) & FINE_MAX
                    trial_next = trial - 1
                else:
                    fine_next, cal_done = fine_kept, True
                    # a calibration that ended on the edge of its range, or after a fine search
                    # pinned at its end, measured nothing and keeps the old ratios
                    if self.cal_below:
                        found = fine_kept >= self.found_fine and self.found_fine != 0
                    else:
                        found = self.found_fine >= fine_kept and self.found_fine != FINE_MAX
                    cal_ok = found and offset_kept not in (0, 15) and RATIO_LEAST <= cal_ratio <= RATIO_MOST
                    search_next, phase = False, TRACKING
            else:
                if handover and vote:
                    coarse_next, fine_next = coarse_q + 1, (fine_q + 1 - ratio_up) & FINE_MAX
                elif handover:
                    coarse_next, fine_next = coarse_q - 1, (fine_q - 1 + ratio_down) & FINE_MAX
                elif vote and fine_q != FINE_MAX:
                    fine_next = fine_q + 1
                elif not vote and fine_q != 0:
                    fine_next = fine_q - 1

                # ratio learning from the midpoint of the first two reversals after a handover, less
                # the drift of the climb to it; the first decision after the handover is no reversal
                if handover:
                    climb = self.climb_up if vote else self.climb_down
                    learn.update(armed=True, fresh=True, up=vote, odd=coarse_odd if vote else not coarse_odd,
                                 start=fine_next, ratio=ratio_up if vote else ratio_down, reversed=False,
                                 rate=min(climb + 1, CLIMB_MOST), acc=((climb + 1) & 63) >> 1, shift=0)
                elif self.learn_armed:
                    learn["fresh"] = False
                    total = self.learn_acc + CLIMB_SPAN
                    if total >= self.learn_rate:
                        learn["acc"] = (total - self.learn_rate) & 63
                        learn["shift"] = min(self.learn_shift + 1, 15)
                    else:
                        learn["acc"] = total & 63
                    if not self.learn_fresh and self.have_direction and vote != self.last_up:
                        if not self.learn_reversed:
                            learn.update(first=fine_q, reversed=True)
                        else:
                            if self.learn_up:
                                twice = (2 * self.learn_ratio + 2 * self.learn_from - self.learn_first
                                         - fine_q - 1 + 2 * self.learn_shift)
                            else:
                                twice = (2 * self.learn_ratio - 2 * self.learn_from + self.learn_first
                                         + fine_q - 1 + 2 * self.learn_shift)
                            learn_value = ((twice + 1) >> 1) & FINE_MAX
                            learn_done = 5 <= twice <= 48
                            learn["armed"] = False

                # decisions since the fine code last stood CLIMB_SPAN codes inside either handover code
                climb_up_next = 0 if fine_q <= HANDOVER_HIGH - CLIMB_SPAN else min(self.climb_up + 1, CLIMB_MOST)
                climb_down_next = 0 if fine_q >= HANDOVER_LOW + CLIMB_SPAN else min(self.climb_down + 1, CLIMB_MOST)

                have_direction_next, last_up_next = True, vote
                same = self.have_direction and vote == self.last_up
                run_next = (self.run + 1 if self.run != RUN_LIMIT else self.run) if same else 1
                if vote:
                    at_extreme = coarse_q == COARSE_MAX and fine_q == FINE_MAX
                else:
                    at_extreme = coarse_q == 0 and fine_q == 0
                extreme_next = self.extreme + 1 if at_extreme else 0
                reversal = self.have_direction and vote != self.last_up
                if reversal and self.reversals != 2:
                    reversals_next = self.reversals + 1
                if reversal and self.reversals == 1 and not self.locked:
                    locked_next = lock_rise = True
                    restarts_next, lol_next = 0, False

                if extreme_next == RUN_LIMIT:
                    counted_restart, lock_rise = True, False
                elif run_next == RUN_LIMIT:
                    clear_lock = begin_search = True
                    lock_rise = False
                if (run_next == RUN_LIMIT or extreme_next == RUN_LIMIT) and self.locked:
                    lol_next = lol_event = True

        # the third restart from the extreme codes in a row parks the loop
        if counted_restart:
            clear_lock = True
            if self.restarts == RESTART_LIMIT - 1:
                restarts_next, park_next = RESTART_LIMIT, True
                phase, search_next, reads_next = PARKED, False, 0
            else:
                restarts_next = self.restarts + 1
                begin_search = True

        if begin_search:
            phase, coarse_next, fine_next, search_next = COARSE_SEARCH, COARSE_START, FINE_START, True
            trial_next, coarse_base_next, reads_next = 5, 0, 0

        if clear_lock:
            learn.update(armed=False, fresh=False)
            climb_up_next = climb_down_next = CLIMB_MOST
            locked_next, reversals_next, have_direction_next = False, 0, False
            run_next = extreme_next = 0

        # registers
        self.first_read = pd_q if self.reads == 0 else self.first_read
        self.second_read = pd_q if self.reads == 1 else self.second_read
        self.load_q = coarse_next != coarse_q or fine_next != fine_q
        self.phase, self.coarse_q, self.fine_q, self.search_q = phase, coarse_next, fine_next, search_next
        self.trial, self.reads = trial_next, reads_next
        self.coarse_base, self.fine_base = coarse_base_next, fine_base_next
        self.found_fine, self.cal_base, self.cal_below = found_fine_next, cal_base_next, cal_below_next
        self.last_up, self.have_direction = last_up_next, have_direction_next
        self.reversals, self.locked = reversals_next, locked_next
        self.run, self.extreme, self.restarts = run_next, extreme_next, restarts_next
        self.park_stuck, self.lol_q = park_next, lol_next
        self.rate_restart_held = rate_held_next
        self.learn_armed, self.learn_up, self.learn_odd = learn["armed"], learn["up"], learn["odd"]
        self.learn_from, self.learn_ratio = learn["start"], learn["ratio"]
        self.learn_first, self.learn_reversed = learn["first"], learn["reversed"]
        self.learn_fresh, self.learn_rate = learn["fresh"], learn["rate"]
        self.learn_acc, self.learn_shift = learn["acc"], learn["shift"]
        self.climb_up, self.climb_down = climb_up_next, climb_down_next
        events.update(learn_done=learn_done, learn_odd=learn_odd, cal_done=cal_done, cal_ok=cal_ok,
                      begin_search=begin_search, lock_rise=lock_rise, lol_event=lol_event,
                      learn_value=learn_value, cal_ratio=cal_ratio)


class HousekeepingSide:
    """clk_hk domain: the Gray count of ckdiv through two flops, loss of reference and the rate windows."""

    def __init__(self):
        self.config_released = True
        self.config_meta = self.config_run = True
        self.gray_meta = self.gray_sync = self.gray_previous = 0
        self.same_run = 0
        self.lor_raw = self.lor_previous = False
        self.since_lor = FLICKER_CYCLES
        self.window_cycle = 0
        self.window_start = 0
        self.window_gap = False
        self.gap_run = 0
        self.older_zero = True
        self.middle_valid = False
        self.middle_zero = True
        self.middle_gap = False
        self.middle_count = 0
        self.rate_stuck = False
        self.rate_restart_toggle = False
        self.rate_latched = 0
        self.latch_valid = self.latch_armed = self.latch_window = False
        self.locked_meta = self.locked_sync = self.locked_previous = False
        self.search_meta = self.search_sync = False

    def edge(self, div_count, locked_level, search_level):
        if not self.config_run:
            if self.config_released:
                self.config_run, self.config_meta = self.config_meta, True
            return
        sample_count = self.gray_sync
        unchanged = self.gray_sync == self.gray_previous
        window_end = self.window_cycle == WINDOW - 1
        window_count = (sample_count - self.window_start) % GRAY_WRAP
        newest_zero = window_count == 0
        newest_gap = self.window_gap or unchanged
        judged = (window_end and self.middle_valid and not self.middle_zero and not self.middle_gap
                  and not self.older_zero and not newest_zero)
        in_range = RATE_LEAST <= self.middle_count <= RATE_MOST
        rate_error = abs(self.middle_count - self.rate_latched) * 25

        rate_stuck = self.rate_stuck
        since_lor = self.since_lor
        latch_armed, latch_window, latch_valid = self.latch_armed, self.latch_window, self.latch_valid
        rate_latched, toggle = self.rate_latched, self.rate_restart_toggle

        # loss of reference
        same_run = 0 if not unchanged else min(self.same_run + 1, 3)
        lor_raw = unchanged and self.same_run == 3
        if self.lor_raw and not self.lor_previous:
            since_lor = 0
            if self.since_lor < FLICKER_CYCLES:
                rate_stuck = True
        elif self.since_lor != FLICKER_CYCLES:
            since_lor = self.since_lor + 1

        # rate windows, judged one window late
        if window_end:
            gap_run = 0 if newest_zero or not newest_gap else min(self.gap_run + 1, 3)
            if not newest_zero and newest_gap and self.gap_run == 2:
                rate_stuck = True
            if judged:
                if not in_range:
                    rate_stuck = True
                elif RATE_CLEAR_LEAST <= self.middle_count <= RATE_CLEAR_MOST:
                    rate_stuck = False
                if in_range and self.latch_valid and not self.search_sync and rate_error > self.rate_latched:
                    toggle = not toggle
            latch_window = self.latch_armed
            latch_armed = False
            if self.latch_window:
                if not newest_zero and not newest_gap:
                    rate_latched, latch_valid = window_count, True
                else:
                    latch_armed = True
            self.window_start = sample_count
            self.older_zero = self.middle_zero
            self.middle_valid = True
            self.middle_zero, self.middle_gap, self.middle_count = newest_zero, newest_gap, window_count
            self.gap_run = gap_run
        if self.locked_sync and not self.locked_previous and not self.latch_valid and not self.search_sync:
            latch_armed = True
        if self.search_sync:
            latch_valid = latch_armed = latch_window = False

        self.window_gap = False if window_end else (self.window_gap or unchanged)
        self.window_cycle = (self.window_cycle + 1) % WINDOW
        self.gray_previous, self.gray_sync, self.gray_meta = self.gray_sync, self.gray_meta, div_count
        self.locked_previous = self.locked_sync
        self.locked_sync, self.locked_meta = self.locked_meta, locked_level
        self.search_sync, self.search_meta = self.search_meta, search_level
        self.same_run, self.lor_raw, self.lor_previous = same_run, lor_raw, self.lor_raw
        self.since_lor, self.rate_stuck, self.rate_restart_toggle = since_lor, rate_stuck, toggle
        self.latch_armed, self.latch_window, self.latch_valid = latch_armed, latch_window, latch_valid
        self.rate_latched = rate_latched


@dataclass
class Edge:
    """What happened at one reference edge."""

    index: int
    time_ps: float
    position: int
    lock_seen: bool
    frame: int = -1


class Loop:
    """Reference, line, detector and controller, advanced one reference edge at a time.

    Times are in ps. The loop's reset is released at time 0, a third of a period after reference edge 0,
    so edge n comes at (n - 1/3) T. ckdiv rises on edge start_cycle (1 to 8) and every eighth edge after
    it, and cycle k of a frame is the k-th edge after that rise. The register reset is released six
    housekeeping cycles before the loop's, with the reference already running, and the housekeeping
    clock rises 3.1 ns after each multiple of 10 ns counted from there. A bench start instead gives
    register_release_ps and hk_edges_ps: the register reset then reaches each clock domain through its
    two flops, clk_hk rises at the listed times and then at hk_phase_ps and every 10 ns after.
    div_edges_ps lists clk_div edges of the divider's start-up, before its frames follow the reference.

    The detector compares the leaf edge launched at cycle 6 with the reference edge of cycle 7. With x
    the leaf time less that reference edge, plus the sample noise, less offset_ps, a search sample is high
    when x + T lies within (0, T) modulo 8T, and a tracking sample is high when x, wrapped into
    [-T/2, T/2), is negative. Codes loaded at cycle 4 reach the edges launched from cycle 5 on. If the
    reference stops between cycles 6 and 7, a tracking sample reads the level at which it stopped and a
    search sample reads high, as the gate's hold flip-flop keeps the gated pulse up.
    """

    def __init__(self, params, period_ps, preset=None, start_cycle=1, seed=1, path_offset_ps=0.0,
                 hk_phase_ps=HK_PHASE_PS, register_release_ps=None, hk_edges_ps=(), div_edges_ps=()):
        if not 1 <= start_cycle <= FRAME:
            raise ModelError(f"start_cycle {start_cycle} is outside 1 to {FRAME}")
        _number("period_ps", period_ps)
        if period_ps <= 0.0:
            raise ModelError(f"period_ps {period_ps} is not positive")
        self.params = params
        self.period = float(period_ps)
        self.start_cycle = start_cycle
        self.rng = np.random.default_rng(seed)
        self.path_offset = float(path_offset_ps)
        self.divided = DividedSide(preset or Preset())
        self.housekeeping = HousekeepingSide()
        self.register_release = register_release_ps
        if register_release_ps is not None:
            for side in (self.divided, self.housekeeping):
                side.config_released = False
                side.config_meta = side.config_run = False
        self.modulation = None
        self.pause_ps = 0.0
        self.stopped_high = True

        # the reference runs from before the register reset, which comes before the loop's release
        lead = HK_LEAD_CYCLES * HK_PERIOD_PS
        if register_release_ps is not None:
            lead = max(lead, -register_release_ps + 2 * self.period)
        first = -int(math.ceil(lead / self.period)) - 1
        self.index = first
        self.clean = (first - RELEASE_FRACTION) * self.period
        self.time = self.clean
        self.div_queue = sorted(float(t) for t in div_edges_ps)
        if self.div_queue and self.div_queue[-1] >= 0.0:
            raise ModelError("start-up clk_div edges must come before the loop's release")
        self.hk_queue = sorted(float(t) for t in hk_edges_ps)
        self.next_hk = -lead + (hk_phase_ps % HK_PERIOD_PS)
        if self.hk_queue:
            regular = hk_phase_ps
            while regular - HK_PERIOD_PS > self.hk_queue[-1]:
                regular -= HK_PERIOD_PS
            self.hk_queue.append(regular)
            self.next_hk = self.hk_queue.pop(0)
        self.codes = (self.divided.coarse, self.divided.fine)
        self.pd_q = False
        self.launched = {}
        self.frame = -1
        self.recording = None
        while self.index < 0:
            self.advance()

    def path(self, codes):
        return self.params.path_ps(*codes) + self.path_offset

    @property
    def lor(self):
        return self.housekeeping.lor_raw and not self.divided.stuck

    @property
    def lock(self):
        return self.divided.div_run and self.divided.locked and not self.lor

    def advance(self):
        """Move to the next reference edge and return what the lock flag read there."""
        gap = self.pause_ps
        self.pause_ps = 0.0
        self.clean += self.period + gap
        self.index += 1
        self.time = self.clean + (self.modulation(self.clean) if self.modulation else 0.0)

        # the housekeeping clock runs on through any gap
        while self.next_hk < self.time:
            if self.register_release is not None and self.next_hk > self.register_release:
                self.housekeeping.config_released = True
            self.housekeeping.edge(self.divided.div_count, self.divided.locked_level, self.divided.search)
            self.next_hk = self.hk_queue.pop(0) if self.hk_queue else self.next_hk + HK_PERIOD_PS
        if self.register_release is not None and self.time > self.register_release:
            self.divided.config_released = self.housekeeping.config_released = True

        # start-up clk_div edges of the divider before its frames settle to the reference
        while self.div_queue and self.div_queue[0] < self.time:
            hk = self.housekeeping
            self.divided.edge(self.pd_q, hk.lor_raw, hk.rate_stuck, hk.rate_restart_toggle)
            self.div_queue.pop(0)
        if not self.divided.released and self.time > 0.0:
            self.divided.released = True
        lock_seen = self.lock

        position = (self.index - self.start_cycle) % FRAME
        if position == 0:
            hk = self.housekeeping
            self.divided.edge(self.pd_q, hk.lor_raw, hk.rate_stuck, hk.rate_restart_toggle)
            if self.divided.released:
                self.frame += 1

        # leaf edge launched from this reference edge
        noise = self.rng.standard_normal(2)
        leaf = self.time + self.path(self.codes) + self.params.line_jitter_ps * noise[0]
        if position == 4 and self.divided.load:
            self.codes = (self.divided.coarse, self.divided.fine)
        if position == 6:
            self.launched = {"leaf": leaf, "edge": self.time}
        elif position == 7 and self.launched:
            self.pd_q = self._sample(self.launched, self.time, noise[1])
        if self.recording is not None:
            self.recording.append((self.index, self.clean, self.time, leaf))
        return Edge(self.index, self.time, position, lock_seen, self.frame)

    def _sample(self, launch, sample_time, noise):
        span = sample_time - launch["edge"]
        searching = self.divided.search
        if span > 1.5 * self.period:
            return True if searching else self.stopped_high
        x = launch["leaf"] - sample_time + self.params.sample_noise_ps * noise - self.params.offset_ps
        if searching:
            return (x + span) % (FRAME * span) < span
        return (x + 0.5 * span) % span - 0.5 * span < 0.0

    def run_until(self, done, limit):
        """Advance until done(edge) holds, at most limit edges; the edge count, or None."""
        for count in range(1, limit + 1):
            if done(self.advance()):
                return count
        return None

    def run_to_lock(self, limit=CYCLE_CAP):
        """Edges from the release to the first edge that finds the lock flag high, or None."""
        if self.index != 0:
            raise ModelError("run_to_lock starts at the reset release")
        return self.run_until(lambda edge: edge.lock_seen, limit)

    def run_frames(self, frames):
        target = self.frame + frames
        while self.frame < target:
            self.advance()

    def wait_for(self, done, limit, what):
        if self.run_until(done, limit) is None:
            raise ModelError(f"{what} within {limit} reference edges")

    def wait_latched(self, limit=20000):
        self.wait_for(lambda edge: self.housekeeping.latch_valid, limit, "the rate for lock was not latched")


def _default_targets(params, period_ps, count=12):
    """Path offsets that move the lock point across one coarse interval, in count even steps."""
    step = params.coarse_step_near(period_ps)
    return tuple(-(k + 0.5) / count * step for k in range(count))


def _seeds(params, seeds):
    noiseless = params.sample_noise_ps == 0.0 and params.line_jitter_ps == 0.0
    return tuple(seeds)[:1] if noiseless else tuple(seeds)


def lock_cycles(params, period_ps, start_cycles=range(1, FRAME + 1), targets_ps=None, seeds=tuple(range(1, 11)),
                limit=CYCLE_CAP):
    """Worst count of reference edges from reset release to the first edge that finds the lock flag
    high, over the starting phases of the divider, the path offsets and the seeds. The lock flag rises
    just after a ckdiv edge, so it is first seen on the edge after, as the logic bench counts it. A run
    that has not locked after limit edges counts limit + 1. Without noise one seed stands for all."""
    if targets_ps is None:
        targets_ps = _default_targets(params, period_ps)
    worst = 0
    for start in start_cycles:
        for target in targets_ps:
            for seed in _seeds(params, seeds):
                loop = Loop(params, period_ps, start_cycle=start, seed=seed, path_offset_ps=target)
                count = loop.run_to_lock(limit)
                worst = max(worst, limit + 1 if count is None else count)
    return worst


def _locked_loop(params, period_ps, start_cycle=1, seed=1, path_offset_ps=0.0, limit=CYCLE_CAP):
    loop = Loop(params, period_ps, start_cycle=start_cycle, seed=seed, path_offset_ps=path_offset_ps)
    if loop.run_to_lock(limit) is None:
        raise ModelError(f"no lock from reset at {period_ps} ps")
    return loop


def relock_cycles(params, period_ps, outage_s=5e-6, window_cycles=(0, 8, 16, 24, 31), delays_ps=(0, 2500, 5000, 7500),
                  positions=(1, 3, 6), seeds=(1, 2), limit=CYCLE_CAP):
    """Worst count of reference edges from the first edge after a loss of reference to the first edge
    that finds the lock flag high again. The loop locks and latches its rate. Then, for each window
    cycle and delay given, once the housekeeping window has reached that cycle and the delay has
    passed, the reference stops after the next edge at each frame position given, resting high or low.
    The delays move the stop across the housekeeping period, which sets when lor falls after the
    return. A run that has not relocked after limit edges counts limit + 1, and so does a loop that
    does not lock and latch its rate in the first place."""
    worst = 0
    for seed in _seeds(params, seeds):
        try:
            locked = _locked_loop(params, period_ps, seed=seed, limit=limit)
            locked.wait_latched()
        except ModelError:
            return limit + 1
        for window_cycle in window_cycles:
            for delay in delays_ps:
                for position in positions:
                    for stopped_high in (True, False):
                        loop = copy.deepcopy(locked)
                        loop.wait_for(lambda edge: loop.housekeeping.window_cycle == window_cycle, 20000,
                                      f"the housekeeping window did not reach cycle {window_cycle}")
                        since = loop.time
                        loop.wait_for(lambda edge: edge.time_ps >= since + delay, 20000, "no edge after the delay")
                        loop.wait_for(lambda edge: edge.position == position, FRAME, f"no edge at cycle {position}")
                        loop.pause_ps = outage_s * 1e12
                        loop.stopped_high = stopped_high
                        count = loop.run_until(lambda edge: edge.lock_seen, limit)
                        worst = max(worst, limit + 1 if count is None else count)
    return worst


def freq_step_relock_cycles(params, from_ps=250.0, to_ps=400.0, positions=(1, 5), seeds=(1, 2),
                            limit=CYCLE_CAP):
    """Worst count of reference edges from a step of the period (after the edge at each frame position
    given, with the rate latched) to the first edge that finds the lock flag high after it has fallen.
    A lock that never falls within limit edges has not relocked on the new period, so it counts
    limit + 1, as does one that falls and does not return within limit edges."""
    worst = 0
    for seed in _seeds(params, seeds):
        for position in positions:
            try:
                loop = _locked_loop(params, from_ps, seed=seed, limit=limit)
                loop.wait_latched()
            except ModelError:
                return limit + 1
            loop.wait_for(lambda edge: edge.position == position, FRAME, f"no edge at cycle {position}")
            loop.period = float(to_ps)
            fallen = []

            def relocked(edge):
                if not edge.lock_seen:
                    fallen.append(edge.index)
                return edge.lock_seen and bool(fallen)

            count = loop.run_until(relocked, limit)
            worst = max(worst, limit + 1 if count is None else count)
    return worst


@dataclass
class PhaseStep:
    """Loop response to a step of the path. Frames count from the step; each decision row gives the
    frame of the decision, the codes after it, the path change it made and the error left."""

    latency_frames: int
    decision_frames: list = field(default_factory=list)
    codes: list = field(default_factory=list)
    path_change_ps: list = field(default_factory=list)
    error_ps: list = field(default_factory=list)


def phase_step(params, period_ps, coarse, fine, ratio_even, ratio_odd=None, step_ps=0.0, frames=24,
               start_cycle=1, step_frame=0, seed=1, **clocks):
    """Start in tracking at coarse/fine through the OVERRIDE, RATIO and CONTROL.start_track presets,
    and step the path by step_ps (positive is longer) at the start of frame step_frame.

    Frame j starts with the ckdiv rise on reference edge start_cycle + 8 j after reset release. The
    divided clock leaves reset at the rise of frame 2, where the loop goes from HOLD to tracking, and its
    first decision, at frame 5, reads the samples taken in frames 2 to 4. The step delays every leaf edge launched from the first
    edge of frame step_frame on; a step of the reference phase alone would move the leaf with it after
    one path delay and disturb a single sample. latency_frames is the count of frames from the step to
    the first code change, or None if the codes never move within frames. A ratio_even of None leaves
    RATIO unwritten, at its reset value. clocks passes
    register_release_ps, hk_edges_ps, hk_phase_ps and div_edges_ps to Loop, for a start with the register reset
    released just before the loop's and the registers written on a burst of clk_hk edges."""
    if ratio_even is None:
        preset = Preset(coarse=coarse, fine=fine, start_track=True)
    else:
        preset = Preset(coarse=coarse, fine=fine, ratio_even=ratio_even, ratio_odd=ratio_odd, start_track=True,
                        ratio_written=True)
    loop = Loop(params, period_ps, preset=preset, start_cycle=start_cycle, seed=seed, **clocks)
    step_edge = start_cycle + FRAME * step_frame
    while loop.index < step_edge - 1:
        loop.advance()
    loop.path_offset += step_ps
    result = PhaseStep(latency_frames=None)
    codes = (loop.divided.coarse, loop.divided.fine)
    while loop.frame < step_frame + frames:
        edge = loop.advance()
        if edge.position != 0 or edge.frame < step_frame:
            continue
        new = (loop.divided.coarse, loop.divided.fine)
        if new != codes and result.latency_frames is None:
            result.latency_frames = edge.frame - step_frame
        if loop.divided.decided:
            result.decision_frames.append(edge.frame - step_frame)
            result.codes.append(new)
            result.path_change_ps.append(params.path_ps(*new) - params.path_ps(*codes))
            result.error_ps.append(loop.path(new) - loop.period)
        codes = new
    return result


@dataclass
class Dither:
    codes: list
    path_ps: np.ndarray
    peak_to_peak_codes: float
    peak_to_peak_ps: float


def dither(params, period_ps, decisions=48, settle=12, seed=1, path_offset_ps=0.0):
    """Codes after each decision once locked, past settle decisions. The peak-to-peak in fine codes is
    the path's peak-to-peak over the mean step of the fine codes visited (of the whole fine line if
    only one was), so a dither that stays on one coarse code reads its fine span exactly."""
    loop = _locked_loop(params, period_ps, seed=seed, path_offset_ps=path_offset_ps)
    codes = []
    while len(codes) < settle + decisions:
        if loop.advance().position == 0 and loop.divided.decided:
            codes.append((loop.divided.coarse, loop.divided.fine))
    codes = codes[settle:]
    path = np.array([params.path_ps(*code) for code in codes])
    spread = float(np.ptp(path))
    low, high = min(code[1] for code in codes), max(code[1] for code in codes)
    step = (params.fine_ps[high] - params.fine_ps[low]) / (high - low) if high > low else params.fine_step_ps
    return Dither(codes=codes, path_ps=path, peak_to_peak_codes=float(spread / step), peak_to_peak_ps=spread)


def _tone(clean_ps, values, frequency_hz):
    """Complex amplitude of the tone at frequency_hz in values, fitted with an offset."""
    angle = 2.0 * np.pi * frequency_hz * clean_ps * 1e-12
    basis = np.column_stack([np.ones_like(angle), np.cos(angle), np.sin(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(coefficients[1], -coefficients[2])


def jitter_transfer(params, period_ps, frequencies_hz, amplitude_ps, edges=4800, seed=1, freeze=False):
    """Gain from the reference phase to the leaf phase at each modulation frequency.

    The reference edge n comes at n T + a sin(2 pi f n T), a being amplitude_ps; that offset is the input
    phase. The output phase of edge n is the leaf edge launched from reference edge n - 1, which the loop
    aligns with edge n, less n T. The loop locks from reset with the modulation on, settles for 12
    decisions, and both phases are then fitted with a tone over at least edges reference edges and
    three whole modulation periods. The gain is the ratio of the fitted amplitudes. With freeze the
    CONTROL.freeze bit holds the codes from lock on."""
    gains = []
    for frequency in np.atleast_1d(frequencies_hz):
        frequency = _number("frequency_hz", frequency)
        if not 0.0 < frequency < 0.5e12 / period_ps:
            raise ModelError(f"modulation at {frequency} Hz is outside (0, half the reference rate)")
        loop = Loop(params, period_ps, seed=seed)
        loop.modulation = lambda clean, f=frequency: amplitude_ps * math.sin(2.0 * math.pi * f * clean * 1e-12)
        if loop.run_to_lock() is None:
            raise ModelError(f"no lock with the reference modulated at {frequency} Hz")
        loop.divided.freeze = freeze
        loop.run_frames(12 * 3)
        per_period = 1e12 / (frequency * period_ps)
        count = int(math.ceil(max(edges, 3.0 * per_period) / per_period) * per_period) + 1
        loop.recording = []
        for _ in range(count):
            loop.advance()
        record = np.array(loop.recording)
        clean, time, leaf = record[1:, 1], record[1:, 2], record[:-1, 3]
        reference = _tone(clean, time - clean, frequency)
        output = _tone(clean, leaf - clean, frequency)
        gains.append(abs(output) / abs(reference))
    return np.array(gains)


def jitter_frequencies(period_ps):
    """Default modulation frequencies, whole fractions of the reference rate clear of the tones of a
    two-decision dither (odd multiples of the rate over 48)."""
    rate = 1e12 / period_ps
    return np.array([rate / d for d in (4000, 1000, 400, 200, 100, 72, 36, 24, 12, 8, 6, 4, 3)])


def jitter_peaking_db(params, period_ps, amplitude_ps=5.0, frequencies_hz=None):
    """Largest jitter gain in dB over the default modulation frequencies."""
    if frequencies_hz is None:
        frequencies_hz = jitter_frequencies(period_ps)
    gains = jitter_transfer(params, period_ps, frequencies_hz, amplitude_ps)
    return float(20.0 * np.log10(np.max(gains)))
