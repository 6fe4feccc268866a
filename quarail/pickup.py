# ------------------------------------------------------------------------------------------------------------
# pickup.py  Mains pickup of both channels, referred to the input
# ------------------------------------------------------------------------------------------------------------
"""`python3 -m quarail.pickup FOLDER` prints the figures of one run of benches/pickup.sp."""

from __future__ import annotations

import os
import sys

from quarail import measure
from quarail.session import BenchError
from quarail.trim_procedure import read_columns

CHANNELS      = (0, 1)
MAINS_HZ      = 50.0
MAX_GAP       = 1.0 / 200     # widest time step inside the period read, in periods
EDGE_TOL      = 1e-6          # a time point counts as the period's edge within this, in periods

# A settled channel repeats from one period to the next; the solver alone moves the figure by well under 1 uV.
SETTLE_UV     = 2.0
SETTLE_REL    = 0.05

# The witness against the trim session's readings: solver point errors are tens of uV, while another mismatch
# draw moves an output by millivolts.
WITNESS_V     = 0.3e-3
WITNESS_VICM  = (0.3, 0.9)

AC_FILE       = "pickup_ac.txt"
WAVE_FILE     = "pickup_wave.txt"
WITNESS_FILE  = "pickup_witness.txt"


class PickupError(measure.MeasureError):
    """A waveform or gain from which no pickup figure can be read."""


# ============================================================================================================
# Measurements
# ============================================================================================================

def whole_period_pp(time, values, period: float, end: float | None = None) -> float:
    """Peak-to-peak of `values` over the whole period that ends at `end` (the last time point by default)."""
    t = measure.reals(time, "time", minimum=2)
    y = measure.reals(values, "values", minimum=2)
    if len(t) != len(y):
        raise PickupError(f"time has {len(t)} values and the waveform {len(y)}")
    if any(b <= a for a, b in zip(t, t[1:])):
        raise PickupError("time must rise at every point")
    p = measure.real(period, "period")
    if not p > 0:
        raise PickupError(f"the period must be positive, not {p}")
    stop = t[-1] if end is None else measure.real(end, "end")
    start = stop - p
    tol = EDGE_TOL * p
    if t[0] > start + tol or t[-1] < stop - tol:
        raise PickupError(f"the waveform ({t[0]:.6g} to {t[-1]:.6g} s) does not hold the period {start:.6g} to"
                          f" {stop:.6g} s")
    inside = [(a, b) for a, b in zip(t, y) if start < a < stop]
    edges = [(x, _at(t, y, x)) for x in (start, stop)]
    points = [edges[0]] + inside + [edges[1]]
    widest = max(q[0] - r[0] for r, q in zip(points, points[1:]))
    if widest > MAX_GAP * p * (1 + EDGE_TOL):
        raise PickupError(f"a time step of {widest:.3g} s inside the period, wider than {MAX_GAP * p:.3g} s")
    v = [b for _, b in points]
    return max(v) - min(v)


def _at(t: list, y: list, x: float) -> float:
    """y at time x, linear between the neighbouring points (x within t's range)."""
    if x <= t[0]:
        return y[0]
    if x >= t[-1]:
        return y[-1]
    hi = next(i for i, a in enumerate(t) if a >= x)
    lo = hi - 1
    return y[lo] + (y[hi] - y[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def input_referred_uv(pp_v: float, gain) -> float:
    """A peak-to-peak at the output over the channel's gain, in uV at the input."""
    g = abs(measure.gain(gain, "gain"))
    if g == 0.0:
        raise PickupError("the gain is zero: nothing to refer to the input")
    pp = measure.real(pp_v, "peak-to-peak")
    if pp < 0:
        raise PickupError(f"a peak-to-peak cannot be negative ({pp})")
    return pp / g * 1e6


# ============================================================================================================
# One run of the deck
# ============================================================================================================

def read_gains(folder: str) -> dict:
    """Each channel's VOUTP - VOUTN over the differential input at 50 Hz."""
    rows = read_columns(os.path.join(folder, AC_FILE), 5)
    if len(rows) != 1 or abs(rows[0][0] - MAINS_HZ) > 1e-6:
        raise PickupError(f"{AC_FILE}: expected one point at {MAINS_HZ:g} Hz")
    r = rows[0]
    return {0: complex(r[1], r[2]), 1: complex(r[3], r[4])}


def read_wave(folder: str) -> dict:
    """time, VICM and each channel's VOUTP - VOUTN of the transient."""
    rows = read_columns(os.path.join(folder, WAVE_FILE), 4)
    return {"time": [r[0] for r in rows], "vicm": [r[1] for r in rows],
            0: [r[2] for r in rows], 1: [r[3] for r in rows]}


def figures(folder: str) -> dict:
    """Each channel's gain and input-referred pickup over the last whole period and the one before it."""
    gains = read_gains(folder)
    wave = read_wave(folder)
    period = 1.0 / MAINS_HZ
    t_end = wave["time"][-1]
    out = {}
    for ch in CHANNELS:
        last = input_referred_uv(whole_period_pp(wave["time"], wave[ch], period, t_end), gains[ch])
        before = input_referred_uv(whole_period_pp(wave["time"], wave[ch], period, t_end - period), gains[ch])
        if abs(last - before) > max(SETTLE_UV, SETTLE_REL * last):
            raise PickupError(f"channel {ch} has not settled: {before:.2f} uVpp in the period before the last,"
                              f" {last:.2f} uVpp in the last")
        out[ch] = {"gain": abs(gains[ch]), "uvpp": last, "uvpp_before": before}
    return out


def check_witness(witness, readings: dict) -> float:
    """Largest difference between the witness (VICM, then VOUTP and VOUTN of each channel) and the trim readings
    at the same codes (channel -> (vicm, voutp, voutn) rows); PickupError past WITNESS_V."""
    worst = 0.0
    for v in WITNESS_VICM:
        mine = [r for r in witness if abs(r[0] - v) < 1e-6]
        if len(mine) != 1:
            raise PickupError(f"the witness holds {len(mine)} rows at VICM {v} V, expected one")
        for ch in CHANNELS:
            theirs = [r for r in readings[ch] if abs(r[0] - v) < 2e-3]
            if len(theirs) != 1:
                raise PickupError(f"channel {ch}'s trim readings hold {len(theirs)} rows at VICM {v} V, expected one")
            pairs = ((mine[0][1 + 2 * ch], theirs[0][1]), (mine[0][2 + 2 * ch], theirs[0][2]))
            for a, b in pairs:
                d = abs(a - b)
                if d > WITNESS_V:
                    raise PickupError(f"channel {ch} at VICM {v} V: the pickup session reads {d * 1e3:.3f} mV away"
                                      " from the trim session at the same codes: not the same part")
                worst = max(worst, d)
    return worst


def read_witness(folder: str) -> list:
    return read_columns(os.path.join(folder, WITNESS_FILE), 5)


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: python3 -m quarail.pickup FOLDER", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except (BenchError, measure.MeasureError) as e:
        print(f"pickup: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    for ch in CHANNELS:
        f = found[ch]
        print(f"pickup: channel {ch}: gain {f['gain']:.4f} V/V at {MAINS_HZ:g} Hz; {f['uvpp_before']:.2f} uVpp in"
              f" the period before the last")
        print(f"pickup_uvpp = {f['uvpp']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
