#!/usr/bin/env python3
"""Figures that the satbias benches leave to Python"""

import argparse
import cmath
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    """The input can't give the figure."""


def printed(text, name):
    """Every value that ngspice printed as 'name = number', in order."""
    values = [float(match) for match in re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)]
    if not values:
        raise MeasureError(f"no line '{name} = number' in the log")
    return values


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names, rows = lines[0], lines[1:]
    try:
        values = [[float(word) for word in row] for row in rows]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if any(len(row) != len(names) for row in values):
        raise MeasureError(f"{path}: a row has other than {len(names)} columns")
    return names, [list(column) for column in zip(*values)]


# Trim search against the code sweep

def best_code(levels, target):
    """The code whose iref voltage lies nearest the target."""
    if len(levels) != 32:
        raise MeasureError(f"the sweep has {len(levels)} codes, not 32")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise MeasureError("the swept iref voltage is not monotonic in the code")
    return min(range(32), key=lambda code: abs(levels[code] - target))


def code_error(log_text):
    levels = printed(log_text, "vsweep")
    target = printed(log_text, "vtarget")[-1]
    found = printed(log_text, "found_code")[-1]
    if found != int(found) or not 0 <= found <= 31:
        raise MeasureError(f"found_code {found} is not a 5-bit code")
    best = best_code(levels, target)
    return best, abs(int(found) - best)


# Wake-up settling and peak

def settling(times, current, start, band=0.02, tail=1e-6):
    """(settle time after start, peak as a share of final) of one current's magnitude."""
    magnitude = [abs(value) for value in current]
    end = times[-1]
    if end - start <= 2 * tail:
        raise MeasureError("the record after enable is too short")
    final_points = [value for time, value in zip(times, magnitude) if time >= end - tail]
    final = sum(final_points) / len(final_points)
    if final <= 0:
        raise MeasureError("the final current is zero")
    after = [(time, value) for time, value in zip(times, magnitude) if time >= start]
    outside = [time for time, value in after if abs(value - final) > band * final]
    # A current still outside the band at the end reads as the whole record
    settle = (max(outside) - start) if outside else 0.0
    if outside and max(outside) >= end - tail:
        settle = end - start
    peak = max(value for _, value in after) / final
    return settle, peak


def crossing(times, signal, level):
    """First time a signal rises through a level."""
    for index in range(1, len(times)):
        if signal[index - 1] < level <= signal[index]:
            share = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise MeasureError("the enable never rises")


def wakeup(path):
    names, columns = read_table(path)
    table = dict(zip(names, columns))
    if "en" not in table or names[0] != "time":
        raise MeasureError(f"{path} needs a time column and an en column")
    times = table["time"]
    start = crossing(times, table["en"], 0.5 * max(table["en"]))
    loads = [name for name in names if name.startswith("iload")]
    if not loads:
        raise MeasureError(f"{path} has no iload column")
    return [settling(times, table[name], start) for name in loads]


# Loop gain from a Tian probe

def loop_gain(voltage_a, voltage_b, probe_current):
    """Loop gain from the two injections (Middlebrook's general formula).

    voltage_a, voltage_b: driver side and driven side with the series source (+ at b) set to 1.
    probe_current: current through that source with 1 A injected into the driver side.
    """
    if voltage_b == 0 or probe_current == 0:
        raise MeasureError("a probe quantity is zero")
    voltage_gain = -voltage_a / voltage_b
    current_gain = (1 + probe_current) / (-probe_current)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequencies, gains):
    """(phase margin in degrees, unity-gain frequency) of a loop gain that starts above 1."""
    if len(frequencies) != len(gains) or len(gains) < 2:
        raise MeasureError("the loop gain has too few points")
    if abs(gains[0]) <= 1:
        raise MeasureError("the loop gain is under 1 at the lowest frequency")
    if abs(cmath.phase(gains[0])) > math.pi / 2:
        raise MeasureError("the loop gain is not negative feedback at the lowest frequency")
    phases, previous = [], 0.0
    for gain in gains:
        phase = cmath.phase(gain)
        phase += 2 * math.pi * round((previous - phase) / (2 * math.pi))
        phases.append(phase)
        previous = phase
    for index in range(1, len(gains)):
        high, low = abs(gains[index - 1]), abs(gains[index])
        if high > 1 >= low:
            share = math.log(high) / (math.log(high) - math.log(low))
            log_frequency = math.log(frequencies[index - 1]) + share * (math.log(frequencies[index]) - math.log(frequencies[index - 1]))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 180 + math.degrees(phase), math.exp(log_frequency)
    raise MeasureError("the loop gain never falls to 1")


def loop(path):
    names, columns = read_table(path)
    wanted = ["frequency", "va_re", "va_im", "vb_re", "vb_im", "ip_re", "ip_im"]
    if names != wanted:
        raise MeasureError(f"{path} has columns {names}, not {wanted}")
    frequencies = columns[0]
    gains = [loop_gain(complex(a, b), complex(c, d), complex(e, f)) for a, b, c, d, e, f in zip(*columns[1:])]
    return phase_margin(frequencies, gains)


# Safe-operating-area warnings of ngspice

WARNING = re.compile(rf"^Instance: (\S+) .*has exceeded (\w+)_max=({NUMBER}|inf)(?: \w+)?\s*$", re.M)
SUBSTRATE = re.compile(r"^Instance: (\S+) Model: \S+ Time: \S+ substrate junc?tion is forward biased\s*$", re.M)
WARNING_LIKE = re.compile(r"^Instance: |has exceeded|forward.biased", re.I)
UNSET_LIMIT = 1e99


def soa_warnings(deck_text, log_text):
    """(warnings against a device maximum, lines whose maximum is unset) of one run.

    ngspice prints the npn13G2 substrate warning as "substrate juntion is forward biased", and it counts as
    a warning of its own limit "substrate".
    """
    options = " ".join(line.lower() for line in deck_text.splitlines() if line.lower().startswith(".option"))
    if not re.search(r"\bwarn\s*=\s*1\b", options):
        raise MeasureError("the deck does not set .option warn=1, so ngspice checks no maximum")
    if not re.search(r"(?m)^Circuit: ", log_text) or "Simulation executed" not in log_text:
        raise MeasureError("the log shows no finished simulation")
    counted, unset = [], []
    for line in log_text.splitlines():
        exceeded, substrate = WARNING.match(line), SUBSTRATE.match(line)
        if exceeded:
            instance, limit, value = exceeded.groups()
            (unset if float(value) >= UNSET_LIMIT else counted).append((instance, limit))
        elif substrate:
            counted.append((substrate[1], "substrate"))
        elif WARNING_LIKE.search(line):
            raise MeasureError(f"an unread warning line: {line}")
    return counted, unset


# Devices of a cell by the nets they join

def subcircuit_lines(text, cell):
    """Element lines of one subcircuit, continuations joined and comments dropped."""
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?$(.*?)^\.ends\b", joined)
    if not body:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    lines = [re.sub(r"\s\$.*", "", line).split() for line in body[1].splitlines()]
    return [words for words in lines if words and words[0][0] not in "*."]


def channel_devices(text, cell, gate, channels):
    """(name, model) of every MOS device of a cell with its gate on gate and its channel between one of the net pairs.

    Extraction renumbers a drawn cell's devices, splits them into fingers and may swap drain and source,
    so only the nets are compared.
    """
    wanted = {frozenset(pair) for pair in channels}
    found = []
    for words in subcircuit_lines(text, cell):
        if not words[0].lower().startswith("x") or len(words) < 6 or "=" in "".join(words[1:6]):
            continue
        drain, device_gate, source = (word.lower() for word in words[1:4])
        if words[5].lower().startswith(("sg13_hv_", "sg13_lv_")) and device_gate == gate.lower() \
                and frozenset((drain, source)) in wanted:
            found.append((words[0].lower(), words[5].lower()))
    if not found:
        pairs = ", ".join("-".join(pair) for pair in channels)
        raise MeasureError(f"no MOS device of {cell} has its gate on {gate} and its channel between {pairs}")
    names = [name for name, _ in found]
    if len(set(names)) != len(names):
        raise MeasureError(f"{cell} names a device twice")
    return found


def current_vectors(text, cell, instance, gate, channels):
    """The ngspice vectors of the drain currents of those devices, as placed at instance."""
    return [f"@n.{instance.lower()}.{name}.n{model}[ids]" for name, model in channel_devices(text, cell, gate, channels)]


# Nodesets from a settled transient

def netlist_hierarchy(texts):
    """(subcircuits as name: (ports, element lines), top-level element lines) of netlist texts.

    The first definition of a subcircuit wins, as in ngspice, so pass the files in the order the deck reads them.
    """
    subcircuits, top = {}, []
    for text in texts:
        joined = re.sub(r"\n\+", " ", text)
        joined = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", joined)
        current = None
        for line in joined.splitlines():
            words = re.sub(r"\s\$.*", "", line).split()
            if not words or words[0][0] == "*":
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise MeasureError("a .subckt line names no subcircuit")
                ports = [word.lower() for word in words[2:] if "=" not in word]
                current = (words[1].lower(), ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise MeasureError(".ends without .subckt")
                subcircuits.setdefault(current[0], (current[1], current[2]))
                current = None
            elif keyword[0] != ".":
                (current[2] if current else top).append(words)
        if current is not None:
            raise MeasureError(f"the subcircuit {current[0]} has no .ends")
    return subcircuits, top


def instance_nodes(words):
    """(nodes, subcircuit) of an instance line: the subcircuit is the last word before the first parameter."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise MeasureError(f"the instance {words[0]} names no nodes")
    return [word.lower() for word in plain[:-1]], plain[-1].lower()


def free_bases(texts):
    """Hierarchical names of the npn13G2 bases that are not tied to their own collector."""
    subcircuits, top = netlist_hierarchy(texts)
    found = []

    def walk(lines, prefix, nets, depth):
        if depth > 20:
            raise MeasureError("the subcircuits nest more than 20 deep")
        for words in lines:
            if not words[0].lower().startswith("x"):
                continue
            nodes, cell = instance_nodes(words)
            full = [nets.get(node, prefix + node) for node in nodes]
            if cell.startswith("npn13g2"):
                if len(full) < 3:
                    raise MeasureError(f"the npn13G2 {prefix}{words[0].lower()} has fewer than three nodes")
                if full[1] != full[0] and full[1] != "0":
                    found.append(full[1])
            elif cell in subcircuits:
                ports, body = subcircuits[cell]
                if len(ports) != len(full):
                    raise MeasureError(f"{prefix}{words[0].lower()} gives {len(full)} nodes to {cell}, which has {len(ports)}")
                walk(body, f"{prefix}{words[0].lower()}.", {"0": "0", **dict(zip(ports, full))}, depth + 1)

    walk(top, "", {"0": "0"}, 0)
    return list(dict.fromkeys(found))


def nodesets(settled, texts):
    """The .ic lines of a settled state as .nodeset lines, leaving out the bases that free_bases lists.

    Newton at 125 C stalls in an npn13G2 whose base and collector both start held, so such a base starts free.
    """
    lines = re.findall(rf"(?m)^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", settled)
    if not lines:
        raise MeasureError("the settled state holds no .ic line")
    for node, value in lines:
        if not re.fullmatch(NUMBER, value):
            raise MeasureError(f"the settled voltage of {node} is {value}")
    free = set(free_bases(texts))
    missing = sorted(free - {node.lower() for node, _ in lines})
    if missing:
        raise MeasureError(f"the settled state has no node {missing[0]}")
    return [f".nodeset v({node}) = {value}" for node, value in lines if node.lower() not in free]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["best-code", "wakeup", "loop", "soa", "devices", "nodesets"])
    parser.add_argument("path")
    parser.add_argument("--log", help="run log whose iref_ua shows that the bandgap conducts")
    parser.add_argument("--min-iref", type=float, default=10, help="least iref_ua of a conducting bandgap")
    parser.add_argument("--deck", help="the run's deck, for soa")
    parser.add_argument("--cell", help="subcircuit whose devices are wanted, for devices")
    parser.add_argument("--instance", help="hierarchical name of that subcircuit in the deck, for devices")
    parser.add_argument("--gate", help="gate net of the devices, for devices")
    parser.add_argument("--channel", nargs=2, action="append", metavar="NET", help="two nets that a device's channel joins, for devices")
    parser.add_argument("--netlist", action="append", help="netlist file, in the order the deck reads them, for nodesets")
    args = parser.parse_args()
    try:
        if args.log:
            conducting = min(printed(Path(args.log).read_text(), "iref_ua"))
            if conducting < args.min_iref:
                raise MeasureError(f"iref_ua is {conducting:.3g}, so the bandgap is not conducting")
        if args.what == "best-code":
            best, error = code_error(Path(args.path).read_text())
            print(f"best_code = {best}")
            print(f"code_error_lsb = {error}")
        elif args.what == "wakeup":
            for settle, peak in wakeup(args.path):
                print(f"settle_us = {settle * 1e6:.4f}")
                print(f"peak_pct = {peak * 100:.3f}")
        elif args.what == "devices":
            if not (args.cell and args.instance and args.gate and args.channel):
                raise MeasureError("devices needs --cell, --instance, --gate and --channel")
            text = Path(args.path).read_text()
            print(" ".join(current_vectors(text, args.cell, args.instance, args.gate, args.channel)))
        elif args.what == "nodesets":
            if not args.netlist:
                raise MeasureError("nodesets needs --netlist")
            texts = [Path(name).read_text() for name in args.netlist]
            print("\n".join(nodesets(Path(args.path).read_text(), texts)))
        elif args.what == "soa":
            if not args.deck:
                raise MeasureError("soa needs --deck")
            counted, unset = soa_warnings(Path(args.deck).read_text(), Path(args.path).read_text())
            for instance, limit in sorted(set(counted)):
                if limit == "substrate":
                    print(f"soa: {instance} forward-biases its substrate junction")
                else:
                    print(f"soa: {instance} passes its {limit}_max")
            print(f"soa_unset_lines = {len(unset)}")
            print(f"soa_warnings = {len(counted)}")
        else:
            margin, unity = loop(args.path)
            print(f"phase_margin_deg = {margin:.2f}")
            print(f"unity_gain_mhz = {unity / 1e6:.4g}")
    except (MeasureError, OSError) as error:
        print(f"measure {args.what}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
