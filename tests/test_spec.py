"""The specification's values in one place (osprey_latch/spec.py, the corner
file) compared with what the osprey-latch specification states: its bars, each
corner's name and the shipped headers, the header thresholds and derate, the
kit's per-pin limits (on the libraries CI writes), the SDC of every Tcl
script, and the corner <-> RC pairing.

The shipped values are read here with plain regular expressions from the
kit's files, not through osprey_latch.header, so a mistake there shows.
"""
from __future__ import annotations

import inspect
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from osprey_latch import catalogue, gate, spec
from osprey_latch.corners import RC_CORNERS, load_corners
from osprey_latch.kit import Kit
from unmet import agree, marks

ROOT = Path(__file__).resolve().parents[1]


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


def _from_name(name: str):
    m = re.fullmatch(r"(typ|tt|fast|ff|slow|ss)_(\d+)p(\d+)V_(m?)(\d+)C", name)
    assert m, f"corner name {name!r} does not read as <process>_<V>V_<T>C"
    process, role = _ROLE[m.group(1)]
    vdd = float(f"{m.group(2)}.{m.group(3)}")
    temp = -float(m.group(5)) if m.group(4) else float(m.group(5))
    return process, role, vdd, temp


def test_every_corner_is_what_its_name_says():
    cs = load_corners()
    assert len(cs.corners) == 10
    for name, c in cs.corners.items():
        assert (c.process, c.role, c.vdd, c.temperature) == _from_name(name), name


def test_default_corners_are_the_specifications():
    cs = load_corners()
    assert cs.default == ("ff_0p99V_125C", "tt_0p90V_25C", "ss_0p81V_m40C")
    assert {cs[n].role for n in cs.default} == {"fast", "typ", "slow"}


def _shipped_header(path: Path) -> str:
    text = path.read_text()
    return text[: re.search(r"^\s*cell\s*\(", text, re.M).start()]


def _attr(text: str, name: str) -> float:
    m = re.search(rf"^\s*{name}\s*:\s*([-\d.]+)\s*;", text, re.M)
    assert m, name
    return float(m.group(1))


def test_shipped_corners_match_the_shipped_operating_conditions(kit):
    cs = load_corners()
    shipped = {p.stem.replace("sg13g2_stdcell_", ""): p for p in kit.shipped_libs()}
    assert len(shipped) == 6 and set(shipped) <= set(cs.corners)
    for name, path in shipped.items():
        head = _shipped_header(path)
        oc = re.search(r"operating_conditions\s*\(\s*\"?([\w]+)\"?\s*\)\s*\{(.*?)\}", head, re.S)
        assert oc and oc.group(1) == f"sg13g2_stdcell_{name}", path
        c = cs[name]
        assert _attr(oc.group(2), "voltage") == c.vdd and _attr(oc.group(2), "temperature") == c.temperature, name
        assert _attr(head, "nom_voltage") == c.vdd and _attr(head, "nom_temperature") == c.temperature, name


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


def test_thresholds_and_derate_against_every_shipped_header(kit, header):
    for path in kit.shipped_libs():
        head = _shipped_header(path)
        for name, value in HEADER_FACTS.items():
            assert _attr(head, name) == value, (path.name, name)
    for name, value in HEADER_FACTS.items():
        assert getattr(header, name) == value, name


@pytest.mark.parametrize("corner", [gate.NEW_CORNER, gate.SHIPPED_CORNER])
def test_written_library_header_equals_the_shipped_one(gb, kit, corner):
    head = _shipped_header(gb.libs[corner])
    c = load_corners()[corner]
    for name, value in HEADER_FACTS.items():
        assert _attr(head, name) == value, (corner, name)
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


@pytest.mark.parametrize("cell,pin", [
    pytest.param(c, p, marks=marks("max-capacitance-sg13g2_dfrbp_2") if c == "sg13g2_dfrbp_2" else ())
    for c, p in _OUTPUTS])
def test_max_capacitance_per_pin(gb, cell, pin):
    """Each output's max_capacitance equals the kit's per-pin value on both of
    CI's libraries, and the pin's load axis reaches it."""
    want = _PINS[(cell, pin)]["max_capacitance"]
    for corner in (gate.NEW_CORNER, gate.SHIPPED_CORNER):
        g = _written_pin(gb.libs[corner], cell, pin)
        agree(f"max-capacitance-{cell}", max_capacitance_pf=float(g["max_capacitance"]), shipped_pf=want)
        assert float(g["max_capacitance"]) == want, (corner, cell, pin, float(g["max_capacitance"]), want)
        loads = [float(x) for t in g.get_groups("timing") for tbl in t.groups if tbl.group_name == "cell_rise"
                 for x in tbl.get_array("index_2").flatten()]
        assert loads and max(loads) == want, (corner, cell, pin, max(loads) if loads else None, want)


@pytest.mark.parametrize("cell,pin", _INPUTS)
def test_max_transition_per_pin(gb, cell, pin):
    want = _PINS[(cell, pin)]["max_transition"]
    for corner in (gate.NEW_CORNER, gate.SHIPPED_CORNER):
        g = _written_pin(gb.libs[corner], cell, pin)
        assert float(g["max_transition"]) == want, (corner, cell, pin)


# --- SDC of the Tcl scripts -------------------------------------------------------------
SDC_COMMANDS = ("create_clock", "set_input_transition", "set_load", "set_driving_cell", "set_input_delay",
                "set_output_delay", "set_timing_derate", "set_clock_uncertainty", "set_clock_latency")


def _sdc_lines(path: Path) -> list[str]:
    return [l.strip() for l in path.read_text().splitlines()
            if l.strip().split(" ", 1)[0] in SDC_COMMANDS]


def test_sdc_of_the_liberty_check_script():
    lines = _sdc_lines(ROOT / "tcl" / "read_liberty.tcl")
    assert lines == [
        f"create_clock -name clk -period {spec.LIB_CHECK_CLOCK_PERIOD_NS:g} [get_ports $clk]",
        f"set_input_delay {spec.LIB_CHECK_INPUT_DELAY_NS:g} -clock clk "
        "[delete_from_list [all_inputs] [get_ports $clk]]",
        f"set_output_delay {spec.LIB_CHECK_OUTPUT_DELAY_NS:g} -clock clk [all_outputs]",
    ]


def test_sdc_of_the_path_and_sdf_scripts_takes_the_stated_values():
    from osprey_latch.compare import paths
    from osprey_latch.sdf.opensta import corner_sdf
    tcl = ROOT / "osprey_latch" / "tcl"
    # no number is typed into these scripts: every value comes from the prelude
    for name in ("path_arrival.tcl", "sdf_corner.tcl"):
        for line in _sdc_lines(tcl / name):
            line = re.sub(r"\[lindex \$\w+ \d\]", "", line)       # list indices are not values
            assert not re.search(r"(?<![\w$.])\d+(\.\d+)?(?![\w.])", line), (name, line)
    assert paths.CLOCK_SLEWS == spec.PATH_CLOCK_SLEWS_NS
    assert [l for p in paths.PATHS for l in p.loads] == [("out", spec.PATH_OUTPUT_LOAD_PF)]
    for p in paths.PATHS:
        for slew in spec.PATH_CLOCK_SLEWS_NS:
            pre = paths.sta_prelude(p, Path("x.lib"), slew)
            assert f"set clock_period {spec.PATH_CLOCK_PERIOD_NS!r}\n" in pre
            assert f"set clock_slew {slew!r}\n" in pre
    sig = inspect.signature(corner_sdf).parameters
    assert sig["driver"].default == spec.SDF_DRIVER and sig["load"].default == spec.SDF_LOAD
    assert spec.TIMING_DERATE is None
    for p in list(ROOT.glob("tcl/*.tcl")) + list(tcl.glob("*.tcl")):
        assert "set_timing_derate" not in p.read_text(), p
