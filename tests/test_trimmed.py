"""Tests of the trimmed bench's decks and readings"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402
import trimmed  # noqa: E402


def points_log(irefs, loads, collectors, drift=0.0):
    """A point deck's log for both supplies, with the early windows off by drift (a fraction)."""
    lines = ["Circuit: * satbias trimmed points"]
    for iref, point_loads, point_collectors in zip(irefs, loads, collectors):
        lines += [f"iref_ua = {iref}", f"iref_early_ua = {iref * (1 + drift)}"]
        for name, load, collector in zip(trimmed.CHANNELS, point_loads, point_collectors):
            lines += [f"iload_ma = {load}", f"iload_early_ma = {load * (1 + drift)}", f"collector_{name} = {collector}"]
    return "\n".join(lines) + "\n"


LOADS = [[0.98, 1.01, 0.99, 1.03], [0.985, 1.015, 0.995, 1.035]]
COLLECTORS = [[1.49, 1.5, 1.51, 1.52], [1.495, 1.505, 1.515, 1.525]]


def test_points_keep_supply_and_channel_order():
    points = trimmed.read_points(points_log([20.1, 20.2], LOADS, COLLECTORS))
    assert points == [(20.1, LOADS[0], COLLECTORS[0]), (20.2, LOADS[1], COLLECTORS[1])]
    swapped = trimmed.read_points(points_log([20.2, 20.1], LOADS[::-1], COLLECTORS[::-1]))
    assert swapped[0] == (20.2, LOADS[1], COLLECTORS[1])


def test_points_refuse_missing_and_extra_lines():
    good = points_log([20.1, 20.2], LOADS, COLLECTORS)
    with pytest.raises(measure.MeasureError):
        trimmed.read_points(good.replace("iref_early_ua", "iref_early"))
    with pytest.raises(measure.MeasureError):
        trimmed.read_points(good + "iload_ma = 1.0\n")
    with pytest.raises(measure.MeasureError):
        trimmed.read_points(good.replace("collector_pa = 1.525", "collector_pa = x"))


def test_points_refuse_an_unsettled_window():
    assert trimmed.read_points(points_log([20.1, 20.2], LOADS, COLLECTORS, drift=0.00015))
    for drift in (0.0003, -0.0003):
        with pytest.raises(measure.MeasureError):
            trimmed.read_points(points_log([20.1, 20.2], LOADS, COLLECTORS, drift=drift))
    log = points_log([20.1, 20.2], LOADS, COLLECTORS).replace("iload_early_ma = 1.035", "iload_early_ma = 1.04")
    with pytest.raises(measure.MeasureError):
        trimmed.read_points(log)


def test_windows_follow_the_enable_and_the_supply_step():
    (early_low, late_low), (early_high, late_high) = trimmed.windows()
    assert early_low[0] >= trimmed.RAMP_END_US + 5 and late_low[1] <= trimmed.SUPPLY_STEP_US
    assert early_high[0] >= trimmed.SUPPLY_STEP_US + trimmed.SUPPLY_RAMP_US + 5 and early_low[1] <= late_low[0]
    assert early_high[1] <= late_high[0]


def test_search_points_follow_the_search():
    (early_low, late_low), (early_high, late_high) = trimmed.windows(37.5)
    assert early_low[0] >= trimmed.SEARCH_END_US + trimmed.SUPPLY_RAMP_US + 5 and late_low[1] <= 49.5
    assert early_high[0] >= 52.5 + 5 and early_high[1] <= late_high[0]
    search = trimmed.search_deck(".temp -40\n", "/tmp/cells.spice", 1.08)
    assert f"tran 10n {late_high[1]}u 0 200n uic" in search


def test_search_log_gives_its_points():
    log = "found_code = 23\ntrim_done = 1\nsearch_iref_ua = 20.05\n" + points_log([20.1, 20.2], LOADS, COLLECTORS)
    assert trimmed.read_points(log)[1] == (20.2, LOADS[1], COLLECTORS[1])


def test_temperature_is_replaced():
    header = ".lib models mos_ss\n.temp -40\n.param vdd=3.0\n"
    assert ".temp 125" in trimmed.at_temperature(header, 125)
    assert ".temp -40" not in trimmed.at_temperature(header, 27)
    with pytest.raises(measure.MeasureError):
        trimmed.at_temperature(".lib models mos_ss\n", 27)


def test_decks_put_the_macro_first_and_the_code_on_pins():
    search = trimmed.search_deck(".temp -40\n", "/tmp/cells.spice", 1.08)
    point = trimmed.point_deck(".temp -40\n", "/tmp/cells.spice", 1.08, 21, 125)
    for text in (search, point):
        instances = [line.split()[0] for line in text.splitlines() if line[:1].lower() == "x"]
        assert instances[0] == "xdut"
    assert ".temp 27" in search and "vsupply vdd 0 pwl(0 0 1u 0 3u 3.3 37u 3.3 40.0u 3.0 49.5u 3.0 52.5u 3.6)" in search
    assert ".temp 125" in point and "pwl(0 0 0.5u 0 2.5u 3.0 12u 3.0 15u 3.6)" in point and "code_pins code=21" in point



def test_search_deck_sets_its_own_tolerance_and_clock():
    search = trimmed.search_deck(".temp -40\n", "/tmp/cells.spice", 1.08)
    point = trimmed.point_deck(".temp -40\n", "/tmp/cells.spice", 1.08, 21, 125)
    assert ".option method=gear reltol=1e-4 xtrtol=7" in search.splitlines()
    assert ".option method=gear reltol=1e-4 trtol=3" in point.splitlines() and "xtrtol" not in point
    assert "vclk trim_clk 0 pulse(0 1.08 11u 1n 1n 499n 1u 24)" in search.splitlines()
    assert not any(line.startswith("xbuf_clk") for line in search.splitlines())

def test_bandgap_origin_tells_schematic_from_extracted():
    schematic = (trimmed.ROOT / "circuits/bandgap.sp").read_text()
    assert trimmed.bandgap_origin("* cells\n" + schematic + "\n.subckt other a\n.ends\n") == "schematic"
    extracted = ".subckt bandgap vdd vss en en_b ota_out pgate icore\nC1 vdd vss 1f\nXM1 a b c d sg13_hv_pmos\n.ends\n"
    assert trimmed.bandgap_origin(extracted) == "extracted"
    with pytest.raises(measure.MeasureError):
        trimmed.bandgap_origin(".subckt trim_dac a b\n.ends\n")
