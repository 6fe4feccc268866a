# ------------------------------------------------------------------------------------------------------------
# session.py  What the trim and model benches share: their environment, numbers, sweep and operating points
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import math
import os
from dataclasses import dataclass

from quarail import trim

# Operating points: source stepping alone ("ramp") takes about a third of the time of ngspice's default order
# (direct, then gmin stepping, then source stepping), but fails on slow devices, which start with the default
# order (with rshunt on every node it converges there). A session in which one still fails runs again, whole,
# with the next order. An operating point that only a transient found ("Transient op") fails the session, since
# it need not have settled.
OP_METHODS = {"default": [], "patient": ["option itl1=500 itl6=500"],
              "ramp": ["option noopiter gminsteps=0"]}
OP_ORDER = {"ss": ("default", "patient", "ramp")}
OP_ORDER_OTHER = ("ramp", "default", "patient")
OP_FAILED = ("source stepping failed", "transient op started")


class BenchError(Exception):
    """A simulation failed or left results that cannot be read."""


def env(name: str, bench: str) -> str:
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchError(f"{name} is not set: the {bench} bench runs under signoff (command bench '{bench}')")
    return value


def number(text: str, what: str) -> float:
    try:
        x = float(text)
    except ValueError:
        raise BenchError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(x):
        raise BenchError(f"{what}: {text!r} is not finite")
    return x


def op_order(process: str) -> tuple[str, ...]:
    """Operating-point methods in the order a session tries them, for the run's process."""
    return OP_ORDER.get(process, OP_ORDER_OTHER)


def op_failed(log: str) -> bool:
    """Whether an ngspice log shows an operating point that failed or that only a transient found."""
    low = log.lower()
    return any(k in low for k in OP_FAILED)


def sweep_spec(vdd: float) -> tuple[float, float, float, int]:
    """DC sweep of VICM from 0.1 V to vdd - 0.1 V: (start, stop, step, points), step at most 25 mV.

    The stop given to ngspice lies 1/1000 of a step past the last point, so that rounding of the step cannot
    drop that point (the count of points read back is checked)."""
    plan = trim.vicm_steps(vdd)
    step = (plan[-1] - plan[0]) / (len(plan) - 1)
    return plan[0], plan[-1] + step / 1000, step, len(plan)


@dataclass(frozen=True)
class Run:
    """The run that signoff hands a command bench: its folder, header, netlist and corner."""
    dir: str
    header: str
    netlist: str
    corner: str
    process: str
    vdd: float
    temp: float
    ibias: float


def run_env(bench: str) -> Run:
    return Run(dir=env("SIGNOFF_DIR", bench), header=env("SIGNOFF_HEADER", bench),
               netlist=env("SIGNOFF_NETLIST", bench), corner=env("SIGNOFF_CORNER", bench),
               process=env("SIGNOFF_PROCESS", bench),
               vdd=number(env("SIGNOFF_VDD", bench), "SIGNOFF_VDD"),
               temp=number(env("SIGNOFF_TEMP", bench), "SIGNOFF_TEMP"),
               ibias=number(env("SIGNOFF_IBIAS", bench), "SIGNOFF_IBIAS"))
