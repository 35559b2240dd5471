"""The Liberty writer -- structure, values, consistency checks, merge.

Built from tests/cases/results (measured tables, no ngspice here)."""
from __future__ import annotations

import json
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from liberty_cases import CORNER, RESULTS, case_cells, load_case, results_copy
from osprey_latch.cells import load_cell
from osprey_latch.commands.liberty import build, fragment_path, library_path
from osprey_latch.corners import load_corners
from osprey_latch.liberty.check import arc_counts, round_trip
from osprey_latch.liberty.model import LibertyError, check_sense
from osprey_latch.liberty.writer import (build_fragment, merge_fragments, read_library, written_value)

CASES = Path(__file__).parent / "cases"


def _s(v):
    return None if v is None else str(v).strip('"')


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Fragments + merged library of the case cells, without and with constraints."""
    out = {}
    for constraints in (False, True):
        tmp = tmp_path_factory.mktemp("lib_c" if constraints else "lib")
        res = results_copy(tmp / "results", constraints=constraints)
        (lib,) = build(case_cells(), [load_corners()[CORNER]], tmp / "results", tmp / "lib")
        out[constraints] = (lib, res, tmp / "lib")
    return out


def _cell(lib, name):
    return next(c for c in lib.get_groups("cell") if _s(c.args[0]) == name)


def _timings(cell):
    for p in cell.get_groups("pin"):
        for t in p.get_groups("timing"):
            yield _s(p.args[0]), t


def test_every_description_arc_written_once(built, kit):
    lib = read_library(built[False][0])
    assert sorted(_s(c.args[0]) for c in lib.get_groups("cell")) == case_cells()
    for name in case_cells():
        desc = load_cell(name, kit)
        arcs = desc.delay_arcs + desc.default_arcs
        want = Counter((o.output, a.related_pin, o.timing_type, a.when) for a in arcs for o in a.outputs)
        got = Counter((p, _s(t["related_pin"]), _s(t["timing_type"]), _s(t["when"])) for p, t in _timings(_cell(lib, name)))
        assert got == want, name
    # the counts by type, written out: 29 measured delay arcs over the 10 case cells,
    # plus the default (unconditional) arcs: a21oi_1 B1->Y and sdfbbp_1 CLK->Q, CLK->Q_N
    assert arc_counts(lib) == Counter({"combinational": 15, "rising_edge": 9, "falling_edge": 1,
                                       "clear": 4, "preset": 3})


def test_default_arc_is_elementwise_max_of_conditional_arcs(built, kit):
    """sdfbbp_1 CLK->Q: the unconditional arc holds, point by point, the larger
    of the SCE=0 and SCE=1 measured values (what Icarus, which ignores COND, uses)."""
    import numpy as np
    lib = read_library(built[False][0])
    groups = {}
    for p, t in _timings(_cell(lib, "sg13g2_sdfbbp_1")):
        if p == "Q" and _s(t["related_pin"]) == "CLK":
            groups[_s(t["when"])] = {g.group_name: g.get_array("values") for g in t.groups}
    assert set(groups) == {"SCE", "!SCE", None}
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        want = np.maximum(groups["SCE"][table], groups["!SCE"][table])
        assert np.array_equal(groups[None][table], want), table
        # and it is not trivially one of them everywhere
    assert not np.array_equal(groups["SCE"]["cell_rise"], groups["!SCE"]["cell_rise"])


def test_constraint_groups_written_when_present(built):
    lib = read_library(built[True][0])
    c = arc_counts(lib)
    assert c["setup_rising"] == 7 and c["hold_rising"] == 7
    assert c["setup_falling"] == 1 and c["hold_falling"] == 1          # dlhq_1: closing edge of GATE
    assert c["recovery_rising"] == 4 and c["removal_rising"] == 4
    assert c["non_seq_setup_rising"] == 1 and c["non_seq_hold_rising"] == 1
    assert c["min_pulse_width"] == 9
    assert sum(c.values()) == 29 + 3 + 35     # measured delay arcs, default arcs, checks
    hand = json.loads((CASES / "constraints_handmade.json").read_text())
    dl = _cell(lib, "sg13g2_dlhq_1")
    d = next(p for p in dl.get_groups("pin") if _s(p.args[0]) == "D")
    setup = next(t for t in d.get_groups("timing") if _s(t["timing_type"]) == "setup_falling")
    assert _s(setup["related_pin"]) == "GATE"
    rec = hand["sg13g2_dlhq_1"]["constraints"][0]
    assert setup.get_group("rise_constraint").get_array("values").tolist() == rec["rise_constraint"]
    g = next(p for p in dl.get_groups("pin") if _s(p.args[0]) == "GATE")
    mpw = next(t for t in g.get_groups("timing") if _s(t["timing_type"]) == "min_pulse_width")
    assert mpw.get_group("rise_constraint").get_array("values").flatten().tolist() == \
        hand["sg13g2_dlhq_1"]["mpw"][0]["rise_constraint"]
    assert mpw.get_groups("fall_constraint") == []
    assert _s(mpw.get_group("rise_constraint").args[0]) == "mpw_CONSTRAINT_4x4"


@pytest.mark.parametrize("constraints", [False, True])
def test_round_trip_every_value(built, constraints):
    lib_path, res, _ = built[constraints]
    rt = round_trip(read_library(lib_path), res)
    assert rt.mismatches == []
    n_tables = n_values = 0
    for f in res.glob("*.json"):
        d = json.loads(f.read_text())
        for r in d["delay"]:
            for o in r["outputs"]:
                n_tables += len(o["tables"])
                n_values += sum(len(row) for t in o["tables"].values() for row in t)
        # each default arc (max of its conditional arcs) adds the tables of one output arc
        for darc in load_cell(d["cell"]).default_arcs:
            for oa in darc.outputs:
                n_tables += 2 * len(oa.tables)
                n_values += 2 * len(oa.tables) * len(d["grid"]["slews"]) * len(d["grid"]["loads"])
        for r in (d.get("constraints") or []) + (d.get("mpw") or []):
            for k in ("rise_constraint", "fall_constraint"):
                if r.get(k) is not None:
                    n_tables += 1
                    n_values += sum(len(row) for row in r[k]) if isinstance(r[k][0], list) else len(r[k])
    assert (rt.tables, rt.values) == (n_tables, n_values)
    assert rt.tables == (102 + 12 if not constraints else 102 + 12 + 54)   # + 12 default-arc tables


def test_round_trip_catches_a_changed_value(built, tmp_path):
    lib_path, res, _ = built[False]
    d = json.loads((res / "sg13g2_dlhq_1.json").read_text())
    d["delay"][0]["outputs"][0]["tables"]["cell_rise"][3][4] *= 1.001
    (tmp_path / "sg13g2_dlhq_1.json").write_text(json.dumps(d))
    lib = read_library(lib_path)
    lib.groups = [g for g in lib.groups if g.group_name != "cell" or _s(g.args[0]) == "sg13g2_dlhq_1"]
    rt = round_trip(lib, tmp_path)
    assert len(rt.mismatches) == 1 and "cell_rise[3][4]" in rt.mismatches[0]


def test_values_written_as_measured(built):
    lib = read_library(built[False][0])
    res = load_case("sg13g2_dfrbp_2")
    ff = _cell(lib, "sg13g2_dfrbp_2")
    q = next(p for p in ff.get_groups("pin") if _s(p.args[0]) == "Q")
    clr = next(t for t in q.get_groups("timing") if _s(t["timing_type"]) == "clear")
    want = next(r for r in res["delay"] if r["timing_type"] == "clear")["outputs"][0]["tables"]["cell_fall"]
    got = clr.get_group("cell_fall").get_array("values").tolist()
    assert got == [[written_value(v) for v in row] for row in want]
    assert clr.get_groups("cell_rise") == []
    assert _s(clr["timing_sense"]) == "positive_unate"
    clk = next(p for p in ff.get_groups("pin") if _s(p.args[0]) == "CLK")
    cap = res["capacitance"]["CLK"]
    assert float(clk["capacitance"]) == written_value(cap["capacitance"])
    assert float(clk["rise_capacitance"]) == written_value(cap["rise_capacitance"])
    assert [float(x) for x in clk.get_attributes("fall_capacitance_range")[0]] == \
        [written_value(x) for x in cap["fall_capacitance_range"]]


def test_header_from_shipped_header(built, header):
    lib = read_library(built[False][0])
    c = load_corners()[CORNER]
    assert _s(lib.args[0]) == "osprey_latch_typ_1p20V_25C"
    tmpl = {_s(g.args[0]): g for g in lib.get_groups("lu_table_template")}
    assert set(tmpl) == set(header.templates)
    for name, t in header.templates.items():
        g = tmpl[name]
        assert tuple(_s(g[f"variable_{i + 1}"]) for i in range(len(t.variables))) == t.variables
        for i, ix in enumerate(t.index):
            assert tuple(g.get_array(f"index_{i + 1}").flatten().tolist()) == ix
    assert _s(lib["time_unit"]) == header.unit_text["time_unit"]
    assert float(lib["slew_derate_from_library"]) == header.slew_derate_from_library
    assert float(lib["slew_upper_threshold_pct_rise"]) == header.slew_upper_threshold_pct_rise
    assert float(lib["nom_voltage"]) == c.vdd and float(lib["nom_temperature"]) == c.temperature
    (oc,) = lib.get_groups("operating_conditions")
    assert _s(oc.args[0]) == CORNER and float(oc["voltage"]) == c.vdd
    assert [list(map(str, v)) for v in lib.get_attributes("voltage_map")] == [["VDD", "1.2"], ["VSS", "0"]]
    assert "typ_1p20V_25C" in _s(lib["comment"]) and "xtrapolated" not in _s(lib["comment"])


def test_pg_pins_and_related_power_on_every_signal_pin(built):
    lib = read_library(built[False][0])
    n = 0
    for cell in lib.get_groups("cell"):
        pg = {_s(g.args[0]): _s(g["pg_type"]) for g in cell.get_groups("pg_pin")}
        assert pg == {"VDD": "primary_power", "VSS": "primary_ground"}
        for p in cell.get_groups("pin"):
            if _s(p["direction"]) == "internal":
                continue
            assert (_s(p["related_power_pin"]), _s(p["related_ground_pin"])) == ("VDD", "VSS")
            n += 1
    assert n == 38


def test_sdf_cond_verbatim_from_description(built):
    lib = read_library(built[True][0])
    desc = tomllib.loads((Path(load_cell("sg13g2_sdfbbp_1").source)).read_text())
    conds = {d["when"]: d["sdf_cond"] for d in desc["delay"] if "when" in d}
    assert conds == {"!SCE": "SCE == 1'b0", "SCE": "SCE == 1'b1"}
    seen = 0
    for _, t in _timings(_cell(lib, "sg13g2_sdfbbp_1")):
        if _s(t["timing_type"]) == "rising_edge" and t["when"] is not None:
            assert _s(t["sdf_cond"]) == conds[_s(t["when"])]
            seen += 1
        elif _s(t["timing_type"]) == "rising_edge":
            assert t["sdf_cond"] is None          # the default arc: no condition at all
    assert seen == 4
    text = fragment_path(CORNER, "sg13g2_sdfbbp_1", built[True][2]).read_text()
    assert text.count('sdf_cond : "SCE == 1\'b0";') == 2 + 2      # Q, Q_N delay + D setup/hold


def test_ff_test_cell_and_scan_marks(built):
    lib = read_library(built[False][0])
    cell = _cell(lib, "sg13g2_sdfbbp_1")
    ff = cell.get_group("ff")
    assert [str(a) for a in ff.args] == ["IQ", "IQN"]
    assert (_s(ff["next_state"]), _s(ff["clear"]), _s(ff["preset"])) == ("(SCE*SCD)+(!SCE*D)", "!RESET_B", "!SET_B")
    assert (_s(ff["clear_preset_var1"]), _s(ff["clear_preset_var2"])) == ("H", "L")
    tc = cell.get_group("test_cell")
    assert _s(tc.get_group("ff")["next_state"]) == "D"
    marks = {_s(p.args[0]): _s(p["signal_type"]) for p in tc.get_groups("pin") if p["signal_type"] is not None}
    assert marks == {"SCD": "test_scan_in", "SCE": "test_scan_enable", "Q": "test_scan_out",
                     "Q_N": "test_scan_out_inverted"}
    assert _cell(lib, "sg13g2_dfrbp_2").get_groups("test_cell") == []


def test_latch_groups(built):
    lib = read_library(built[False][0])
    dl = _cell(lib, "sg13g2_dllrq_1").get_group("latch")
    assert (_s(dl["enable"]), _s(dl["data_in"]), _s(dl["clear"])) == ("!GATE_N", "D", "!RESET_B")
    dh = _cell(lib, "sg13g2_dlhq_1").get_group("latch")
    assert (_s(dh["enable"]), _s(dh["data_in"]), dh["clear"]) == ("GATE", "D", None)
    kinds = {(_s(t["related_pin"]), _s(t["timing_type"]), _s(t["timing_sense"]))
             for _, t in _timings(_cell(lib, "sg13g2_dlhq_1"))}
    assert kinds == {("D", "combinational", "positive_unate"), ("GATE", "rising_edge", "non_unate")}


def test_clock_gate(built):
    lib = read_library(built[False][0])
    cg = _cell(lib, "sg13g2_slgcp_1")
    assert _s(cg["clock_gating_integrated_cell"]) == "latch_posedge_precontrol"
    st = cg.get_group("statetable")
    assert [_s(a) for a in st.args] == ["CLK GATE SCE", "int_GATE"]
    assert _s(st["table"]).count(":") == 10
    pins = {_s(p.args[0]): p for p in cg.get_groups("pin")}
    assert _s(pins["int_GATE"]["direction"]) == "internal"
    assert _s(pins["GCLK"]["state_function"]) == "CLK * int_GATE"
    assert pins["GCLK"]["function"] is None
    for pin, attr in (("CLK", "clock_gate_clock_pin"), ("GATE", "clock_gate_enable_pin"),
                      ("SCE", "clock_gate_test_pin"), ("GCLK", "clock_gate_out_pin")):
        assert str(pins[pin][attr]) == "true"


def test_extrapolated_corner_says_so(kit, header, tmp_path):
    cs = load_corners(CASES / "corners_m55C.toml")
    corner = cs["ss_0p81V_m55C"]
    res = load_case("sg13g2_inv_1")
    res["corner"] = dict(name=corner.name, process=corner.process, vdd=corner.vdd,
                         temperature=corner.temperature, role=corner.role, extrapolated=True)
    text = build_fragment(load_cell("sg13g2_inv_1", kit), res, header, corner, 5.0, "case")
    head = text.split("library (")[0]
    assert "ss_0p81V_m55C" in head and "**extrapolated**" in head
    assert "EXTRAPOLATED" in _s(read_library_text(text)["comment"])


def read_library_text(text):
    from osprey_latch.liberty.writer import parse_text
    return parse_text(text, "test")


# --- the writer refuses inconsistent input ------------------------------------------------------
@pytest.mark.parametrize("tt,sense,tables,active,ok", [
    ("combinational", "positive_unate", {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}, None, True),
    ("combinational", "non_unate", {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}, None, False),
    ("combinational", "negative_unate", {"cell_rise", "rise_transition"}, None, False),
    ("rising_edge", "non_unate", {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}, None, True),
    ("rising_edge", "positive_unate", {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}, None, False),
    ("clear", "positive_unate", {"cell_fall", "fall_transition"}, 0, True),     # RESET_B falls, Q falls
    ("clear", "negative_unate", {"cell_fall", "fall_transition"}, 0, False),
    ("clear", "negative_unate", {"cell_fall", "fall_transition"}, 1, True),     # active-high clear
    ("clear", "positive_unate", {"cell_rise", "rise_transition"}, 0, False),
    ("preset", "negative_unate", {"cell_rise", "rise_transition"}, 0, True),    # SET_B falls, Q rises
    ("preset", "negative_unate", {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}, 0, False),
])
def test_check_sense(tt, sense, tables, active, ok):
    if ok:
        check_sense(tt, sense, tables, active, "x")
    else:
        with pytest.raises(LibertyError):
            check_sense(tt, sense, tables, active, "x")


def _bad(kit, header, cell, edit, match):
    res = load_case(cell)
    edit(res)
    corner = load_corners()[CORNER]
    with pytest.raises(LibertyError, match=match):
        build_fragment(load_cell(cell, kit), res, header, corner, 1.0, "bad.json")


def test_refuses_flipped_sense(kit, header):
    def edit(r):
        r["delay"][1]["outputs"][0]["timing_sense"] = "negative_unate"
    _bad(kit, header, "sg13g2_dfrbp_2", edit, r"bad.json: cell sg13g2_dfrbp_2: arc RESET_B.clear.any -> Q")


def test_refuses_table_of_wrong_direction(kit, header):
    def edit(r):
        t = r["delay"][1]["outputs"][0]["tables"]
        t["cell_rise"], t["rise_transition"] = t.pop("cell_fall"), t.pop("fall_transition")
    _bad(kit, header, "sg13g2_dfrbp_2", edit, r"bad.json.*sg13g2_dfrbp_2.*clear arc makes the output fall")


def test_refuses_changed_sdf_cond(kit, header):
    def edit(r):
        r["delay"][0]["sdf_cond"] = "SCE==1'b0"
    _bad(kit, header, "sg13g2_sdfbbp_1", edit, r"sdf_cond is \"SCE==1'b0\" in the results")


def test_refuses_other_corner_and_grid(kit, header):
    _bad(kit, header, "sg13g2_inv_1", lambda r: r["corner"].update(vdd=0.9), "stale results")
    _bad(kit, header, "sg13g2_inv_1", lambda r: r["grid"].update(loads=r["grid"]["loads"][:-1] + [0.31]),
         "no delay template with slews")


def test_refuses_missing_arc_and_capacitance(kit, header):
    _bad(kit, header, "sg13g2_dllrq_1", lambda r: r["delay"].pop(), "no delay record for arc RESET_B.clear.any")
    _bad(kit, header, "sg13g2_dllrq_1", lambda r: r["capacitance"].pop("D"), "no capacitance for input D")
    _bad(kit, header, "sg13g2_inv_1",
         lambda r: r["delay"][0]["outputs"][0]["tables"]["cell_rise"][2].__setitem__(3, float("nan")),
         "not a finite number")


def test_refuses_check_against_wrong_edge(kit, header):
    hand = json.loads((CASES / "constraints_handmade.json").read_text())["sg13g2_dlhq_1"]

    def edit(r):
        r.update(hand)
        r["constraints"][0]["timing_type"] = "setup_rising"
    _bad(kit, header, "sg13g2_dlhq_1", edit, "samples on the falling edge of GATE")


def test_unreadable_results_named(kit, header, tmp_path):
    from osprey_latch.liberty.writer import write_fragment
    bad = tmp_path / "sg13g2_inv_1.json"
    bad.write_text("{not json")
    out = tmp_path / "inv.lib"
    out.write_text("previous")
    with pytest.raises(ValueError, match=str(bad)):
        write_fragment(load_cell("sg13g2_inv_1", kit), bad, out, header, load_corners()[CORNER], 1.0)
    assert out.read_text() == "previous"


# --- merge ------------------------------------------------------------------------------------
def test_merge_keeps_every_cell_group(built):
    lib_path, _, base = built[True]
    merged = read_library(lib_path)
    for name in case_cells():
        frag = read_library(fragment_path(CORNER, name, base))
        (fc,) = frag.get_groups("cell")
        assert str(_cell(merged, name)) == str(fc)


def test_merge_refuses_other_corner_and_duplicates(built, tmp_path, kit, header):
    _, _, base = built[False]
    a = fragment_path(CORNER, "sg13g2_inv_1", base)
    cs = load_corners()
    corner = cs["tt_0p90V_25C"]
    res = load_case("sg13g2_buf_1")
    res["corner"] = dict(name=corner.name, process=corner.process, vdd=corner.vdd,
                         temperature=corner.temperature, role=corner.role, extrapolated=False)
    other = tmp_path / "buf_tt.lib"
    other.write_text(build_fragment(load_cell("sg13g2_buf_1", kit), res, header, corner, 1.0))
    out = tmp_path / "merged.lib"
    out.write_text("previous")
    with pytest.raises(LibertyError, match=r"buf_tt.lib: its library header differs"):
        merge_fragments([a, other], out)
    with pytest.raises(LibertyError, match=r"cell sg13g2_inv_1 already came from"):
        merge_fragments([a, a], out)
    assert out.read_text() == "previous"


def test_merge_names_unparsable_fragment(built, tmp_path):
    bad = tmp_path / "broken.lib"
    bad.write_text("library (x) {\n  cell (y) {\n    area : 1;\n")
    with pytest.raises(LibertyError, match="broken.lib: liberty-parser cannot read it"):
        merge_fragments([bad], tmp_path / "m.lib")
