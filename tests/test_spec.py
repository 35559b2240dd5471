"""The specification's values in one place (osprey_latch/spec.py, the corner
file) compared with what the osprey-latch specification states: its bars, each
corner's name and the shipped headers, the header thresholds and derate, the
kit's per-pin limits (on the libraries CI writes), the SDC of every Tcl
script, and the corner <-> RC pairing.

The shipped values are read here with plain regular expressions from the
kit's files, not through osprey_latch.header, so a mistake there shows.

Each comparison is one function returning its mismatches over all its items
(corners, headers, pins, script lines), one line naming each; the real data
gives none, and the same data with one item moved by one unit of its last
written digit, either way, gives exactly that item.
"""
from __future__ import annotations

import dataclasses
import inspect
import re
from decimal import Decimal
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from osprey_latch import catalogue, gate, spec, unmet
from osprey_latch.corners import RC_CORNERS, load_corners
from osprey_latch.kit import Kit
from unmet import ValuesDiffer, agree, marks

ROOT = Path(__file__).resolve().parents[1]
SIDES = (+1, -1)


def _moved(written: str, side: int) -> str:
    """A number as written, moved by one unit of its last written digit
    ("1.32" -> "1.33" / "1.31", "-40" -> "-39" / "-41")."""
    d = Decimal(written)
    return str(d + side * Decimal(1).scaleb(d.as_tuple().exponent))


def _moved_attr(text: str, name: str, side: int) -> tuple[str, float]:
    """``text`` with the one ``name : <number>;`` line moved by one written digit, and the new value."""
    found = list(re.finditer(rf"^(\s*{name}\s*:\s*)([-\d.]+)(\s*;)", text, re.M))
    assert len(found) == 1, name
    m = found[0]
    new = _moved(m.group(2), side)
    return text[:m.start(2)] + new + text[m.end(2):], float(new)


# --- the specification's bars (8.1-8.3, 9.7) -----------------------------------
def test_specification_bars():
    # the specification's items: median <= 25 % (plain) / 10 % (extracted) against the
    # shipped tables, worst <= 5 % off-grid, paths <= 10 %, CI within 60 min on 2 cores
    assert (spec.MEDIAN_PLAIN_PCT, spec.MEDIAN_EXTRACTED_PCT) == (25.0, 10.0)
    assert spec.OFFGRID_WORST_PCT == 5.0 and spec.PATH_WORST_PCT == 10.0
    assert (spec.CI_MINUTES, spec.CI_CORES) == (60.0, 2)
    # the project's own bars (step and delay speed, checks speed and runs)
    assert spec.STEP_DELAY_PCT == 0.5 and spec.DELAY_SPEED_S == 120.0
    assert spec.CHECK_SPEED_S == 300.0 and spec.CHECK_RUNS_MEDIAN == 10


def test_the_bars_are_the_texts_of_the_specification():
    """Where the specification is at hand, each bar above read from its item."""
    path = catalogue.specification_path()
    if path is None:
        return
    text = path.read_text()

    def item(n: str) -> str:
        m = re.search(rf"^- {re.escape(n)} (.*)$", text, re.M)
        assert m, n
        return m.group(1)
    m = re.search(r"\[≤ (\d+) % plain netlists; ≤ (\d+) % extracted netlists\]", item("8.1"))
    assert m and (float(m.group(1)), float(m.group(2))) == (spec.MEDIAN_PLAIN_PCT, spec.MEDIAN_EXTRACTED_PCT)
    m = re.search(r"worst error \[≤ (\d+) %\]", item("8.2"))
    assert m and float(m.group(1)) == spec.OFFGRID_WORST_PCT
    m = re.search(r"\[worst ≤ (\d+) %\]", item("8.3"))
    assert m and float(m.group(1)) == spec.PATH_WORST_PCT
    m = re.search(r"within (\d+) minutes", item("9.7"))
    assert m and float(m.group(1)) == spec.CI_MINUTES


def test_the_near_zero_bound_is_built_from_the_check_search():
    """The near-zero constants live in spec.py with their measured reason; the
    search resolution they count is the check search's own."""
    from osprey_latch.measure import constraint
    assert constraint.RESOLUTION * 1e12 == pytest.approx(spec.CHECK_RESOLUTION_PS)
    assert spec.NEAR_ZERO_ABS_PS == pytest.approx(spec.CHECK_RESOLUTION_PS + 2 * (0.70 + 0.25)) == pytest.approx(3.9)
    assert spec.NEAR_ZERO_LIMIT_NS == pytest.approx(0.078) and spec.SHIPPED_NEAR_ZERO_NS == 0.05


def test_the_list_figures_and_gates_need_no_installed_package():
    """`make release` runs the list, the figures and the catalogue checks with
    the bare interpreter: they import nothing outside the standard library."""
    import subprocess
    import sys
    code = ("import sys; import osprey_latch.release; "
            "print(sorted(m.split('.')[0] for m in sys.modules if m.split('.')[0] in "
            "('numpy', 'scipy', 'pandas', 'joblib', 'jinja2', 'liberty', 'matplotlib')))")
    r = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0 and r.stdout.strip() == "[]", r.stdout + r.stderr


def test_no_module_keeps_its_own_copy_of_a_bar():
    """Every bar is imported from spec.py: no module assigns a bar-like name a number."""
    own = []
    for p in sorted((ROOT / "osprey_latch").rglob("*.py")):
        if p.name == "spec.py":
            continue
        for n, line in enumerate(p.read_text().splitlines(), 1):
            if re.match(r"\s*BAR\w*\s*=\s*[\d.]+", line):
                own.append(f"{p.relative_to(ROOT)}:{n}: {line.strip()}")
    assert own == []


# --- corners: name, process section, VDD, temperature, RC -------------------------
_ROLE = {"typ": ("mos_tt", "typ"), "tt": ("mos_tt", "typ"), "fast": ("mos_ff", "fast"), "ff": ("mos_ff", "fast"),
         "slow": ("mos_ss", "slow"), "ss": ("mos_ss", "slow")}


_NAME_TERMS = ("process", "role", "vdd", "temperature")


def _from_name(name: str):
    """(process, role, vdd, temperature) as the name writes them; None when it does not read."""
    m = re.fullmatch(r"(typ|tt|fast|ff|slow|ss)_(\d+)p(\d+)V_(m?)(\d+)C", name)
    if m is None:
        return None
    process, role = _ROLE[m.group(1)]
    vdd = float(f"{m.group(2)}.{m.group(3)}")
    temp = -float(m.group(5)) if m.group(4) else float(m.group(5))
    return process, role, vdd, temp


def name_mismatches(corners: dict) -> list[str]:
    """Every corner whose process, role, VDD or temperature is not what its
    name says (osprey-latch specification, 2.1), one line per corner and
    term; empty when all agree."""
    out = []
    for name, c in corners.items():
        said = _from_name(name)
        if said is None:
            out.append(f"{name}: the name does not read as <process>_<V>V_<T>C")
            continue
        for term, want in zip(_NAME_TERMS, said):
            if getattr(c, term) != want:
                out.append(f"{name}: {term} {getattr(c, term)!r}, its name says {want!r}")
    return out


def test_every_corner_is_what_its_name_says():
    cs = load_corners()
    assert len(cs.corners) == 10
    assert name_mismatches(cs.corners) == []


def _other(value: str, choices: tuple) -> str:
    return choices[(choices.index(value) + 1) % len(choices)]


@pytest.mark.one_item("corner file against the corners' names",
                      'one corner of ten with VDD +-1 mV, temperature +-1 C, another process or role; a name '
                      'that does not parse')
@pytest.mark.parametrize("term,side", [("vdd", +1), ("vdd", -1), ("temperature", +1), ("temperature", -1),
                                       ("process", 0), ("role", 0)])
def test_one_corner_off_its_name_is_named(term, side):
    """Each corner in turn, one term changed (VDD by 1 mV, the temperature by
    1 C either way, or another process section / role), the rest as shipped:
    that corner and term alone are reported."""
    from osprey_latch.corners import PROCESS_SECTIONS, ROLES
    cs = load_corners().corners
    for name, c in cs.items():
        want = getattr(c, term)
        new = {"vdd": round(c.vdd + side * 0.001, 3), "temperature": c.temperature + side,
               "process": _other(c.process, PROCESS_SECTIONS), "role": _other(c.role, ROLES)}[term]
        planted = {**cs, name: dataclasses.replace(c, **{term: new})}
        assert name_mismatches(planted) == [f"{name}: {term} {new!r}, its name says {want!r}"], (name, term, side)
    assert name_mismatches({**cs, "tt_0p90V": cs["tt_0p90V_25C"]}) == [
        "tt_0p90V: the name does not read as <process>_<V>V_<T>C"]


def test_default_corners_are_the_specifications():
    cs = load_corners()
    assert cs.default == ("ff_0p99V_125C", "tt_0p90V_25C", "ss_0p81V_m40C")
    assert {cs[n].role for n in cs.default} == {"fast", "typ", "slow"}


def _shipped_header(path: Path) -> str:
    text = path.read_text()
    return text[: re.search(r"^\s*cell\s*\(", text, re.M).start()]


def _attr_or_none(text: str, name: str) -> float | None:
    m = re.search(rf"^\s*{name}\s*:\s*([-\d.]+)\s*;", text, re.M)
    return float(m.group(1)) if m else None


def _attr(text: str, name: str) -> float:
    value = _attr_or_none(text, name)
    assert value is not None, name
    return value


def _shipped_headers(kit) -> dict[str, str]:
    """corner name -> header text of every Liberty file the kit ships."""
    return {p.stem.replace("sg13g2_stdcell_", ""): _shipped_header(p) for p in kit.shipped_libs()}


_OPERATING = re.compile(r"operating_conditions\s*\(\s*\"?([\w]+)\"?\s*\)\s*\{(.*?)\}", re.S)
# (group, attribute, the corner's term): the operating_conditions group's, then the library's nominal values
_OPERATING_TERMS = (("operating_conditions", "voltage", "vdd"), ("operating_conditions", "temperature", "temperature"),
                    ("library", "nom_voltage", "vdd"), ("library", "nom_temperature", "temperature"))


def operating_mismatches(heads: dict[str, str], corners: dict) -> list[str]:
    """Every shipped header (corner name -> text) whose operating_conditions
    group or nominal values are not its corner's in the corner file, one
    line per header and attribute; empty when all agree."""
    out = []
    for name, head in heads.items():
        c = corners.get(name)
        oc = _OPERATING.search(head)
        if c is None or oc is None or oc.group(1) != f"sg13g2_stdcell_{name}":
            out.append(f"{name}: " + ("not in the corner file" if c is None else
                                      f"operating_conditions {oc.group(1) if oc else None!r}, "
                                      f"not sg13g2_stdcell_{name}"))
            continue
        for group, attr, term in _OPERATING_TERMS:
            got = _attr_or_none(oc.group(2) if group == "operating_conditions" else head, attr)
            if got != getattr(c, term):
                out.append(f"{name}: {group} {attr} {got!r}, the corner file's {term} {getattr(c, term)!r}")
    return out


def test_shipped_corners_match_the_shipped_operating_conditions(kit):
    cs = load_corners()
    heads = _shipped_headers(kit)
    assert len(heads) == 6 and set(heads) <= set(cs.corners)
    assert operating_mismatches(heads, cs.corners) == []


@pytest.mark.one_item('shipped operating_conditions against the corner file',
                      'one voltage or temperature (operating_conditions, nom_voltage, nom_temperature) of one '
                      'shipped header, last digit +1 / -1')
@pytest.mark.parametrize("group,attr,term", _OPERATING_TERMS)
@pytest.mark.parametrize("side", SIDES)
def test_one_shipped_operating_value_off_by_one_digit_is_named(kit, group, attr, term, side):
    """Each shipped header in turn with one operating value moved by one unit
    of its last written digit (1.32 V -> 1.33 / 1.31, -40 C -> -39 / -41):
    that header and attribute alone are reported."""
    cs = load_corners().corners
    heads = _shipped_headers(kit)
    for name, head in heads.items():
        if group == "operating_conditions":
            oc = _OPERATING.search(head)
            body, new = _moved_attr(oc.group(2), attr, side)
            planted = head[:oc.start(2)] + body + head[oc.end(2):]
        else:
            planted, new = _moved_attr(head, attr, side)
        assert operating_mismatches({**heads, name: planted}, cs) == [
            f"{name}: {group} {attr} {new!r}, the corner file's {term} {getattr(cs[name], term)!r}"], name

@pytest.mark.one_item('shipped operating_conditions against the corner file',
                      "one header's group named after another corner")
def test_a_shipped_operating_conditions_group_of_another_corner_is_named(kit):
    cs = load_corners().corners
    heads = _shipped_headers(kit)
    names = sorted(heads)
    planted = heads[names[0]].replace(f"sg13g2_stdcell_{names[0]}", f"sg13g2_stdcell_{names[1]}")
    assert operating_mismatches({**heads, names[0]: planted}, cs) == [
        f"{names[0]}: operating_conditions 'sg13g2_stdcell_{names[1]}', not sg13g2_stdcell_{names[0]}"]
    assert operating_mismatches({**heads, "typ_1p00V_25C": heads[names[0]]}, cs) == [
        "typ_1p00V_25C: not in the corner file"]


def test_every_corner_states_its_rc_pairing():
    # no corner carries wire RC yet: each states "none" explicitly, and "none" is the only RC corner known
    assert RC_CORNERS == (spec.RC_NONE,) == ("none",)
    for name, c in load_corners().corners.items():
        assert c.rc == "none", name
    assert load_corners().path.read_text().count('rc = "none"') == 10


# --- header thresholds and derate ---------------------------------------------------
HEADER_FACTS = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
    "slew_lower_threshold_pct_fall": 20, "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library": 1,
}


def header_fact_mismatches(heads: dict[str, str], header=None) -> list[str]:
    """Every header (name -> text) and, when given, the parsed header facts
    (osprey_latch.header) whose threshold or derate is not HEADER_FACTS'
    (osprey-latch specification, 3.1), one line per header and attribute;
    empty when all agree."""
    out = []
    for name, head in heads.items():
        for fact, value in HEADER_FACTS.items():
            got = _attr_or_none(head, fact)
            if got != value:
                out.append(f"{name}: {fact} {got!r}, not {value!r}")
    if header is not None:
        for fact, value in HEADER_FACTS.items():
            if getattr(header, fact) != value:
                out.append(f"osprey_latch.header: {fact} {getattr(header, fact)!r}, not {value!r}")
    return out


def test_thresholds_and_derate_against_every_shipped_header(kit, header):
    heads = _shipped_headers(kit)
    assert len(heads) == 6
    assert header_fact_mismatches(heads, header) == []


@pytest.mark.one_item('header thresholds and slew derate',
                      'one of the nine thresholds / derate of one shipped header, and of the written header, +1'
                      ' / -1')
@pytest.mark.parametrize("fact", HEADER_FACTS)
@pytest.mark.parametrize("side", SIDES)
def test_one_threshold_or_the_derate_off_by_one_digit_is_named(kit, header, fact, side):
    """Each shipped header in turn with one threshold (or the derate) moved by
    one unit of its last written digit (50 -> 51 / 49, 1 -> 2 / 0), and the
    parsed header facts likewise: that header and attribute alone are reported."""
    heads = _shipped_headers(kit)
    for name, head in heads.items():
        planted, new = _moved_attr(head, fact, side)
        assert header_fact_mismatches({**heads, name: planted}, header) == [
            f"{name}: {fact} {new!r}, not {HEADER_FACTS[fact]!r}"], name
    new = getattr(header, fact) + side
    assert header_fact_mismatches(heads, dataclasses.replace(header, **{fact: new})) == [
        f"osprey_latch.header: {fact} {new!r}, not {HEADER_FACTS[fact]!r}"]


@pytest.mark.parametrize("corner", [gate.NEW_CORNER, gate.SHIPPED_CORNER])
def test_written_library_header_equals_the_shipped_one(gb, kit, corner):
    head = _shipped_header(gb.libs[corner])
    c = load_corners()[corner]
    assert header_fact_mismatches({corner: head}) == []
    assert _attr(head, "nom_voltage") == c.vdd and _attr(head, "nom_temperature") == c.temperature
    assert re.search(r"set_timing_derate|timing_derate", gb.libs[corner].read_text()) is None


# --- per-pin limits against the kit's shipped values ---------------------------------
def _shipped_pins(kit: Kit, corner: str) -> dict:
    """(cell, pin) -> {direction, max_transition, max_capacitance} of the shipped library."""
    text = kit.shipped_lib(corner).read_text()
    out = {}
    for cell in gate.CELLS:
        m = re.search(rf"^\s*cell\s*\(\s*\"?{cell}\"?\s*\)", text, re.M)
        end = re.search(r"^\s*cell\s*\(", text[m.end():], re.M)
        body = text[m.end(): m.end() + end.start()] if end else text[m.end():]
        for pm in re.finditer(r"^\s*pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body, re.M):
            nxt = re.search(r"^\s*(pin|pg_pin)\s*\(", body[pm.end():], re.M)
            seg = body[pm.end(): pm.end() + nxt.start()] if nxt else body[pm.end():]
            d = re.search(r"direction\s*:\s*\"?(\w+)", seg)
            if d is None or d.group(1) not in ("input", "output"):
                continue                         # the clock gates' internal pins
            vals = {"direction": d.group(1)}
            for k in ("max_transition", "max_capacitance"):
                mm = re.search(rf"^\s*{k}\s*:\s*([\d.]+)", seg, re.M)
                if mm:
                    vals[k] = float(mm.group(1))
            out[(cell, pm.group(1))] = vals
    return out


def _kit_or_none():
    try:
        return Kit.from_env()
    except Exception:          # collection must not hide the kit's error: the kit fixture raises it
        return None


_KIT = _kit_or_none()
_PINS = _shipped_pins(_KIT, gate.SHIPPED_CORNER) if _KIT else {}
_OUTPUTS = sorted(k for k, v in _PINS.items() if v["direction"] == "output")
_INPUTS = sorted(k for k, v in _PINS.items() if v["direction"] == "input")


def _written_pin(lib: Path, cell: str, pin: str):
    lib_group = _parsed(lib)
    c = next(g for g in lib_group.get_groups("cell") if str(g.args[0]).strip('"') == cell)
    return next(g for g in c.get_groups("pin") if str(g.args[0]).strip('"') == pin)


_PARSED: dict = {}


def _parsed(lib: Path):
    if lib not in _PARSED:
        _PARSED[lib] = parse_liberty(lib.read_text())
    return _PARSED[lib]


def test_the_shipped_pins_cover_the_sample():
    assert len(_OUTPUTS) >= len(gate.CELLS) and len(_INPUTS) >= 2 * len(gate.CELLS)
    assert all("max_capacitance" in _PINS[k] for k in _OUTPUTS)
    assert all("max_transition" in _PINS[k] for k in _INPUTS)


CI_CORNERS = (gate.NEW_CORNER, gate.SHIPPED_CORNER)


def _written_limits(lib: Path, cell: str, pin: str) -> dict:
    """A written pin's max_transition / max_capacitance and, on an output,
    the end of its cell_rise load axis (``load_axis_end``)."""
    g = _written_pin(lib, cell, pin)
    out = {k: float(g[k]) for k in ("max_transition", "max_capacitance") if g[k] is not None}
    loads = [float(x) for t in g.get_groups("timing") for tbl in t.groups if tbl.group_name == "cell_rise"
             for x in tbl.get_array("index_2").flatten()]
    if loads:
        out["load_axis_end"] = max(loads)
    return out


def limit_mismatches(written: dict, limit: str, shipped: dict = _PINS) -> list[str]:
    """Every written pin ((corner, cell, pin) -> its limits) whose ``limit``
    is not the kit's per-pin value and, for max_capacitance, whose load axis
    does not end at it; one line per corner, pin and term; empty when all agree."""
    out = []
    for (corner, cell, pin), got in written.items():
        want = shipped.get((cell, pin), {}).get(limit)
        if want is None:
            out.append(f"{corner} {cell}/{pin}: the kit states no {limit} for this pin")
        elif got.get(limit) != want:
            out.append(f"{corner} {cell}/{pin}: {limit} {got.get(limit)!r}, the kit's {want!r}")
        if want is not None and limit == "max_capacitance" and got.get("load_axis_end") != want:
            out.append(f"{corner} {cell}/{pin}: load axis ends at {got.get('load_axis_end')!r}, "
                       f"the kit's max_capacitance {want!r}")
    return out


@pytest.mark.parametrize("cell,pin", [
    pytest.param(c, p, marks=marks("max-capacitance-sg13g2_dfrbp_2") if c == "sg13g2_dfrbp_2" else ())
    for c, p in _OUTPUTS])
def test_max_capacitance_per_pin(gb, cell, pin):
    """Each output's max_capacitance equals the kit's per-pin value on both of
    CI's libraries, and the pin's load axis reaches it."""
    want = _PINS[(cell, pin)]["max_capacitance"]
    written = {}
    for corner in CI_CORNERS:
        got = _written_limits(gb.libs[corner], cell, pin)
        agree(f"max-capacitance-{cell}", max_capacitance_pf=got["max_capacitance"], shipped_pf=want)
        written[(corner, cell, pin)] = got
    assert limit_mismatches(written, "max_capacitance") == []


@pytest.mark.parametrize("cell,pin", _INPUTS)
def test_max_transition_per_pin(gb, cell, pin):
    written = {(corner, cell, pin): _written_limits(gb.libs[corner], cell, pin) for corner in CI_CORNERS}
    assert limit_mismatches(written, "max_transition") == []


def _as_shipped(limit: str) -> dict:
    """(corner, cell, pin) -> limits on both of CI's libraries as a library
    agreeing with the kit writes them: every input's max_transition, or every
    output's max_capacitance with its load axis ending there."""
    if limit == "max_transition":
        return {(corner, *k): {limit: _PINS[k][limit]} for corner in CI_CORNERS for k in _INPUTS}
    return {(corner, *k): {limit: _PINS[k][limit], "load_axis_end": _PINS[k][limit]}
            for corner in CI_CORNERS for k in _OUTPUTS}


@pytest.mark.one_item('per-pin max_transition / max_capacitance',
                      "one pin's max_transition, max_capacitance or load-axis end at one corner, just above / "
                      'just below the shipped value')
@pytest.mark.parametrize("limit,term", [("max_transition", "max_transition"),
                                        ("max_capacitance", "max_capacitance"),
                                        ("max_capacitance", "load_axis_end")])
@pytest.mark.parametrize("side", SIDES)
def test_one_pin_limit_off_by_one_digit_is_named(limit, term, side):
    """Every pin in turn, at each of CI's libraries, with one term moved by
    one unit of the kit's last written digit (just above, just below), the
    rest as the kit ships them: that corner, pin and term alone are reported."""
    base = _as_shipped(limit)
    assert limit_mismatches(base, limit) == []
    assert len(base) == 2 * len(_INPUTS if limit == "max_transition" else _OUTPUTS)
    for corner, cell, pin in base:
        want = _PINS[(cell, pin)][limit]
        new = float(_moved(repr(want), side))
        planted = {**base, (corner, cell, pin): {**base[(corner, cell, pin)], term: new}}
        said = (f"{limit} {new!r}, the kit's {want!r}" if term == limit else
                f"load axis ends at {new!r}, the kit's max_capacitance {want!r}")
        assert limit_mismatches(planted, limit) == [f"{corner} {cell}/{pin}: {said}"], (corner, cell, pin)


@pytest.mark.one_item('per-pin max_capacitance against its row of unmet figures',
                      'the listed value or the shipped value twice the tolerance off either way (refused), half'
                      ' the tolerance (agrees)')
@pytest.mark.parametrize("key", ["max_capacitance_pf", "shipped_pf"])
@pytest.mark.parametrize("side", SIDES)
def test_a_listed_pin_value_just_past_agree_is_named(header, key, side):
    """agree (tests/unmet.py), which test_max_capacitance_per_pin calls with
    what it measures: a value just past its tolerance (1e-9 relative, 1e-9
    absolute below 1) either way raises ValuesDiffer naming the row; just
    inside it passes."""
    cell = "sg13g2_dfrbp_2"
    values = {"max_capacitance_pf": header.max_capacitance, "shipped_pf": _PINS[(cell, "Q")]["max_capacitance"]}
    row = unmet.Row(f"max-capacitance-{cell}", "max_capacitance of Q and Q_N", "the kit's per-pin value",
                    f"{values['max_capacitance_pf']} pF against the kit's {values['shipped_pf']} pF",
                    "pytest tests/test_spec.py -k max_capacitance",
                    test="tests/test_spec.py::test_max_capacitance_per_pin",
                    values=values)
    agree(row.id, [row], **values)
    tolerance = 1e-9 * max(1.0, abs(values[key]))
    with pytest.raises(ValuesDiffer, match=re.escape(f"UNMET.toml {row.id}: values")):
        agree(row.id, [row], **{**values, key: values[key] + side * 2 * tolerance})
    agree(row.id, [row], **{**values, key: values[key] + side * tolerance / 2})
    with pytest.raises(ValuesDiffer, match=re.escape(row.id)):
        agree(row.id, [row], **{k: v for k, v in values.items() if k != key})


# --- SDC of the Tcl scripts -------------------------------------------------------------
SDC_COMMANDS = ("create_clock", "set_input_transition", "set_load", "set_driving_cell", "set_input_delay",
                "set_output_delay", "set_timing_derate", "set_clock_uncertainty", "set_clock_latency")
LIB_CHECK_SCRIPT = ROOT / "tcl" / "read_liberty.tcl"
_NUMBER = re.compile(r"(?<![\w$.])\d+(\.\d+)?(?![\w.])")


def _sdc_lines(text: str) -> list[str]:
    return [l.strip() for l in text.splitlines() if l.strip().split(" ", 1)[0] in SDC_COMMANDS]


def _stated_liberty_check_sdc() -> dict[str, str]:
    """command -> its line in tcl/read_liberty.tcl, from the values in spec.py."""
    return {
        "create_clock": f"create_clock -name clk -period {spec.LIB_CHECK_CLOCK_PERIOD_NS:g} [get_ports $clk]",
        "set_input_delay": f"set_input_delay {spec.LIB_CHECK_INPUT_DELAY_NS:g} -clock clk "
                           "[delete_from_list [all_inputs] [get_ports $clk]]",
        "set_output_delay": f"set_output_delay {spec.LIB_CHECK_OUTPUT_DELAY_NS:g} -clock clk [all_outputs]",
    }


def liberty_check_sdc_mismatches(text: str) -> list[str]:
    """Every SDC line of the Liberty check script (its text) other than the
    stated one, one line per command: a value off, a command not stated, a
    stated one missing or written twice; empty when they agree."""
    stated = _stated_liberty_check_sdc()
    got = _sdc_lines(text)
    out = []
    for line in got:
        command = line.split(" ", 1)[0]
        if command not in stated:
            out.append(f"read_liberty.tcl: {line!r} is not stated")
        elif line != stated[command]:
            out.append(f"read_liberty.tcl: {line!r}, stated {stated[command]!r}")
    for command, line in stated.items():
        n = sum(1 for l in got if l.split(" ", 1)[0] == command)
        if n != 1:
            out.append(f"read_liberty.tcl: {command} written {n} times, stated once: {line!r}")
    return out


def test_sdc_of_the_liberty_check_script():
    assert len(_sdc_lines(LIB_CHECK_SCRIPT.read_text())) == 3
    assert liberty_check_sdc_mismatches(LIB_CHECK_SCRIPT.read_text()) == []


def _move_first_number(text: str, line_start: str, side: int) -> tuple[str, str]:
    """``text`` with the first number of its one line starting with
    ``line_start`` moved by one written digit, and that line as changed."""
    lines = text.splitlines(keepends=True)
    (i,) = [i for i, l in enumerate(lines) if l.strip().startswith(line_start)]
    m = _NUMBER.search(lines[i])
    lines[i] = lines[i][:m.start()] + _moved(m.group(0), side) + lines[i][m.end():]
    return "".join(lines), lines[i].strip()


@pytest.mark.one_item('SDC of the Liberty check script',
                      'the clock period, input or output delay +1 / -1 in the last digit')
@pytest.mark.parametrize("command", ["create_clock", "set_input_delay", "set_output_delay"])
@pytest.mark.parametrize("side", SIDES)
def test_one_liberty_check_sdc_value_off_by_one_digit_is_named(command, side):
    """The script with one value moved by one written digit (period 10 -> 11 / 9,
    a delay 1 -> 2 / 0): that line alone is reported."""
    planted, line = _move_first_number(LIB_CHECK_SCRIPT.read_text(), command, side)
    assert liberty_check_sdc_mismatches(planted) == [
        f"read_liberty.tcl: {line!r}, stated {_stated_liberty_check_sdc()[command]!r}"]

@pytest.mark.one_item('SDC of the Liberty check script', 'one SDC line added, written twice or missing')
def test_an_sdc_line_added_to_or_missing_from_the_liberty_check_script_is_named():
    text = LIB_CHECK_SCRIPT.read_text()
    stated = _stated_liberty_check_sdc()
    added = text.replace(stated["create_clock"], stated["create_clock"] + "\n  set_clock_uncertainty 0.1 clk")
    assert liberty_check_sdc_mismatches(added) == ["read_liberty.tcl: 'set_clock_uncertainty 0.1 clk' is not stated"]
    twice = text.replace(stated["set_output_delay"], stated["set_output_delay"] + "\n  " + stated["set_output_delay"])
    assert liberty_check_sdc_mismatches(twice) == [
        f"read_liberty.tcl: set_output_delay written 2 times, stated once: {stated['set_output_delay']!r}"]
    missing = text.replace(stated["set_input_delay"], "")
    assert liberty_check_sdc_mismatches(missing) == [
        f"read_liberty.tcl: set_input_delay written 0 times, stated once: {stated['set_input_delay']!r}"]


def _path_sdf_sdc() -> dict:
    """What the path and SDF scripts run with, as the product sets it: the
    scripts' texts, compare.paths' clock slews, port loads and preludes,
    corner_sdf's driver and load, the derate, and every Tcl script's text."""
    from osprey_latch.compare import paths
    from osprey_latch.sdf.opensta import corner_sdf
    tcl = ROOT / "osprey_latch" / "tcl"
    sig = inspect.signature(corner_sdf).parameters
    return {
        "scripts": {name: (tcl / name).read_text() for name in ("path_arrival.tcl", "sdf_corner.tcl")},
        "clock_slews": tuple(paths.CLOCK_SLEWS),
        "loads": {p.name: tuple(p.loads) for p in paths.PATHS},
        "preludes": {(p.name, slew): paths.sta_prelude(p, Path("x.lib"), slew)
                     for p in paths.PATHS for slew in spec.PATH_CLOCK_SLEWS_NS},
        "sdf": {"driver": sig["driver"].default, "load": sig["load"].default},
        "derate": spec.TIMING_DERATE,
        "tcl": {str(p.relative_to(ROOT)): p.read_text()
                for p in sorted(ROOT.glob("tcl/*.tcl")) + sorted(tcl.glob("*.tcl"))},
    }


def path_sdf_sdc_mismatches(f: dict) -> list[str]:
    """Every value of ``_path_sdf_sdc()`` other than the stated one (spec.py),
    one line per item: a number typed into an SDC line of the path or SDF
    script, a clock slew, a port load, a prelude's clock period or slew, the
    SDF driver or load, a derate; empty when all agree."""
    out = []
    for name, text in f["scripts"].items():
        for line in _sdc_lines(text):
            if _NUMBER.search(re.sub(r"\[lindex \$\w+ \d\]", "", line)):      # list indices are not values
                out.append(f"{name}: a number typed into {line!r}")
    want = spec.PATH_CLOCK_SLEWS_NS
    if len(f["clock_slews"]) != len(want):
        out.append(f"compare.paths: clock slews {f['clock_slews']!r}, stated {want!r}")
    out += [f"compare.paths: clock slew {i} {got!r} ns, stated {w!r}"
            for i, (got, w) in enumerate(zip(f["clock_slews"], want)) if got != w]
    loads = [(path, port, c) for path, ls in f["loads"].items() for port, c in ls]
    if len(loads) != 1:
        out.append(f"compare.paths: {len(loads)} port loads, stated one (out {spec.PATH_OUTPUT_LOAD_PF!r} pF)")
    out += [f"compare.paths {path}: load {port} {c!r} pF, stated out {spec.PATH_OUTPUT_LOAD_PF!r}"
            for path, port, c in loads if (port, c) != ("out", spec.PATH_OUTPUT_LOAD_PF)]
    for (path, slew), pre in f["preludes"].items():
        for var, w in (("clock_period", spec.PATH_CLOCK_PERIOD_NS), ("clock_slew", slew)):
            m = re.search(rf"^set {var} (\S+)$", pre, re.M)
            if m is None or float(m.group(1)) != w:
                out.append(f"prelude of {path} at {slew!r} ns: {var} {m.group(1) if m else None}, stated {w!r}")
    for what, w in (("driver", spec.SDF_DRIVER), ("load", spec.SDF_LOAD)):
        if f["sdf"][what] != w:
            out.append(f"corner_sdf: {what} {f['sdf'][what]!r}, stated {w!r}")
    if f["derate"] is not None:
        out.append(f"spec.TIMING_DERATE {f['derate']!r}: no derate is stated")
    out += [f"{path}: set_timing_derate" for path, text in f["tcl"].items() if "set_timing_derate" in text]
    return out


def test_sdc_of_the_path_and_sdf_scripts_takes_the_stated_values():
    f = _path_sdf_sdc()
    assert sum(len(_sdc_lines(t)) for t in f["scripts"].values()) >= 4 and len(f["preludes"]) >= 2
    assert len(f["tcl"]) >= 4
    assert path_sdf_sdc_mismatches(f) == []


def _planted_path_sdf(item: str, side: int) -> tuple[dict, str]:
    """``_path_sdf_sdc()`` with one item changed, and the one line expected for it."""
    f = _path_sdf_sdc()
    (path, loads), = [(k, v) for k, v in f["loads"].items() if v]
    if item == "typed-period":
        name, old = "path_arrival.tcl", "-period $clock_period"
        f["scripts"][name] = f["scripts"][name].replace(old, f"-period {spec.PATH_CLOCK_PERIOD_NS!r}")
        line = next(l for l in _sdc_lines(f["scripts"][name]) if l.startswith("create_clock"))
        return f, f"{name}: a number typed into {line!r}"
    if item == "typed-load":
        name = "sdf_corner.tcl"
        f["scripts"][name] = f["scripts"][name].replace("set_load $load_cap", "set_load 0.002")
        return f, f"{name}: a number typed into 'set_load 0.002 [all_outputs]'"
    if item.startswith("clock-slew-"):
        i = int(item.rsplit("-", 1)[1])
        new = float(_moved(repr(f["clock_slews"][i]), side))
        f["clock_slews"] = tuple(new if j == i else s for j, s in enumerate(f["clock_slews"]))
        return f, f"compare.paths: clock slew {i} {new!r} ns, stated {spec.PATH_CLOCK_SLEWS_NS[i]!r}"
    if item == "load":
        (port, c), = loads
        new = float(_moved(repr(c), side))
        f["loads"][path] = ((port, new),)
        return f, f"compare.paths {path}: load {port} {new!r} pF, stated out {spec.PATH_OUTPUT_LOAD_PF!r}"
    if item.startswith("prelude-"):
        var = item.removeprefix("prelude-")
        key = sorted(f["preludes"])[-1]
        pre = f["preludes"][key]
        m = re.search(rf"^set {var} (\S+)$", pre, re.M)
        new = _moved(m.group(1), side)
        f["preludes"][key] = pre[:m.start(1)] + new + pre[m.end(1):]
        w = spec.PATH_CLOCK_PERIOD_NS if var == "clock_period" else key[1]
        return f, f"prelude of {key[0]} at {key[1]!r} ns: {var} {new}, stated {w!r}"
    if item in ("sdf-driver", "sdf-load"):
        what = item.removeprefix("sdf-")
        cell, pin = f["sdf"][what]
        f["sdf"][what] = (cell.replace("_1", "_2"), pin)
        return f, f"corner_sdf: {what} {f['sdf'][what]!r}, stated {getattr(spec, 'SDF_' + what.upper())!r}"
    if item == "derate":
        f["derate"] = 1.0
        return f, "spec.TIMING_DERATE 1.0: no derate is stated"
    if item == "set_timing_derate":
        name = "tcl/read_liberty.tcl"
        f["tcl"][name] += "set_timing_derate -late 1.05\n"
        return f, f"{name}: set_timing_derate"
    raise ValueError(item)


@pytest.mark.one_item('SDC of the path and SDF scripts',
                      'one clock slew, port load, prelude period or slew, SDF driver or load, or a derate, '
                      'moved alone')
@pytest.mark.parametrize("item,side", [
    ("typed-period", 0), ("typed-load", 0), ("sdf-driver", 0), ("sdf-load", 0), ("derate", 0), ("set_timing_derate", 0),
    *[(item, side) for item in ("clock-slew-0", "clock-slew-1", "load", "prelude-clock_period", "prelude-clock_slew")
      for side in SIDES]])
def test_one_path_or_sdf_sdc_value_off_is_named(item, side):
    """One item changed -- a number typed into one script, one clock slew,
    the port load or one prelude's clock period or slew moved by one written
    digit either way, the SDF driver or load another cell, a derate -- the
    rest as the product has it: that item alone is reported."""
    f, expected = _planted_path_sdf(item, side)
    assert path_sdf_sdc_mismatches(f) == [expected]
