#!/usr/bin/env python3
"""Datasheet plots from the runs of the last signoff run"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typical", "slow", "fast"]
COLOURS = {"typical": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}

# Lines that the model bench prints at each temperature point
MODEL_LINES = ("iload_model_lna_ma", "iload_transistors_lna_ma")


def trimmed_points(log_text):
    """{(temperature, supply): (iref, [load currents])} from a trimmed command log."""
    points, key = {}, None
    for line in log_text.splitlines():
        if match := re.match(r"trimmed: code \d+ at (\S+) C and (\S+) V", line):
            key = (float(match[1]), float(match[2]))
            points[key] = [None, []]
        elif key and (match := re.match(r"iref\w*_ua = (\S+)", line)):
            points[key][0] = float(match[1])
        elif key and (match := re.match(r"iload_ma = (\S+)", line)):
            points[key][1].append(float(match[1]))
    if len(points) != 6 or any(iref is None or len(loads) != 4 for iref, loads in points.values()):
        raise measure.MeasureError("the trimmed log does not hold six complete points")
    return points


def bandgap_origin(log_text):
    """The bandgap netlist that a trimmed log names (extracted or schematic)."""
    match = re.search(r"(?m)^trimmed: the bandgap netlist is the (\w+)", log_text)
    if not match:
        raise measure.MeasureError("the trimmed log does not name its bandgap netlist")
    return match[1]


def plot_trimmed(runs, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    origins = set()
    for corner in CORNERS:
        text = Path(runs, "trimmed", corner, "command.log").read_text()
        points = trimmed_points(text)
        origins.add(bandgap_origin(text))
        for supply, style in ((3.0, "o-"), (3.6, "s--")):
            temperatures = sorted(temperature for temperature, level in points if level == supply)
            left.plot(temperatures, [points[(t, supply)][0] for t in temperatures], style, color=COLOURS[corner],
                      label=f"{corner}, {supply:g} V")
            right.plot(temperatures, [max(points[(t, supply)][1], key=lambda load: abs(load - 1)) for t in temperatures],
                       style, color=COLOURS[corner])
    left.axhspan(19.2, 20.8, color="0.92")
    right.axhspan(0.94, 1.06, color="0.92")
    if len(origins) != 1:
        raise measure.MeasureError(f"the corners' bandgap netlists differ: {sorted(origins)}")
    left.set(xlabel="Temperature (C)", ylabel="iref (uA)", title=f"Reference after trim ({origins.pop()} bandgap)")
    right.set(xlabel="Temperature (C)", ylabel="Worst load current (mA)", title="Load collector current after trim")
    left.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out}")


def plot_wakeup(runs, out):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        names, columns = measure.read_table(Path(runs, "wakeup", corner, "wakeup.txt"))
        table = dict(zip(names, columns))
        start = measure.crossing(table["time"], table["en"], 0.5 * max(table["en"]))
        final = abs(table["iload_lna"][-1])
        axis.plot([(time - start) * 1e6 for time in table["time"]], [abs(value) / final * 100 for value in table["iload_lna"]],
                  color=COLOURS[corner], label=corner)
    axis.axhspan(98, 102, color="0.92")
    axis.set(xlim=(-0.5, 4), ylim=(0, 110), xlabel="Time after en rises (us)", ylabel="Load current (% of final)",
             title="Wake-up of the LNA output")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out}")


def model_points(log_text):
    """(temperatures, model currents, transistor currents) of the LNA output in a model bench's log."""
    columns = [measure.printed(log_text, name) for name in MODEL_LINES]
    if any(len(column) != len(model.TEMPERATURES) for column in columns):
        counts = ", ".join(f"{name} {len(column)}" for name, column in zip(MODEL_LINES, columns))
        raise measure.MeasureError(f"the model log's points are incomplete ({counts})")
    return [list(model.TEMPERATURES), *columns]


def plot_model(runs, out):
    folder = Path(runs, "model")
    missing = [corner for corner in CORNERS if not Path(folder, corner).is_dir()]
    if missing:
        print(f"plots: no model plot, because {folder} holds no run at {', '.join(missing)}")
        return
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        temperatures, model, transistors = model_points(Path(folder, corner, "command.log").read_text())
        left.plot(temperatures, model, "-", color=COLOURS[corner], label=f"{corner}, model")
        left.plot(temperatures, transistors, "o", markersize=3, color=COLOURS[corner], label=f"{corner}, transistors")
        right.plot(temperatures, [(m / t - 1) * 100 for m, t in zip(model, transistors)], "o-", markersize=3,
                   color=COLOURS[corner])
    right.axhspan(-1.5, 1.5, color="0.92")
    left.set(xlabel="Temperature (C)", ylabel="Load current (mA)", title="Model and transistors")
    right.set(xlabel="Temperature (C)", ylabel="Model error (%)", title="Model against transistors")
    left.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build/signoff/satbias"),
                        help="folder of a signoff run of signoff/satbias.toml")
    parser.add_argument("--out", default=str(ROOT / "doc/plots"))
    args = parser.parse_args()
    runs = Path(args.run, "spec")
    Path(args.out).mkdir(parents=True, exist_ok=True)
    try:
        print(f"plots: runs from {runs}")
        plot_trimmed(runs, Path(args.out, "trimmed.png"))
        plot_wakeup(runs, Path(args.out, "wakeup.png"))
        plot_model(runs, Path(args.out, "model.png"))
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
