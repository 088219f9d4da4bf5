#!/usr/bin/env python3
"""Verilog-A model of satbias against the transistors"""

import argparse
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import trimmed  # noqa: E402

ROOT = trimmed.ROOT
CHANNELS = trimmed.CHANNELS
OSDI = ROOT / "build/model/satbias.osdi"
TEMPERATURES = [-40, 27, 125]
NOMINAL_TEMP = 27
NOMINAL_SUPPLY = 3.3
SUPPLIES = [3.0, 3.6]
BLOCK_CODE = 16
TARGET_IREF_UA = 20
TESTER_OHM = 30e3
PARAMETERS = ["i0", "a1", "a2", "s", "code_0", "n", "b1", "b2"]
RUN = "build/signoff/model/spec/model/typical"

# Least currents of a conducting core, half their nominal values, because a bandgap can also rest at zero
CONDUCTING_ICORE_UA = 5
CONDUCTING_IREF_UA = 10

# Point timing in us. Every deck powers up with en high, as the trimmed points do, and takes the mean of a
# late window that must agree with an earlier one.
RAMP_START_US = 0.5
RAMP_END_US = 2.5
EARLY_US = (8.5, 9.5)
LATE_US = (10.5, 11.5)

# Record spans
RECORD_TEMPERATURES = list(range(-40, 126, 5))
RECORD_CODES = list(range(32))


# Fits of the block runs

def quadratic(points):
    """(value at dT = 0, a1, a2) of value = v0 (1 + a1 dT + a2 dT^2) through three (dT, value) points."""
    if len(points) != 3:
        raise measure.MeasureError(f"a quadratic needs three points, not {len(points)}")
    xs = [float(x) for x, _ in points]
    ys = [float(y) for _, y in points]
    if not all(math.isfinite(value) for value in xs + ys):
        raise measure.MeasureError("a point of the fit is not a number")
    if len(set(xs)) != 3:
        raise measure.MeasureError("the fit's three points need three different temperatures")
    coefficients = [0.0, 0.0, 0.0]
    for index, (x, y) in enumerate(zip(xs, ys)):
        others = [xs[other] for other in range(3) if other != index]
        scale = y / ((x - others[0]) * (x - others[1]))
        coefficients[0] += scale * others[0] * others[1]
        coefficients[1] -= scale * (others[0] + others[1])
        coefficients[2] += scale
    if coefficients[0] <= 0:
        raise measure.MeasureError(f"the fit gives {coefficients[0]:.4g} at dT = 0")
    return coefficients[0], coefficients[1] / coefficients[0], coefficients[2] / coefficients[0]


def supply_slope(i0, low, high):
    """s of icore = i0 (1 + s (vdd - 3.3)) from two (vdd, icore) points."""
    (v_low, i_low), (v_high, i_high) = low, high
    if v_high == v_low or i0 <= 0:
        raise measure.MeasureError("the supply points give no slope")
    return (i_high - i_low) / (i0 * (v_high - v_low))


def dac_offset(icore, iref, code, half):
    """code_0 of iref = 2 icore (64 + code + half) / (64.5 + code_0), from one point."""
    if icore <= 0 or iref <= 0:
        raise measure.MeasureError(f"icore {icore:.4g} and iref {iref:.4g} must both be positive")
    return 2 * icore * (64 + code + half) / iref - 64.5


def fit(blocks):
    """The model's parameters from the block runs, given as {(temperature, supply): (icore, iref, iload)}."""
    try:
        core = [(temperature - NOMINAL_TEMP, blocks[temperature, NOMINAL_SUPPLY][0]) for temperature in TEMPERATURES]
        ratio = [(temperature - NOMINAL_TEMP, blocks[temperature, NOMINAL_SUPPLY][2] / blocks[temperature, NOMINAL_SUPPLY][1])
                 for temperature in TEMPERATURES]
        supplies = [(supply, blocks[NOMINAL_TEMP, supply][0]) for supply in SUPPLIES]
        nominal = blocks[NOMINAL_TEMP, NOMINAL_SUPPLY]
    except KeyError as error:
        raise measure.MeasureError(f"no block run at {error}") from None
    except ZeroDivisionError:
        raise measure.MeasureError("a block run gave no iref") from None
    i0, a1, a2 = quadratic(core)
    n, b1, b2 = quadratic(ratio)
    return {"i0": i0, "a1": a1, "a2": a2, "s": supply_slope(i0, *supplies),
            "code_0": dac_offset(nominal[0], nominal[1], BLOCK_CODE, 0.5), "n": n, "b1": b1, "b2": b2}


# The model's equations, for the code it trims to

def model_iref(parameters, code, half=0.5, temperature=NOMINAL_TEMP, supply=NOMINAL_SUPPLY):
    dt = temperature - NOMINAL_TEMP
    icore = parameters["i0"] * (1 + parameters["a1"] * dt + parameters["a2"] * dt ** 2) \
        * (1 + parameters["s"] * (supply - NOMINAL_SUPPLY))
    return 2 * icore * (64 + code + half) / (64.5 + parameters["code_0"])


def best_code(parameters, target=TARGET_IREF_UA * 1e-6):
    """The code whose iref at 27 C and 3.3 V, half-LSB cell on, lies nearest the target."""
    return min(range(32), key=lambda code: abs(model_iref(parameters, code) - target))


# Agreement

def worst_error(model, transistors):
    """Largest |model - transistors| / transistors in %, over paired currents."""
    if not transistors or len(model) != len(transistors):
        raise measure.MeasureError(f"{len(model)} model currents against {len(transistors)} transistor currents")
    errors = []
    for simulated, reference in zip(model, transistors):
        if not (math.isfinite(simulated) and math.isfinite(reference)) or reference <= 0:
            raise measure.MeasureError(f"a current pair {simulated!r}, {reference!r} gives no error")
        errors.append(abs(simulated - reference) / reference * 100)
    return max(errors)


# Decks

def opening(title, header, netlist, temperature):
    return [f"* {title}", trimmed.at_temperature(header, temperature).rstrip(), f'.include "{netlist}"',
            f'.include "{ROOT}/benches/lib/fixture.sp"', ".option method=gear reltol=1e-4 trtol=1"]


def code_levels(code, level):
    return [level * ((code >> bit) & 1) for bit in (4, 3, 2, 1, 0)]


def window_measures(name, probe, scale, tag=""):
    """Late and early window means of one probe, printed as name and name_early.

    Each measure has a name of its own, because a failed meas keeps the value of the last one of that name.
    """
    late, early = f"{name}{tag}_late", f"{name}{tag}_first"
    return [f"meas tran {late} avg {probe} from={LATE_US[0]}u to={LATE_US[1]}u",
            f"meas tran {early} avg {probe} from={EARLY_US[0]}u to={EARLY_US[1]}u",
            f"let {name} = {late} {scale}", f"print {name}",
            f"let {name}_early = {early} {scale}", f"print {name}_early"]


def transient_points(conditions, probes, measures):
    """Control lines that run one settling transient for each (temperature, supply) in turn.

    Only a change of supply re-reads the circuit, because a reset drops the compiled model of a deck that loads one.
    """
    lines = [f"save {' '.join(probes)}"]
    supply = conditions[0][1]
    for temperature, point_supply in conditions:
        if point_supply != supply:
            lines += [f"alterparam supply={point_supply}", "reset"]
            supply = point_supply
        lines += [f"option temp={temperature}", f"echo point at {temperature} C and {point_supply} V",
                  f"tran 10n {LATE_US[1]}u 0 200n uic", *measures]
    return lines


def block_deck(header, netlist, vdd_logic, conditions):
    """Bandgap, DAC at code 16 and mirror into the tester, and the lna channel with its load from the 1:5 leg."""
    measures = [*window_measures("icore_ua", "i(vcore)", "* 1e6"),
                *window_measures("iref_ua", "v(iref)", f"/ {TESTER_OHM:g} * 1e6"),
                *window_measures("iload_ma", "i(vc_lna)", "* 1e3")]
    return "\n".join([
        *opening("satbias model block runs", header, netlist, conditions[0][0]),
        f'.param supply = {conditions[0][1]}',
        f"vlogic vdd_logic 0 {vdd_logic}",
        f"vsupply vdd 0 pwl(0 0 {RAMP_START_US}u 0 {RAMP_END_US}u {{supply}})",
        "* bandgap into the DAC's input branch",
        "xbandgap vdd 0 vdd 0 pgate pgate core bandgap",
        "xcgate vdd pgate cap_cmim w=26u l=26u",
        "vcore core icore 0",
        "* DAC with the half-LSB cell on, into the mirror",
        f"xpins code4 code3 code2 code1 code0 search cmp_clk vdd_logic 0 code_pins code={BLOCK_CODE}",
        "xdac vdd 0 vdd_logic icore imaster code4 code3 code2 code1 code0 search trim_dac",
        "xmirror vdd 0 vdd 0 pgate imaster iref x_lna idle idle idle bias_mirror",
        "vidle idle 0 1",
        "* iref into the tester, one channel into its load",
        "vtrim_source vtrim_pin 0 0.6",
        "xtester iref vtrim vtrim_pin 0 tester",
        "xchannel vdd 0 vdd 0 pgate x_lna x_lna base_lna bias_channel",
        "xload base_lna coll_lna 0 hbt_load",
        "vc_lna coll_lna 0 1.5",
        ".control",
        *transient_points(conditions, ["i(vcore)", "v(iref)", "i(vc_lna)"], measures),
        ".endc", ".end"]) + "\n"


def output_measures(load_current):
    """(measure lines, saved vectors) of iref and of each load current, named by load_current's {name}."""
    measures = window_measures("iref_ua", "v(iref)", f"/ {TESTER_OHM:g} * 1e6")
    for name in CHANNELS:
        measures += window_measures("iload_ma", load_current.format(name=name), "* 1e3", f"_{name}")
    return measures, ["v(iref)", *(load_current.format(name=name) for name in CHANNELS)]


def circuit_deck(header, netlist, vdd_logic, supply, code):
    """The whole macro on transistors with a code on its pins, as in the trimmed points."""
    measures, probes = output_measures("i(v.xloads.vc_{name})")
    return "\n".join([
        *opening("satbias on transistors for the model", header, netlist, TEMPERATURES[0]),
        f'.include "{ROOT}/circuits/satbias_analog.sp"',
        f".param supply = {supply}",
        *trimmed.MACRO,
        f"vlogic vdd_logic 0 {vdd_logic}",
        f"vsupply vdd 0 pwl(0 0 {RAMP_START_US}u 0 {RAMP_END_US}u {{supply}})",
        "xbuf_en en vdd_logic vdd_logic 0 sg13g2_buf_1",
        f"xpins code4 code3 code2 code1 code0 search cmp_clk vdd_logic 0 code_pins code={code}",
        *trimmed.FIXTURE,
        ".control",
        *transient_points([(temperature, supply) for temperature in TEMPERATURES], probes, measures),
        ".endc", ".end"]) + "\n"


def model_card(parameters):
    return ".model satbias_model satbias " + " ".join(f"{name}={parameters[name]:.10g}" for name in PARAMETERS)


def model_lines(parameters):
    """The compiled model in the macro's place, each load's collector through its sense pin."""
    lines = ["nmodel vdd 0 en code4 code3 code2 code1 code0 search iref base_lna base_mixer base_lo base_pa",
             "+ coll_lna coll_mixer coll_lo coll_pa coll_ref satbias_model", model_card(parameters),
             "vc_ref coll_ref 0 1.5"]
    for name in CHANNELS:
        lines += [f"xload_{name} base_{name} load_{name} 0 hbt_load", f"vload_{name} coll_{name} load_{name} 0"]
    return lines


def model_deck(header, netlist, vdd_logic, parameters, supply, code):
    """The model with the fixture's tester and loads, timed as the transistor deck."""
    measures, probes = output_measures("i(vload_{name})")
    return "\n".join([
        *opening("satbias model in the macro's place", header, netlist, TEMPERATURES[0]),
        f".param supply = {supply}",
        *model_lines(parameters),
        f"vlogic vdd_logic 0 {vdd_logic}",
        f"vsupply vdd 0 pwl(0 0 {RAMP_START_US}u 0 {RAMP_END_US}u {{supply}})",
        "xbuf_en en vdd_logic vdd_logic 0 sg13g2_buf_1",
        f"xpins code4 code3 code2 code1 code0 search cmp_clk vdd_logic 0 code_pins code={code}",
        "vtrim_source vtrim_pin 0 0.6",
        "xtester iref vtrim vtrim_pin 0 tester",
        ".control", f"pre_osdi {OSDI}",
        *transient_points([(temperature, supply) for temperature in TEMPERATURES], probes, measures),
        ".endc", ".end"]) + "\n"


def record_deck(header, parameters, supply, settings):
    """The model alone on ideal pin levels, one settling transient for each (temperature, code, search).

    A DC operating point of the self-heating loads failed from 90 C up, so each point is a transient.
    """
    level = 1.2
    bits = ["code4", "code3", "code2", "code1", "code0"]
    measures, probes = output_measures("i(vload_{name})")
    points = [f"save {' '.join(probes)}"]
    for temperature, code, search in settings:
        points += [f"option temp={temperature}", f"alter vsearch dc={level * search}"]
        points += [f"alter v{bit} dc={value}" for bit, value in zip(bits, code_levels(code, level))]
        points += [f"echo point at {temperature} C, code {code}, search {search}",
                   f"tran 10n {LATE_US[1]}u 0 200n uic", *measures]
    return "\n".join([
        "* satbias model alone", trimmed.at_temperature(header, settings[0][0]).rstrip(),
        f'.include "{ROOT}/benches/lib/fixture.sp"', ".option method=gear reltol=1e-4 trtol=1",
        *model_lines(parameters), f"vsupply vdd 0 {supply}", f"ven en 0 {level}", "vsearch search 0 0",
        *(f"v{bit} {bit} 0 0" for bit in bits), f"rtester iref 0 {TESTER_OHM:g}",
        ".control", f"pre_osdi {OSDI}", *points, ".endc", ".end"]) + "\n"


# Readings

def read_windows(log_text, name, count):
    """count settled late-window values of name."""
    late = measure.printed(log_text, name)
    early = measure.printed(log_text, f"{name}_early")
    if len(late) != count or len(early) != count:
        raise measure.MeasureError(f"{len(late)} {name} and {len(early)} {name}_early for {count} points")
    for value, before in zip(late, early):
        trimmed.settled(value, before, name)
    return late


def read_blocks(log_text, conditions):
    """{(temperature, supply): (icore, iref, iload) in A} of the block deck, refusing a core in its zero state."""
    count = len(conditions)
    icore, iref, iload = (read_windows(log_text, name, count) for name in ("icore_ua", "iref_ua", "iload_ma"))
    blocks = {}
    for condition, core, reference, load in zip(conditions, icore, iref, iload):
        if core < CONDUCTING_ICORE_UA or reference < CONDUCTING_IREF_UA:
            raise measure.MeasureError(f"icore {core:.4g} uA and iref {reference:.4g} uA at {condition}: the core is not conducting")
        blocks[condition] = (core * 1e-6, reference * 1e-6, abs(load) * 1e-3)
    return blocks


def read_loads(log_text, count):
    """[(iref in A, [load currents in A])] of count points, four channels each."""
    iref = read_windows(log_text, "iref_ua", count)
    loads = read_windows(log_text, "iload_ma", count * len(CHANNELS))
    points = []
    for index, reference in enumerate(iref):
        chosen = loads[index * len(CHANNELS):(index + 1) * len(CHANNELS)]
        if reference < CONDUCTING_IREF_UA:
            raise measure.MeasureError(f"iref is {reference:.4g} uA at point {index + 1}: the core is not conducting")
        points.append((reference * 1e-6, [abs(load) * 1e-3 for load in chosen]))
    return points


def read_run(log_text):
    """The parameters that a model run printed."""
    parameters = {name: measure.printed(log_text, name)[-1] for name in PARAMETERS[1:]}
    parameters["i0"] = measure.printed(log_text, "i0_ua")[-1] * 1e-6
    return parameters


# Runs

def simulate(folder, name, text):
    print(f"model: {name}", flush=True)
    return trimmed.simulate(folder, name, text)


def settings():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD_LOGIC"]))
    except (KeyError, ValueError, OSError) as error:
        raise measure.MeasureError(f"the run's settings are incomplete: {error}") from None


def block_parameters(folder, header, netlist, vdd_logic):
    """Run the block deck of this corner, print and return the fitted parameters."""
    if not OSDI.exists():
        raise measure.MeasureError(f"{OSDI} is missing; run make model")
    conditions = [(temperature, NOMINAL_SUPPLY) for temperature in TEMPERATURES]
    conditions += [(NOMINAL_TEMP, supply) for supply in SUPPLIES]
    blocks = read_blocks(simulate(folder, "blocks", block_deck(header, netlist, vdd_logic, conditions)), conditions)
    for (temperature, supply), (icore, iref, iload) in blocks.items():
        print(f"model: block run at {temperature} C and {supply} V: icore {icore * 1e6:.5g} uA, "
              f"iref {iref * 1e6:.5g} uA, load {iload * 1e3:.5g} mA")
    parameters = fit(blocks)
    print(f"i0_ua = {parameters['i0'] * 1e6:.6g}")
    for name in PARAMETERS[1:]:
        print(f"{name} = {parameters[name]:.6g}")
    for supply in SUPPLIES:
        icore, iref, iload = blocks[NOMINAL_TEMP, supply]
        print(f"n_at_{int(supply)}v{round(supply * 10) % 10} = {iload / iref:.6g}")
    return parameters


def agreement():
    folder, header, netlist, supply, vdd_logic = settings()
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')} at {supply} V, commit {commit()}", flush=True)
    parameters = block_parameters(folder, header, netlist, vdd_logic)
    code = best_code(parameters)
    print(f"model_code = {code}")

    circuit = read_loads(simulate(folder, "transistors", circuit_deck(header, netlist, vdd_logic, supply, code)),
                         len(TEMPERATURES))
    modelled = read_loads(simulate(folder, "model", model_deck(header, netlist, vdd_logic, parameters, supply, code)),
                          len(TEMPERATURES))
    for temperature, (iref, loads), (model_ref, model_loads) in zip(TEMPERATURES, circuit, modelled):
        print(f"model: code {code} at {temperature} C and {supply} V", flush=True)
        print(f"iref_transistors_ua = {iref * 1e6:.6g}")
        print(f"iref_model_ua = {model_ref * 1e6:.6g}")
        for name, load, model_load in zip(CHANNELS, loads, model_loads):
            print(f"iload_transistors_{name}_ma = {load * 1e3:.6g}")
            print(f"iload_model_{name}_ma = {model_load * 1e3:.6g}")
    error = worst_error([load for _, loads in modelled for load in loads], [load for _, loads in circuit for load in loads])
    print(f"iload_error_pct = {error:.4f}")


def record(kind):
    """A long record of the model alone at this corner, written to build/model/."""
    folder, header, netlist, supply, vdd_logic = settings()
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    parameters = block_parameters(folder, header, netlist, vdd_logic)
    if kind == "trim":
        supply = NOMINAL_SUPPLY
        points = [(NOMINAL_TEMP, code, search) for search in (0, 1) for code in RECORD_CODES]
    else:
        code = best_code(parameters)
        print(f"model_code = {code}")
        points = [(temperature, code, 0) for temperature in RECORD_TEMPERATURES]
    readings = read_loads(simulate(folder, f"record_{kind}", record_deck(header, parameters, supply, points)),
                          len(points))
    path = ROOT / f"build/model/{kind}_{corner}.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "vdd", "code", "search", "iref_ua", *(f"iload_{name}_ma" for name in CHANNELS)])
        for (temperature, code, search), (iref, loads) in zip(points, readings):
            writer.writerow([temperature, supply, code, search, f"{iref * 1e6:.6g}", *(f"{load * 1e3:.6g}" for load in loads)])
    print(f"model: {len(points)} points written to {path}")
    normal = [reading for point, reading in zip(points, readings) if point[2] == 0]
    loads = [load for _, channel_loads in normal for load in channel_loads]
    irefs = [iref for iref, _ in normal]
    print(f"record_iref_min_ua = {min(irefs) * 1e6:.5g}")
    print(f"record_iref_max_ua = {max(irefs) * 1e6:.5g}")
    print(f"record_iload_min_ma = {min(loads) * 1e3:.5g}")
    print(f"record_iload_max_ma = {max(loads) * 1e3:.5g}")


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def header_file(run, out):
    """SystemVerilog localparams of the typical corner's parameters, read from a model run's log."""
    log = Path(run, "command.log")
    text = log.read_text()
    parameters = read_run(text)
    origin = next((line.split("commit ")[-1].strip() for line in text.splitlines() if line.startswith("model: corner")), "unknown")
    lines = [f"// Generated by `python3 tools/model.py svh --run {run} --out {out}` from the model bench's log {log} "
             f"(commit {origin}); do not edit",
             f"localparam real MODEL_I0 = {parameters['i0']:.6g};",
             f"localparam real MODEL_CODE_0 = {parameters['code_0']:.6g};",
             f"localparam real MODEL_N = {parameters['n']:.6g};"]
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"model: {out} written from {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", nargs="?", default="agreement", choices=["agreement", "trim", "temperature", "svh"])
    parser.add_argument("--run", default=RUN, help="typical run folder of the model bench, for svh")
    parser.add_argument("--out", default="tb/model_parameters.svh", help="file to write, for svh")
    args = parser.parse_args()
    try:
        if args.what == "agreement":
            agreement()
        elif args.what == "svh":
            header_file(args.run, args.out)
        else:
            record(args.what)
    except (measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
