# ------------------------------------------------------------------------------------------------------------
# measure.py  Figures computed from simulated or tested values
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import numbers
from dataclasses import dataclass
from typing import Iterable, Sequence

# A common-mode gain of zero, or one below 1e-10 of the differential gain, reads as this ceiling rather
# than raising, because a nominal run without mismatch has no common-mode gain.
CMRR_CAP_DB = 200.0


# ============================================================================================================
# Checked input
# ============================================================================================================

class MeasureError(ValueError):
    """A measurement was given a missing, non-finite or garbled value."""


def real(value, name: str = "value") -> float:
    """One finite real number (a bool, a string or None is garbled)."""
    if value is None:
        raise MeasureError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name} is not a number: {value!r}")
    x = float(value)
    if not math.isfinite(x):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return x


def gain(value, name: str = "gain") -> complex:
    """One finite complex (or real) AC gain."""
    if value is None:
        raise MeasureError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Complex):
        raise MeasureError(f"{name} is not a number: {value!r}")
    z = complex(value)
    if not (math.isfinite(z.real) and math.isfinite(z.imag)):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return z


def reals(values, name: str = "values", minimum: int = 1) -> list[float]:
    """A sequence of finite real numbers, at least `minimum` long."""
    if values is None:
        raise MeasureError(f"{name} are missing")
    if isinstance(values, (str, bytes)) or not isinstance(values, Iterable):
        raise MeasureError(f"{name} are not a sequence: {values!r}")
    out = [real(v, f"{name}[{i}]") for i, v in enumerate(values)]
    if len(out) < minimum:
        raise MeasureError(f"{name}: {len(out)} values, at least {minimum} needed")
    return out


# ============================================================================================================
# Figures
# ============================================================================================================

def gm_spread_pct(gm: Sequence[float]) -> float:
    """Largest deviation of gm from its mean over the sweep, in % of the mean: max |gm_i - mean| / mean x 100."""
    g = reals(gm, "gm", minimum=2)
    mean = sum(g) / len(g)
    if not mean > 0.0:
        raise MeasureError(f"gm has a mean of {mean!r}: no transconductance to compare against")
    return max(abs(x - mean) for x in g) / mean * 100.0


def output_cm(voutp: Sequence[float], voutn: Sequence[float]) -> list[float]:
    """Output common mode (VOUTP + VOUTN) / 2 at each step, in the unit of the outputs."""
    p = reals(voutp, "voutp")
    n = reals(voutn, "voutn")
    if len(p) != len(n):
        raise MeasureError(f"voutp has {len(p)} values and voutn {len(n)}")
    return [(a + b) / 2.0 for a, b in zip(p, n)]


def cm_shift(voutp: Sequence[float], voutn: Sequence[float]) -> float:
    """Output common-mode shift over the sweep, max - min of (VOUTP + VOUTN) / 2, in the unit of the outputs."""
    cm = output_cm(voutp, voutn)
    if len(cm) < 2:
        raise MeasureError("a common-mode shift needs at least two steps")
    return max(cm) - min(cm)


def input_offset(vicm: Sequence[float], voutp: Sequence[float], voutn: Sequence[float], a_dm, at: float) -> float:
    """Input-referred offset at VICM = at: VOUTP - VOUTN there, linearly interpolated between the sweep's
    steps, over the differential gain |a_dm| (V/V). The sign is that of VOUTP - VOUTN."""
    v = reals(vicm, "vicm", minimum=2)
    p = reals(voutp, "voutp")
    n = reals(voutn, "voutn")
    if not len(v) == len(p) == len(n):
        raise MeasureError(f"vicm, voutp and voutn have {len(v)}, {len(p)} and {len(n)} values")
    if any(b <= a for a, b in zip(v, v[1:])):
        raise MeasureError("vicm must rise at every step")
    x = real(at, "at")
    if not v[0] <= x <= v[-1]:
        raise MeasureError(f"VICM {x} lies outside the sweep ({v[0]} to {v[-1]})")
    g = abs(gain(a_dm, "differential gain"))
    if g == 0.0:
        raise MeasureError("differential gain is zero: no offset to refer to the input")
    k = max(i for i in range(len(v) - 1) if v[i] <= x) if x < v[-1] else len(v) - 2
    w = (x - v[k]) / (v[k + 1] - v[k])
    vod = (p[k] - n[k]) * (1.0 - w) + (p[k + 1] - n[k + 1]) * w
    return vod / g


def match_pct(first, second) -> float:
    """Gain match of two channels: (second - first) / mean x 100."""
    a = real(first, "first")
    b = real(second, "second")
    mean = (a + b) / 2.0
    if not mean > 0.0:
        raise MeasureError(f"gains {a!r} and {b!r} have no positive mean")
    return (b - a) / mean * 100.0


# ============================================================================================================
# CMRR and the worst value
# ============================================================================================================

@dataclass(frozen=True)
class Cmrr:
    """CMRR in dB; capped is True where the common-mode gain was zero (or too small to resolve)."""

    db: float
    capped: bool

    @property
    def note(self) -> str:
        if self.capped:
            return f"common-mode gain is zero: cmrr_db capped at {CMRR_CAP_DB:g} dB"
        return ""


def cmrr_db(a_dm, a_cm) -> Cmrr:
    """CMRR = 20 log10(|A_dm| / |A_cm|) in dB, from the AC gains of VOUTP - VOUTN per volt of differential and
    of common-mode input. A zero differential gain is a dead channel and raises."""
    dm = abs(gain(a_dm, "differential gain"))
    cm = abs(gain(a_cm, "common-mode gain"))
    if dm == 0.0:
        raise MeasureError("differential gain is zero: no CMRR to measure")
    if cm == 0.0 or dm / cm >= 10.0 ** (CMRR_CAP_DB / 20.0):
        return Cmrr(CMRR_CAP_DB, True)
    return Cmrr(20.0 * math.log10(dm / cm), False)


def worst(values, limit: str):
    """The worst of several values of one figure: the largest under a maximum (limit="max"), the smallest
    under a minimum (limit="min"). Cmrr results compare by db; the chosen item is returned as given."""
    if limit not in ("max", "min"):
        raise MeasureError(f"limit must be 'max' or 'min', not {limit!r}")
    if values is None:
        raise MeasureError("values are missing")
    items = list(values)
    if not items:
        raise MeasureError("no values to pick the worst of")
    keys = [real(v.db if isinstance(v, Cmrr) else v, f"values[{i}]") for i, v in enumerate(items)]
    pick = max if limit == "max" else min
    return items[keys.index(pick(keys))]


# ============================================================================================================
# Hand-over figures
# ============================================================================================================

SPAN_TOL_V = 1e-4  # a sweep's point counts as the span's end within this


def _span(vicm, vod, lo, hi, max_step):
    v = reals(vicm, "vicm", minimum=2)
    d = reals(vod, "vod", minimum=2)
    if len(v) != len(d):
        raise MeasureError(f"vicm has {len(v)} values and vod {len(d)}")
    if any(b <= a for a, b in zip(v, v[1:])):
        raise MeasureError("vicm must rise at every step")
    a, b = real(lo, "lo"), real(hi, "hi")
    if not b > a:
        raise MeasureError(f"the span {a} to {b} V is empty")
    if v[0] > a + SPAN_TOL_V or v[-1] < b - SPAN_TOL_V:
        raise MeasureError(f"the sweep ({v[0]} to {v[-1]} V) does not cover {a} to {b} V")
    inside = [(x, y) for x, y in zip(v, d) if a - SPAN_TOL_V <= x <= b + SPAN_TOL_V]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two steps between {a} and {b} V")
    if max_step is not None:
        widest = max(q[0] - p[0] for p, q in zip(inside, inside[1:]))
        if widest > real(max_step, "max_step"):
            raise MeasureError(f"a step of {widest * 1e3:.2f} mV, wider than {max_step * 1e3:.2f} mV")
    return inside


def _gain_magnitude(g) -> float:
    x = abs(gain(g, "differential gain"))
    if x == 0.0:
        raise MeasureError("differential gain is zero: nothing to refer to the input")
    return x


def handover_pp(vicm, vod, a_dm, lo: float, hi: float, max_step: float | None = None) -> float:
    """Input-referred peak-to-peak of VOUTP - VOUTN over VICM lo to hi: (max - min) / |a_dm|, in the unit of
    vod."""
    inside = _span(vicm, vod, lo, hi, max_step)
    d = [y for _, y in inside]
    return (max(d) - min(d)) / _gain_magnitude(a_dm)


def handover_cmrr(vicm, vod, a_dm, lo: float, hi: float, max_step: float | None = None) -> Cmrr:
    """Hand-over CMRR, 20 log10(|a_dm| / max |dVOD/dVICM|) over VICM lo to hi, the slope taken between
    neighbouring steps. A flat VOD reads as the cap."""
    inside = _span(vicm, vod, lo, hi, max_step)
    g = _gain_magnitude(a_dm)
    slope = max(abs((q[1] - p[1]) / (q[0] - p[0])) for p, q in zip(inside, inside[1:]))
    if slope == 0.0 or g / slope >= 10.0 ** (CMRR_CAP_DB / 20.0):
        return Cmrr(CMRR_CAP_DB, True)
    return Cmrr(20.0 * math.log10(g / slope), False)


def post_folder(argv: list) -> str:
    """A post-processor's run folder: its argument, or signoff's SIGNOFF_DIR. Empty (with the error printed)
    when neither is given."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("ERROR: no run folder (SIGNOFF_DIR unset)")
    return folder

