# ------------------------------------------------------------------------------------------------------------
# step_part.py  Synthetic channels with an offset step for the step-trim tests
# ------------------------------------------------------------------------------------------------------------
"""VOUTP - VOUTN = G (vos + wN (b + lsb n) + bump), with wN the N pair's share of the tail (0 at VSS, 1/2
between the hand-overs at 4/9 and 5/9 of 1.2 V, 1 at VDD) and n the DAC's differential current in codes,
n = sum over k of (2^k + e_k) (s_k - 1/2) - 1/2, zero at code 32 when every bit error e_k (codes) is zero."""

import math

VREF = 0.6
GAIN = 10.0
LSB_V = -43e-6  # the circuit's sign: current steered into FBP lowers VOUTP - VOUTN


def handover(v, centre, width=0.03):
    return 1.0 / (1.0 + math.exp(-(v - centre) / width))


def n_share(v, vdd=1.2):
    return 0.5 * handover(v, 4 / 9 * vdd) + 0.5 * handover(v, 5 / 9 * vdd)


def dac(code, errors=(0.0,) * 6):
    return sum((2 ** k + e) * ((code >> k & 1) - 0.5) for k, e in enumerate(errors)) - 0.5


def vod(v, code, step_v, lsb_v=LSB_V, errors=(0.0,) * 6, vos_v=0.4e-3, bump_v=0.0):
    """VOUTP - VOUTN at one VICM. bump_v is a term no code removes (the Rf mismatch times the CM bump)."""
    bump = bump_v * (math.exp(-(((v - 0.4) / 0.05) ** 2)) - math.exp(-(((v - 0.75) / 0.05) ** 2)))
    return GAIN * (vos_v + n_share(v) * (step_v + lsb_v * dac(code, errors)) + bump)


def sweep(code, step_v, plan, cm_mv=15.0, **kw):
    """[(vicm, voutp, voutn)] of one step code; the output CM carries a bump of cm_mv near 0.4 V."""
    out = []
    for v in plan:
        d = vod(v, code, step_v, **kw)
        cm = VREF + cm_mv * 1e-3 * math.exp(-(((v - 0.42) / 0.08) ** 2))
        out.append((v, cm + d / 2.0, cm - d / 2.0))
    return out


def part(step_v, plan, **kw):
    """A reader: step code -> sweep."""
    return lambda code: sweep(code, step_v, plan, **kw)


def best_code(step_v, plan, **kw):
    """The code with the least peak-to-peak of VOUTP - VOUTN over the plan, every code read."""
    def pp(c):
        d = [vod(v, c, step_v, **kw) for v in plan]
        return max(d) - min(d)
    return min(range(1, 63), key=lambda c: (pp(c), abs(c - 32)))
