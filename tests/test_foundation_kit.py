"""Cell descriptions against the kit, corner file, header facts."""
from pathlib import Path

import pytest

from osprey_latch.cells import CellError, SEQUENTIAL, load_cell, load_cells, _load_file, confirm_against_kit
from osprey_latch.corners import CornerFileError, load_corners
from osprey_latch.header import header_for

CASES = Path(__file__).parent / "cases"


def test_seven_cells_match_kit(kit):
    cells = load_cells(list(SEQUENTIAL), kit)
    assert [c.name for c in cells] == list(SEQUENTIAL)
    subckts = kit.subckt_pins()
    for c in cells:
        assert c.name in kit.celllist()
        assert subckts[c.name] == c.spice_pins + ["VDD", "VSS"]


def test_made_up_cell_refused(kit):
    with pytest.raises(CellError, match="sg13g2_dffzz_9"):
        load_cell("sg13g2_dffzz_9", kit)


def test_wrong_pin_order_refused(kit, tmp_path):
    src = (Path(load_cell("sg13g2_dlhq_1", kit).source)).read_text()
    bad = tmp_path / "sg13g2_dlhq_1.toml"
    bad.write_text(src.replace('pins = ["Q", "D", "GATE"]', 'pins = ["Q", "GATE", "D"]'))
    cell = _load_file(bad)
    with pytest.raises(CellError, match=r"sg13g2_dlhq_1.*pin order"):
        confirm_against_kit(cell, kit)


def test_corner_file_defaults(corners):
    assert list(corners.default) == ["ff_0p99V_125C", "tt_0p90V_25C", "ss_0p81V_m40C"]
    for name in ("typ_1p20V_25C", "typ_1p50V_25C", "fast_1p32V_m40C", "fast_1p65V_m40C",
                 "slow_1p08V_125C", "slow_1p35V_125C"):
        assert name in corners.corners
    ss = corners["ss_0p81V_m40C"]
    assert (ss.process, ss.vdd, ss.temperature, ss.role) == ("mos_ss", 0.81, -40.0, "slow")
    assert not any(c.extrapolated for c in corners.corners.values())


def test_extrapolated_corner_flagged():
    cs = load_corners(CASES / "corners_m55C.toml")
    c = cs["ss_0p81V_m55C"]
    assert c.extrapolated and "extrapolated" in c.describe()


@pytest.mark.parametrize("body,key", [
    ('[corner.x]\nprocess = "mos_qq"\nvdd = 0.9\ntemperature = 25\nrole = "typ"\nrc = "none"\n', "corner.x.process"),
    ('[corner.x]\nprocess = "mos_tt"\nvdd = "0.9"\ntemperature = 25\nrole = "typ"\nrc = "none"\n', "corner.x.vdd"),
    ('[corner.x]\nprocess = "mos_tt"\nvdd = 0.9\nrole = "typ"\nrc = "none"\n', "corner.x.temperature"),
    ('[corner.x]\nprocess = "mos_tt"\nvdd = 0.9\ntemperature = 25\nrole = "hot"\nrc = "none"\n', "corner.x.role"),
    ('default = ["y"]\n[corner.x]\nprocess = "mos_tt"\nvdd = 0.9\ntemperature = 25\nrole = "typ"\nrc = "none"\n', "default"),
    ('[corner.x]\nprocess = "mos_tt"\nvdd = 0.9\ntemperature = 25\nrole = "typ"\n', "corner.x.rc"),
    ('[corner.x]\nprocess = "mos_tt"\nvdd = 0.9\ntemperature = 25\nrole = "typ"\nrc = "rcworst"\n', "corner.x.rc"),
])
def test_malformed_corner_names_file_and_key(tmp_path, body, key):
    f = tmp_path / "bad.toml"
    f.write_text(body)
    with pytest.raises(CornerFileError) as e:
        load_corners(f)
    assert str(f) in str(e.value) and key in str(e.value)


def test_header_facts_from_shipped_libraries(kit):
    h = header_for(kit, grid="shipped", checks="shipped")
    assert h.time_unit == 1e-9 and h.cap_unit == 1e-12
    assert (h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_rise) == (20, 80)
    assert h.slew_derate_from_library == 1
    assert len(h.delay_slews) == 7 and len(h.delay_loads) == 7 and len(h.constraint_slews) == 4
    # the project's delay grid: the shipped one with its first intervals refined
    r = header_for(kit)
    assert (len(r.delay_slews), len(r.delay_loads)) == (9, 11)
    assert set(h.delay_slews) <= set(r.delay_slews) and set(h.delay_loads) <= set(r.delay_loads)
    assert r.delay_loads[1] / r.delay_loads[0] == pytest.approx((0.0234 / 0.001) ** 0.2, rel=1e-3)
    # the project's check grid: the shipped 4x4 / 4 with its first interval refined
    assert len(r.constraint_slews) == 6 and set(h.constraint_slews) <= set(r.constraint_slews)
    assert set(h.mpw_slews) <= set(r.mpw_slews)
    # every shipped corner's header agrees on thresholds and grids
    for lib in kit.shipped_libs():
        other = header_for(kit, lib.stem.replace("sg13g2_stdcell_", ""), grid="shipped", checks="shipped")
        assert other.delay == h.delay and other.constraint == h.constraint and other.mpw == h.mpw
        assert other.input_threshold_pct_rise == h.input_threshold_pct_rise
