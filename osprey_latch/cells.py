"""Cell descriptions: pins and their roles, function, state kind, and the arcs
to characterise with the side inputs each arc holds.

One TOML file per cell in ``osprey_latch/cells/``.  At load time every cell is
confirmed against the kit: its name must be in ``doc/sg13g2_stdcell.celllist``
and its pin order must equal the ``.subckt`` line in ``sg13g2_stdcell.spice``.
"""
from __future__ import annotations

import functools
import tomllib
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from . import boolean
from .kit import Kit

SEQUENTIAL = ("sg13g2_lgcp_1", "sg13g2_slgcp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1",
              "sg13g2_sdfrbp_1", "sg13g2_sdfbbp_1", "sg13g2_dfrbp_2")
COMBINATIONAL = ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_nor2_1",
                 "sg13g2_and2_1", "sg13g2_or2_1", "sg13g2_xor2_1", "sg13g2_xnor2_1",
                 "sg13g2_a21oi_1", "sg13g2_o21ai_1")
DEFAULT_CELLS = SEQUENTIAL + COMBINATIONAL
KINDS = ("ff", "latch", "clock_gate", "combinational")
ROLES = ("output", "clock", "data", "reset", "set", "scan_in", "scan_enable", "gate",
         "enable", "test_enable", "logic")
EDGE_TYPES = ("rising_edge", "falling_edge")
ASYNC_TYPES = ("clear", "preset")
CHECK_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling",
               "recovery_rising", "recovery_falling", "removal_rising", "removal_falling")
CHECK_KEYS = {"pin", "related_pin", "types", "hold", "cases", "when", "sdf_cond", "data"}
MPW_KEYS = {"pin", "pulses", "hold", "data"}


class CellError(ValueError):
    """A cell description that is wrong or does not match the kit (names the cell)."""


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    role: str
    function: str | None = None
    signal_type: str | None = None
    nextstate_type: str | None = None


@dataclass(frozen=True)
class OutputArc:
    """One Liberty ``timing`` group on an output pin."""
    output: str
    timing_type: str
    timing_sense: str
    tables: tuple[str, ...]        # subset of ("cell_rise", "cell_fall") measured


@dataclass(frozen=True)
class DelayArc:
    cell: str
    related_pin: str
    timing_type: str                # as written on the description entry
    hold: dict
    data: str | None = None         # edge arcs: pin toggled between edges
    load: dict | None = None        # async arcs: how the state is loaded before
    when: str | None = None
    sdf_cond: str | None = None
    outputs: tuple[OutputArc, ...] = ()
    covers: tuple[str, ...] = ()    # a default arc: keys of the conditional arcs it stands for

    @property
    def key(self) -> str:
        """A stable identifier, e.g. ``CLK.rising_edge.SCE``."""
        if self.covers:
            return f"{self.related_pin}.{self.timing_type}.default"
        w = (self.when or "").replace("!", "n").replace("&", "_").replace("*", "_") or "any"
        return f"{self.related_pin}.{self.timing_type}.{w}"


@dataclass
class Cell:
    name: str
    kind: str
    footprint: str
    spice_pins: list[str]
    pins: dict[str, Pin]
    idle: dict[str, int]
    delay_arcs: list[DelayArc]
    state: dict = field(default_factory=dict)      # [ff] / [latch] / [clock_gate]
    test_cell: dict | None = None
    checks: list[dict] = field(default_factory=list)   # [[check]] entries, validated (see _checks)
    source: Path | None = None
    mpw: list[dict] = field(default_factory=list)      # [[mpw]] entries, validated (see _mpw)

    @property
    def inputs(self) -> list[str]:
        return [p for p in self.spice_pins if self.pins[p].direction == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p for p in self.spice_pins if self.pins[p].direction == "output"]

    def pins_with_role(self, role: str) -> list[str]:
        return [p for p in self.spice_pins if self.pins[p].role == role]

    def function_of(self, output: str) -> str:
        f = self.pins[output].function
        if f is None:
            raise CellError(f"{self.name}: output {output} has no function")
        return f

    @property
    def default_arcs(self) -> list[DelayArc]:
        """One unconditional arc per (related pin, timing type) whose measured
        arcs are all conditional (scan flops' CLK->Q for SCE = 0 and 1, the
        xor/xnor and a21oi/o21ai side-input states).

        Its tables are the element-wise maximum of the conditional arcs'
        tables (written by the Liberty writer; nothing extra is measured), so
        a tool that cannot use ``when``/``COND`` -- Icarus ignores COND in
        an SDF -- still gets the worst case of the measured states.
        """
        groups: dict[tuple[str, str], list[DelayArc]] = {}
        for a in self.delay_arcs:
            groups.setdefault((a.related_pin, a.timing_type), []).append(a)
        out = []
        for (rp, tt), arcs in groups.items():
            if any(a.when is None for a in arcs):
                continue
            outs = []
            for o in arcs[0].outputs:
                same = [oa for a in arcs for oa in a.outputs if oa.output == o.output]
                senses = {oa.timing_sense for oa in same}
                tables = tuple(t for t in ("cell_rise", "cell_fall") if any(t in oa.tables for oa in same))
                outs.append(OutputArc(o.output, o.timing_type, senses.pop() if len(senses) == 1 else "non_unate",
                                      tables))
            out.append(DelayArc(self.name, rp, tt, {}, arcs[0].data, arcs[0].load, None, None, tuple(outs),
                                covers=tuple(a.key for a in arcs)))
        return out

    def async_pins(self) -> dict[str, tuple[str, int]]:
        """Asynchronous pins: name -> (``clear`` | ``preset``, active level)."""
        out = {}
        for kind in ("clear", "preset"):
            expr = self.state.get(kind)
            if expr:
                e = boolean.parse(expr)
                (pin,) = e.variables()
                active = next(v for v in (0, 1) if e.eval({pin: v}))
                out[pin] = (kind, active)
        return out


def cells_dir() -> Path:
    return Path(str(resources.files("osprey_latch") / "cells"))


def _err(path: Path, name: str, msg: str) -> CellError:
    return CellError(f"cell {name} ({path}): {msg}")


def _load_file(path: Path) -> Cell:
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise CellError(f"{path}: not valid TOML: {e}") from None
    name = data.get("cell", path.stem)
    kind = data.get("kind")
    if kind not in KINDS:
        raise _err(path, name, f"kind {kind!r} is not one of {', '.join(KINDS)}")
    spice_pins = list(data.get("pins", []))
    pins = {}
    for p in spice_pins:
        entry = data.get("pin", {}).get(p)
        if entry is None:
            raise _err(path, name, f"pin {p} is listed but has no [pin.{p}] table")
        role = entry.get("role")
        if role not in ROLES:
            raise _err(path, name, f"pin {p}: role {role!r} is not one of {', '.join(ROLES)}")
        if entry.get("direction") not in ("input", "output"):
            raise _err(path, name, f"pin {p}: direction must be input or output")
        pins[p] = Pin(p, entry["direction"], role, entry.get("function"),
                      entry.get("signal_type"), entry.get("nextstate_type"))
    extra = set(data.get("pin", {})) - set(spice_pins)
    if extra:
        raise _err(path, name, f"[pin.{sorted(extra)[0]}] is not in the pins list")
    idle = {k: int(v) for k, v in data.get("idle", {}).items()}
    inputs = [p for p in spice_pins if pins[p].direction == "input"]
    for p in inputs:
        if p not in idle:
            raise _err(path, name, f"[idle] has no value for input {p}")
    state = data.get(kind, {}) if kind != "combinational" else {}
    cell = Cell(name, kind, data.get("footprint", name), spice_pins, pins, idle, [],
                state, data.get("test_cell"), data.get("check", []), path)
    cell.delay_arcs = _delay_arcs(cell, data.get("delay", []), path)
    cell.checks = _checks(cell, data.get("check", []), path)
    cell.mpw = _mpw(cell, data.get("mpw", []), path)
    return cell


def closing_edge(cell: Cell, related_pin: str) -> str:
    """``rising`` or ``falling``: the edge of ``related_pin`` at which the
    state element captures (flop) or closes (latch, clock-gate latch)."""
    if cell.kind == "ff":
        e = boolean.parse(cell.state.get("clocked_on", ""))
        if e.variables() != [related_pin]:
            raise CellError(f"cell {cell.name}: {related_pin} is not the clock (clocked_on = "
                            f"{cell.state.get('clocked_on')!r})")
        return "rising" if e.eval({related_pin: 1}) else "falling"
    if cell.kind == "latch":
        e = boolean.parse(cell.state.get("enable", ""))
        if e.variables() != [related_pin]:
            raise CellError(f"cell {cell.name}: {related_pin} is not the latch enable "
                            f"({cell.state.get('enable')!r})")
        return "falling" if e.eval({related_pin: 1}) else "rising"
    if cell.kind == "clock_gate":
        if cell.pins[related_pin].role != "clock":
            raise CellError(f"cell {cell.name}: {related_pin} is not the clock")
        if not str(cell.state.get("clock_gating_integrated_cell", "")).startswith("latch_posedge"):
            raise CellError(f"cell {cell.name}: only latch_posedge clock gates are supported")
        return "rising"      # the internal latch is transparent while CLK is low
    raise CellError(f"cell {cell.name}: a {cell.kind} cell has no timing checks")


def _pin_values(cell: Cell, path: Path, where: str, d, what: str) -> dict:
    if not isinstance(d, dict):
        raise _err(path, cell.name, f"{where}: {what} must be a table of pin = 0/1")
    for k, v in d.items():
        if k not in cell.pins or cell.pins[k].direction != "input":
            raise _err(path, cell.name, f"{where}: {what} names {k!r}, which is not an input")
        if v not in (0, 1):
            raise _err(path, cell.name, f"{where}: {what} {k} = {v!r} is not 0 or 1")
    return {k: int(v) for k, v in d.items()}


def _checks(cell: Cell, entries: list, path: Path) -> list[dict]:
    """Validate ``[[check]]`` entries (timing checks measured by root search).

    Keys: ``pin`` (constrained), ``related_pin``, ``types`` (Liberty
    timing_types, e.g. ``["setup_rising", "hold_rising"]``; the edge must be
    the related pin's capturing/closing edge), ``hold`` (side inputs),
    optional ``cases`` (a list of side-input tables; every case is measured
    and the table keeps the larger value per point), ``when``/``sdf_cond``
    (both or neither), and for recovery/removal ``data`` (the pin that carries
    the value opposite to the one the asynchronous pin forces).
    """
    out = []
    for n, e in enumerate(entries):
        where = f"[[check]] #{n + 1}"
        if not isinstance(e, dict):
            raise _err(path, cell.name, f"{where}: must be a table")
        unknown = set(e) - CHECK_KEYS
        if unknown:
            raise _err(path, cell.name, f"{where}: unknown key {sorted(unknown)[0]!r}")
        pin, rp = e.get("pin"), e.get("related_pin")
        for what, p in (("pin", pin), ("related_pin", rp)):
            if p not in cell.pins or cell.pins[p].direction != "input":
                raise _err(path, cell.name, f"{where}: {what} {p!r} is not an input")
        where = f"[[check]] {pin} vs {rp}"
        types = e.get("types")
        if not isinstance(types, list) or not types:
            raise _err(path, cell.name, f"{where}: types must be a non-empty list")
        edge = closing_edge(cell, rp)
        for t in types:
            if t not in CHECK_TYPES:
                raise _err(path, cell.name, f"{where}: type {t!r} is not one of {', '.join(CHECK_TYPES)}")
            if not t.endswith("_" + edge):
                raise _err(path, cell.name, f"{where}: {t} is not at the {edge} edge of {rp}, where the "
                                            f"{cell.kind} captures/closes")
        hold = _pin_values(cell, path, where, e.get("hold", {}), "hold")
        cases = e.get("cases", [{}])
        if not isinstance(cases, list) or not cases:
            raise _err(path, cell.name, f"{where}: cases must be a non-empty list of tables")
        cases = [_pin_values(cell, path, where, c, "a case") for c in cases]
        for c in cases:
            if pin in c or pin in hold or rp in c or rp in hold:
                raise _err(path, cell.name, f"{where}: hold/cases may not set {pin} or {rp}")
        if ("when" in e) != ("sdf_cond" in e):
            raise _err(path, cell.name, f"{where}: give both when and sdf_cond, or neither")
        if "when" in e:
            boolean.parse(e["when"])
        asyncs = cell.async_pins()
        is_async = any(t.startswith(("recovery", "removal")) for t in types)
        if is_async:
            if pin not in asyncs:
                raise _err(path, cell.name, f"{where}: recovery/removal needs an asynchronous pin, not {pin}")
            if any(not t.startswith(("recovery", "removal")) for t in types):
                raise _err(path, cell.name, f"{where}: do not mix recovery/removal with setup/hold")
            if e.get("data") not in cell.pins:
                raise _err(path, cell.name, f"{where}: recovery/removal needs data = <pin>")
        elif pin in asyncs:
            raise _err(path, cell.name, f"{where}: {pin} is asynchronous; use recovery/removal types")
        out.append(dict(pin=pin, related_pin=rp, types=list(types), hold=hold, cases=cases,
                        when=e.get("when"), sdf_cond=e.get("sdf_cond"), data=e.get("data")))
    return out


def _mpw(cell: Cell, entries: list, path: Path) -> list[dict]:
    """Validate ``[[mpw]]`` entries: ``pin``, ``pulses`` (``high``/``low``),
    ``hold`` (side inputs) and ``data`` (the data/enable pin whose value the
    pulse must pass into the state; not needed for an asynchronous pin)."""
    out = []
    asyncs = cell.async_pins()
    for n, e in enumerate(entries):
        where = f"[[mpw]] #{n + 1}"
        if not isinstance(e, dict):
            raise _err(path, cell.name, f"{where}: must be a table")
        unknown = set(e) - MPW_KEYS
        if unknown:
            raise _err(path, cell.name, f"{where}: unknown key {sorted(unknown)[0]!r}")
        pin = e.get("pin")
        if pin not in cell.pins or cell.pins[pin].direction != "input":
            raise _err(path, cell.name, f"{where}: pin {pin!r} is not an input")
        where = f"[[mpw]] {pin}"
        pulses = e.get("pulses")
        if not isinstance(pulses, list) or not pulses or any(p not in ("high", "low") for p in pulses):
            raise _err(path, cell.name, f"{where}: pulses must list 'high' and/or 'low'")
        hold = _pin_values(cell, path, where, e.get("hold", {}), "hold")
        data = e.get("data")
        if pin in asyncs:
            active = asyncs[pin][1]
            if pulses != [("high" if active else "low")]:
                raise _err(path, cell.name, f"{where}: an asynchronous pin takes only its active pulse "
                                            f"({'high' if active else 'low'})")
        if data is not None and data not in cell.pins:
            raise _err(path, cell.name, f"{where}: data {data!r} is not a pin")
        if pin not in asyncs and cell.kind != "clock_gate" and data is None:
            raise _err(path, cell.name, f"{where}: needs data = <pin>")
        if cell.kind != "clock_gate" or pin in asyncs:
            pass
        else:
            closing_edge(cell, pin)
        out.append(dict(pin=pin, pulses=list(pulses), hold=hold, data=data))
    return out


def _delay_arcs(cell: Cell, entries: list[dict], path: Path) -> list[DelayArc]:
    if cell.kind == "combinational":
        return _combinational_arcs(cell)
    arcs = []
    outputs = cell.outputs
    async_pins = cell.async_pins()
    for e in entries:
        rp, tt = e.get("related_pin"), e.get("timing_type")
        if rp not in cell.pins or cell.pins[rp].direction != "input":
            raise _err(path, cell.name, f"[[delay]] related_pin {rp!r} is not an input")
        hold = {k: int(v) for k, v in e.get("hold", {}).items()}
        for k in hold:
            if k not in cell.pins:
                raise _err(path, cell.name, f"[[delay]] {rp}: hold names unknown pin {k}")
        outs: list[OutputArc] = []
        if tt in EDGE_TYPES:
            if e.get("data") not in cell.pins:
                raise _err(path, cell.name, f"[[delay]] {rp} {tt}: needs data = <pin>")
            for o in outputs:
                outs.append(OutputArc(o, tt, "non_unate", ("cell_rise", "cell_fall")))
        elif tt == "combinational":
            for o in outputs:
                sense = _sense_under(cell, o, rp, hold, path)
                outs.append(OutputArc(o, tt, sense, ("cell_rise", "cell_fall")))
        elif tt in ASYNC_TYPES:
            if rp not in async_pins:
                raise _err(path, cell.name, f"[[delay]] {rp} {tt}: {rp} is not the clear or preset of the state")
            kind, active = async_pins[rp]
            if kind != tt:
                raise _err(path, cell.name, f"[[delay]] {rp}: the state function makes it {kind}, not {tt}")
            forced_iq = 0 if kind == "clear" else 1
            for o in outputs:
                f = cell.function_of(o)
                forced = forced_iq if f == "IQ" else 1 - forced_iq if f == "IQN" else None
                if forced is None:
                    raise _err(path, cell.name, f"output {o} function {f!r} is not IQ/IQN")
                o_type = "clear" if forced == 0 else "preset"
                sense = "positive_unate" if forced == active else "negative_unate"
                outs.append(OutputArc(o, o_type, sense, ("cell_fall",) if forced == 0 else ("cell_rise",)))
            ld = e.get("load") or {}
            if ld.get("clock") not in cell.pins or ld.get("data") not in cell.pins:
                raise _err(path, cell.name, f"[[delay]] {rp} {tt}: needs load = {{ clock = ..., data = ... }}")
        else:
            raise _err(path, cell.name, f"[[delay]] timing_type {tt!r} is not supported")
        arcs.append(DelayArc(cell.name, rp, tt, hold, e.get("data"), e.get("load"),
                             e.get("when"), e.get("sdf_cond"), tuple(outs)))
    return arcs


def _sense_under(cell: Cell, output: str, pin: str, hold: dict, path: Path) -> str:
    """Sense of a transparent/combinational arc from the function with ``hold``."""
    if cell.kind == "latch":
        return "positive_unate"       # data_in -> IQ while enabled
    f = cell.function_of(output)
    if cell.kind == "clock_gate":
        return "positive_unate"       # CLK * int_GATE with int_GATE = 1
    expr = boolean.parse(f)
    env = {v: hold.get(v, cell.idle.get(v, 0)) for v in expr.variables() if v != pin}
    lo, hi = expr.eval({**env, pin: 0}), expr.eval({**env, pin: 1})
    if lo == hi:
        raise _err(path, cell.name, f"{pin} does not control {output} with {env}")
    return "positive_unate" if hi else "negative_unate"


def _combinational_arcs(cell: Cell) -> list[DelayArc]:
    arcs = []
    for o in cell.outputs:
        expr = boolean.parse(cell.function_of(o))
        for pin in cell.inputs:
            sens = boolean.sensitizations(expr, pin)
            conditional = len(sens) > 1
            for side, sense in sens:
                arcs.append(DelayArc(
                    cell.name, pin, "combinational", dict(side),
                    when=boolean.when_text(side) if conditional else None,
                    sdf_cond=boolean.sdf_cond_text(side) if conditional else None,
                    outputs=(OutputArc(o, "combinational", sense, ("cell_rise", "cell_fall")),)))
    return arcs


def confirm_against_kit(cell: Cell, kit: Kit) -> None:
    if cell.name not in kit.celllist():
        raise CellError(f"cell {cell.name}: not in the kit's cell list {kit.celllist_file}")
    sub = kit.subckt_pins().get(cell.name)
    if sub is None:
        raise CellError(f"cell {cell.name}: no .subckt in {kit.cell_netlist}")
    if sub != cell.spice_pins + ["VDD", "VSS"]:
        raise CellError(f"cell {cell.name}: pin order {cell.spice_pins + ['VDD', 'VSS']} in "
                        f"{cell.source} does not match the kit's .subckt {sub}")


@functools.lru_cache(maxsize=None)
def _all_descriptions(directory: Path) -> dict[str, Cell]:
    out = {}
    for f in sorted(directory.glob("*.toml")):
        c = _load_file(f)
        out[c.name] = c
    return out


def load_cell(name: str, kit: Kit | None = None, directory: Path | None = None) -> Cell:
    """The description of ``name``, confirmed against the kit."""
    kit = kit or Kit.from_env()
    directory = directory or cells_dir()
    known = _all_descriptions(directory)
    if name not in known:
        if name in kit.celllist():
            raise CellError(f"cell {name}: the kit has {name} but the project has no description of it "
                            f"({directory / (name + '.toml')})")
        raise CellError(f"cell {name}: the kit has no cell of this name (its cell list {kit.celllist_file}) "
                        f"and the project has no description of it")
    cell = known[name]
    confirm_against_kit(cell, kit)
    return cell


def load_cells(names: list[str] | None = None, kit: Kit | None = None) -> list[Cell]:
    kit = kit or Kit.from_env()
    return [load_cell(n, kit) for n in (names or list(DEFAULT_CELLS))]
