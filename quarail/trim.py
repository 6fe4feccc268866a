# ------------------------------------------------------------------------------------------------------------
# trim.py  Production trim of the output common mode and offset step
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable, Sequence

from . import measure

# ============================================================================================================
# Trim conditions and limits
# ============================================================================================================

CODES             = tuple(range(16))
RESET_CODE        = 8
TRIM_VDD          = 1.2
TRIM_TEMP_C       = 27.0

VREF              = TRIM_VDD / 2.0
WINDOW_V          = 0.4           # +-2 uA x Rf about VREF
EXPECTED_SLOPE_MV = -16.0         # 1 % of ratio x 8 uA x 200 kOhm a code, falling with the code
SLOPE_BAND        = (0.5, 2.0)    # fitted slope over the expected one
LINEARITY_LSB     = 0.5           # residual bend, in codes, before every code is read
STALE_RUN         = 5             # identical readings in a row within one sweep
VICM_TOL_V        = 0.002         # a reading's VICM against the plan

# The guard sits 15 mV under the 60 mV shift limit to leave room for drift over supply and temperature.
GUARD_MV          = 45.0

# Production plan at 1.2 V: ten steps, so that three codes take 30 readings. Near the best code the output CM
# peaks at 0.40-0.45 V, below VSWN (0.53 V), and dips at 0.70-0.80 V, above VSWP (0.67 V); elsewhere it is
# flat or monotonic, so the ends carry the extremes of the codes below the best. 0.3 and 0.9 V give each
# quarter that the residual averages a second step and are the offset test points; 0.6 V is mid-rail.
SPARSE_VICM       = (0.10, 0.30, 0.40, 0.45, 0.60, 0.70, 0.75, 0.80, 0.90, 1.10)

# The reset code gives the untrimmed shift; the sign-off corners' best codes (8 to 10) lie between the two.
SPARSE_CODES      = (RESET_CODE, 12)

# A prediction off by the bend moves a code's shift by up to twice as much; 0.15 code of residual keeps that
# under a third of the shift step between neighbouring codes.
BEND_LSB          = 0.15

# A reader takes a code and returns one VICM sweep of (vicm, voutp, voutn) readings, in volts.
Reading = tuple
Reader = Callable[[int], Sequence[Reading]]


# ============================================================================================================
# Errors
# ============================================================================================================

class TrimError(Exception):
    """Base of everything the trim raises."""


class ReadingError(TrimError, ValueError):
    """A reading is missing, non-finite or garbled: the measurement is invalid, not the part."""


class PartFailed(TrimError):
    """The part fails trim; no code is returned."""


class OutputOutOfRange(PartFailed):
    """An output lies outside VREF +- 0.4 V (clipped, or stuck at a rail)."""


class DeadResponse(PartFailed):
    """The outputs do not respond to VICM or to the code as a live channel does."""


class StaleReading(DeadResponse):
    """Readings repeat where a live channel's would change (within a sweep or from one code to the next)."""


class OptimumOutOfRange(PartFailed):
    """The best code is at an end of the range (0 or 15) with its shift above the guard."""


class ShiftAboveGuard(PartFailed):
    """The least shift over the codes exceeds the production guard."""


# ============================================================================================================
# Sweeps and results
# ============================================================================================================

def vicm_steps(vdd: float = TRIM_VDD, margin: float = 0.1, step: float = 0.025) -> list[float]:
    """VICM plan: margin to vdd - margin in equal steps of at most `step`, ends included."""
    lo, hi = margin, vdd - margin
    if not (hi > lo and step > 0):
        raise ValueError(f"no VICM sweep from {lo} to {hi} V in steps of {step} V")
    n = math.ceil((hi - lo) / step - 1e-9)
    return [lo + (hi - lo) * i / n for i in range(n + 1)]


@dataclass(frozen=True)
class Sweep:
    """One code's VICM sweep, validated."""

    code: int
    vicm: tuple
    voutp: tuple
    voutn: tuple

    @property
    def cm(self) -> list[float]:
        return measure.output_cm(self.voutp, self.voutn)

    @property
    def shift_mv(self) -> float:
        return measure.cm_shift(self.voutp, self.voutn) * 1e3

    @property
    def residual_mv(self) -> float:
        """Signed residual: mean CM over the top quarter of the VICM span minus that over the bottom quarter."""
        lo, hi = self.vicm[0], self.vicm[-1]
        quarter = (hi - lo) / 4.0
        cm = self.cm
        bottom = [c for v, c in zip(self.vicm, cm) if v <= lo + quarter]
        top = [c for v, c in zip(self.vicm, cm) if v >= hi - quarter]
        return (sum(top) / len(top) - sum(bottom) / len(bottom)) * 1e3


@dataclass
class TrimResult:
    """The chosen code and what the procedure saw."""

    code:               int
    shift_mv:           float
    untrimmed_shift_mv: float                                  # at the reset code
    slope_mv_per_code:  float
    shifts_mv:          dict = field(default_factory=dict)     # code -> shift, for the codes read
    residuals_mv:       dict = field(default_factory=dict)     # code -> signed residual
    sweeps:             int = 0                                # codes read
    readings:           int = 0                                # readings taken, the test time
    search:             str = "sparse"
    predicted_mv:       dict = field(default_factory=dict)     # code -> predicted shift (sparse search)
    bend_mv:            float = 0.0                            # largest miss of a prediction (sparse search)
    taken:              dict = field(default_factory=dict)     # code -> its readings (vicm, voutp, voutn)


# ============================================================================================================
# Reading one part
# ============================================================================================================

def _pick(shifts: dict, tie_mv: float) -> int:
    """Least shift; codes within tie_mv of it tie, and the tie goes to the code nearer 8 (then the lower shift)."""
    least = min(shifts.values())
    tied = [c for c, s in shifts.items() if s <= least + tie_mv]
    return min(tied, key=lambda c: (abs(c - RESET_CODE), shifts[c], c))


def _slope(residuals: dict) -> tuple[float, float]:
    """Least-squares line through (code, residual): (slope, intercept)."""
    codes = list(residuals)
    n = len(codes)
    mc = sum(codes) / n
    mr = sum(residuals.values()) / n
    sxx = sum((c - mc) ** 2 for c in codes)
    sxy = sum((c - mc) * (residuals[c] - mr) for c in codes)
    s = sxy / sxx
    return s, mr - s * mc


class _Session:
    """Reads sweeps for one part through the reader, validating and counting them."""

    def __init__(self, reader, plan, vref, window, stale_run):
        if not callable(reader):
            raise TypeError("the reader must be a callable code -> [(vicm, voutp, voutn), ...]")
        self.reader = reader
        self.plan = plan
        self.vref = vref
        self.window = window
        self.stale_run = stale_run
        self.sweeps: dict[int, Sweep] = {}
        self.readings = 0

    def read(self, code: int) -> Sweep:
        if code in self.sweeps:
            return self.sweeps[code]
        raw = self.reader(code)
        sweep = self._validate(code, raw)
        self.readings += len(sweep.vicm)
        self._check_part(sweep)
        self.sweeps[code] = sweep
        return sweep

    def _validate(self, code, raw) -> Sweep:
        if raw is None:
            raise ReadingError(f"code {code}: the sweep is missing")
        if isinstance(raw, (str, bytes)) or not hasattr(raw, "__len__"):
            raise ReadingError(f"code {code}: the sweep is not a sequence of readings: {raw!r}")
        if len(raw) != len(self.plan):
            raise ReadingError(f"code {code}: {len(raw)} readings for {len(self.plan)} VICM steps (missing readings)")
        vicm, vp, vn = [], [], []
        for i, r in enumerate(raw):
            if r is None:
                raise ReadingError(f"code {code}: reading {i} is missing")
            if isinstance(r, (str, bytes)) or not hasattr(r, "__len__") or len(r) != 3:
                raise ReadingError(f"code {code}: reading {i} is not (vicm, voutp, voutn): {r!r}")
            try:
                v, p, n = (measure.real(x, name) for x, name in zip(r, ("vicm", "voutp", "voutn")))
            except measure.MeasureError as e:
                raise ReadingError(f"code {code}: reading {i}: {e}") from None
            if abs(v - self.plan[i]) > VICM_TOL_V:
                raise ReadingError(f"code {code}: reading {i} at VICM {v!r} V, the plan's step is {self.plan[i]:.4f} V")
            vicm.append(v)
            vp.append(p)
            vn.append(n)
        return Sweep(code, tuple(vicm), tuple(vp), tuple(vn))

    def _check_part(self, s: Sweep) -> None:
        # output window
        lo, hi = self.vref - self.window, self.vref + self.window
        for v, p, n in zip(s.vicm, s.voutp, s.voutn):
            for name, x in (("VOUTP", p), ("VOUTN", n)):
                if not lo <= x <= hi:
                    raise OutputOutOfRange(
                        f"code {s.code}: {name} = {x:.4f} V at VICM {v:.3f} V, outside {lo:.3f} .. {hi:.3f} V")

        # dead outputs
        pairs = list(zip(s.voutp, s.voutn))
        if len(set(pairs)) == 1:
            raise DeadResponse(f"code {s.code}: the outputs read the same at every VICM step (dead channel)")

        # stale readings, within the sweep and against other codes
        run = 1
        for a, b in zip(pairs, pairs[1:]):
            run = run + 1 if a == b else 1
            if run >= self.stale_run:
                raise StaleReading(f"code {s.code}: {run} identical readings in a row (stale reading)")
        for other in self.sweeps.values():
            if other.voutp == s.voutp and other.voutn == s.voutn:
                raise StaleReading(f"codes {other.code} and {s.code} read the same sweep (stale reading)")


# ============================================================================================================
# Readings from a table
# ============================================================================================================

def table_reader(rows) -> Reader:
    """A reader over readings already taken: rows of (code, vicm, voutp, voutn), in VICM order for each code.

    A code with no rows reads as a missing sweep (ReadingError when the procedure asks for it).
    """
    table: dict[int, list] = {}
    for i, row in enumerate(rows):
        if row is None or isinstance(row, (str, bytes)) or not hasattr(row, "__len__") or len(row) != 4:
            raise ReadingError(f"row {i} is not (code, vicm, voutp, voutn): {row!r}")
        code = row[0]
        if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
            raise ReadingError(f"row {i}: {code!r} is not a trim code 0..15")
        table.setdefault(code, []).append(tuple(row[1:]))
    return lambda code: table.get(code)


def load_table(path) -> list[tuple]:
    """Rows (code, vicm, voutp, voutn) from a text file: four columns split by blanks or commas.

    Blank lines and lines starting with '#' are skipped. Any other line that is not one integer code and three
    finite numbers raises ReadingError, naming the line.
    """
    rows = []
    with open(path, encoding="utf-8") as f:
        for n, line in enumerate(f, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            cols = text.replace(",", " ").split()
            if len(cols) != 4:
                raise ReadingError(f"{path}:{n}: {len(cols)} columns, expected code vicm voutp voutn")
            try:
                code = int(cols[0])
                vals = [float(c) for c in cols[1:]]
            except ValueError:
                raise ReadingError(f"{path}:{n}: garbled reading {text!r}") from None
            if not all(math.isfinite(v) for v in vals):
                raise ReadingError(f"{path}:{n}: non-finite reading {text!r}")
            rows.append((code, *vals))
    return rows


# ============================================================================================================
# Search
# ============================================================================================================

SEARCHES = ("sparse", "linear", "exhaustive")


def trim_part(
    reader: Reader,
    *,
    search: str = "sparse",
    vicm: Sequence[float] | None = None,
    vref: float = VREF,
    window: float = WINDOW_V,
    guard_mv: float = GUARD_MV,
    expected_slope_mv: float = EXPECTED_SLOPE_MV,
    slope_band: tuple = SLOPE_BAND,
    stale_run: int = STALE_RUN,
    tie_mv: float = 0.0,
    linearity_lsb: float = LINEARITY_LSB,
    bend_lsb: float = BEND_LSB,
) -> TrimResult:
    """Trim one part and return its code, or raise PartFailed (the part fails) or ReadingError (bad readings).

    search          "sparse" (codes 8 and 12 on SPARSE_VICM, each code's CM predicted from them, the predicted
                    best read), "linear" (codes 4, 8 and 12, then a walk from the predicted zero) or "exhaustive"
    vicm            VICM steps the reader takes, by default SPARSE_VICM for "sparse" and 0.1 to 1.1 V in
                    25 mV steps otherwise
    vref, window    outputs must stay within vref +- window
    guard_mv        largest best shift a part may ship with
    tie_mv          shifts within this of the least tie, 0 for exact ties only

    The other keywords default to the limits of the same names above.
    """
    # check the arguments
    if search not in SEARCHES:
        raise ValueError(f"search must be one of {', '.join(SEARCHES)}, not {search!r}")
    if vicm is None:
        vicm = SPARSE_VICM if search == "sparse" else vicm_steps()
    plan = list(vicm)
    if len(plan) < 5 or any(b <= a for a, b in zip(plan, plan[1:])):
        raise ValueError("the VICM plan must rise strictly over at least 5 steps")
    if not (expected_slope_mv != 0 and 0 < slope_band[0] < 1 < slope_band[1]):
        raise ValueError("the expected slope must be non-zero and its band must hold 1")
    session = _Session(reader, plan, vref, window, stale_run)

    # read the codes
    predicted, bend = {}, 0.0
    if search == "sparse":
        predicted, bend, search = _sparse(session, expected_slope_mv, slope_band, tie_mv, bend_lsb)
    elif search == "exhaustive":
        for c in CODES:
            session.read(c)
        _check_slope(session, expected_slope_mv, slope_band)
    else:
        for c in (4, RESET_CODE, 12):
            session.read(c)
        s, a = _check_slope(session, expected_slope_mv, slope_band)
        guess = min(max(round(-a / s), CODES[0]), CODES[-1])
        for c in (guess - 1, guess, guess + 1):
            if c in CODES:
                session.read(c)

        # The walk stops once both neighbours of the chosen code are read, which finds the least shift
        # only because the shift is convex in the code.
        while True:
            shifts = {c: sw.shift_mv for c, sw in session.sweeps.items()}
            best = _pick(shifts, tie_mv)
            todo = [c for c in (best - 1, best + 1) if c in CODES and c not in session.sweeps]
            if not todo:
                break
            for c in todo:
                session.read(c)

        # A residual that bends (mismatched trim units) can hide the least shift, so every code is read.
        s, a = _check_slope(session, expected_slope_mv, slope_band)
        bend = max(abs(sw.residual_mv - (a + s * c)) for c, sw in session.sweeps.items())
        if bend > linearity_lsb * abs(s):
            search = "linear, then exhaustive"
            for c in CODES:
                session.read(c)
            _check_slope(session, expected_slope_mv, slope_band)

    # verdict on the part
    shifts = {c: sw.shift_mv for c, sw in sorted(session.sweeps.items())}
    residuals = {c: sw.residual_mv for c, sw in sorted(session.sweeps.items())}
    best = _pick(shifts, tie_mv)
    slope, _ = _slope(residuals)
    if best in (CODES[0], CODES[-1]) and shifts[best] > guard_mv:
        raise OptimumOutOfRange(
            f"best code {best} at the end of the range with {shifts[best]:.1f} mV of shift "
            f"(guard {guard_mv:g} mV): the optimum lies outside the trim range")
    if shifts[best] > guard_mv:
        raise ShiftAboveGuard(f"best code {best} leaves {shifts[best]:.1f} mV of shift, above the {guard_mv:g} mV guard")
    return TrimResult(
        code=best,
        shift_mv=shifts[best],
        untrimmed_shift_mv=shifts[RESET_CODE],
        slope_mv_per_code=slope,
        shifts_mv=shifts,
        residuals_mv=residuals,
        sweeps=len(session.sweeps),
        readings=session.readings,
        search=search,
        predicted_mv=predicted,
        bend_mv=bend,
        taken={c: tuple(zip(sw.vicm, sw.voutp, sw.voutn)) for c, sw in sorted(session.sweeps.items())},
    )


def _check_slope(session: _Session, expected: float, band: tuple) -> tuple[float, float]:
    residuals = {c: sw.residual_mv for c, sw in session.sweeps.items()}
    s, a = _slope(residuals)
    ratio = s / expected
    if abs(ratio) < band[0]:
        raise DeadResponse(
            f"the residual moves {s:+.2f} mV a code, expected {expected:+.1f}: flat response to the code")
    if not band[0] <= ratio <= band[1]:
        raise DeadResponse(
            f"the residual moves {s:+.2f} mV a code, expected {expected:+.1f} "
            f"(x{band[0]:g} .. x{band[1]:g}): far from the expected slope")
    return s, a


# ============================================================================================================
# Sparse search
# ============================================================================================================

def predict_cm(sweeps: dict, code: int) -> list[float]:
    """A code's output CM at each VICM step, on the line through the two read codes nearest it (beyond the
    read codes, through the two outermost)."""
    read = sorted(sweeps)
    if code in sweeps:
        return list(sweeps[code].cm)
    if len(read) < 2:
        raise ValueError("a prediction needs two codes read")
    below = [c for c in read if c < code]
    above = [c for c in read if c > code]
    if below and above:
        a, b = below[-1], above[0]
    elif above:
        a, b = above[0], above[1]
    else:
        a, b = below[-2], below[-1]
    w = (code - a) / (b - a)
    return [x + w * (y - x) for x, y in zip(sweeps[a].cm, sweeps[b].cm)]


def _predicted_shifts(sweeps: dict) -> dict:
    out = {}
    for c in CODES:
        cm = predict_cm(sweeps, c)
        out[c] = (max(cm) - min(cm)) * 1e3
    return out


def _sparse(session: _Session, expected: float, band: tuple, tie_mv: float, bend_lsb: float):
    """Codes 8 and 12, then the best code that the lines through the codes read predict, until that best is
    a code read. A read code whose CM misses its prediction by more than bend_lsb of the residual's step a
    code ends the prediction, and every code is read on the same plan."""
    for c in SPARSE_CODES:
        session.read(c)
    s, _ = _check_slope(session, expected, band)
    tolerance = bend_lsb * abs(s)
    first = _predicted_shifts(session.sweeps)
    bend = 0.0

    # confirm the predicted best
    while True:
        best = _pick(_predicted_shifts(session.sweeps), tie_mv)
        if best in session.sweeps:
            break
        guess = predict_cm(session.sweeps, best)
        measured = session.read(best).cm
        bend = max(bend, max(abs(m - g) for m, g in zip(measured, guess)) * 1e3)
        if bend > tolerance:
            break

    # A bent residual (mismatched trim units) can put the least shift where no line predicts it.
    search = "sparse"
    if bend > tolerance:
        search = "sparse, then every code"
        for c in CODES:
            session.read(c)
    _check_slope(session, expected, band)
    return first, bend, search


# ============================================================================================================
# Step trim
# ============================================================================================================

STEP_CODES        = tuple(range(64))
STEP_RESET_CODE   = 32
STEP_OTHER_CODE   = 48            # one bit (S4) away from the reset code, so the line skips the 31/32 carry
STEP_VICM         = (0.30, 0.45, 0.60, 0.75, 0.90)
STEP_READINGS     = 20            # at most, beyond the CM trim's

# About 2 x 1.2 nA a code into 178 kOhm: VOUTP - VOUTN at VICM high (wN = 1) moves this much a step code (the
# drawn DAC gives -0.44 mV at typical). It falls as the code rises, because the current steered into FBP
# reaches the P-side TIA's summing node.
EXPECTED_STEP_MV  = -0.43
STEP_SLOPE_BAND   = (0.5, 2.0)    # measured change a code over the expected one


class StepDacDead(DeadResponse):
    """VOUTP - VOUTN does not follow the step code as a live DAC makes it (flat, or far from its slope)."""


class StepDacReversed(DeadResponse):
    """VOUTP - VOUTN moves against the step code: the DAC is steered the wrong way."""


class StepCodeAtEnd(PartFailed):
    """The best step code, or a neighbour that must be read, lies at or past an end of 0..63."""


@dataclass
class StepResult:
    """The step code picked and what the step trim saw, VOUTP - VOUTN in mV."""

    code:              int
    pp_mv:             float                                   # peak-to-peak at the picked code
    untrimmed_pp_mv:   float                                   # at the reset code
    untrimmed_step_mv: float                                   # VICM-high minus VICM-low, reset code
    slope_mv_per_code: float                                   # change of that difference a code
    predicted_code:    int
    codes_read:        tuple = ()                              # in reading order, the reset code first
    readings:          int = 0                                 # beyond the CM trim's
    pp_by_code_mv:     dict = field(default_factory=dict)      # code -> measured peak-to-peak
    predicted_pp_mv:   dict = field(default_factory=dict)      # code -> predicted peak-to-peak, every code
    taken:             dict = field(default_factory=dict)      # code -> its readings (vicm, voutp, voutn)


def _vod(sweep: Sweep) -> list[float]:
    return [p - n for p, n in zip(sweep.voutp, sweep.voutn)]


def _pp_mv(vod: Sequence[float]) -> float:
    return (max(vod) - min(vod)) * 1e3


def _pick_step(pp: dict) -> int:
    """Least peak-to-peak; an exact tie goes to the code nearer the reset code."""
    least = min(pp.values())
    return min((c for c, x in pp.items() if x == least), key=lambda c: (abs(c - STEP_RESET_CODE), c))


def reset_readings(cm_result: TrimResult) -> tuple:
    """The CM trim's sweep at its picked code, which the step trim reads as its reset-code sweep."""
    if cm_result.code not in cm_result.taken:
        raise ReadingError(f"the CM trim kept no readings at its picked code {cm_result.code}")
    return cm_result.taken[cm_result.code]


def trim_step(
    reader: Reader,
    reset_sweep: Sequence[Reading],
    *,
    vicm: Sequence[float] = STEP_VICM,
    other_code: int = STEP_OTHER_CODE,
    vref: float = VREF,
    window: float = WINDOW_V,
    expected_mv: float = EXPECTED_STEP_MV,
    slope_band: tuple = STEP_SLOPE_BAND,
    stale_run: int = STALE_RUN,
    max_readings: int = STEP_READINGS,
) -> StepResult:
    """Pick the step code of one channel whose CM code is set, or raise PartFailed or ReadingError.

    reader        step code -> one sweep of (vicm, voutp, voutn) on the VICM points `vicm`
    reset_sweep   readings at the reset step code, on any plan holding every point of `vicm` (the CM trim's
                  sweep at its picked code); they are not read again and not counted

    The sweep at other_code sets a line through the two codes; the code whose predicted VOUTP - VOUTN has the
    least peak-to-peak over the points is read with both neighbours, and the least measured one is picked.
    """
    # check the arguments
    plan = list(vicm)
    if len(plan) < 3 or any(b <= a for a, b in zip(plan, plan[1:])):
        raise ValueError("the step plan must rise strictly over at least 3 points")
    if other_code not in STEP_CODES or abs(other_code - STEP_RESET_CODE) < 2:
        raise ValueError(f"the second code must be a step code at least 2 from {STEP_RESET_CODE}, not {other_code!r}")
    if len(plan) * 4 > max_readings:
        raise ValueError(f"four sweeps of {len(plan)} points exceed {max_readings} readings")
    if not (expected_mv != 0 and 0 < slope_band[0] < 1 < slope_band[1]):
        raise ValueError("the expected change a code must be non-zero and its band must hold 1")

    # the reset code from the CM trim's readings
    if reset_sweep is None or isinstance(reset_sweep, (str, bytes)) or not hasattr(reset_sweep, "__iter__"):
        raise ReadingError(f"the reset-code sweep is missing or not a sequence: {reset_sweep!r}")
    rows = list(reset_sweep)
    picked = []
    for v in plan:
        near = [r for r in rows if r is not None and hasattr(r, "__len__") and len(r) == 3
                and isinstance(r[0], (int, float)) and abs(r[0] - v) <= VICM_TOL_V]
        if len(near) != 1:
            raise ReadingError(f"the reset-code sweep holds {len(near)} readings at VICM {v:.3f} V, expected one")
        picked.append(near[0])
    session = _Session(reader, plan, vref, window, stale_run)
    reset = session._validate(STEP_RESET_CODE, picked)
    session._check_part(reset)
    session.sweeps[STEP_RESET_CODE] = reset
    order = [STEP_RESET_CODE]

    # the second code and the DAC's response
    other = session.read(other_code)
    order.append(other_code)
    vod_reset, vod_other = _vod(reset), _vod(other)
    step_reset = (vod_reset[-1] - vod_reset[0]) * 1e3
    slope = ((vod_other[-1] - vod_other[0]) * 1e3 - step_reset) / (other_code - STEP_RESET_CODE)
    ratio = slope / expected_mv
    if abs(ratio) < slope_band[0]:
        raise StepDacDead(f"VOUTP - VOUTN across the hand-overs moves {slope:+.3f} mV a step code, expected"
                          f" {expected_mv:+.2f}: flat response to the step code")
    if ratio < 0:
        raise StepDacReversed(f"VOUTP - VOUTN across the hand-overs moves {slope:+.3f} mV a step code, expected"
                              f" {expected_mv:+.2f}: the wrong sign")
    if ratio > slope_band[1]:
        raise StepDacDead(f"VOUTP - VOUTN across the hand-overs moves {slope:+.3f} mV a step code, expected"
                          f" {expected_mv:+.2f} (x{slope_band[0]:g} .. x{slope_band[1]:g}): far from its slope")

    # predict every code on the line, then read the best and its neighbours
    predicted = {}
    for c in STEP_CODES:
        w = (c - STEP_RESET_CODE) / (other_code - STEP_RESET_CODE)
        predicted[c] = _pp_mv([a + w * (b - a) for a, b in zip(vod_reset, vod_other)])
    guess = _pick_step(predicted)
    if guess - 1 < STEP_CODES[0] or guess + 1 > STEP_CODES[-1]:
        raise StepCodeAtEnd(f"the line through step codes {STEP_RESET_CODE} and {other_code} puts the best code"
                            f" at {guess} ({predicted[guess]:.3f} mV): a neighbour lies outside 0..63")
    for c in (guess - 1, guess, guess + 1):
        if c not in session.sweeps:
            session.read(c)
            order.append(c)

    # verdict
    measured = {c: _pp_mv(_vod(sw)) for c, sw in sorted(session.sweeps.items())}
    best = _pick_step(measured)
    if best in (STEP_CODES[0], STEP_CODES[-1]):
        raise StepCodeAtEnd(f"step code {best} reads the least peak-to-peak ({measured[best]:.3f} mV), at the end"
                            " of the range")
    return StepResult(
        code=best,
        pp_mv=measured[best],
        untrimmed_pp_mv=measured[STEP_RESET_CODE],
        untrimmed_step_mv=step_reset,
        slope_mv_per_code=slope,
        predicted_code=guess,
        codes_read=tuple(order),
        readings=session.readings,
        pp_by_code_mv=measured,
        predicted_pp_mv=predicted,
        taken={c: tuple(zip(sw.vicm, sw.voutp, sw.voutn)) for c, sw in sorted(session.sweeps.items())},
    )
