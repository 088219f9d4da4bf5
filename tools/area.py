#!/usr/bin/env python3
"""Area estimate of the satbias macro"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = "satbias_open"
DRAWN = "bandgap"
MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
FLOW_REPORT = "logs/ihp-sg13g2/trim_logic/base/6_report.json"


class Area:
    """Device area and standard-cell area of one cell, in um2."""

    def __init__(self, devices=0.0, cells=0.0):
        self.devices = devices
        self.cells = cells

    def add(self, other, count=1):
        self.devices += count * other.devices
        self.cells += count * other.cells


def number(text):
    """A SPICE value such as 14u, 2.9p or 1.5."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise measure.MeasureError(f"'{text}' is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            found[key.lower()] = number(value)
    return found


def read_netlists(texts):
    """Subcircuits of netlist texts, with ';' comments dropped as ngspice drops them."""
    return measure.netlist_hierarchy([re.sub(r"(?m)\s;.*$", "", text) for text in texts])[0]


def stdcell_sizes(lef_text):
    """{cell: area in um2} from the SIZE lines of a LEF."""
    sizes = {name.lower(): float(width) * float(height)
             for name, width, height in re.findall(r"(?ms)^MACRO (\S+)\s.*?^\s*SIZE (\S+) BY (\S+) ;", lef_text)}
    if not sizes:
        raise measure.MeasureError("the LEF holds no MACRO with a SIZE")
    return sizes


def device_area(words, model, footprints):
    """Area in um2 of one kit device, or None for a wire load."""
    values = parameters(words)
    count = values.get("m", 1)

    def need(*keys):
        missing = [key for key in keys if key not in values]
        if missing:
            raise measure.MeasureError(f"{words[0]} ({model}) gives no {', '.join(missing)}")
        return [values[key] * 1e6 for key in keys]

    # w is the width of all fingers together in the kit's models, so ng does not multiply it
    if model in MOS:
        width, length = need("w", "l")
        return width * length * count

    # l is one of the b + 1 segments of a folded strip
    if model == "rppd":
        width, length = need("w", "l")
        return width * length * (values.get("b", 0) + 1) * count
    if model in ("cap_cmim", "isolbox"):
        width, length = need("w", "l")
        return width * length * count
    if model == "npn13g2":
        units = values.get("nx", 1)
        if units not in footprints:
            raise measure.MeasureError(f"no footprint of an npn13G2 with Nx={units:g}")
        return footprints[units] * count
    if model == "cparasitic":
        return None
    raise measure.MeasureError(f"{words[0]} is a {model}, which has no area rule")


def cell_area(subcircuits, cell, footprints, stdcells, depth=0):
    """Device and standard-cell area of a subcircuit and everything it instantiates."""
    if depth > 20:
        raise measure.MeasureError("the subcircuits nest more than 20 deep")
    if cell not in subcircuits:
        raise measure.MeasureError(f"the netlists hold no subcircuit {cell}")
    ports, lines = subcircuits[cell]
    instances = [(words, *measure.instance_nodes(words)) for words in lines if words[0].lower().startswith("x")]
    others = [words[0] for words in lines if not words[0].lower().startswith("x")]
    if others:
        raise measure.MeasureError(f"{cell} holds {others[0]}, which is not a subcircuit instance")

    # Leave out MOS devices whose bulk is an isolated p-well, because the isolbox already covers them
    wells = {nodes[0] for _, nodes, model in instances if model == "isolbox"}

    area = Area()
    for words, nodes, model in instances:
        if model in subcircuits:
            area.add(cell_area(subcircuits, model, footprints, stdcells, depth + 1))
        elif model in stdcells:
            area.cells += stdcells[model] * parameters(words).get("m", 1)
        elif model in MOS and len(nodes) == 4 and nodes[3] in wells:
            continue
        else:
            devices = device_area(words, model, footprints)
            if devices is not None:
                area.devices += devices
    return area


def blocks(subcircuits, top, footprints, stdcells):
    """[(block, count, area)] of the top level's instances, its own devices last as the block 'top level'."""
    if top not in subcircuits:
        raise measure.MeasureError(f"the netlists hold no top level {top}")
    counts, own = {}, Area()
    for words in subcircuits[top][1]:
        nodes, model = measure.instance_nodes(words)
        if model in subcircuits:
            counts[model] = counts.get(model, 0) + 1
        elif model in stdcells:
            own.cells += stdcells[model]
        else:
            devices = device_area(words, model, footprints)
            own.devices += devices or 0.0
    if not counts:
        raise measure.MeasureError(f"the top level {top} instantiates no block")
    found = [(block, count, cell_area(subcircuits, block, footprints, stdcells)) for block, count in counts.items()]
    return found + [("top level", 1, own)]


def drawn_area(report):
    """Area in um2 of the drawn core, from the sign-off report of its configuration."""
    try:
        figures = json.loads(Path(report).read_text())["figures"]
        return float(figures[f"{DRAWN}.area_um2"])
    except (KeyError, TypeError, ValueError) as error:
        raise measure.MeasureError(f"{report} gives no {DRAWN}.area_um2 ({error})") from None


def logic_area(report):
    """(die area, standard-cell area) in um2 of the routed trim logic, from the flow's final report."""
    try:
        metrics = json.loads(Path(report).read_text())
        return float(metrics["finish__design__die__area"]), float(metrics["finish__design__instance__area__stdcell"])
    except (KeyError, TypeError, ValueError) as error:
        raise measure.MeasureError(f"{report} gives no die and cell area ({error})") from None


def estimate(found, drawn, logic):
    """Rows (block, count, device area, estimate each, total) and the routing factor."""
    by_name = {block: area for block, _, area in found}
    if DRAWN not in by_name or by_name[DRAWN].devices <= 0:
        raise measure.MeasureError(f"the top level has no {DRAWN} with device area")
    factor = drawn / by_name[DRAWN].devices
    rows = []
    for block, count, area in found:
        each = drawn if block == DRAWN else area.devices * factor + area.cells
        rows.append((block, count, area.devices + area.cells, each, each * count))
    die, cells = logic
    rows.append(("trim_logic", 1, cells, die, die))
    return rows, factor


def npn_footprint(units=1):
    """Bounding box area in um2 of one npn13G2 drawn by the kit's PCell."""
    import klayout.db as db

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    sys.path[:0] = [str(kit / "libs.tech/klayout/python"), str(kit / "libs.tech/klayout/python/pycell4klayout-api/source/python")]
    sys.modules.setdefault("pya", db)
    import sg13g2_pycell_lib  # noqa: F401

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": int(units)})
    if cell is None:
        raise measure.MeasureError(f"the kit refused an npn13G2 with Nx={units:g}")
    box = cell.dbbox()
    return box.width() * box.height()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--circuits", default=str(ROOT / "circuits"))
    parser.add_argument("--report", default=str(ROOT / "build/signoff/bandgap/report.json"),
                        help="report.json of the drawn core's signoff run")
    parser.add_argument("--flow", default=str(ROOT / "build/flow"), help="folder of the trim logic's flow run")
    args = parser.parse_args()
    try:
        texts = [path.read_text() for path in sorted(Path(args.circuits).glob("*.sp"))]
        if not texts:
            raise measure.MeasureError(f"{args.circuits} holds no netlist")
        subcircuits = read_netlists(texts)
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        stdcells = stdcell_sizes((kit / LEF).read_text())

        # Draw each npn13G2 size once
        sizes = {parameters(words).get("nx", 1) for _, lines in subcircuits.values() for words in lines
                 if measure.instance_nodes(words)[1] == "npn13g2"}
        footprints = {units: npn_footprint(units) for units in sizes}
        for units, footprint in sorted(footprints.items()):
            print(f"area: npn13G2 Nx={units:g} drawn by the kit's PCell, {footprint:.2f} um2")

        drawn = drawn_area(args.report)
        logic = logic_area(Path(args.flow) / FLOW_REPORT)
        print(f"area: drawn {DRAWN} {drawn:.0f} um2 from {args.report}")
        print(f"area: trim logic from {Path(args.flow) / FLOW_REPORT}")
        rows, factor = estimate(blocks(subcircuits, TOP, footprints, stdcells), drawn, logic)
    except (measure.MeasureError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    # Print the table
    print(f"routing factor = {factor:.3f}")
    print(f"{'Block':<16} {'Count':>5} {'Devices um2':>12} {'Estimate um2':>12} {'Total um2':>10}")
    for block, count, devices, each, total in rows:
        print(f"{block:<16} {count:>5} {devices:>12.0f} {each:>12.0f} {total:>10.0f}")
    macro = sum(row[4] for row in rows)
    print(f"macro_area_um2 = {macro:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
