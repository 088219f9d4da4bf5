"""Tests of the bench measurements"""

import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

LSB_V = 0.0075


def sweep_log(levels, target, found):
    lines = [f"vsweep = {level:.6e}" for level in levels]
    return "\n".join(lines + [f"vtarget = {target}", f"found_code = {found}"]) + "\n"


# Trim code against the sweep

def test_best_code_is_nearest_level():
    levels = [0.5 + LSB_V * code for code in range(32)]
    assert measure.best_code(levels, 0.6) == 13
    assert measure.best_code(levels, 0.6 + 0.4 * LSB_V) == 14


def test_code_error_counts_both_directions():
    levels = [0.5 + LSB_V * code for code in range(32)]
    assert measure.code_error(sweep_log(levels, 0.6, 15)) == (13, 2)
    assert measure.code_error(sweep_log(levels, 0.6, 11)) == (13, 2)
    assert measure.code_error(sweep_log(levels, 0.6, 13)) == (13, 0)


def test_code_error_refuses_bad_sweeps():
    levels = [0.5 + LSB_V * code for code in range(32)]
    with pytest.raises(measure.MeasureError):
        measure.code_error(sweep_log(levels[:31], 0.6, 13))
    with pytest.raises(measure.MeasureError):
        measure.code_error(sweep_log(list(reversed(levels)), 0.6, 13))
    with pytest.raises(measure.MeasureError):
        measure.code_error("vtarget = 0.6\nfound_code = 3\n")
    with pytest.raises(measure.MeasureError):
        measure.code_error(sweep_log(levels, 0.6, 40))


# Wake-up

def first_order(tau, start=1e-6, end=6e-6, step=1e-9, final=1e-3):
    times = [index * step for index in range(int(end / step) + 1)]
    current = [0.0 if time < start else -final * (1 - math.exp(-(time - start) / tau)) for time in times]
    return times, current


def test_settling_of_first_order_step():
    tau = 0.2e-6
    times, current = first_order(tau)
    settle, peak = measure.settling(times, current, 1e-6)
    assert settle == pytest.approx(tau * math.log(50), rel=0.01)
    assert peak == pytest.approx(1.0, abs=0.002)


def test_settling_takes_the_last_excursion_in_either_order():
    times = [index * 1e-8 for index in range(601)]
    early = [1e-3 * (1.3 if 1.2e-6 <= time < 1.4e-6 else 0.9 if 2.5e-6 <= time < 2.6e-6 else 1.0) for time in times]
    late = [1e-3 * (0.9 if 1.2e-6 <= time < 1.4e-6 else 1.3 if 2.5e-6 <= time < 2.6e-6 else 1.0) for time in times]
    for current in (early, late):
        settle, peak = measure.settling(times, current, 1e-6)
        assert settle == pytest.approx(1.59e-6, abs=2e-8)
        assert peak == pytest.approx(1.3, rel=1e-6)


def test_unsettled_current_reads_as_whole_record():
    times = [index * 1e-8 for index in range(601)]
    current = [1e-3 * (1 + 0.1 * math.sin(time * 2e7)) for time in times]
    settle, _ = measure.settling(times, current, 1e-6)
    assert settle == pytest.approx(5e-6)


def test_wakeup_file(tmp_path):
    times, current = first_order(0.1e-6)
    enable = [0.0 if time < 1e-6 else 1.2 for time in times]
    rows = ["time en iload_lna iload_pa"] + [f"{t:.9e} {e} {c:.9e} {2 * c:.9e}" for t, e, c in zip(times, enable, current)]
    path = tmp_path / "wakeup.txt"
    path.write_text("\n".join(rows) + "\n")
    results = measure.wakeup(path)
    assert len(results) == 2
    for settle, peak in results:
        assert settle == pytest.approx(0.1e-6 * math.log(50), rel=0.02)
        assert peak == pytest.approx(1.0, abs=0.002)


def test_wakeup_refuses_garbled_files(tmp_path):
    path = tmp_path / "wakeup.txt"
    path.write_text("time en iload_lna\n0 0 1\n1e-9 x 1\n2e-9 1 1\n")
    with pytest.raises(measure.MeasureError):
        measure.wakeup(path)
    path.write_text("time iload_lna\n0 1\n1e-9 1\n2e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.wakeup(path)


# Loop gain

def probe_readings(transconductance, driver_admittance, load_admittance):
    """What the two injections read on a driver of gm and Ya loaded by Yb."""
    total = transconductance + driver_admittance + load_admittance
    voltage_a = -(transconductance + load_admittance) / total
    voltage_b = driver_admittance / total
    probe_current = -load_admittance / total
    return voltage_a, voltage_b, probe_current


def test_loop_gain_of_a_known_network():
    gm, driver, load = 2e-3, 1e-5 + 3e-6j, 4e-6 + 2e-5j
    assert measure.loop_gain(*probe_readings(gm, driver, load)) == pytest.approx(gm / (driver + load))


def two_pole(frequency, gain=1000, first=1e3, second=2e6):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_pole_loop():
    frequencies = [10 ** (1 + index / 50) for index in range(351)]
    gains = [two_pole(frequency) for frequency in frequencies]
    crossover = 1e6
    for _ in range(60):
        crossover *= abs(two_pole(crossover)) ** 0.5
    expected = 180 - math.degrees(math.atan(crossover / 1e3) + math.atan(crossover / 2e6))
    margin, unity = measure.phase_margin(frequencies, gains)
    assert margin == pytest.approx(expected, abs=0.3)
    assert unity == pytest.approx(crossover, rel=0.01)


def test_phase_margin_through_the_probe():
    frequencies = [10 ** (1 + index / 50) for index in range(351)]
    gains = []
    for frequency in frequencies:
        driver = 1e-5 + 1j * 2 * math.pi * frequency * 1e-12
        load = 1e-6 + 1j * 2 * math.pi * frequency * 5e-12
        gm = 1e-3 / (1 + 1j * frequency / 5e6)
        gains.append(measure.loop_gain(*probe_readings(gm, driver, load)))
    direct = [1e-3 / (1 + 1j * f / 5e6) / (1.1e-5 + 1j * 2 * math.pi * f * 6e-12) for f in frequencies]
    assert measure.phase_margin(frequencies, gains) == pytest.approx(measure.phase_margin(frequencies, direct), rel=1e-6)


def test_phase_margin_refuses_positive_feedback_and_low_gain():
    frequencies = [10 ** (1 + index / 50) for index in range(351)]
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, [-two_pole(frequency) for frequency in frequencies])
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, [two_pole(frequency, gain=0.5) for frequency in frequencies])


def test_loop_file_needs_its_columns(tmp_path):
    path = tmp_path / "probe.txt"
    path.write_text("frequency va_re va_im\n1 2 3\n2 3 4\n3 4 5\n")
    with pytest.raises(measure.MeasureError):
        measure.loop(path)


def test_loop_file_known_answer(tmp_path):
    frequencies = [10 ** (1 + index / 50) for index in range(351)]
    rows = ["frequency va_re va_im vb_re vb_im ip_re ip_im"]
    for frequency in frequencies:
        driver = 1e-5 + 1j * 2 * math.pi * frequency * 1e-12
        load = 1e-6 + 1j * 2 * math.pi * frequency * 5e-12
        gm = 1e-3 / (1 + 1j * frequency / 5e6)
        a, b, p = probe_readings(gm, driver, load)
        rows.append(f"{frequency:.9e} {a.real:.12e} {a.imag:.12e} {b.real:.12e} {b.imag:.12e} {p.real:.12e} {p.imag:.12e}")
    path = tmp_path / "probe.txt"
    path.write_text("\n".join(rows) + "\n")
    direct = [1e-3 / (1 + 1j * f / 5e6) / (1.1e-5 + 1j * 2 * math.pi * f * 6e-12) for f in frequencies]
    margin, unity = measure.loop(path)
    expected_margin, expected_unity = measure.phase_margin(frequencies, direct)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert unity == pytest.approx(expected_unity, rel=1e-3)
    assert 0 < margin < 180 and cmath.isfinite(complex(margin))


# Safe-operating-area warnings

SOA_CASE = Path(__file__).resolve().parent / "cases" / "soa"


def soa_case():
    return (SOA_CASE / "run.sp").read_text(), (SOA_CASE / "run.log").read_text()


def test_soa_counts_device_maxima_and_sets_aside_unset_limits():
    counted, unset = measure.soa_warnings(*soa_case())
    assert len(counted) == 3
    assert counted[0] == ("q.xdut.xopen.xbandgap.xq3a.qnpn13g2", "Vce")
    assert {instance for instance, _ in counted} == {"q.xdut.xopen.xbandgap.xq3a.qnpn13g2", "q.xdut.xopen.xbandgap.xq3b.qnpn13g2"}
    assert len(unset) == 2


def test_soa_clean_log_counts_zero():
    deck, log = soa_case()
    clean = "\n".join(line for line in log.splitlines() if "Vce_max" not in line)
    counted, unset = measure.soa_warnings(deck, clean)
    assert counted == []
    assert len(unset) == 2


def test_soa_needs_warn_option():
    deck, log = soa_case()
    with pytest.raises(measure.MeasureError):
        measure.soa_warnings(deck.replace("warn=1 ", ""), log)
    with pytest.raises(measure.MeasureError):
        measure.soa_warnings(deck.replace("warn=1", "warn=0"), log)


def test_soa_refuses_unfinished_or_garbled_logs():
    deck, log = soa_case()
    with pytest.raises(measure.MeasureError):
        measure.soa_warnings(deck, log.replace("Note: Simulation executed from .control section", ""))
    with pytest.raises(measure.MeasureError):
        measure.soa_warnings(deck, "")
    with pytest.raises(measure.MeasureError):
        measure.soa_warnings(deck, log + "Vbc of q.xdut.xq1 has exceeded its maximum\n")



def soa_log(name):
    return (SOA_CASE / name).read_text()


def test_soa_counts_the_substrate_warning_with_the_maxima():
    deck, _ = soa_case()
    counted, unset = measure.soa_warnings(deck, soa_log("both.log"))
    assert counted == [("q.xdut.xopen.xbandgap.xq3a.qnpn13g2", "Vce"), ("q.xdut.xopen.xbandgap.xq4.qnpn13g2", "substrate")]
    assert len(unset) == 1


def test_soa_counts_each_substrate_line():
    deck, _ = soa_case()
    log = soa_log("both.log")
    line = next(line for line in log.splitlines() if "juntion" in line)
    counted, _ = measure.soa_warnings(deck, log.replace(line, "\n".join([line] * 5)))
    assert [limit for _, limit in counted].count("substrate") == 5
    assert len(counted) == 6


def test_soa_log_without_warnings_counts_zero():
    deck, _ = soa_case()
    counted, unset = measure.soa_warnings(deck, soa_log("clean.log"))
    assert counted == []
    assert len(unset) == 1


def test_soa_refuses_a_garbled_substrate_line():
    deck, _ = soa_case()
    with pytest.raises(measure.MeasureError, match="unread warning"):
        measure.soa_warnings(deck, soa_log("garbled.log"))


def test_soa_command_prints_the_count(tmp_path, capsys, monkeypatch):
    deck = tmp_path / "run.sp"
    deck.write_text(soa_case()[0])
    monkeypatch.setattr(sys, "argv", ["measure.py", "soa", str(SOA_CASE / "both.log"), "--deck", str(deck)])
    assert measure.main() == 0
    out = capsys.readouterr().out
    assert "soa_warnings = 2" in out
    assert "xq4.qnpn13g2 forward-biases its substrate junction" in out
    monkeypatch.setattr(sys, "argv", ["measure.py", "soa", str(SOA_CASE / "garbled.log"), "--deck", str(deck)])
    assert measure.main() == 1
    assert "soa_warnings" not in capsys.readouterr().out
    monkeypatch.setattr(sys, "argv", ["measure.py", "soa", str(tmp_path / "missing.log"), "--deck", str(deck)])
    assert measure.main() == 1

# Devices of a cell by the nets they join

NETLIST = """* two cells
.subckt other vdd a sg
xkick a sg vdd vdd sg13_hv_pmos w=1u l=1u
.ends other
.subckt bandgap vdd vss en pgate
X3 a pgate vdd vdd sg13_hv_pmos ad=2.38p pd=14.68u as=2.38p ps=14.68u w=7u l=2u
X9 vdd pgate a vdd sg13_hv_pmos ad=2.38p pd=14.68u as=2.38p ps=14.68u w=7u l=2u $ drain and source swapped
X12 b pgate vdd vdd sg13_hv_pmos w=7u l=2u
X15 tail sg vdd vdd sg13_hv_pmos w=0.45u l=5u
X16 a sg
+ vdd vdd sg13_hv_pmos w=0.45u l=20u
* X17 a sg vdd vdd sg13_hv_pmos w=0.45u l=20u
X20 a en vdd vdd sg13_hv_pmos w=1u l=0.5u
X21 a a vss vss npn13g2 nx=1
X22 a sg vss rppd l=16.865u w=1u b=0
.ends bandgap
"""


def test_devices_found_by_nets_in_either_orientation():
    found = measure.current_vectors(NETLIST, "bandgap", "xdut.xopen.xbandgap", "pgate", [("vdd", "a")])
    assert found == ["@n.xdut.xopen.xbandgap.x3.nsg13_hv_pmos[ids]", "@n.xdut.xopen.xbandgap.x9.nsg13_hv_pmos[ids]"]
    both = measure.channel_devices(NETLIST, "bandgap", "sg", [("vdd", "a"), ("tail", "vdd")])
    assert both == [("x15", "sg13_hv_pmos"), ("x16", "sg13_hv_pmos")]


def test_devices_keep_to_their_cell_and_gate():
    found = measure.channel_devices(NETLIST, "bandgap", "pgate", [("vdd", "b")])
    assert found == [("x12", "sg13_hv_pmos")]
    assert measure.channel_devices(NETLIST, "other", "sg", [("a", "vdd")]) == [("xkick", "sg13_hv_pmos")]


def test_devices_refuse_missing_cell_device_or_repeated_name():
    with pytest.raises(measure.MeasureError):
        measure.channel_devices(NETLIST, "trim_dac", "pgate", [("vdd", "a")])
    with pytest.raises(measure.MeasureError):
        measure.channel_devices(NETLIST, "bandgap", "pgate", [("vdd", "tail")])
    with pytest.raises(measure.MeasureError):
        measure.channel_devices(NETLIST.replace("X12 b", "X3 b"), "bandgap", "pgate", [("vdd", "a"), ("vdd", "b")])
    with pytest.raises(measure.MeasureError):
        measure.channel_devices("* empty\n.subckt bandgap vdd\n", "bandgap", "pgate", [("vdd", "a")])


# Nodesets from a settled transient

CELLS = """* cells
.subckt core vdd vss out
Xq1 a a vss vss npn13g2 nx=1
Xq2 c c vss vss npn13G2 nx=1
X5 out a vdd vdd sg13_hv_pmos w=1u l=1u
.ends core
.subckt channel vdd vss x base
xqrep coll rbase vss vss npn13G2 nx=1 $ replica
xrbase source rbase vss rppd w=1u l=7.5u
xrout source
+ base vss rppd w=1u l=7.5u
xdiode d d vss vss npn13G2 nx=1
.ends channel
"""

DECK = """* bench
.include cells.spice
.subckt unit collector base vss
xq1 collector base vss vss npn13G2 Nx=1
.ends unit
.subckt channel vdd vss x base
xwrong x x vss vss npn13G2 nx=1
.ends channel
xdut vdd 0 out core
xlna vdd 0 x_lna base_lna channel
xload coll base_lna 0 unit
xtied tied tied 0 unit
vc coll 0 1.5
.control
xfake p q 0 0 npn13G2
.endc
.end
"""

SETTLED = """* Intermediate Transient Solution
.ic v(vdd) = 3.6
.ic v(out) = 1.2
.ic v(xdut.a) = 0.57
.ic v(xdut.c) = 0.5
.ic v(xlna.coll) = 1.51
.ic v(xlna.rbase) = 0.68
.ic v(base_lna) = 0.683
.ic v(xload.xq1.t) = 1.9
.ic v(coll) = 1.5
"""


def test_free_bases_follow_the_hierarchy():
    assert measure.free_bases([CELLS, DECK]) == ["xlna.rbase", "base_lna"]


def test_free_bases_keep_the_first_definition_in_either_order():
    assert measure.free_bases([CELLS, DECK]) == ["xlna.rbase", "base_lna"]
    assert measure.free_bases([DECK, CELLS]) == ["base_lna"]


def test_nodesets_leave_out_free_bases_only():
    lines = measure.nodesets(SETTLED, [CELLS, DECK])
    assert len(lines) == 7
    assert ".nodeset v(xdut.a) = 0.57" in lines
    assert ".nodeset v(xload.xq1.t) = 1.9" in lines
    assert not any("rbase" in line or "base_lna" in line for line in lines)


def test_nodesets_refuse_missing_or_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.nodesets("* Intermediate Transient Solution\n", [CELLS, DECK])
    with pytest.raises(measure.MeasureError):
        measure.nodesets(SETTLED.replace("v(base_lna)", "v(base_mixer)"), [CELLS, DECK])
    with pytest.raises(measure.MeasureError):
        measure.nodesets(SETTLED.replace("= 0.57", "= nan"), [CELLS, DECK])
    with pytest.raises(measure.MeasureError):
        measure.free_bases([CELLS.replace(".ends channel", ""), DECK])
    with pytest.raises(measure.MeasureError):
        measure.free_bases([CELLS, DECK.replace("xload coll base_lna 0 unit", "xload coll base_lna unit")])


def test_soa_reads_measures_named_like_limits_as_no_warning():
    deck, _ = soa_case()
    log = soa_log("clean.log").replace("Note: Simulation executed", "ready_gap_max       =  5.414323e-04 at=  1.200090e-05\nsubstrate_mv = 3\nNote: Simulation executed")
    counted, unset = measure.soa_warnings(deck, log)
    assert counted == []
    assert unset == measure.soa_warnings(deck, soa_log("clean.log"))[1]
