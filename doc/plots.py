#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------
# plots.py  Datasheet curves from sign-off run folders
# ------------------------------------------------------------------------------------------------------------
"""doc/plots.py RUN_SPEC_DIR OUT_DIR: reads gm_sweep, trim and overload runs under RUN_SPEC_DIR (a `signoff run` or
`signoff sim` spec folder) and writes gm_vs_vicm.png, cm_vs_vicm.png and overload_transfer.png into OUT_DIR, and
from the model bench's run model_overload.png."""

from __future__ import annotations

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")


class PlotError(Exception):
    """A run folder or table is missing or cannot be read."""


# ============================================================================================================
# Readers
# ============================================================================================================

def gm_table(run_log: str) -> list[tuple[float, float, float]]:
    """(VICM, Gm channel 0, Gm channel 1) in V and uS, from the table the gm_sweep deck prints."""
    rows, inside = [], False
    with open(run_log, encoding="utf-8", errors="replace") as f:
        for line in f:
            cols = line.split()
            if cols[:5] == ["Index", "v-sweep", "vicm", "gmu0", "gmu1"]:
                inside = True
                continue
            if inside and cols and cols[0].isdigit() and len(cols) == 5:
                rows.append((float(cols[2]), float(cols[3]), float(cols[4])))
            elif inside and rows and cols and not cols[0].startswith("-"):
                break
    if len(rows) < 10:
        raise PlotError(f"{run_log}: no Gm table")
    return rows


def columns(path: str, count: int) -> list[list[float]]:
    """The rows of a wrdata file after its header line, each exactly `count` numbers."""
    rows = []
    with open(path, encoding="utf-8") as f:
        for n, line in enumerate(f):
            cols = line.split()
            if n == 0:
                continue
            if len(cols) != count:
                raise PlotError(f"{path}:{n + 1}: {len(cols)} columns, expected {count}")
            rows.append([float(c) for c in cols])
    return rows


def cm_table(path: str) -> list[tuple[float, float, float]]:
    """(VICM, output CM channel 0, output CM channel 1) in V, from a trim run's corner sweep."""
    rows = [(v, (p0 + n0) / 2, (p1 + n1) / 2) for v, p0, n0, p1, n1 in columns(path, 5)]
    if len(rows) < 10:
        raise PlotError(f"{path}: too few steps")
    return rows


# ============================================================================================================
# Figures
# ============================================================================================================

def finish(fig, ax, xlabel: str, ylabel: str, title: str, caption: str, out: str, ncol: int = 1) -> None:
    """Labels, grid, legend and caption, then the PNG."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=ncol)
    fig.text(0.01, 0.01, caption, fontsize=6)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def plot_gm(spec: str, out: str, caption: str) -> None:
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=110)
    for corner in CORNERS:
        rows = gm_table(os.path.join(spec, "gm_sweep", corner, "run.log"))
        ax.plot([r[0] for r in rows], [r[1] for r in rows], label=f"{corner}, channel 0")
        ax.plot([r[0] for r in rows], [r[2] for r in rows], ":", color=ax.lines[-1].get_color(),
                label=f"{corner}, channel 1")
    finish(fig, ax, "input common mode VICM (V)", "Gm (uS)", "Channel transconductance against VICM", caption, out,
           ncol=2)


def plot_cm(spec: str, out: str, caption: str) -> None:
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=110)
    folder = os.path.join(spec, "trim", "typical")
    for name, label, style in (("corner_s1.txt", "code 8 (untrimmed)", "--"), ("corner_s0.txt", "trimmed", "-")):
        rows = cm_table(os.path.join(folder, name))
        v0 = rows[0][1]
        ax.plot([r[0] for r in rows], [(r[1] - v0) * 1e3 for r in rows], style, label=f"{label}, channel 0")
        ax.plot([r[0] for r in rows], [(r[2] - rows[0][2]) * 1e3 for r in rows], style, alpha=0.5,
                label=f"{label}, channel 1")
    finish(fig, ax, "input common mode VICM (V)", "output CM change from VICM = 0.1 V (mV)",
           "Output common mode against VICM, typical corner", caption, out)


def transfer_table(folder: str, ch: int) -> tuple[float, list[tuple[float, float]]]:
    """(VICM, [(VID, VOUTP - VOUTN)]) of one channel at the middle of the overload bench's three VICM, both
    sides joined, VID rising."""
    found = {}
    for name in os.listdir(folder):
        parts = name[:-4].split("_") if name.endswith(".txt") else []
        if len(parts) == 4 and parts[0] == "transfer" and parts[1] == f"ch{ch}":
            found.setdefault(float(parts[2][4:]), {})[parts[3]] = os.path.join(folder, name)
    if len(found) != 3 or any(set(sides) != {"side0", "side1"} for sides in found.values()):
        raise PlotError(f"{folder}: expected both sides at three VICM for channel {ch}")
    vicm = sorted(found)[1]
    rows = []
    for side in ("side1", "side0"):
        rows += [(vid, vod) for _, vid, vod in columns(found[vicm][side], 3)]
    rows.sort()
    if len(rows) < 20:
        raise PlotError(f"{folder}: too few steps")
    return vicm, rows


def plot_transfer(spec: str, out: str, caption: str) -> None:
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=110)
    for corner in CORNERS:
        vicm, rows = transfer_table(os.path.join(spec, "overload", corner), 0)
        ax.plot([r[0] * 1e3 for r in rows], [r[1] for r in rows], label=f"{corner}, VICM {vicm:g} V")
    finish(fig, ax, "differential input VID (mV)", "VOUTP - VOUTN (V)", "Overload transfer of channel 0", caption,
           out)


def model_transfer(folder: str, prefix: str, k: int) -> list[tuple[float, float]]:
    """[(VID, VOUTP - VOUTN of channel 0)] of the model bench's overload sweeps at its k-th VICM, VID rising."""
    rows = []
    for side in ("neg", "pos"):
        path = os.path.join(folder, f"{prefix}overload_{k}_{side}.txt")
        rows += [(2 * half, vod) for half, vod, _ in columns(path, 3)]
    rows = sorted(set(rows))
    if len(rows) < 20:
        raise PlotError(f"{folder}: too few steps")
    return rows


def plot_model(spec: str, out: str, caption: str) -> None:
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=110)
    folder = os.path.join(spec, "model", "typical")
    for k, label in enumerate(("VICM 0.3 V", "VICM VDD/2", "VICM VDD - 0.3 V")):
        rows = model_transfer(folder, "", k)
        ax.plot([r[0] * 1e3 for r in rows], [r[1] for r in rows], label=f"transistors, {label}")
        rows = model_transfer(folder, "model_", k)
        ax.plot([r[0] * 1e3 for r in rows], [r[1] for r in rows], "--", color=ax.lines[-1].get_color(),
                label=f"model, {label}")
    finish(fig, ax, "differential input VID (mV)", "VOUTP - VOUTN (V)",
           "Overload transfer of channel 0, model against transistors, typical corner", caption, out, ncol=2)


def main(argv: list[str]) -> int:
    if len(argv) != 4:
        print("usage: doc/plots.py RUN_SPEC_DIR OUT_DIR 'run description'")
        return 2
    spec, out_dir, run = argv[1], argv[2], argv[3]
    try:
        plot_gm(spec, os.path.join(out_dir, "gm_vs_vicm.png"),
                f"{run}; gm_sweep bench; every leaf extracted")
        plot_cm(spec, os.path.join(out_dir, "cm_vs_vicm.png"),
                f"{run}; trim bench, typical corner; every leaf extracted")
        plot_transfer(spec, os.path.join(out_dir, "overload_transfer.png"),
                      f"{run}; overload bench; every leaf extracted")
        plot_model(spec, os.path.join(out_dir, "model_overload.png"),
                   f"{run}; model bench, typical corner; every leaf extracted")
    except (OSError, ValueError, PlotError) as err:
        print(f"ERROR: plots: {err}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
