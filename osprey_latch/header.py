"""Liberty header facts read from the kit's shipped libraries.

Units, delay and slew thresholds, ``slew_derate_from_library`` and the
``lu_table_template`` index grids are read with liberty-parser from the
header of a shipped ``sg13g2_stdcell_*.lib`` (everything before its first
``cell`` group).  No number here is typed into the code: every measurement
uses these thresholds and grids.
"""
from __future__ import annotations

import dataclasses
import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from .kit import Kit

# Template names in the shipped headers, by what the project uses them for.
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
MPW_TEMPLATE = "mpw_CONSTRAINT_4x4"
REFERENCE_CORNER = "typ_1p20V_25C"

# The shipped 7x7 delay grid cannot keep bilinear interpolation within the
# specification's 5 % of SPICE (8.2) for light loads and fast input slews: delay and
# transition of a small cell bend strongly inside the grid's first load
# interval (0.001 .. 0.0234 pF) and first slew interval (measured:
# reports/grid_study.md, up to 15 % off at typ_1p20V_25C).  The tables are
# therefore measured on the shipped grid refined there: the first slew
# interval split into REFINE_SLEW and the first load interval into
# REFINE_LOAD geometric steps.  Every shipped index value stays in the grid,
# so shipped tables are still compared point for point.
REFINE_SLEW = 3
REFINE_LOAD = 5
# Constraint and pulse-width grids (header_for(..., checks=...)): the product
# uses "refined", the shipped 4x4 / 4 with its first slew interval cut into
# REFINE_CHECK geometric steps on every axis (6x6 / 6; reports/check_grid_study.md);
# "shipped" keeps the 4x4 / 4 to compare with the kit's tables; "dense"
# (a study grid only) also halves every later interval geometrically (8x8 / 8),
# to measure how much of the off-grid check error is interpolation between
# the upper slews (compare/checks.py: the check value bows there).
REFINE_CHECK = 3
DENSE_CHECK_SPLIT = 2

_UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


class HeaderError(ValueError):
    pass


def _unit_scale(text: str, what: str, path: Path) -> float:
    m = re.fullmatch(r"\s*([0-9.]+)\s*([fpnumk]?)(s|F|f|V|A|W|ohm)?\s*", text.strip('"'))
    if not m:
        raise HeaderError(f"{path}: cannot read {what} {text!r}")
    return float(m.group(1)) * _UNIT[m.group(2)]


@dataclass(frozen=True)
class Template:
    name: str
    variables: tuple[str, ...]
    index: tuple[tuple[float, ...], ...]


@dataclass(frozen=True)
class HeaderFacts:
    source: Path
    time_unit: float            # seconds per Liberty time unit
    cap_unit: float             # farads per Liberty capacitance unit
    voltage_unit: float
    current_unit: float
    leakage_power_unit: float
    pulling_resistance_unit: float
    unit_text: dict             # the attribute texts as written (for the writer)
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_upper_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    templates: dict = field(default_factory=dict)
    delay_name: str = DELAY_TEMPLATE       # which template the delay tables use
    constraint_name: str = CONSTRAINT_TEMPLATE   # ... the setup/hold/recovery/removal tables
    mpw_name: str = MPW_TEMPLATE                 # ... the min_pulse_width tables

    # --- grids in Liberty units ---------------------------------------------
    @property
    def delay(self) -> Template:
        return self.templates[self.delay_name]

    @property
    def constraint(self) -> Template:
        return self.templates[self.constraint_name]

    @property
    def mpw(self) -> Template:
        return self.templates[self.mpw_name]

    @property
    def delay_slews(self) -> tuple[float, ...]:
        return self.delay.index[0]

    @property
    def delay_loads(self) -> tuple[float, ...]:
        return self.delay.index[1]

    @property
    def constraint_slews(self) -> tuple[float, ...]:
        return self.constraint.index[0]

    @property
    def mpw_slews(self) -> tuple[float, ...]:
        return self.mpw.index[0]

    @property
    def max_transition(self) -> float:
        return max(self.delay_slews)

    @property
    def max_capacitance(self) -> float:
        return max(self.delay_loads)

    # --- conversions used by the decks -----------------------------------------
    def ramp_time(self, slew: float) -> float:
        """Full 0-100 % time (s) of a linear ramp whose thresholded slew, as the
        library defines it, equals ``slew`` (Liberty time units).

        The library's transition value times ``slew_derate_from_library`` is
        the time between the slew thresholds; a linear ramp spends
        (upper-lower)/100 of its full time between them.
        """
        span = (self.slew_upper_threshold_pct_rise - self.slew_lower_threshold_pct_rise) / 100.0
        return slew * self.time_unit * self.slew_derate_from_library / span

    def slew_from_threshold_time(self, seconds: float) -> float:
        """Liberty transition value (time units) from a time measured between
        the slew thresholds."""
        return seconds / self.slew_derate_from_library / self.time_unit

    def span_fraction(self, rise: bool = True) -> float:
        if rise:
            return (self.slew_upper_threshold_pct_rise - self.slew_lower_threshold_pct_rise) / 100.0
        return (self.slew_upper_threshold_pct_fall - self.slew_lower_threshold_pct_fall) / 100.0


def _header_text(path: Path) -> str:
    text = path.read_text()
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    if not m:
        raise HeaderError(f"{path}: no cell group found; is this a Liberty library?")
    return text[: m.start()] + "\n}\n"


@functools.lru_cache(maxsize=None)
def read_header(path: Path) -> HeaderFacts:
    lib = parse_liberty(_header_text(path))

    def attr(name: str):
        v = lib[name]
        if v is None:
            raise HeaderError(f"{path}: header has no {name}")
        return v

    def num(name: str) -> float:
        return float(attr(name))

    cap = lib.get_attributes("capacitive_load_unit")
    if not cap:
        raise HeaderError(f"{path}: header has no capacitive_load_unit")
    cap_val = cap[0]
    cap_num, cap_unit_name = float(cap_val[0]), str(cap_val[1]).strip('"').lower()
    cap_scale = cap_num * {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}[cap_unit_name]

    templates = {}
    for g in lib.get_groups("lu_table_template"):
        name = str(g.args[0]).strip('"')
        variables, index = [], []
        for i in (1, 2, 3):
            v = g[f"variable_{i}"]
            if v is None:
                break
            variables.append(str(v))
            idx = g.get_array(f"index_{i}")
            index.append(tuple(float(x) for x in idx.flatten()))
        templates[name] = Template(name, tuple(variables), tuple(index))
    for need in (DELAY_TEMPLATE, CONSTRAINT_TEMPLATE, MPW_TEMPLATE):
        if need not in templates:
            raise HeaderError(f"{path}: header has no lu_table_template ({need})")

    unit_text = {k: str(attr(k)).strip('"') for k in
                 ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                  "pulling_resistance_unit")}
    unit_text["capacitive_load_unit"] = (cap_num, cap_unit_name)
    return HeaderFacts(
        source=path,
        time_unit=_unit_scale(unit_text["time_unit"], "time_unit", path),
        cap_unit=cap_scale,
        voltage_unit=_unit_scale(unit_text["voltage_unit"], "voltage_unit", path),
        current_unit=_unit_scale(unit_text["current_unit"], "current_unit", path),
        leakage_power_unit=_unit_scale(unit_text["leakage_power_unit"], "leakage_power_unit", path),
        pulling_resistance_unit=_unit_scale(unit_text["pulling_resistance_unit"], "pulling_resistance_unit", path),
        unit_text=unit_text,
        input_threshold_pct_rise=num("input_threshold_pct_rise"),
        input_threshold_pct_fall=num("input_threshold_pct_fall"),
        output_threshold_pct_rise=num("output_threshold_pct_rise"),
        output_threshold_pct_fall=num("output_threshold_pct_fall"),
        slew_lower_threshold_pct_rise=num("slew_lower_threshold_pct_rise"),
        slew_upper_threshold_pct_rise=num("slew_upper_threshold_pct_rise"),
        slew_lower_threshold_pct_fall=num("slew_lower_threshold_pct_fall"),
        slew_upper_threshold_pct_fall=num("slew_upper_threshold_pct_fall"),
        slew_derate_from_library=num("slew_derate_from_library"),
        templates=templates,
    )


def _subdivide(index: tuple[float, ...], parts: int) -> tuple[float, ...]:
    """``index`` with its first interval cut into ``parts`` geometric steps
    (values rounded to 4 significant digits)."""
    a, b = index[0], index[1]
    inner = tuple(float(f"{a * (b / a) ** (k / parts):.4g}") for k in range(1, parts))
    return (a,) + inner + tuple(index[1:])


def refined(h: HeaderFacts) -> HeaderFacts:
    """The header facts with the refined delay template added and selected
    (see REFINE_SLEW / REFINE_LOAD); every shipped template is kept."""
    t = h.templates[DELAY_TEMPLATE]
    slews = _subdivide(t.index[0], REFINE_SLEW)
    loads = _subdivide(t.index[1], REFINE_LOAD)
    name = f"TIMING_DELAY_{len(slews)}x{len(loads)}_refined"
    rt = Template(name, t.variables, (slews, loads))
    return dataclasses.replace(h, templates={**h.templates, name: rt}, delay_name=name)


def _with_check_grids(h: HeaderFacts, base_c: Template, base_m: Template, split, suffix: str) -> HeaderFacts:
    """``h`` with constraint and pulse-width templates whose every index is
    ``split(index)`` of ``base_c`` / ``base_m``, added and selected."""
    cidx = tuple(split(ix) for ix in base_c.index)
    midx = tuple(split(ix) for ix in base_m.index)
    cname = "CONSTRAINT_" + "x".join(str(len(ix)) for ix in cidx) + suffix
    mname = "mpw_CONSTRAINT_" + "x".join(str(len(ix)) for ix in midx) + suffix
    new = {cname: Template(cname, base_c.variables, cidx), mname: Template(mname, base_m.variables, midx)}
    return dataclasses.replace(h, templates={**h.templates, **new}, constraint_name=cname, mpw_name=mname)


def refined_checks(h: HeaderFacts) -> HeaderFacts:
    """The header facts with refined constraint and pulse-width templates added
    and selected (see REFINE_CHECK); every other template is kept."""
    return _with_check_grids(h, h.templates[CONSTRAINT_TEMPLATE], h.templates[MPW_TEMPLATE],
                             lambda ix: _subdivide(ix, REFINE_CHECK), "_refined")


def _split_upper(index: tuple[float, ...], first: int, parts: int) -> tuple[float, ...]:
    """``index`` with every interval from the ``first``-th on cut into ``parts``
    geometric steps (values rounded to 4 significant digits)."""
    out = list(index[:first + 1])
    for a, b in zip(index[first:], index[first + 1:]):
        out += [float(f"{a * (b / a) ** (k / parts):.4g}") for k in range(1, parts)] + [b]
    return tuple(out)


def dense_checks(h: HeaderFacts) -> HeaderFacts:
    """The refined check grids (see :func:`refined_checks`) with every interval
    after the refined first one cut into DENSE_CHECK_SPLIT geometric steps."""
    r = refined_checks(h)
    return _with_check_grids(r, r.constraint, r.mpw,
                             lambda ix: _split_upper(ix, REFINE_CHECK, DENSE_CHECK_SPLIT), "_dense")


def header_for(kit: Kit, corner_name: str = REFERENCE_CORNER, grid: str = "refined",
               checks: str = "refined") -> HeaderFacts:
    """Header facts from a shipped library; ``grid`` "refined" (the project's
    delay grid) or "shipped" (the 7x7 template; the refined template is still
    listed, so libraries of either grid share one header).  ``checks``
    "refined" (the product's constraint / pulse-width grid: the shipped 4x4 / 4
    with its first slew interval cut in REFINE_CHECK steps, 6x6 / 6, since the
    4x4 grid misses the off-grid rule inside that interval:
    reports/check_grid_study.md) or "shipped" (the 4x4 / 4 templates, to compare
    with the kit's own tables)."""
    h = refined(read_header(kit.shipped_lib(corner_name)))
    if grid == "shipped":
        h = dataclasses.replace(h, delay_name=DELAY_TEMPLATE)
    elif grid != "refined":
        raise HeaderError(f"grid {grid!r} is not 'refined' or 'shipped'")
    if checks == "refined":
        h = refined_checks(h)
    elif checks == "dense":
        h = dense_checks(h)
    elif checks != "shipped":
        raise HeaderError(f"checks {checks!r} is not 'refined', 'dense' or 'shipped'")
    return h


def for_grid(h: HeaderFacts, slews, loads) -> HeaderFacts:
    """The variant of ``h`` whose delay template has exactly this grid."""
    for name, t in h.templates.items():
        if len(t.index) == 2 and t.variables == h.delay.variables and \
                tuple(t.index[0]) == tuple(slews) and tuple(t.index[1]) == tuple(loads):
            return dataclasses.replace(h, delay_name=name)
    raise HeaderError(f"no delay template with slews {list(slews)} and loads {list(loads)}")


def for_check_grid(h: HeaderFacts, constraint_slews, mpw_slews) -> HeaderFacts:
    """The variant of ``h`` whose constraint and pulse-width templates have
    exactly these grids (``h`` itself when its selected templates do)."""
    def find(cur: Template, slews) -> str:
        want = (tuple(slews),) * len(cur.index)
        if tuple(map(tuple, cur.index)) == want:
            return cur.name
        for name, t in sorted(h.templates.items()):
            if t.variables == cur.variables and tuple(map(tuple, t.index)) == want:
                return name
        raise HeaderError(f"no template like {cur.name} with index {list(slews)}")
    return dataclasses.replace(h, constraint_name=find(h.constraint, constraint_slews),
                               mpw_name=find(h.mpw, mpw_slews))
