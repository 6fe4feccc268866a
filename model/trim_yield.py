#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------------------
# trim_yield.py  Monte Carlo of the production trim on the model
# ----------------------------------------------------------------------------------------------------------------
"""Trim yield on the channel model: parts drawn around each process corner's fit, trimmed by quarail.trim's
production (sparse) and exhaustive searches."""

from __future__ import annotations

import argparse
import copy
import json
import os
import sys
from collections import Counter
from dataclasses import dataclass, field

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
TRANSISTOR_TRIM = {"tt": "code 9, 13.4 mV at typical", "ss": "code 8, 18.0 mV at slow_cold",
                   "ff": "code 10, 20.0 mV at fast_hot"}
TRANSISTOR_RUN = "the CI sign-off run on commit e50374f"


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


@dataclass
class Outcome:
    """One channel trimmed by one procedure: its code, or the reason it failed, and the shifts at that code."""

    code:     int | None
    reason:   str = ""
    worst:    float = 0.0                              # over the five points, mV
    shifts:   dict = field(default_factory=dict)       # point -> shift, mV
    readings: int = 0


def trim_channel(fits: dict, process: str, channel: str, offset_mv: float, slope: float) -> dict:
    """{search: Outcome} for the production (sparse) and the exhaustive procedure on one drawn channel."""
    trim_fit = fits[(process, "trim")][channel]
    offset_a = offset_mv * 1e-3 / trim_fit.rf  # the residual spans both steps: half the offset a step, twice
    parts = {point: with_mismatch(fits[(process, point)][channel], offset_a, slope) for point in POINTS}

    def reader(plan):
        def read(code):
            p, n = model_fit.outputs(parts["trim"], plan, 0.0, code, parts["trim"].vdd, trim.TRIM_VDD / 2)
            return list(zip(plan, p, n))
        return read

    out = {}
    for search, plan in (("sparse", list(trim.SPARSE_VICM)), ("exhaustive", trim.vicm_steps(trim.TRIM_VDD))):
        try:
            result = trim.trim_part(reader(plan), search=search, vicm=plan, vref=trim.TRIM_VDD / 2)
        except trim.PartFailed as e:
            out[search] = Outcome(None, type(e).__name__)
            continue
        shifts = {point: shift_mv(parts[point], result.code, POINTS[point][0]) for point in POINTS}
        out[search] = Outcome(result.code, "", max(shifts.values()), shifts, result.readings)
    return out


@dataclass
class Tally:
    """One procedure over the parts of one process."""

    held:     int = 0
    worst:    list = field(default_factory=list)       # each part that trimmed: its worst shift
    codes:    Counter = field(default_factory=Counter)
    reasons:  Counter = field(default_factory=Counter)
    at_trim:  list = field(default_factory=list)       # each channel: shift at the trim point
    readings: list = field(default_factory=list)       # each channel

    def add_part(self, outcomes: list) -> bool:
        ok = True
        for o in outcomes:
            if o.code is None:
                self.reasons[o.reason] += 1
                ok = False
                continue
            self.codes[o.code] += 1
            self.at_trim.append(o.shifts["trim"])
            self.readings.append(o.readings)
        if not ok:
            return False
        worst = max(o.worst for o in outcomes)
        self.worst.append(worst)
        held = worst <= LIMIT_MV
        self.held += held
        return held


def _stats(values) -> tuple:
    w = np.array(values) if len(values) else np.array([np.nan])
    return np.median(w), np.percentile(w, 99), np.max(w)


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

    # parts
    tallies, agreement, nominal = {}, {}, []
    for process in processes:
        k = PROCESSES.index(process)
        nominal.append((process, trim_channel(fits, process, "0", 0.0, 0.0)))
        rng = np.random.default_rng([args.seed, k])
        tally = {"sparse": Tally(), "exhaustive": Tally()}
        same, differ, extra, lost, gained = 0, Counter(), [], 0, 0
        for _ in range(args.parts):
            channels = [trim_channel(fits, process, channel, rng.normal(0, SIGMA_OFFSET_MV),
                                     rng.normal(0, SIGMA_SLOPE)) for channel in CHANNELS]
            held = {search: tally[search].add_part([c[search] for c in channels]) for search in tally}
            lost += held["exhaustive"] and not held["sparse"]
            gained += held["sparse"] and not held["exhaustive"]
            for c in channels:
                a, b = c["sparse"], c["exhaustive"]
                if a.code == b.code:
                    same += 1
                elif a.code is None or b.code is None:
                    differ["one procedure fails the channel"] += 1
                else:
                    differ[f"{abs(a.code - b.code)} code" + ("s" if abs(a.code - b.code) > 1 else "")] += 1
                    extra.append(a.shifts["trim"] - b.shifts["trim"])
        tallies[process] = tally
        agreement[process] = (same, differ, extra, lost, gained)

    # record
    total = len(processes) * args.parts
    held = sum(tallies[p]["sparse"].held for p in processes)
    held_every = sum(tallies[p]["exhaustive"].held for p in processes)
    channels = 2 * total
    same = sum(agreement[p][0] for p in processes)
    verdict = "PASS" if held == total else "FAIL"
    missing = [p for p in PROCESSES if p not in processes]
    if missing:
        verdict += f" on {', '.join(processes)} only, {', '.join(missing)} not run"
    sections = iter(range(1, 20))
    n_yield, n_agree, n_codes, n_nominal = (next(sections) for _ in range(4))
    n_missing = next(sections) if missing else None
    n_limits = next(sections)
    lines = [
        "# Trim yield on the channel model",
        "",
        f"Result: **{verdict}**: {held} of {total} parts ({100 * held / total:.2f} %) keep the output common-mode"
        f" shift within {LIMIT_MV:g} mV over 1.14 to 1.32 V and 0 to 70 C after the production trim"
        + (f", for the {' and '.join(processes)} processes. The {' and '.join(missing)} process was not run:"
           f" its model fits were not made (section {n_missing})." if missing else ", at every process.")
        + f" The production procedure (the sparse search) picked the exhaustive search's code on {same} of"
        f" {channels} channels ({100 * same / channels:.2f} %), and the exhaustive search's codes keep"
        f" {held_every} parts.",
        "",
        f"Made by `{args.command}`; {args.parts} parts a process, seed {args.seed}.",
        "The model's equations were evaluated in Python (quarail.model_fit.outputs, equal to the compiled",
        "model/quarail.va in tests/test_model_fit.py) with the fits that the model bench made at each corner of",
        "model/trim_yield.toml (every leaf extracted). Each part has two channels with",
        f"their own draws: residual offset sigma {SIGMA_OFFSET_MV:g} mV, residual slope a code sigma"
        f" {100 * SIGMA_SLOPE:g} %, from the trim bench's 60 mismatch samples in the sign-off run of the time the"
        " study was written (commit f168885). Each channel is"
        f" trimmed twice: by the production procedure ({len(trim.SPARSE_VICM)} VICM steps, codes"
        f" {' and '.join(str(c) for c in trim.SPARSE_CODES)} and the predicted best) and by the exhaustive"
        " search (every code on 41 steps).",
        "",
        f"## {n_yield}. Yield by process",
        "",
        "The worst shift of a part is the larger of its two channels' over the five points of its process, at the"
        " codes of the production procedure. The parts that the exhaustive search's codes keep, and those that"
        " the production procedure loses or gains against it, stand beside them.",
        "",
        "| process | parts | held | yield | median worst shift | 99th percentile | largest | trim failures |"
        " held, exhaustive | lost | gained |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for process in processes:
        t, e = tallies[process]["sparse"], tallies[process]["exhaustive"]
        med, p99, mx = _stats(t.worst)
        fails = ", ".join(f"{r} {c}" for r, c in t.reasons.items()) or "none"
        _, _, _, lost, gained = agreement[process]
        n = args.parts
        lines.append(f"| {process} | {n} | {t.held} | {100 * t.held / n:.2f} % | {med:.1f} mV | {p99:.1f} mV |"
                     f" {mx:.1f} mV | {fails} | {e.held} | {lost} | {gained} |")
    lines += ["", f"## {n_agree}. Agreement with the exhaustive search", "",
              "The channels on which the two procedures pick the same code, the readings that the production"
              " procedure took, and the shift at the trim point (27 C, 1.2 V, 41 steps) that a different pick"
              " added are given in the following table.", "",
              "| process | channels | same code | agreement | differ | readings, median | readings, largest |"
              " added shift, largest |",
              "|---|---|---|---|---|---|---|---|"]
    for process in processes:
        same_p, differ, extra, _, _ = agreement[process]
        n = 2 * args.parts
        t = tallies[process]["sparse"]
        diff = ", ".join(f"{k}: {v}" for k, v in sorted(differ.items())) or "none"
        worst_extra = f"{max(extra):+.1f} mV" if extra else "none"
        lines.append(f"| {process} | {n} | {same_p} | {100 * same_p / n:.2f} % | {diff} |"
                     f" {np.median(t.readings):.0f} | {max(t.readings)} | {worst_extra} |")
    lines += ["", f"## {n_codes}. Codes chosen", "",
              "The codes that each procedure chose, over both channels, are given in the following table.", "",
              "| process | procedure | " + " | ".join(f"code {c}" for c in range(16)) + " |",
              "|---|---|" + "---|" * 16]
    for process in processes:
        for search, name in (("sparse", "production"), ("exhaustive", "exhaustive")):
            codes = tallies[process][search].codes
            lines.append(f"| {process} | {name} | " + " | ".join(str(codes.get(c, 0)) for c in range(16)) + " |")
    lines += ["", f"## {n_nominal}. Nominal parts against the transistors", "",
              "A part without mismatch, channel 0, trimmed by the production procedure, is given in the following"
              f" table, beside the trim bench on the transistors ({TRANSISTOR_RUN}) at the process's sign-off corner.",
              "",
              "| process | code | code, exhaustive | " + " | ".join(f"shift {p}" for p in POINTS)
              + " | trim bench, transistors |",
              "|---|---|---|" + "---|" * len(POINTS) + "---|"]
    for process, outcome in nominal:
        o, e = outcome["sparse"], outcome["exhaustive"]
        lines.append(f"| {process} | {o.code} | {e.code} | " + " | ".join(f"{o.shifts[p]:.1f} mV" for p in POINTS)
                     + f" | {TRANSISTOR_TRIM[process]} |")
    lines += ["", "The shift at the trim point itself (27 C, 1.2 V) after the production trim spread as follows;"
              f" the transistors' 30 samples at typical gave 12.3 to 17.5 mV in {TRANSISTOR_RUN}.", "",
              "| process | least | median | largest |", "|---|---|---|---|"]
    for process in processes:
        values = tallies[process]["sparse"].at_trim
        lo, med, hi = np.percentile(values, [0, 50, 100]) if values else [np.nan] * 3
        lines.append(f"| {process} | {lo:.1f} mV | {med:.1f} mV | {hi:.1f} mV |")
    if missing:
        lines += ["", f"## {n_missing}. Not run", "",
                  f"The {' and '.join(missing)} process was not run: its five fits were not made. At slow devices the"
                  " model bench's DC sweeps of the two-channel macro converge slowly and stop above VICM = 0.9 V"
                  " (doc/failures.md)."]
    lines += ["", f"## {n_limits}. Limits", "",
              "The draws move the residual's offset and its slope a code; the residual's shape, which sets the"
              " shift left at the best code, is the nominal fit's in every part, and the trim units are drawn"
              " matched. The model's spread of the trimmed shift is therefore narrower than the transistors'"
              f" (section {n_nominal}), and its agreement between the procedures is an upper bound for parts whose"
              " units mismatch (tests/test_trim.py lists such misses)."]
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w", encoding="utf-8") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
