"""Tests of the supply-step measurement"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import supply  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 5e-9
EDGE = 100e-9
EDGE_STARTS = [2e-6, 5e-6, 8e-6, 10.1e-6]
LEVELS = [3.0, 3.6, 3.0, 2.6, 3.0]


def supply_voltage(time):
    level = LEVELS[0]
    for start, before, after in zip(EDGE_STARTS, LEVELS, LEVELS[1:]):
        if time >= start + EDGE:
            level = after
        elif time > start:
            level = before + (after - before) * (time - start) / EDGE
    return level


def load(time, kicks, tau, final=1e-3):
    """A load that jumps by kicks[k] of its value at edge k and recovers with tau."""
    value = final
    for start, kick in zip(EDGE_STARTS, kicks):
        if time >= start:
            value = final * (1 + kick * math.exp(-(time - start) / tau))
    return -value


def write_record(path, columns):
    times = [index * STEP for index in range(int(13e-6 / STEP) + 1)]
    names = ["time", "vdd"] + list(columns)
    rows = [" ".join(names)]
    for time in times:
        values = [time, supply_voltage(time)] + [function(time) for function in columns.values()]
        rows.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


# Edges and recovery

def test_edges_of_the_two_cases(tmp_path):
    path = write_record(tmp_path / "steps.txt", {"iload_lna": lambda t: load(t, [0.05, -0.05, -0.03, 0.04], 0.1e-6)})
    starts, _ = supply.steps(path)
    assert starts == pytest.approx(EDGE_STARTS, abs=STEP)


def test_recovery_of_first_order_kicks(tmp_path):
    tau = 0.1e-6
    path = write_record(tmp_path / "steps.txt", {"iload_lna": lambda t: load(t, [0.05, -0.08, -0.03, 0.04], tau)})
    _, results = supply.steps(path)
    name, high, low, settle = results[0]
    assert name == "iload_lna"
    assert high == pytest.approx(1.05, abs=1e-3)
    assert low == pytest.approx(0.92, abs=1e-3)
    expected = [tau * math.log(kick / 0.02) for kick in (0.05, 0.08, 0.03, 0.04)]
    assert settle == pytest.approx(expected, abs=2 * STEP)


def test_each_load_keeps_its_own_extremes_in_either_order(tmp_path):
    columns = {
        "iload_lna": lambda t: load(t, [0.06, -0.02, 0.0, 0.0], 0.1e-6),
        "iload_pa": lambda t: load(t, [-0.02, 0.06, 0.0, 0.0], 0.2e-6),
    }
    _, results = supply.steps(write_record(tmp_path / "steps.txt", columns))
    (lna, lna_high, lna_low, lna_settle), (pa, pa_high, pa_low, pa_settle) = results
    assert (lna, pa) == ("iload_lna", "iload_pa")
    assert lna_high == pytest.approx(1.06, abs=1e-3) and lna_low == pytest.approx(0.98, abs=1e-3)
    assert pa_high == pytest.approx(1.06, abs=1e-3) and pa_low == pytest.approx(0.98, abs=1e-3)
    assert lna_settle[0] == pytest.approx(0.1e-6 * math.log(3), abs=2 * STEP)
    assert pa_settle[1] == pytest.approx(0.2e-6 * math.log(3), abs=2 * STEP)
    assert lna_settle[2] == 0 and pa_settle[3] == 0


def test_unsettled_segment_reads_as_whole_segment():
    times = [index * 1e-8 for index in range(301)]
    current = [1e-3 * (1 + 0.05 * math.sin(time * 2e7)) for time in times]
    settle, _ = supply.recovery(times, current, 0.0, 3e-6)
    assert settle == pytest.approx(3e-6)


def test_share_is_against_the_value_before_the_first_edge(tmp_path):
    path = write_record(tmp_path / "steps.txt", {"iload_lna": lambda t: -1e-3 if t < EDGE_STARTS[0] else -1.03e-3})
    _, results = supply.steps(path)
    assert results[0][1] == pytest.approx(1.03, abs=1e-4)
    assert results[0][2] == pytest.approx(1.03, abs=1e-4)


# Inputs that must fail

def test_refuses_a_record_without_edges(tmp_path):
    path = tmp_path / "flat.txt"
    path.write_text("time vdd iload_lna\n" + "".join(f"{i * 1e-8} 3.0 -1e-3\n" for i in range(200)))
    with pytest.raises(MeasureError):
        supply.steps(path)


def test_refuses_missing_columns(tmp_path):
    path = tmp_path / "steps.txt"
    path.write_text("time iload_lna\n0 1\n1e-9 1\n2e-9 1\n")
    with pytest.raises(MeasureError):
        supply.steps(path)
    path.write_text("time vdd\n0 3\n1e-9 3\n2e-9 3.6\n")
    with pytest.raises(MeasureError):
        supply.steps(path)


def test_refuses_garbled_numbers(tmp_path):
    path = write_record(tmp_path / "steps.txt", {"iload_lna": lambda t: load(t, [0.05, 0, 0, 0], 0.1e-6)})
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        supply.steps(path)


def test_refuses_an_edge_at_the_start(tmp_path):
    path = tmp_path / "steps.txt"
    rows = ["time vdd iload_lna"] + [f"{i * 1e-8} {3.0 + (0.6 if i > 3 else 0)} -1e-3" for i in range(300)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        supply.steps(path)


def test_missing_file_fails_the_command(tmp_path):
    sys.argv = ["supply.py", str(tmp_path / "absent.txt")]
    assert supply.main() == 1
