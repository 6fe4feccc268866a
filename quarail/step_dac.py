# ------------------------------------------------------------------------------------------------------------
# step_dac.py  Offset-step DAC transfer, linearity and input-referred range
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import sys
from dataclasses import dataclass
from typing import Sequence

from quarail.measure import MeasureError, post_folder, real, reals

CODES = 64
RESET = 32
# The trim's search window round the reset code (review O3): INL and DNL are judged over it.
WINDOW = (16, 48)

# Codes the bench simulates: code 0, each bit alone, then the major carry's codes and the top code, which check
# that the legs add up.
LEGS = (0, 1, 2, 4, 8, 16, 32)
CHECKS = (31, 63)
MEASURED = LEGS + CHECKS


@dataclass(frozen=True)
class Transfer:
    """Figures of one DAC transfer: currents in A, input-referred values in V."""
    lsb: float
    zero: float
    inl: tuple
    dnl: tuple
    cm_change: float


# ============================================================================================================
# Arithmetic
# ============================================================================================================

def transfer(ifbp: Sequence[float], ifbn: Sequence[float]) -> Transfer:
    """End-point LSB, INL and DNL (in LSB) of I(FBP) - I(FBN) over codes 0 to 63, and the common mode's span.

    dnl[c] is the step from code c - 1 to c, so dnl[0] is 0 by definition."""
    ifbp = reals(ifbp, "I(FBP)", CODES)
    ifbn = reals(ifbn, "I(FBN)", CODES)
    if len(ifbp) != CODES or len(ifbn) != CODES:
        raise MeasureError(f"{len(ifbp)} and {len(ifbn)} currents, {CODES} codes expected")
    diff = [p - n for p, n in zip(ifbp, ifbn)]
    lsb = (diff[-1] - diff[0]) / (CODES - 1)
    if lsb == 0:
        raise MeasureError("the differential current is the same at both end codes")
    inl = tuple((d - (diff[0] + code * lsb)) / lsb for code, d in enumerate(diff))
    dnl = (0.0,) + tuple((diff[c] - diff[c - 1]) / lsb - 1 for c in range(1, CODES))
    common = [p + n for p, n in zip(ifbp, ifbn)]
    return Transfer(lsb, diff[RESET], inl, dnl, max(common) - min(common))


def worst(values: Sequence[float], first: int, last: int) -> float:
    """Largest magnitude among values[first..last], both ends included."""
    return max(abs(v) for v in values[first:last + 1])


def transconductance(vid: Sequence[float], iout: Sequence[float]) -> float:
    """Slope of the fold's differential output current against the differential input (A/V)."""
    vid = reals(vid, "VID", 2)
    iout = reals(iout, "output current", 2)
    if len(vid) != len(iout):
        raise MeasureError(f"{len(vid)} inputs and {len(iout)} output currents")
    low = min(range(len(vid)), key=vid.__getitem__)
    high = max(range(len(vid)), key=vid.__getitem__)
    if vid[high] == vid[low]:
        raise MeasureError("the differential inputs are all equal")
    gm = (iout[high] - iout[low]) / (vid[high] - vid[low])
    if gm == 0:
        raise MeasureError("the output current does not move with the input")
    return gm


def input_referred(iout: Sequence[float], gm: float) -> list[float]:
    """Each code's shift of the input-referred offset from the reset code (V): output current over Gm."""
    iout = reals(iout, "output current", CODES)
    if len(iout) != CODES:
        raise MeasureError(f"{len(iout)} output currents, {CODES} codes expected")
    gm = real(gm, "Gm")
    return [(i - iout[RESET]) / gm for i in iout]


def span(shift: Sequence[float]) -> tuple[float, float]:
    """Input-referred LSB (end-point, signed) and range: the nearer end from the reset code, measured in the
    direction the codes run, so an end on the wrong side of the reset code reads negative."""
    lsb = (shift[-1] - shift[0]) / (CODES - 1)
    direction = 1.0 if lsb >= 0 else -1.0
    return lsb, min(direction * shift[-1], -direction * shift[0])


# ============================================================================================================
# Bench files
# ============================================================================================================

def read_table(path: str, columns: Sequence[str]) -> list[list[float]]:
    """A whitespace table with one header line naming exactly `columns`; every row complete and numeric."""
    with open(path, encoding="utf-8") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != list(columns):
        raise MeasureError(f"{path}: header is not {' '.join(columns)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(columns)} expected")
        try:
            rows.append([real(float(f), columns[i]) for i, f in enumerate(fields)])
        except ValueError as err:
            raise MeasureError(f"{path}:{number}: {err}") from err
    return rows


def read_codes(path: str) -> dict:
    """(I(FBP), I(FBN), fold output current) of each code in MEASURED, each exactly once, in that order."""
    rows = read_table(path, ("code", "ifbp", "ifbn", "iout"))
    codes = [row[0] for row in rows]
    if codes != [float(c) for c in MEASURED]:
        raise MeasureError(f"{path}: codes are not {' '.join(map(str, MEASURED))} in that order")
    return {int(row[0]): tuple(row[1:]) for row in rows}


def superpose(measured: dict) -> tuple[list[float], list[float], list[float]]:
    """I(FBP), I(FBN) and the output current at codes 0 to 63 from code 0 and each bit alone: every leg is
    always on, so a code's currents are code 0's plus the change that each of its bits makes alone."""
    missing = [c for c in LEGS if c not in measured]
    if missing:
        raise MeasureError(f"codes {' '.join(map(str, missing))} missing: the transfer needs code 0 and each bit")
    base = measured[0]
    out = ([], [], [])
    for code in range(CODES):
        for k in range(3):
            out[k].append(base[k] + sum(measured[1 << b][k] - base[k] for b in range(6) if code >> b & 1))
    return out


def superposition_error(measured: dict, ifbp: Sequence[float], ifbn: Sequence[float], lsb: float) -> float:
    """Largest difference, in LSB, between the differential current measured at the check codes and the sum of
    the legs there."""
    if lsb == 0:
        raise MeasureError("a zero LSB")
    worst_error = 0.0
    for code in CHECKS:
        if code not in measured:
            raise MeasureError(f"check code {code} missing")
        p, n, _ = measured[code]
        worst_error = max(worst_error, abs(((p - n) - (ifbp[code] - ifbn[code])) / lsb))
    return worst_error


def figures(folder: str) -> list[tuple[str, float]]:
    """The bench's figures. The direction of the codes shows in step_lsb_na (a higher code puts more current
    into FBP); the input-referred LSB is its size, whichever way the fold turns it."""
    measured = read_codes(os.path.join(folder, "step_codes.txt"))
    ifbp, ifbn, iout = superpose(measured)
    gm_rows = read_table(os.path.join(folder, "step_gm.txt"), ("vid", "iout"))
    gm = transconductance([r[0] for r in gm_rows], [r[1] for r in gm_rows])
    dac = transfer(ifbp, ifbn)
    lsb_in, range_in = span(input_referred(iout, gm))
    first, last = WINDOW
    return [
        ("step_lsb_na",       dac.lsb * 1e9),
        ("step_zero_na",      dac.zero * 1e9),
        ("step_inl_lsb",      worst(dac.inl, first, last)),
        ("step_dnl_lsb",      worst(dac.dnl, first + 1, last)),
        ("step_inl_all_lsb",  worst(dac.inl, 0, CODES - 1)),
        ("step_dnl_all_lsb",  worst(dac.dnl, 1, CODES - 1)),
        ("step_cm_change_na", dac.cm_change * 1e9),
        ("step_sum_err_lsb",  superposition_error(measured, ifbp, ifbn, dac.lsb)),
        ("step_gm_us",        gm * 1e6),
        ("step_lsb_uv",       abs(lsb_in) * 1e6),
        ("step_range_mv",     range_in * 1e3),
    ]


def main(argv: list[str]) -> int:
    folder = post_folder(argv)
    if not folder:
        return 1
    try:
        values = figures(folder)
    except (OSError, MeasureError) as err:
        print(f"ERROR: step DAC: {err}")
        return 1
    for name, value in values:
        if not math.isfinite(value):
            print(f"ERROR: step DAC: {name} is not finite")
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
