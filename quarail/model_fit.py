# ----------------------------------------------------------------------------------------------------------------
# model_fit.py  Fits of the channel model's Gm and residual
# ----------------------------------------------------------------------------------------------------------------
"""Parameters of model/quarail.va from transistor sweeps, and the model's equations evaluated in Python.

The equations are those of the Verilog-A module, term for term:

    aN = L((VICM - vcn) / wn)            N pair conducting (L the logistic), fades out towards VSS
    aP = L((vcp - VICM) / wp)            P pair conducting, fades out towards VDD
    iN = aN (2 - aP),  iP = aP (2 - aN)  pair currents in units of the base tail: the active pair doubled
    g(i) = i (1 + comp) / (1 + comp i)   a pair's Gm against its current (gm/Id falls as the current rises)
    Gm = gn g(iN) + gp g(iP) - flo exp((VSS + 0.1 - VICM) / wlo) - fhi exp((VICM - VDD + 0.1) / whi)

    I_cm = sum over k of (c_k + d_k (code - 8)) B_k(VICM),
    B = 1, VICM - VDD/2, rN, rP, rN (1 - rN), rP (1 - rP)
    with rN, rP hand-overs of the residual's own (rcn, rwn, rcp, rwp)

    VOUTP = VREF + Rf (Gm VID / 2 + I_cm),  VOUTN = VREF - Rf Gm VID / 2 + Rf I_cm, each clamped smoothly to
    VSS + vhead .. VDD - vhead

The Gm fit is a grid over the two centres and comp, each point a linear least-squares fit of gn, gp, flo, fhi,
then a Levenberg-Marquardt fit of every non-linear parameter (variable projection: the linear ones are solved
at each step). The residual fit is the same with the hand-overs of the residual, started at the Gm's.
Missing, non-finite or garbled inputs raise FitError.
"""

from __future__ import annotations

import math
import numbers
from dataclasses import asdict, dataclass, field

import numpy as np

VEND = 0.1  # the sweep's ends lie 0.1 V inside the rails; the Gm falls are referred to them
RESET_CODE = 8
VHEAD = 0.1  # output swing: within 0.1 V of either rail
VSOFT = 0.01  # width of the clamp's knee
VBIT = 0.02  # trim pin threshold width
# gm/Id of a pair falls with its current between not at all (weak inversion, 0) and the square law (0.71)
COMP_RANGE = (0.0, 0.71)
WIDTH_RANGE = (0.003, 0.3)
FALL_RANGE = (0.003, 0.5)
GRID_STARTS = 6


class FitError(ValueError):
    """A fit was given missing, non-finite or garbled data, or found no parameters."""


# ---- input checks ----

def curve(values, name: str, minimum: int = 8) -> np.ndarray:
    """A one-dimensional sequence of finite reals, at least `minimum` long."""
    if values is None:
        raise FitError(f"{name} is missing")
    if isinstance(values, (str, bytes)):
        raise FitError(f"{name} is not a sequence of numbers: {values!r}")
    try:
        items = list(values)
    except TypeError:
        raise FitError(f"{name} is not a sequence of numbers: {values!r}") from None
    for i, x in enumerate(items):
        if isinstance(x, (bool, np.bool_)) or not isinstance(x, (numbers.Real, np.floating, np.integer)):
            raise FitError(f"{name}[{i}] is not a number: {x!r}")
    out = np.asarray(items, dtype=float)
    if out.ndim != 1:
        raise FitError(f"{name} is not one-dimensional")
    if len(out) < minimum:
        raise FitError(f"{name}: {len(out)} values, at least {minimum} needed")
    if not np.all(np.isfinite(out)):
        raise FitError(f"{name} holds a value that is not finite")
    return out


def _sweep(vicm, name: str = "vicm") -> np.ndarray:
    v = curve(vicm, name)
    if np.any(np.diff(v) <= 0):
        raise FitError(f"{name} must rise strictly")
    return v


def _positive(x, name: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (numbers.Real, np.floating)) or not math.isfinite(x) or x <= 0:
        raise FitError(f"{name} must be a positive number, not {x!r}")
    return float(x)


# ---- the model's equations ----

def logistic(x):
    return 0.5 * (1.0 + np.tanh(0.5 * np.asarray(x, dtype=float)))


@dataclass
class GmFit:
    """Gm(VICM): hand-overs (V), pair Gm at the base tail (S), compression, end falls (S, V)."""

    vcn: float
    wn: float
    vcp: float
    wp: float
    gn: float
    gp: float
    comp: float
    flo: float
    wlo: float
    fhi: float
    whi: float
    rms_pct: float = 0.0  # of the mean Gm

    def describe(self) -> str:
        return (f"N hand-over {self.vcn:.3f} V / {self.wn * 1e3:.1f} mV, P hand-over {self.vcp:.3f} V /"
                f" {self.wp * 1e3:.1f} mV, gn {self.gn * 1e6:.2f} uS, gp {self.gp * 1e6:.2f} uS, comp"
                f" {self.comp:.3f}, end falls {self.flo * 1e6:.2f} uS / {self.wlo * 1e3:.0f} mV (VSS),"
                f" {self.fhi * 1e6:.2f} uS / {self.whi * 1e3:.0f} mV (VDD)")


def pair_gm(i, comp):
    i = np.asarray(i, dtype=float)
    return i * (1.0 + comp) / (1.0 + comp * i)


def _gm_basis(v, vdd, vcn, wn, vcp, wp, comp, wlo, whi) -> np.ndarray:
    a_n = logistic((v - vcn) / wn)
    a_p = logistic((vcp - v) / wp)
    i_n = a_n * (2.0 - a_p)
    i_p = a_p * (2.0 - a_n)
    return np.column_stack([pair_gm(i_n, comp), pair_gm(i_p, comp),
                            -np.exp((VEND - v) / wlo), -np.exp((v - vdd + VEND) / whi)])


def gm_curve(fit: GmFit, vicm, vdd: float) -> np.ndarray:
    v = curve(vicm, "vicm", minimum=1)
    x = _gm_basis(v, vdd, fit.vcn, fit.wn, fit.vcp, fit.wp, fit.comp, fit.wlo, fit.whi)
    return x @ np.array([fit.gn, fit.gp, fit.flo, fit.fhi])


@dataclass
class ResidualFit:
    """Residual output common-mode current: hand-overs (V) and 6 + 6 coefficients (A, A a code)."""

    rcn: float
    rwn: float
    rcp: float
    rwp: float
    offset: list  # c_k
    per_code: list  # d_k
    rf: float
    vdd: float
    rms_mv: float = 0.0
    worst_mv: float = 0.0

    def code_slope_mv(self) -> float:
        """The trim's residual (mean output CM over the top quarter of the sweep minus the bottom quarter) per
        code, in mV, as the model gives it."""
        v = np.linspace(VEND, self.vdd - VEND, 41)
        quarter = (v[-1] - v[0]) / 4
        lo, hi = v <= v[0] + quarter + 1e-12, v >= v[-1] - quarter - 1e-12
        r = [self.rf * (icm_curve(self, v, c)[hi].mean() - icm_curve(self, v, c)[lo].mean()) for c in (0, 15)]
        return (r[1] - r[0]) / 15 * 1e3


NAMES_RESIDUAL = ("0", "v", "n", "p", "bn", "bp")


def _residual_basis(v, vdd, rcn, rwn, rcp, rwp) -> np.ndarray:
    r_n = logistic((v - rcn) / rwn)
    r_p = logistic((rcp - v) / rwp)
    return np.column_stack([np.ones_like(v), v - vdd / 2, r_n, r_p, r_n * (1 - r_n), r_p * (1 - r_p)])


def icm_curve(fit: ResidualFit, vicm, code: float, vdd: float | None = None) -> np.ndarray:
    """I_cm (A) at each VICM for a code, at supply vdd (default: the supply of the fit)."""
    v = curve(vicm, "vicm", minimum=1)
    x = _residual_basis(v, fit.vdd if vdd is None else vdd, fit.rcn, fit.rwn, fit.rcp, fit.rwp)
    return x @ (np.array(fit.offset) + np.array(fit.per_code) * (code - RESET_CODE))


@dataclass
class ChannelFit:
    vdd: float
    rf: float
    idd: float
    gm: GmFit
    residual: ResidualFit
    vhead: float = VHEAD

    def as_dict(self) -> dict:
        return asdict(self)

    @classmethod
    def from_dict(cls, d: dict) -> "ChannelFit":
        try:
            return cls(vdd=d["vdd"], rf=d["rf"], idd=d["idd"], gm=GmFit(**d["gm"]),
                       residual=ResidualFit(**d["residual"]), vhead=d.get("vhead", VHEAD))
        except (KeyError, TypeError) as e:
            raise FitError(f"not a channel fit: {e}") from None


def _soft(x):
    return VSOFT * np.logaddexp(0.0, np.asarray(x, dtype=float) / VSOFT)


def clamp(v, lo, hi):
    """Smooth clamp of v to lo .. hi, with a knee VSOFT wide."""
    return v - _soft(v - hi) + _soft(lo - v)


def outputs(fit: ChannelFit, vicm, vid: float, code: float, vdd: float, vref: float):
    """VOUTP and VOUTN of the model at each VICM (V), as model/quarail.va computes them."""
    gm = gm_curve(fit.gm, vicm, vdd)
    icm = icm_curve(fit.residual, vicm, code, vdd)
    p = vref + fit.rf * (gm * vid / 2 + icm)
    n = vref + fit.rf * (-gm * vid / 2 + icm)
    lo, hi = fit.vhead, vdd - fit.vhead
    return clamp(p, lo, hi), clamp(n, lo, hi)


def va_params(fit: ChannelFit) -> dict:
    """The fit as model/quarail.va's parameters."""
    g, r = fit.gm, fit.residual
    out = {"vcn": g.vcn, "wn": g.wn, "vcp": g.vcp, "wp": g.wp, "gn": g.gn, "gp": g.gp, "comp": g.comp,
           "flo": g.flo, "wlo": g.wlo, "fhi": g.fhi, "whi": g.whi,
           "rcn": r.rcn, "rwn": r.rwn, "rcp": r.rcp, "rwp": r.rwp,
           "rf": fit.rf, "idd": fit.idd, "vhead": fit.vhead}
    for name, c, d in zip(NAMES_RESIDUAL, r.offset, r.per_code):
        out[f"icm{name}"] = c
        out[f"icm{name}_code"] = d
    return out


# ---- fitting ----

def levenberg_marquardt(residuals, x0, lower, upper, iterations: int = 200, tol: float = 1e-10):
    """Least squares of residuals(x) with box bounds (by clipping), numerical Jacobian. Returns (x, cost)."""
    x = np.clip(np.asarray(x0, dtype=float), lower, upper)
    r = residuals(x)
    cost = float(r @ r)
    lam = 1e-3
    for _ in range(iterations):
        jac = np.empty((len(r), len(x)))
        for k in range(len(x)):
            h = 1e-6 * max(abs(x[k]), 1e-3)
            xh = x.copy()
            xh[k] += h
            jac[:, k] = (residuals(xh) - r) / h
        jtj = jac.T @ jac
        grad = jac.T @ r
        improved = False
        while lam < 1e12:
            step = np.linalg.solve(jtj + lam * np.diag(np.diag(jtj) + 1e-30), -grad)
            trial = np.clip(x + step, lower, upper)
            rt = residuals(trial)
            ct = float(rt @ rt)
            if np.isfinite(ct) and ct < cost:
                improved = True
                done = cost - ct < tol * max(cost, 1e-300)
                x, r, cost = trial, rt, ct
                lam = max(lam / 10, 1e-12)
                break
            lam *= 10
        if not improved or done:
            break
    return x, cost


def _solve(x, y):
    beta, *_ = np.linalg.lstsq(x, y, rcond=None)
    return beta


def _solve_falls(x, y):
    """Least squares of gn, gp and the two end falls, with neither fall negative: Gm only falls towards a rail,
    as the input devices lose headroom there. The best of the four sets of falls left free is taken."""
    best = None
    for free in ((2, 3), (2,), (3,), ()):
        cols = [0, 1, *free]
        beta = np.zeros(x.shape[1])
        beta[cols] = _solve(x[:, cols], y)
        if any(beta[k] < 0 for k in free):
            continue
        r = x @ beta - y
        cost = float(r @ r)
        if best is None or cost < best[0]:
            best = (cost, beta)
    return best[1]


def fit_gm(vicm, gm, vdd: float) -> GmFit:
    """Fit Gm(VICM) (S) over a VICM sweep (V) at supply vdd."""
    v = _sweep(vicm)
    g = curve(gm, "gm")
    vdd = _positive(vdd, "vdd")
    if len(g) != len(v):
        raise FitError(f"gm has {len(g)} values for {len(v)} VICM steps")
    mean = float(np.mean(g))
    if not mean > 0:
        raise FitError(f"gm has a mean of {mean!r}: no transconductance to fit")
    y = g / mean

    def basis(p):
        vcn, wn, vcp, wp, comp, wlo, whi = p
        return _gm_basis(v, vdd, vcn, wn, vcp, wp, comp, wlo, whi)

    def res(p):
        x = basis(p)
        return x @ _solve_falls(x, y) - y

    # grid: both centres and the compression, widths and falls at typical values; then Levenberg-Marquardt from
    # the best few grid points, since a start in the wrong basin can settle on hand-overs that nearly coincide
    centres = np.linspace(v[0] + 0.1 * (v[-1] - v[0]), v[-1] - 0.1 * (v[-1] - v[0]), 17)
    grid = []
    for comp in (0.0, 0.1, 0.4):
        for vcn in centres:
            for vcp in centres:
                p = np.array([vcn, 0.03, vcp, 0.03, comp, 0.05, 0.05])
                r = res(p)
                grid.append((float(r @ r), tuple(p)))
    grid.sort()
    lower = np.array([v[0] - 0.2, WIDTH_RANGE[0], v[0] - 0.2, WIDTH_RANGE[0], COMP_RANGE[0], FALL_RANGE[0],
                      FALL_RANGE[0]])
    upper = np.array([v[-1] + 0.2, WIDTH_RANGE[1], v[-1] + 0.2, WIDTH_RANGE[1], COMP_RANGE[1], FALL_RANGE[1],
                      FALL_RANGE[1]])
    best = None
    for _, start in grid[:GRID_STARTS]:
        p, cost = levenberg_marquardt(res, start, lower, upper)
        if best is None or cost < best[1]:
            best = (p, cost)
    p, cost = best
    beta = _solve_falls(basis(p), y) * mean
    fit = GmFit(vcn=p[0], wn=p[1], vcp=p[2], wp=p[3], gn=beta[0], gp=beta[1], comp=p[4], flo=beta[2], wlo=p[5],
                fhi=beta[3], whi=p[6], rms_pct=100 * math.sqrt(cost / len(v)))
    if not all(math.isfinite(x) for x in asdict(fit).values()):
        raise FitError("the Gm fit found no finite parameters")
    return fit


def fit_residual(vicm, cm_by_code: dict, rf: float, vdd: float, start: GmFit) -> ResidualFit:
    """Fit the residual output CM current from VICM sweeps of the output CM less VREF (V) at several codes.

    cm_by_code: {code: [CM - VREF at each VICM]}, at least two codes. rf: the TIA's feedback resistance."""
    v = _sweep(vicm)
    rf = _positive(rf, "rf")
    vdd = _positive(vdd, "vdd")
    if not isinstance(cm_by_code, dict) or len(cm_by_code) < 2:
        raise FitError("the residual needs output CM sweeps at two codes at least")
    codes, ys = [], []
    for code, cm in cm_by_code.items():
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 15:
            raise FitError(f"{code!r} is not a trim code 0..15")
        y = curve(cm, f"cm at code {code}")
        if len(y) != len(v):
            raise FitError(f"cm at code {code} has {len(y)} values for {len(v)} VICM steps")
        codes.append(int(code))
        ys.append(y / rf)
    y_all = np.concatenate(ys)

    def design(p):
        b = _residual_basis(v, vdd, *p)
        return np.vstack([np.hstack([b, b * (c - RESET_CODE)]) for c in codes])

    def res(p):
        x = design(p)
        return (x @ _solve(x, y_all) - y_all) * 1e6  # uA: scaled for the Jacobian

    lower = np.array([v[0] - 0.2, WIDTH_RANGE[0], v[0] - 0.2, WIDTH_RANGE[0]])
    upper = np.array([v[-1] + 0.2, WIDTH_RANGE[1], v[-1] + 0.2, WIDTH_RANGE[1]])
    p, _ = levenberg_marquardt(res, [start.vcn, start.wn, start.vcp, start.wp], lower, upper)
    beta = _solve(design(p), y_all)
    err_mv = (design(p) @ beta - y_all) * rf * 1e3
    fit = ResidualFit(rcn=p[0], rwn=p[1], rcp=p[2], rwp=p[3], offset=list(beta[:6]), per_code=list(beta[6:]),
                      rf=rf, vdd=vdd, rms_mv=float(np.sqrt(np.mean(err_mv ** 2))),
                      worst_mv=float(np.max(np.abs(err_mv))))
    if not np.all(np.isfinite(beta)):
        raise FitError("the residual fit found no finite parameters")
    return fit


# ---- figures ----

def gm_spread_pct(gm) -> float:
    g = curve(gm, "gm", minimum=2)
    mean = float(np.mean(g))
    if not mean > 0:
        raise FitError(f"gm has a mean of {mean!r}")
    return float(np.max(np.abs(g - mean)) / mean * 100)


def gm_error_pct(model, transistors) -> float:
    """Largest |Gm_model - Gm_transistors| over the sweep, in % of the transistors' mean Gm."""
    m = curve(model, "model gm", minimum=2)
    t = curve(transistors, "transistor gm", minimum=2)
    if len(m) != len(t):
        raise FitError(f"the model gives {len(m)} points, the transistors {len(t)}")
    mean = float(np.mean(t))
    if not mean > 0:
        raise FitError(f"the transistors' gm has a mean of {mean!r}")
    return float(np.max(np.abs(m - t)) / mean * 100)


def worst(values: dict) -> tuple:
    """(key, value) of the largest value; every value must be a finite number."""
    if not isinstance(values, dict) or not values:
        raise FitError("no values to pick the worst of")
    for k, x in values.items():
        if isinstance(x, bool) or not isinstance(x, (numbers.Real, np.floating)) or not math.isfinite(x):
            raise FitError(f"{k}: {x!r} is not a finite number")
    key = max(values, key=lambda k: values[k])
    return key, float(values[key])
