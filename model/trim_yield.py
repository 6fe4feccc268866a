#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------------------
# trim_yield.py  Monte Carlo of the production trim on the model
# ----------------------------------------------------------------------------------------------------------------
"""Trim yield on the channel model: parts drawn around each process corner's fit, trimmed by quarail.trim."""

from __future__ import annotations

import argparse
import copy
import json
import os
import sys
from collections import Counter

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from quarail import measure, model_fit, trim  # noqa: E402

PROCESSES = ("tt", "ss", "ff")
POINTS = {"trim": (1.2, 27), "low_cold": (1.14, 0), "low_hot": (1.14, 70), "high_cold": (1.32, 0),
          "high_hot": (1.32, 70)}
CHANNELS = ("0", "1")
LIMIT_MV = 60.0
SIGMA_OFFSET_MV = 5.0
SIGMA_SLOPE = 0.016
TRANSISTOR_TRIM = {"tt": "code 9, 13.5 mV at typical", "ss": "code 8, 18.1 mV at slow_cold",
                   "ff": "code 10, 20.0 mV at fast_hot"}


def load_fits(fits_dir: str, processes) -> dict:
    """{(process, point): {channel: ChannelFit}} from each corner's model_fit.json."""
    fits = {}
    for process in processes:
        for point, (vdd, temp) in POINTS.items():
            path = os.path.join(fits_dir, f"{process}_{point}", "model_fit.json")
            if not os.path.exists(path):
                raise SystemExit(f"trim_yield: {path} is missing: run the model bench at every corner of"
                                 " model/trim_yield.toml first")
            with open(path, encoding="utf-8") as f:
                record = json.load(f)
            if abs(record.get("vdd", 0) - vdd) > 1e-6 or abs(record.get("temp", -99) - temp) > 1e-6:
                raise SystemExit(f"trim_yield: {path} holds {record.get('vdd')} V, {record.get('temp')} C,"
                                 f" expected {vdd} V, {temp} C")
            fits[(process, point)] = {ch: model_fit.ChannelFit.from_dict(record["channels"][ch]) for ch in CHANNELS}
    return fits


def with_mismatch(fit: model_fit.ChannelFit, offset_a: float, slope: float) -> model_fit.ChannelFit:
    """The fit with the residual's offset moved by offset_a (A, half on each hand-over step: +N, -P) and every
    code coefficient scaled by 1 + slope."""
    part = copy.deepcopy(fit)
    offset = list(part.residual.offset)
    offset[2] += offset_a / 2
    offset[3] -= offset_a / 2
    part.residual.offset = offset
    part.residual.per_code = [x * (1 + slope) for x in part.residual.per_code]
    return part


def shift_mv(fit: model_fit.ChannelFit, code: int, vdd: float) -> float:
    vicm = trim.vicm_steps(vdd)
    p, n = model_fit.outputs(fit, vicm, 0.0, code, fit.vdd, vdd / 2)
    return measure.cm_shift(list(p), list(n)) * 1e3


def trim_channel(fits: dict, process: str, channel: str, offset_mv: float, slope: float):
    """(code, worst shift over the five points in mV, shift at each point) or (None, reason, {})."""
    trim_fit = fits[(process, "trim")][channel]
    offset_a = offset_mv * 1e-3 / trim_fit.rf  # the residual spans both steps: half the offset a step, twice
    parts = {point: with_mismatch(fits[(process, point)][channel], offset_a, slope) for point in POINTS}
    plan = trim.vicm_steps(trim.TRIM_VDD)

    def reader(code):
        p, n = model_fit.outputs(parts["trim"], plan, 0.0, code, parts["trim"].vdd, trim.TRIM_VDD / 2)
        return list(zip(plan, p, n))

    try:
        result = trim.trim_part(reader, search="linear", vref=trim.TRIM_VDD / 2)
    except trim.PartFailed as e:
        return None, type(e).__name__, {}
    shifts = {point: shift_mv(parts[point], result.code, POINTS[point][0]) for point in POINTS}
    return result.code, max(shifts.values()), shifts


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("fits", help="folder holding PROCESS_POINT/model_fit.json (signoff sim --out .../spec/model)")
    parser.add_argument("--parts", type=int, default=1000, help="parts a process (two channels each)")
    parser.add_argument("--seed", type=int, default=2026)
    parser.add_argument("--out", default=os.path.join(ROOT, "runs", "trim_yield.md"))
    parser.add_argument("--processes", nargs="+", choices=PROCESSES, default=list(PROCESSES))
    parser.add_argument("--command", default="make trim-yield", help="the command to record in the result")
    args = parser.parse_args()
    processes = [p for p in PROCESSES if p in args.processes]
    fits = load_fits(args.fits, processes)

    rows, nominal, spread, lost_all = [], [], [], 0
    for process in processes:
        k = PROCESSES.index(process)
        code, worst, shifts = trim_channel(fits, process, "0", 0.0, 0.0)
        nominal.append((process, code, worst, shifts))
        rng = np.random.default_rng([args.seed, k])
        worst_part, codes, reasons, held = [], Counter(), Counter(), 0
        trim_point = []
        for _ in range(args.parts):
            part_worst, part_ok = 0.0, True
            for channel in CHANNELS:
                code, worst, shifts = trim_channel(fits, process, channel, rng.normal(0, SIGMA_OFFSET_MV),
                                                   rng.normal(0, SIGMA_SLOPE))
                if code is None:
                    reasons[worst] += 1
                    part_ok = False
                    continue
                codes[code] += 1
                trim_point.append(shifts["trim"])
                part_worst = max(part_worst, worst)
            if part_ok:
                worst_part.append(part_worst)
                if part_worst <= LIMIT_MV:
                    held += 1
            else:
                lost_all += 1
        w = np.array(worst_part) if worst_part else np.array([np.nan])
        rows.append((process, args.parts, held, np.median(w), np.percentile(w, 99), np.max(w), codes, reasons))
        spread.append((process, np.percentile(trim_point, [0, 50, 100]) if trim_point else [np.nan] * 3))

    total = sum(r[1] for r in rows)
    held = sum(r[2] for r in rows)
    verdict = "PASS" if held == total else "FAIL"
    missing = [p for p in PROCESSES if p not in processes]
    if missing:
        verdict += f" on {', '.join(processes)} only, {', '.join(missing)} not run"
    lines = [
        "# Trim yield on the channel model",
        "",
        f"Result: **{verdict}**: {held} of {total} parts ({100 * held / total:.2f} %) keep the output common-mode"
        f" shift within {LIMIT_MV:g} mV over 1.14 to 1.32 V and 0 to 70 C after the production trim"
        + (f", for the {' and '.join(processes)} processes. The {' and '.join(missing)} process was not run:"
           " its model fits were not made (section 3)." if missing else ", at every process."),
        "",
        f"Made by `{args.command}`; {args.parts} parts a process, seed {args.seed}.",
        "The model's equations were evaluated in Python (quarail.model_fit.outputs, equal to the compiled",
        "model/quarail.va in tests/test_model_fit.py) with the fits that the model bench made at each corner of",
        "model/trim_yield.toml (qr_input extracted, the other leaves schematic). Each part has two channels with",
        f"their own draws: residual offset sigma {SIGMA_OFFSET_MV:g} mV, residual slope a code sigma"
        f" {100 * SIGMA_SLOPE:g} %, from the trim bench's 60 mismatch samples in the sign-off run.",
        "",
        "## 1. Yield by process",
        "",
        "The worst shift of a part is the larger of its two channels' over the five points of its process.",
        "",
        "| process | parts | held | yield | median worst shift | 99th percentile | largest | trim failures |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for process, n, ok, med, p99, mx, codes, reasons in rows:
        fails = ", ".join(f"{r} {c}" for r, c in reasons.items()) or "none"
        lines.append(f"| {process} | {n} | {ok} | {100 * ok / n:.2f} % | {med:.1f} mV | {p99:.1f} mV | {mx:.1f} mV |"
                     f" {fails} |")
    lines += ["", "The codes that the procedure chose, over both channels, are given in the following table.", "",
              "| process | " + " | ".join(f"code {c}" for c in range(16)) + " |",
              "|---|" + "---|" * 16]
    for process, *_, codes, _ in rows:
        lines.append(f"| {process} | " + " | ".join(str(codes.get(c, 0)) for c in range(16)) + " |")
    lines += ["", "## 2. Nominal parts against the transistors", "",
              "A part without mismatch, channel 0, is given in the following table, beside the trim bench on the"
              " transistors (sign-off run) at the process's sign-off corner.", "",
              "| process | code | " + " | ".join(f"shift {p}" for p in POINTS) + " | trim bench, transistors |",
              "|---|---|" + "---|" * len(POINTS) + "---|"]
    for process, code, worst, shifts in nominal:
        lines.append(f"| {process} | {code} | " + " | ".join(f"{shifts[p]:.1f} mV" for p in POINTS)
                     + f" | {TRANSISTOR_TRIM[process]} |")
    lines += ["", "The shift at the trim point itself (27 C, 1.2 V) after trim spread as follows; the transistors'"
              " 30 samples at typical gave 12.5 to 18.1 mV.", "",
              "| process | least | median | largest |", "|---|---|---|---|"]
    for process, (lo, med, hi) in spread:
        lines.append(f"| {process} | {lo:.1f} mV | {med:.1f} mV | {hi:.1f} mV |")
    if missing:
        lines += ["", "## 3. Not run", "",
                  f"The {' and '.join(missing)} process was not run: its five fits were not made. At slow devices the"
                  " model bench's DC sweeps of the two-channel macro converge slowly and stop above VICM = 0.9 V"
                  " (doc/failures.md)."]
    lines += ["", "## 4. Limits", "",
              "The draws move the residual's offset and its slope a code; the residual's shape, which sets the"
              " shift left at the best code, is the nominal fit's in every part. The model's spread of the"
              " trimmed shift is therefore narrower than the transistors' (section 2)."]
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w", encoding="utf-8") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
