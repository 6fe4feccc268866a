# =============================================================================
# flow_report.py  Slack and violations from the flow's reports
# =============================================================================
"""Figures of the trim register's routed layout, read from the OpenROAD flow's reports.

- worst_slack(text, corner): the worst setup or hold slack, in ns, from one OpenSTA session's report (the lines
  "corner NAME", "worst slack max X" and "worst slack min Y" that flow/sta.tcl writes).
- route_violations(log, drc): the detailed router's final violation count; its log and its DRC report must agree.
- check_counts(text): antenna violations and unrouted nets, as flow/checks.tcl writes them.

Every function raises ReportError on a missing, garbled, repeated or non-finite entry, or on a tool error in the
report, rather than return a figure made from it. Run as `python3 -m quarail.flow_report` it prints
slack_slow_ns, slack_fast_ns and violations.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    """A report is missing, garbled or incomplete."""


def _errors(text: str, what: str) -> None:
    found = re.findall(r"(?m)^(?:\[ERROR [^\]]*\].*|Error:.*)$", text)
    if found:
        raise ReportError(f"{what}: the tool reported an error: {found[0]}")


def _one(text: str, pattern: str, what: str) -> str:
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ReportError(f"{what} is missing")
    if len(found) > 1:
        raise ReportError(f"{what} appears {len(found)} times")
    return found[0]


def _finite(word: str, what: str) -> float:
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"{what}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {word} (no constrained path)")
    return value


def worst_slack(text: str, corner: str) -> tuple[float, float, float]:
    """(worst, setup, hold) slack in ns at one corner; worst is the smaller of setup and hold."""
    if text is None:
        raise ReportError(f"no timing report for the {corner} corner")
    _errors(text, f"timing report of the {corner} corner")
    named = _one(text, r"^corner (\S+)\s*$", f"the corner line of the {corner} report")
    if named != corner:
        raise ReportError(f"the {corner} report is of the corner {named}")
    setup = _finite(_one(text, r"^worst slack max (\S+)\s*$", f"setup slack ({corner})"), f"setup slack ({corner})")
    hold = _finite(_one(text, r"^worst slack min (\S+)\s*$", f"hold slack ({corner})"), f"hold slack ({corner})")
    return min(setup, hold), setup, hold


def route_violations(log: str, drc: str) -> int:
    """The detailed router's final violation count, from its log, checked against its DRC report."""
    if log is None or drc is None:
        raise ReportError("the detailed route log or its DRC report is missing")
    _errors(log, "detailed route log")
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", log, re.M)
    if not counts:
        raise ReportError("the detailed route log gives no violation count")
    final = int(counts[-1])
    listed = len(re.findall(r"(?m)^\s*violation type:", drc))
    if drc.strip() and not listed:
        raise ReportError("the DRC report holds text but no violation entry")
    if listed != final:
        raise ReportError(f"the route log counts {final} violations and the DRC report lists {listed}")
    return final


def check_counts(text: str) -> tuple[int, int]:
    """(antenna violations, unrouted nets) from flow/checks.tcl's report."""
    if text is None:
        raise ReportError("no antenna and connectivity report")
    _errors(text, "antenna and connectivity report")
    counts = []
    for key in ("antenna_violations", "unrouted_nets"):
        word = _one(text, rf"^{key} (\S+)\s*$", key)
        if not re.fullmatch(r"\d+", word):
            raise ReportError(f"{key}: {word!r} is not a count")
        counts.append(int(word))
    return counts[0], counts[1]


def _read(path: Path) -> str:
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--route-log", type=Path, required=True)
    parser.add_argument("--drc", type=Path, required=True)
    parser.add_argument("--checks", type=Path, required=True)
    parser.add_argument("--slow", type=Path, required=True)
    parser.add_argument("--fast", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        slow = worst_slack(_read(args.slow), "slow")
        fast = worst_slack(_read(args.fast), "fast")
        drc = route_violations(_read(args.route_log), _read(args.drc))
        antennas, unrouted = check_counts(_read(args.checks))
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, (_, setup, hold) in (("slow", slow), ("fast", fast)):
        print(f"{name} corner, 5 % derate: worst setup slack {setup:.3f} ns, worst hold slack {hold:.3f} ns")
    print(f"routing DRC {drc}, antenna {antennas}, unrouted nets {unrouted}")
    print(f"slack_slow_ns = {slow[0]:.4f}")
    print(f"slack_fast_ns = {fast[0]:.4f}")
    print(f"violations = {drc + antennas + unrouted}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
