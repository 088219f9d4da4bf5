"""Tests of the area estimate"""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import area  # noqa: E402
import measure  # noqa: E402

FOOTPRINTS = {1: 50.0}
STDCELLS = {"sg13g2_buf_1": 7.0}

NETLIST = """* small macro
.subckt bandgap vdd vss
xm1 a b vss vss sg13_hv_nmos w=8u l=2u ng=4 m=2 $ 32 um2, ng does not count
xr1 a b vss rppd w=1u l=10u b=1 ; 20 um2
xc1 a vss cap_cmim w=10u l=10u
xq1 a a vss vss npn13G2 Nx=1
xcw a vss cparasitic c=10f
.ends bandgap
.subckt channel vdd vss
xm1 x g s s sg13_hv_nmos w=60u l=1u ng=10
xbox s vdd vss isolbox w=12u l=10u
xm2 y g vss vss sg13_lv_pmos w=2u l=0.5u
.ends channel
.subckt satbias_open vdd vss
xbandgap vdd vss bandgap
xchannel1 vdd vss channel
xchannel2 vdd vss channel
xbuf a b vdd vss sg13g2_buf_1
xcap vdd a cap_cmim w=5u l=4u
.ends satbias_open
"""


def found_blocks(text=NETLIST):
    return area.blocks(area.read_netlists([text]), "satbias_open", FOOTPRINTS, STDCELLS)


# Known answers

def test_device_areas_of_every_kind():
    print("area: one device of each kind")
    rows = {block: (count, value) for block, count, value in found_blocks()}
    assert rows["bandgap"][1].devices == pytest.approx(32 + 20 + 100 + 50)
    assert rows["channel"][0] == 2
    assert rows["channel"][1].devices == pytest.approx(120 + 1)
    assert rows["top level"][1].devices == pytest.approx(20)
    assert rows["top level"][1].cells == pytest.approx(7)


def test_estimate_scales_by_the_drawn_core():
    print("area: factor of the drawn core carried to every block")
    rows, factor = area.estimate(found_blocks(), drawn=404.0, logic=(1000.0, 300.0))
    assert factor == pytest.approx(2.0)
    table = {row[0]: row for row in rows}
    assert table["bandgap"][3] == pytest.approx(404)
    assert table["channel"][3:] == pytest.approx((242, 484))
    assert table["top level"][3] == pytest.approx(40 + 7)
    assert table["trim_logic"][2:] == pytest.approx((300, 1000, 1000))
    assert sum(row[4] for row in rows) == pytest.approx(404 + 484 + 47 + 1000)


def test_numbers_with_suffixes():
    assert area.number("14u") == pytest.approx(14e-6)
    assert area.number("2.9p") == pytest.approx(2.9e-12)
    assert area.number("1meg") == pytest.approx(1e6)
    assert area.number("3") == 3


# Missing or garbled inputs

def test_unknown_device_fails():
    print("area: a device with no area rule")
    with pytest.raises(measure.MeasureError):
        found_blocks(NETLIST.replace("cap_cmim w=10u", "cap_mystery w=10u"))


def test_garbled_or_missing_size_fails():
    with pytest.raises(measure.MeasureError):
        found_blocks(NETLIST.replace("w=8u l=2u ng=4", "w=eight l=2u ng=4"))
    with pytest.raises(measure.MeasureError):
        found_blocks(NETLIST.replace("xr1 a b vss rppd w=1u l=10u", "xr1 a b vss rppd w=1u"))
    with pytest.raises(measure.MeasureError):
        found_blocks(NETLIST.replace("Nx=1", "Nx=4"))


def test_missing_top_or_block_fails():
    with pytest.raises(measure.MeasureError):
        area.blocks(area.read_netlists([NETLIST]), "satbias_closed", FOOTPRINTS, STDCELLS)
    with pytest.raises(measure.MeasureError):
        found_blocks(NETLIST.replace(".subckt channel", ".subckt other"))
    with pytest.raises(measure.MeasureError):
        area.estimate(found_blocks(NETLIST.replace("xbandgap vdd vss bandgap\n", "")), 404.0, (1000.0, 300.0))


def test_reports_missing_or_garbled(tmp_path):
    print("area: sign-off and flow reports")
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"bandgap.area_um2": 23565.2}}))
    assert area.drawn_area(report) == pytest.approx(23565.2)
    report.write_text(json.dumps({"figures": {"bandgap.wiring_fF": 1298}}))
    with pytest.raises(measure.MeasureError):
        area.drawn_area(report)
    report.write_text("{not json")
    with pytest.raises(measure.MeasureError):
        area.drawn_area(report)
    with pytest.raises(OSError):
        area.drawn_area(tmp_path / "absent.json")

    flow = tmp_path / "6_report.json"
    flow.write_text(json.dumps({"finish__design__die__area": 19600, "finish__design__instance__area__stdcell": 2942.96}))
    assert area.logic_area(flow) == pytest.approx((19600, 2942.96))
    flow.write_text(json.dumps({"finish__design__die__area": "n/a", "finish__design__instance__area__stdcell": 1}))
    with pytest.raises(measure.MeasureError):
        area.logic_area(flow)


def test_lef_sizes():
    lef = "MACRO sg13g2_buf_1\n  CLASS CORE ;\n  SIZE 1.92 BY 3.78 ;\nEND sg13g2_buf_1\n"
    assert area.stdcell_sizes(lef) == {"sg13g2_buf_1": pytest.approx(7.2576)}
    with pytest.raises(measure.MeasureError):
        area.stdcell_sizes("MACRO sg13g2_buf_1\nEND sg13g2_buf_1\n")
