"""Tests of the model bench's fits and agreement figure"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402
import model  # noqa: E402

KNOWN = {"i0": 10.2e-6, "a1": 1.5e-4, "a2": -2.0e-6, "s": 0.004, "code_0": 15.8, "n": 49.6, "b1": -3.0e-5, "b2": 4.0e-7}


def curve(v0, a1, a2, dt):
    return v0 * (1 + a1 * dt + a2 * dt ** 2)


def block_results(parameters):
    """Block-run currents that the parameters describe exactly, code 16 and the half-LSB cell on."""
    blocks = {}
    conditions = [(temperature, model.NOMINAL_SUPPLY) for temperature in model.TEMPERATURES]
    conditions += [(model.NOMINAL_TEMP, supply) for supply in model.SUPPLIES]
    for temperature, supply in conditions:
        dt = temperature - model.NOMINAL_TEMP
        icore = curve(parameters["i0"], parameters["a1"], parameters["a2"], dt) * (1 + parameters["s"] * (supply - 3.3))
        iref = 2 * icore * (64 + 16 + 0.5) / (64.5 + parameters["code_0"])
        blocks[temperature, supply] = (icore, iref, iref * curve(parameters["n"], parameters["b1"], parameters["b2"], dt))
    return blocks


def window_log(names_values):
    lines = ["Circuit: * satbias model block runs"]
    for name, value in names_values:
        lines += [f"{name} = {value}", f"{name}_early = {value}"]
    return "\n".join(lines) + "\n"


# Fits

def test_quadratic_recovers_a_known_curve():
    points = [(dt, curve(10e-6, 2e-4, -3e-6, dt)) for dt in (-67, 0, 98)]
    v0, a1, a2 = model.quadratic(points)
    assert v0 == pytest.approx(10e-6, rel=1e-9)
    assert a1 == pytest.approx(2e-4, rel=1e-6)
    assert a2 == pytest.approx(-3e-6, rel=1e-6)


def test_quadratic_through_points_in_any_order_and_off_zero():
    points = [(dt, 3 + 2 * dt + 0.5 * dt ** 2) for dt in (4, -2, 1)]
    v0, a1, a2 = model.quadratic(points)
    assert (v0, a1, a2) == pytest.approx((3, 2 / 3, 0.5 / 3), rel=1e-9)
    assert model.quadratic(points[::-1]) == pytest.approx((v0, a1, a2), rel=1e-9)


def test_quadratic_refuses_bad_points():
    with pytest.raises(measure.MeasureError):
        model.quadratic([(-67, 1.0), (0, 1.1)])
    with pytest.raises(measure.MeasureError):
        model.quadratic([(-67, 1.0), (0, 1.1), (0, 1.2)])
    with pytest.raises(measure.MeasureError):
        model.quadratic([(-67, 1.0), (0, float("nan")), (98, 1.2)])
    with pytest.raises(measure.MeasureError):
        model.quadratic([(-67, -1.0), (0, -1.1), (98, -1.2)])


def test_supply_slope_and_dac_offset():
    assert model.supply_slope(10e-6, (3.0, 9.9e-6), (3.6, 10.2e-6)) == pytest.approx(0.05, rel=1e-9)
    assert model.supply_slope(10e-6, (3.6, 10.2e-6), (3.0, 9.9e-6)) == pytest.approx(0.05, rel=1e-9)
    assert model.dac_offset(10e-6, 10e-6 * 80.5 / 40, 16, 0.5) == pytest.approx(15.5, abs=1e-9)
    assert model.dac_offset(10e-6, 10e-6 * 80.5 / 40 * 1.01, 16, 0.5) == pytest.approx(2 * 40 / 1.01 - 64.5, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        model.dac_offset(10e-6, 0, 16, 0.5)
    with pytest.raises(measure.MeasureError):
        model.supply_slope(10e-6, (3.3, 9.9e-6), (3.3, 10.2e-6))


def test_fit_recovers_every_parameter():
    fitted = model.fit(block_results(KNOWN))
    assert set(fitted) == set(model.PARAMETERS)
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name


def test_fit_refuses_a_missing_run():
    blocks = block_results(KNOWN)
    del blocks[125, model.NOMINAL_SUPPLY]
    with pytest.raises(measure.MeasureError):
        model.fit(blocks)


def test_best_code_is_nearest_to_20_ua():
    ideal = dict(KNOWN, i0=9.8e-6, code_0=15.5, s=0)
    assert model.best_code(ideal) == 17
    assert model.model_iref(ideal, 17) == pytest.approx(2 * 9.8e-6 * 81.5 / 80, rel=1e-12)
    assert model.best_code(dict(ideal, i0=10.2e-6)) == 14
    assert model.best_code(dict(ideal, i0=5e-6)) == 31


# Agreement

def test_worst_error_of_given_currents():
    assert model.worst_error([1.01e-3, 0.995e-3], [1.0e-3, 1.0e-3]) == pytest.approx(1.0, rel=1e-9)
    assert model.worst_error([0.98e-3], [1.0e-3]) == pytest.approx(2.0, rel=1e-9)
    assert model.worst_error([1.0e-3], [0.98e-3]) == pytest.approx(2 / 0.98, rel=1e-9)


def test_worst_error_takes_the_largest_in_either_order():
    model_currents = [1.002e-3, 1.03e-3, 0.99e-3]
    transistors = [1.0e-3] * 3
    assert model.worst_error(model_currents, transistors) == pytest.approx(3.0, rel=1e-9)
    assert model.worst_error(model_currents[::-1], transistors) == pytest.approx(3.0, rel=1e-9)
    assert model.worst_error([0.97e-3, 1.01e-3], transistors[:2]) == pytest.approx(3.0, rel=1e-9)
    assert model.worst_error([1.01e-3, 0.97e-3], transistors[:2]) == pytest.approx(3.0, rel=1e-9)


def test_worst_error_refuses_bad_inputs():
    with pytest.raises(measure.MeasureError):
        model.worst_error([], [])
    with pytest.raises(measure.MeasureError):
        model.worst_error([1e-3, 1e-3], [1e-3])
    with pytest.raises(measure.MeasureError):
        model.worst_error([1e-3], [0.0])
    with pytest.raises(measure.MeasureError):
        model.worst_error([math.nan], [1e-3])


# Readings

def test_block_readings_keep_the_condition_order():
    conditions = [(-40, 3.3), (27, 3.3)]
    log = window_log([("icore_ua", 9.9), ("icore_ua", 10.0), ("iref_ua", 19.9), ("iref_ua", 20.1),
                      ("iload_ma", -0.99), ("iload_ma", -1.01)])
    blocks = model.read_blocks(log, conditions)
    assert blocks[-40, 3.3] == pytest.approx((9.9e-6, 19.9e-6, 0.99e-3))
    assert blocks[27, 3.3] == pytest.approx((10.0e-6, 20.1e-6, 1.01e-3))


def test_block_readings_refuse_a_core_in_its_zero_state():
    log = window_log([("icore_ua", 1e-6), ("iref_ua", 2e-6), ("iload_ma", 1e-7)])
    with pytest.raises(measure.MeasureError):
        model.read_blocks(log, [(27, 3.3)])


def test_readings_refuse_missing_garbled_or_unsettled_lines():
    good = window_log([("icore_ua", 10.0), ("iref_ua", 20.1), ("iload_ma", 1.0)])
    assert model.read_blocks(good, [(27, 3.3)])
    with pytest.raises(measure.MeasureError):
        model.read_blocks(good.replace("iload_ma_early", "iload_early"), [(27, 3.3)])
    with pytest.raises(measure.MeasureError):
        model.read_blocks(good.replace("iref_ua = 20.1", "iref_ua = nan"), [(27, 3.3)])
    with pytest.raises(measure.MeasureError):
        model.read_blocks(good.replace("iload_ma_early = 1.0", "iload_ma_early = 1.01"), [(27, 3.3)])
    with pytest.raises(measure.MeasureError):
        model.read_loads(window_log([("iref_ua", 20.0), ("iload_ma", 1.0)]), 1)


def test_load_readings_group_four_channels_a_point():
    points = [(20.0, [1.0, 1.01, 0.99, 1.02]), (19.9, [-0.98, -0.97, -0.96, -0.95])]
    log = window_log([(name, value) for iref, loads in points
                      for name, value in [("iref_ua", iref), *(("iload_ma", load) for load in loads)]])
    points = model.read_loads(log, 2)
    assert points[0][0] == pytest.approx(20.0e-6) and points[0][1] == pytest.approx([1.0e-3, 1.01e-3, 0.99e-3, 1.02e-3])
    assert points[1][0] == pytest.approx(19.9e-6) and points[1][1] == pytest.approx([0.98e-3, 0.97e-3, 0.96e-3, 0.95e-3])


# Decks and the logic testbench's parameters

def test_model_deck_loads_the_compiled_model_with_every_parameter():
    header = "* typical\n.temp 27\n"
    deck = model.model_deck(header, "cells.spice", 1.2, KNOWN, 3.3, 17)
    assert f"pre_osdi {model.OSDI}" in deck
    card = next(line for line in deck.splitlines() if line.startswith(".model satbias_model"))
    for name, value in KNOWN.items():
        assert f" {name}={value:.10g}" in card
    assert deck.count("\ntran ") == 3 and "code=17" in deck


def test_parameters_file_from_a_run_log(tmp_path):
    run = tmp_path / "typical"
    run.mkdir()
    lines = ["model: corner typical at 3.3 V, commit abc1234", "i0_ua = 10.05"]
    lines += [f"{name} = {KNOWN[name]}" for name in model.PARAMETERS[1:]]
    (run / "command.log").write_text("\n".join(lines) + "\n")
    out = tmp_path / "model_parameters.svh"
    model.header_file(run, out)
    text = out.read_text().splitlines()
    assert text[0].startswith("// Generated by") and "abc1234" in text[0]
    assert "localparam real MODEL_I0 = 1.005e-05;" in text
    assert "localparam real MODEL_CODE_0 = 15.8;" in text
    assert "localparam real MODEL_N = 49.6;" in text
    (run / "command.log").write_text("i0_ua = 10.05\n")
    with pytest.raises(measure.MeasureError):
        model.header_file(run, out)
