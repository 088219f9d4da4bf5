#!/usr/bin/env python3
"""Trimmed accuracy of satbias over temperature and supply"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CHANNELS = ["lna", "mixer", "lo", "pa"]
TEMPERATURES = [-40, 27, 125]
SUPPLIES = [3.0, 3.6]
TRIM_TEMP = 27
REPLICA = "xdut.xopen.x{channel}.coll"

# Point timing in us. The macro powers up with en high, so the core-ready gate releases it on the ramp,
# and the supply then moves to its second value over 3 us, because a 1 us step costs the run a third
# of its time steps. Each supply is held until two windows agree, and the windows start 6 us after
# each ramp, well past the 2 us of wake-up, so a release that comes a few microseconds late still
# leaves them settled.
RAMP_END_US = 2.5
SUPPLY_STEP_US = 12
SUPPLY_RAMP_US = 3
SETTLED_AFTER_US = 6
WINDOW_US = 1
SETTLED_PCT = 0.02

# Truncation error tolerance of each deck. ngspice holds trtol at 1 in a deck with XSPICE devices unless xtrtol
# is set, and the search deck takes ngspice's default of 7 that way. The point decks take 3, because at 7 the cold
# point deck stopped in a load npn13G2.
POINT_OPTIONS = "method=gear reltol=1e-4 trtol=3"
SEARCH_OPTIONS = "method=gear reltol=1e-4 xtrtol=7"

# Search timing in us. The 27 C points follow the search in the same run, with the code held by the logic, so
# the supply leaves 3.3 V once the found code's iref has been read.
SEARCH_READ_US = 36
SEARCH_END_US = 37

# Macro first in every deck, so that each run draws the same mismatch for it
MACRO = ["xdut vdd vdd_logic 0 en iref vtrim base_lna base_mixer base_lo base_pa",
         "+ code4 code3 code2 code1 code0 search cmp_clk cmp_out satbias_analog"]
FIXTURE = ["vtrim_source vtrim_pin 0 0.6", "xtester iref vtrim vtrim_pin 0 tester",
           "xloads base_lna base_mixer base_lo base_pa 0 four_loads"]


def at_temperature(header, temperature):
    """The corner's header with another temperature in place of the corner's."""
    if not re.search(r"(?m)^\.temp\s", header):
        raise measure.MeasureError("the header sets no temperature")
    return re.sub(r"(?m)^\.temp\s.*$", f".temp {temperature}", header)


def opening(title, header, netlist, options=POINT_OPTIONS):
    return [f"* {title}", header.rstrip(), f'.include "{netlist}"', f'.include "{ROOT}/circuits/satbias_analog.sp"',
            f'.include "{ROOT}/benches/lib/fixture.sp"', f".option {options}", *MACRO]


def search_deck(header, netlist, vdd_logic):
    """The co-simulated search at 27 C and 3.3 V, then the found code at 3.0 and 3.6 V."""
    low, high = SUPPLIES
    offset = SEARCH_END_US + SUPPLY_RAMP_US - RAMP_END_US
    spans = windows(offset)
    stop = spans[-1][1][1]
    bits = [f"meas tran bit{bit} find v(code{bit}) at={SEARCH_READ_US}u" for bit in range(5)]
    supply = (f"pwl(0 0 1u 0 3u 3.3 {SEARCH_END_US}u 3.3 {offset + RAMP_END_US}u {low} "
              f"{offset + SUPPLY_STEP_US}u {low} {offset + SUPPLY_STEP_US + SUPPLY_RAMP_US}u {high})")
    return "\n".join([
        *opening("satbias trim search", at_temperature(header, TRIM_TEMP), netlist, SEARCH_OPTIONS),
        '.include "logic_cosim.sp"',
        f"vlogic vdd_logic 0 pwl(0 0 1u {vdd_logic})",
        f"vsupply vdd 0 {supply}",
        # Clock only the 24 cycles from the start's synchroniser to trim_done. The clock drives the logic's input
        # bridge directly, because trim_clk reaches nothing else, and a kit buffer's switching cost about 33 time
        # steps at each edge.
        f"vclk trim_clk 0 pulse(0 {vdd_logic} 11u 1n 1n 499n 1u 24)",
        f"vrst rst_source 0 pwl(0 0 4u 0 4.001u {vdd_logic})",
        # Power up with en high, because after a separate enable at 4 us an idle load npn13G2 stopped the search
        # at typical with timestep too small.
        f"ven en_source 0 {vdd_logic}",
        f"vstart start_source 0 pwl(0 0 10u 0 10.001u {vdd_logic} 12u {vdd_logic} 12.001u 0)",
        "vlow low 0 0",
        "xbuf_rst rst_n rst_source vdd_logic 0 sg13g2_buf_1",
        "xbuf_en en en_source vdd_logic 0 sg13g2_buf_1",
        "xbuf_start trim_start start_source vdd_logic 0 sg13g2_buf_1",
        "xbuf_load code_load low vdd_logic 0 sg13g2_buf_1",
        "xlogic trim_clk rst_n trim_start code_load low low low low low cmp_out low low low low low",
        "+ code4 code3 code2 code1 code0 search cmp_clk trim_done trim_error logic_cosim",
        *FIXTURE,
        ".control",
        f"save v(code4) v(code3) v(code2) v(code1) v(code0) v(trim_done) {' '.join(PROBES)}",
        f"tran 10n {stop}u 0 200n uic",
        *bits,
        f"meas tran done find v(trim_done) at={SEARCH_READ_US}u",
        f"meas tran iref_v avg v(iref) from={SEARCH_READ_US}u to={SEARCH_END_US}u",
        "let found_code = 16 * (bit4 gt 0.5) + 8 * (bit3 gt 0.5) + 4 * (bit2 gt 0.5) + 2 * (bit1 gt 0.5) + (bit0 gt 0.5)",
        "let trim_done = done gt 0.5",
        "let search_iref_ua = iref_v / 30k * 1e6",
        "print found_code trim_done search_iref_ua",
        *point_measures(spans),
        ".endc", ".end"]) + "\n"


def windows(offset=0.0):
    """(early window, late window) in us for each supply in turn, with the point timing moved by offset."""
    spans = []
    for held_from in (offset + RAMP_END_US, offset + SUPPLY_STEP_US + SUPPLY_RAMP_US):
        early = held_from + SETTLED_AFTER_US
        spans.append(((early, early + WINDOW_US), (early + 2 * WINDOW_US, early + 3 * WINDOW_US)))
    return spans


PROBES = ["v(iref)", *(f"i(v.xloads.vc_{name})" for name in CHANNELS),
          *(f"v({REPLICA.format(channel=name)})" for name in CHANNELS)]


def point_measures(spans):
    """Control lines that print iref, the loads and the replica collectors in both windows of each supply."""
    measures = []
    for index, (early, late) in enumerate(spans):
        window = f"from={late[0]}u to={late[1]}u"
        before = f"from={early[0]}u to={early[1]}u"
        measures += [f"meas tran iref_v{index} avg v(iref) {window}",
                     f"meas tran iref_early_v{index} avg v(iref) {before}",
                     f"let iref_ua = iref_v{index} / 30k * 1e6", "print iref_ua",
                     f"let iref_early_ua = iref_early_v{index} / 30k * 1e6", "print iref_early_ua"]
        for name in CHANNELS:
            measures += [f"meas tran load_{name}{index} avg i(v.xloads.vc_{name}) {window}",
                         f"meas tran load_early_{name}{index} avg i(v.xloads.vc_{name}) {before}",
                         f"meas tran collector_{name}{index} avg v({REPLICA.format(channel=name)}) {window}",
                         f"let iload_ma = abs(load_{name}{index}) * 1e3", "print iload_ma",
                         f"let iload_early_ma = abs(load_early_{name}{index}) * 1e3", "print iload_early_ma",
                         f"let collector_{name} = collector_{name}{index}", f"print collector_{name}"]
    return measures


def point_deck(header, netlist, vdd_logic, code, temperature):
    """The found code on the macro's pins at one temperature, first at 3.0 V and then at 3.6 V."""
    low, high = SUPPLIES
    spans = windows()
    stop = spans[-1][1][1]
    step = f"{SUPPLY_STEP_US}u {low} {SUPPLY_STEP_US + SUPPLY_RAMP_US}u {high}"
    return "\n".join([
        *opening(f"satbias trimmed points at {temperature} C", at_temperature(header, temperature), netlist),
        f"vlogic vdd_logic 0 {vdd_logic}",
        f"vsupply vdd 0 pwl(0 0 0.5u 0 {RAMP_END_US}u {low} {step})",
        "xbuf_en en vdd_logic vdd_logic 0 sg13g2_buf_1",
        f"xpins code4 code3 code2 code1 code0 search cmp_clk vdd_logic 0 code_pins code={code}",
        *FIXTURE,
        ".control", f"save {' '.join(PROBES)}", f"tran 10n {stop}u 0 200n uic", *point_measures(spans), ".endc", ".end"]) + "\n"


def settled(late, early, what):
    """Refuse a point whose two windows differ by more than SETTLED_PCT."""
    if late == 0 or abs(early / late - 1) * 100 > SETTLED_PCT:
        raise measure.MeasureError(f"{what} is not settled: {early:.6g} in the early window, {late:.6g} in the late one")


def read_points(log_text):
    """[(iref in uA, load currents in mA, replica collectors in V)] for each supply of one point deck."""
    count = len(SUPPLIES)
    iref = measure.printed(log_text, "iref_ua")
    iref_early = measure.printed(log_text, "iref_early_ua")
    loads = measure.printed(log_text, "iload_ma")
    loads_early = measure.printed(log_text, "iload_early_ma")
    collectors = {name: measure.printed(log_text, f"collector_{name}") for name in CHANNELS}
    if len(iref) != count or len(iref_early) != count or len(loads) != count * len(CHANNELS) \
            or len(loads_early) != len(loads) or any(len(values) != count for values in collectors.values()):
        raise measure.MeasureError(f"a point deck printed {len(iref)} iref_ua and {len(loads)} iload_ma for {count} supplies")
    points = []
    for index in range(count):
        settled(iref[index], iref_early[index], "iref")
        chosen = slice(index * len(CHANNELS), (index + 1) * len(CHANNELS))
        for name, late, early in zip(CHANNELS, loads[chosen], loads_early[chosen]):
            settled(late, early, f"the {name} load")
        points.append((iref[index], loads[chosen], [collectors[name][index] for name in CHANNELS]))
    return points


def elements(text, name):
    """Lower-case element names of one subcircuit in a netlist."""
    return {words[0].lower() for words in measure.subcircuit_lines(text, name)}


def bandgap_origin(netlist_text):
    """'schematic' where the netlist's bandgap has every element of circuits/bandgap.sp by name, else 'extracted'."""
    drawn = elements((ROOT / "circuits/bandgap.sp").read_text(), "bandgap")
    return "schematic" if drawn <= elements(netlist_text, "bandgap") else "extracted"


def cosim_netlist(folder):
    """The logic glue with its compiled model linked into the run folder."""
    model = ROOT / "build/logic/trim_logic.vvp"
    if not model.exists():
        raise measure.MeasureError(f"{model} is missing; run make logic")
    link = Path(folder, "trim_logic.vvp")
    link.unlink(missing_ok=True)
    link.symlink_to(model)
    text = (ROOT / "benches/lib/logic_cosim.sp").read_text()
    Path(folder, "logic_cosim.sp").write_text(text.replace("$ROOT/build/logic/trim_logic.vvp", "./trim_logic.vvp"))


def simulate(folder, name, text):
    """Run one deck in the run folder and return its output."""
    Path(folder, f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    Path(folder, f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", done.stdout):
        raise measure.MeasureError(f"ngspice failed; see {Path(folder, name + '.log')}")
    return done.stdout


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd_logic = float(os.environ["SIGNOFF_VDD_LOGIC"])
    except (KeyError, ValueError, OSError) as error:
        print(f"trimmed: the run's settings are incomplete: {error}", file=sys.stderr)
        return 2
    try:
        print("trimmed: co-simulated search at 27 C and 3.3 V", flush=True)
        cosim_netlist(folder)
        log = simulate(folder, "search", search_deck(header, netlist, vdd_logic))
        code = measure.printed(log, "found_code")[-1]
        if measure.printed(log, "trim_done")[-1] != 1:
            raise measure.MeasureError("the search never raised trim_done")
        print(f"found_code = {code:g}")
        print(f"search_iref_ua = {measure.printed(log, 'search_iref_ua')[-1]:.5g}")

        # The reference row is judged on the extracted bandgap alone
        origin = bandgap_origin(Path(netlist).read_text())
        reference = "iref_ua" if origin == "extracted" else "iref_schematic_ua"
        print(f"trimmed: the bandgap netlist is the {origin}, so iref is printed as {reference}", flush=True)
        for temperature in TEMPERATURES:
            if temperature == TRIM_TEMP:
                points = read_points(log)
            else:
                points = read_points(simulate(folder, f"points_{temperature}", point_deck(header, netlist, vdd_logic, int(code), temperature)))
            for supply, (iref, loads, collectors) in zip(SUPPLIES, points):
                print(f"trimmed: code {code:g} at {temperature} C and {supply} V", flush=True)
                print(f"{reference} = {iref:.5g}")
                for name, load, collector in zip(CHANNELS, loads, collectors):
                    print(f"iload_ma = {load:.5g}")
                    print(f"vcollector_{name} = {collector:.4g}")
    except measure.MeasureError as error:
        print(f"trimmed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
