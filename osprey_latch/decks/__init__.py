"""Render the ``*.sp.j2`` deck templates.

Numbers are written rounded (times to 1 fs, as ``5800p``): an unrounded stop
time such as ``22.121000000000002n`` once made a run crawl and fail.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from ..corners import Corner
from ..kit import Kit

# Transient accuracy (reports/step_study.md, `osprey-latch step-study`): with a
# 100 ps maximum step, truncation-error control alone (reltol 1e-4, trtol 7)
# missed fast output edges (delays off by up to 3.9 %, transitions by up to
# 190 % against a 1 ps-step reference); reltol 1e-5 with trtol 0.3 keeps the
# steps short wherever a node moves and long where nothing does.
RELTOL = 1e-5
TRTOL = 0.3
TMAX_S = 100e-12
# Delay decks of state-holding cells (kind ff, latch, clock_gate) use looser
# tolerances: their delays are long next to the time error reltol leaves (a
# CLK->Q of 60 ps and more against an inverter's 18 ps), so the same 0.5 % bar
# holds at about half the ngspice time.  Measured per cell class against the
# 1 ps-step reference in reports/step_study.md; step-study fails if a class's
# settings break the bar.
STATE_RELTOL = 1e-4
STATE_TRTOL = 0.3


def delay_tolerances(kind: str) -> tuple[float, float]:
    """(reltol, trtol) of the delay decks of a cell of this ``kind``."""
    return (RELTOL, TRTOL) if kind == "combinational" else (STATE_RELTOL, STATE_TRTOL)


def fmt_time(seconds: float) -> str:
    ps = round(seconds * 1e12, 3)
    if ps == 0:
        return "0"
    s = f"{ps:.3f}".rstrip("0").rstrip(".")
    return f"{s}p"


def fmt_volt(v: float) -> str:
    return f"{round(v, 9):.9g}"


def fmt_cap(farad: float) -> str:
    af = round(farad * 1e18, 3)   # attofarads, 1e-3 aF resolution
    s = f"{af:.3f}".rstrip("0").rstrip(".")
    return f"{s}a"


def fmt_g(x: float) -> str:
    return f"{x:g}"


@functools.lru_cache(maxsize=None)
def environment() -> jinja2.Environment:
    env = jinja2.Environment(loader=jinja2.PackageLoader("osprey_latch", "decks"),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                             trim_blocks=False, lstrip_blocks=False)
    env.filters.update(t=fmt_time, v=fmt_volt, c=fmt_cap, g=fmt_g)
    return env


@dataclass
class Source:
    name: str
    node: str
    pwl: list[tuple[float, float]] | None = None
    dc: float = 0.0


@dataclass
class Instance:
    name: str
    nodes: list[str]
    subckt: str


@dataclass
class Cap:
    name: str
    node: str
    farad: float


@dataclass
class Tran:
    step: float
    stop: float
    max: float = TMAX_S


@dataclass
class Deck:
    """Everything a transient deck holds; :meth:`render` gives the text."""
    title: str
    corner: Corner
    kit: Kit
    netlist: Path
    sources: list[Source] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)
    caps: list[Cap] = field(default_factory=list)
    measures: list[dict] = field(default_factory=list)
    tran: Tran | None = None
    reltol: float = RELTOL
    trtol: float = TRTOL
    nodesets: list[tuple[str, float]] = field(default_factory=list)   # (node, volts): the state at t = 0
    # (name, out node, in node): an ideal unity-gain copy v(out) = v(in); only
    # study.sp.j2 writes them (tran.sp.j2, every product deck, has none)
    sensors: list[tuple[str, str, str]] = field(default_factory=list)

    def render(self, template: str = "tran.sp.j2") -> str:
        return environment().get_template(template).render(
            title=self.title, corner=self.corner, kit=self.kit, netlist=self.netlist,
            sources=self.sources, instances=self.instances, caps=self.caps,
            measures=self.measures, tran=self.tran, reltol=self.reltol, trtol=self.trtol,
            nodesets=self.nodesets, sensors=self.sensors)

    def measure_names(self) -> list[str]:
        return [m["name"] for m in self.measures]
