"""Every Liberty given for an SDF corner slot is a library of that slot's corner
(osprey-latch specification, 6.1 and 6.2): osprey_latch.sdf.libcorner.

The libraries here are header-only texts written in tmp_path in the form the
project writes (samples/tt_0p90V_25C_sg13g2_dlhq_1.lib), each changed in one
attribute; the kit's shipped typ_1p20V_25C library is read as shipped."""
import pytest

from osprey_latch.corners import load_corners
from osprey_latch.sdf.libcorner import (TEMPERATURE_TOL_C, VOLTAGE_TOL_V, LibraryCornerError,
                                        check_library, library_corner)

CS = load_corners()
SS = CS["ss_0p81V_m40C"]          # slow: mos_ss, 0.81 V, -40 C
TT = CS["tt_0p90V_25C"]           # typ:  mos_tt, 0.9 V, 25 C
FF = CS["ff_0p99V_125C"]          # fast: mos_ff, 0.99 V, 125 C
SS_HEAD = "given as the slow corner ss_0p81V_m40C (mos_ss, 0.81 V, -40 C) but "

PAST, INSIDE = 2e-6, 5e-7         # just past and just inside the 1e-6 tolerances

TRIVIAL_CELL = """
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) { direction : input; capacitance : 0.0030; }
  }
"""


def num(x) -> str:
    return x if isinstance(x, str) else f"{x:.10g}"


def lib_text(corner, *, nom_voltage="=", nom_temperature="=", oc_voltage="=", oc_temperature="=",
             vdd_map="=", default_oc="=", comment_corner="=", comment_process="=",
             after_header="") -> str:
    """A header in the project's form for ``corner``; "=" keeps the corner's own
    value, None leaves the line out, anything else is written as given."""
    def v(given, own):
        return own if given == "=" else given
    nv, nt = v(nom_voltage, corner.vdd), v(nom_temperature, corner.temperature)
    ov, ot = v(oc_voltage, corner.vdd), v(oc_temperature, corner.temperature)
    vm, doc = v(vdd_map, corner.vdd), v(default_oc, corner.name)
    cc, cp = v(comment_corner, corner.name), v(comment_process, corner.process)
    comment = ", ".join(["osprey-latch: " + (f"corner {cc}" if cc else "a corner")]
                        + ([f"process section {cp}"] if cp else [])
                        + [f"VDD {corner.vdd:g} V, {corner.temperature:g} C, role {corner.role}"])
    lines = [f"/* osprey-latch: corner {corner.name} */",
             f"library (osprey_latch_{corner.name}) {{",
             f'  comment : "{comment}";',
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             "  nom_process : 1;"]
    if nv is not None:
        lines.append(f"  nom_voltage : {num(nv)};")
    if nt is not None:
        lines.append(f"  nom_temperature : {num(nt)};")
    if doc is not None:
        lines.append(f"  default_operating_conditions : {doc};")
    if vm is not None:
        lines.append(f"  voltage_map (VDD, {num(vm)});")
    lines += ["  voltage_map (VSS, 0);",
              f"  operating_conditions ({corner.name}) {{",
              "    process : 1;",
              f"    voltage : {num(ov)};",
              f"    temperature : {num(ot)};",
              "  }"]
    return "\n".join(lines) + "\n" + after_header + "}\n"


def write(tmp_path, text, name="x.lib"):
    p = tmp_path / name
    p.write_text(text)
    return p


def refusal(path, corner, role) -> str:
    with pytest.raises(LibraryCornerError) as e:
        check_library(path, corner, role)
    return str(e.value)


def test_tolerances_are_one_micro():
    assert VOLTAGE_TOL_V == 1e-6 and TEMPERATURE_TOL_C == 1e-6


@pytest.mark.parametrize("corner,role", [(TT, "typ"), (SS, "slow"), (FF, "fast")])
def test_right_library_passes_and_its_facts_are_read(tmp_path, corner, role):
    p = write(tmp_path, lib_text(corner, after_header=TRIVIAL_CELL))
    check_library(p, corner, role)
    f = library_corner(p)
    assert f["name"] == f"osprey_latch_{corner.name}"
    assert f["nom_voltage"] == corner.vdd and f["nom_temperature"] == corner.temperature
    assert f["nom_process"] == 1.0
    assert f["default_operating_conditions"] == corner.name
    assert f["operating_conditions"] == [{"name": corner.name, "process": 1.0,
                                          "voltage": corner.vdd, "temperature": corner.temperature}]
    assert f["voltage_map"] == {"VDD": corner.vdd, "VSS": 0.0} and f["vdd"] == corner.vdd
    assert f["comment_corner"] == corner.name and f["comment_process"] == corner.process


def test_project_sample_library_passes_for_its_corner_only():
    sample = "samples/tt_0p90V_25C_sg13g2_dlhq_1.lib"
    check_library(sample, TT, "typ")
    assert refusal(sample, SS, "slow") == (
        f"{sample}: {SS_HEAD}its nom_voltage is 0.9 V; its nom_temperature is 25 C; "
        "its operating_conditions (tt_0p90V_25C) voltage is 0.9 V; "
        "its operating_conditions (tt_0p90V_25C) temperature is 25 C; "
        "its voltage_map (VDD) is 0.9 V; its default_operating_conditions names the corner tt_0p90V_25C; "
        "its comment states process section mos_tt; its comment states corner tt_0p90V_25C")


# (keyword of lib_text, the corner's value, unit, how the message names the attribute)
NUMERIC = [
    ("nom_voltage", SS.vdd, "V", "its nom_voltage is"),
    ("nom_temperature", SS.temperature, "C", "its nom_temperature is"),
    ("oc_voltage", SS.vdd, "V", "its operating_conditions (ss_0p81V_m40C) voltage is"),
    ("oc_temperature", SS.temperature, "C", "its operating_conditions (ss_0p81V_m40C) temperature is"),
    ("vdd_map", SS.vdd, "V", "its voltage_map (VDD) is"),
]


@pytest.mark.parametrize("key,own,unit,says", NUMERIC, ids=[n[0] for n in NUMERIC])
@pytest.mark.parametrize("sign", [+1, -1], ids=["above", "below"])
def test_value_just_past_the_tolerance_fails_just_inside_passes(tmp_path, key, own, unit, says, sign):
    inside = write(tmp_path, lib_text(SS, **{key: own + sign * INSIDE}), "inside.lib")
    check_library(inside, SS, "slow")

    value = own + sign * PAST
    past = write(tmp_path, lib_text(SS, **{key: value}), "past.lib")
    assert refusal(past, SS, "slow") == f"{past}: {SS_HEAD}{says} {num(value)} {unit}"


@pytest.mark.parametrize("key", ["nom_voltage", "nom_temperature"])
def test_missing_nominal_fails(tmp_path, key):
    p = write(tmp_path, lib_text(SS, **{key: None}))
    assert refusal(p, SS, "slow") == f"{p}: {SS_HEAD}it states no {key}"


def test_value_that_is_no_number_fails(tmp_path):
    p = write(tmp_path, lib_text(SS, nom_voltage='"low"'))
    assert refusal(p, SS, "slow") == f"{p}: {SS_HEAD}its nom_voltage is 'low', not a number"


def test_library_without_voltage_map_or_operating_conditions_is_judged_by_the_rest(tmp_path):
    text = lib_text(SS, vdd_map=None).replace("  voltage_map (VSS, 0);\n", "")
    text = text[:text.index("  operating_conditions")] + "}\n"
    p = write(tmp_path, text)
    check_library(p, SS, "slow")
    assert library_corner(p)["vdd"] is None and library_corner(p)["operating_conditions"] == []


@pytest.mark.parametrize("named,fails", [
    ("tt_0p90V_25C", True),            # another corner of the corner file
    ("ss_0p81V_125C", False),          # one digit off a corner: no corner of the file
    ("ss_0p81V_m40C", False),          # this corner
    ("osprey_latch_ss_0p81V_m40C", False),
])
def test_default_operating_conditions_naming_another_corner_fails(tmp_path, named, fails):
    p = write(tmp_path, lib_text(SS, default_oc=named))
    if fails:
        assert refusal(p, SS, "slow") == (f"{p}: {SS_HEAD}its default_operating_conditions "
                                          f"names the corner {named}")
    else:
        check_library(p, SS, "slow")


def test_default_operating_conditions_checked_against_the_given_corner_file(tmp_path):
    cf = tmp_path / "corners.toml"
    cf.write_text('default = ["ss_0p81V_m40C", "ss_0p82V_m40C"]\n'
                  + "".join(f'[corner.{n}]\nprocess = "mos_ss"\nvdd = {v}\ntemperature = -40\n'
                            f'role = "slow"\nrc = "none"\n' for n, v in
                            (("ss_0p81V_m40C", 0.81), ("ss_0p82V_m40C", 0.82))))
    p = write(tmp_path, lib_text(SS, default_oc="ss_0p82V_m40C"))
    check_library(p, SS, "slow")                     # not a corner of the shipped file
    with pytest.raises(LibraryCornerError, match=r"default_operating_conditions names the corner "
                                                 r"ss_0p82V_m40C$"):
        check_library(p, SS, "slow", corner_file=cf)


@pytest.mark.parametrize("process,fails", [("mos_tt", True), ("mos_sf", True),
                                           ("mos_ss", False), (None, False)])
def test_comment_stating_another_process_section_fails(tmp_path, process, fails):
    p = write(tmp_path, lib_text(SS, comment_process=process))
    if fails:
        assert refusal(p, SS, "slow") == f"{p}: {SS_HEAD}its comment states process section {process}"
    else:
        check_library(p, SS, "slow")


@pytest.mark.parametrize("name,fails", [("tt_0p90V_25C", True), ("ss_0p81V_m40", True),
                                        ("ss_0p81V_m40C", False), (None, False)])
def test_comment_stating_another_corner_name_fails(tmp_path, name, fails):
    p = write(tmp_path, lib_text(SS, comment_corner=name))
    if fails:
        assert refusal(p, SS, "slow") == f"{p}: {SS_HEAD}its comment states corner {name}"
    else:
        check_library(p, SS, "slow")


def test_extrapolated_comment_reads_the_corner_not_the_warning(tmp_path):
    text = lib_text(SS).replace(", role slow", ", role slow; EXTRAPOLATED: every table at this "
                                              "corner is extrapolated")
    p = write(tmp_path, text)
    check_library(p, SS, "slow")
    assert library_corner(p)["comment_corner"] == "ss_0p81V_m40C"


def test_only_the_header_before_the_first_cell_is_read(tmp_path):
    # text after the first cell group liberty-parser could not read: never parsed
    p = write(tmp_path, lib_text(SS, after_header="  cell (sg13g2_inv_1) { area : ; ( }\n"))
    check_library(p, SS, "slow")
    # a "cell (" inside a comment does not end the header
    p2 = write(tmp_path, lib_text(SS).replace("  delay_model", "/*\n  cell (old) {\n*/\n  delay_model"),
               "commented.lib")
    check_library(p2, SS, "slow")
    # a nominal stated only after the first cell is not seen: refused as missing
    moved = lib_text(SS, nom_voltage=None, after_header=TRIVIAL_CELL + "  nom_voltage : 0.81;\n")
    p3 = write(tmp_path, moved, "late.lib")
    assert refusal(p3, SS, "slow") == f"{p3}: {SS_HEAD}it states no nom_voltage"


def test_unreadable_or_missing_file(tmp_path):
    p = write(tmp_path, "library (x) { nom_voltage : ; ")
    with pytest.raises(LibraryCornerError, match=r"x\.lib: liberty-parser cannot read its library header"):
        check_library(p, SS, "slow")
    with pytest.raises(FileNotFoundError, match="no such Liberty file"):
        check_library(tmp_path / "none.lib", SS, "slow")


def test_shipped_typ_library_passes_for_its_corner_and_fails_for_tt(kit):
    shipped = kit.shipped_lib("typ_1p20V_25C")
    f = library_corner(shipped)
    assert f["name"] == "sg13g2_stdcell_typ_1p20V_25C"
    assert f["nom_voltage"] == 1.2 and f["nom_temperature"] == 25.0
    assert f["operating_conditions"] == [{"name": "sg13g2_stdcell_typ_1p20V_25C", "process": 1.0,
                                          "voltage": 1.2, "temperature": 25.0}]
    assert f["comment_corner"] is None and f["comment_process"] is None
    check_library(shipped, CS["typ_1p20V_25C"], "typ")
    assert refusal(shipped, TT, "typ") == (
        f"{shipped}: given as the typ corner tt_0p90V_25C (mos_tt, 0.9 V, 25 C) but "
        "its nom_voltage is 1.2 V; its operating_conditions (sg13g2_stdcell_typ_1p20V_25C) voltage is 1.2 V")


@pytest.mark.parametrize("wrong", ["fast", "typ", "slow"])
def test_one_wrong_slot_of_three_is_the_only_one_named(tmp_path, wrong):
    slots = {"fast": FF, "typ": TT, "slow": SS}
    # the wrong slot holds the library of the next corner round the three
    holds = {"fast": TT, "typ": SS, "slow": TT}
    errors = {}
    for role, corner in slots.items():
        lib_corner = holds[role] if role == wrong else corner
        p = write(tmp_path, lib_text(lib_corner), f"osprey_latch_{lib_corner.name}_{role}.lib")
        try:
            check_library(p, corner, role)
        except LibraryCornerError as e:
            errors[role] = str(e)
    assert list(errors) == [wrong]
    msg = errors[wrong]
    c = slots[wrong]
    assert f"given as the {wrong} corner {c.name} ({c.process}, " in msg
    assert f"its comment states corner {holds[wrong].name}" in msg
    assert all(f"the {r} corner" not in msg for r in slots if r != wrong)
