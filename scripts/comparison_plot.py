"""Draws the comparison picture: delay and static power against area for our cells and their kit compositions."""

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

CORNER_MARKERS = {"typ_1p20V_25C": "o", "slow_1p08V_125C": "s"}
SPARE_MARKERS = ["^", "D", "v", "P"]


def fail(path, message):
    sys.exit(f"comparison_plot: {path}: {message}")


def field(record, key, path):
    value = record
    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            fail(path, f"{key} is missing")
        value = value[part]
    return value


def number(record, key, path):
    value = field(record, key, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(path, f"{key} is not a number")
    if not math.isfinite(value):
        fail(path, f"{key} is not finite")
    return float(value)


def text(record, key, path):
    value = field(record, key, path)
    if not isinstance(value, str) or not value:
        fail(path, f"{key} is not a name")
    return value


def read_point(path):
    if not path.is_file():
        fail(path, "no such record")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        fail(path, f"not valid JSON ({error})")
    if not isinstance(record, dict) or record.get("generator") != "hrcells measure":
        fail(path, "not a record of hrcells measure")
    subject = text(record, "subject", path)
    if subject not in ("cell", "composition"):
        fail(path, f"subject {subject} is neither cell nor composition")
    point = {
        "cell": text(record, "cell", path),
        "subject": subject,
        "corner": text(record, "corner", path),
        "area_um2": number(record, "area_um2", path),
        "delay_ps": number(record, "delay.worst_ps", path),
        # uA times V is uW
        "static_uw": number(record, "static.mean_ua", path) * number(record, "vdd", path),
    }
    if point["area_um2"] <= 0 or point["delay_ps"] <= 0:
        fail(path, "area_um2 and delay.worst_ps must be above 0")
    if point["static_uw"] <= 0:
        fail(path, "static.mean_ua times vdd is not above 0, so it has no place on a log scale")
    return point


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", type=Path, nargs="+", help="measure.json records of hrcells measure")
    parser.add_argument("--out", type=Path, required=True, help="PNG to write")
    args = parser.parse_args()

    points = [read_point(path) for path in args.records]
    seen = {}
    for point, path in zip(points, args.records):
        key = (point["cell"], point["subject"], point["corner"])
        if key in seen:
            fail(path, f"gives the same cell, subject and corner as {seen[key]}")
        seen[key] = path

    cells = list(dict.fromkeys(point["cell"] for point in points))
    corners = list(dict.fromkeys(point["corner"] for point in points))
    known = list(CORNER_MARKERS)
    corners.sort(key=lambda corner: known.index(corner) if corner in known else len(known))
    colours = {cell: plt.get_cmap("tab10")(k % 10) for k, cell in enumerate(cells)}
    spare = iter(SPARE_MARKERS)
    markers = {corner: CORNER_MARKERS.get(corner) or next(spare, "x") for corner in corners}

    figure, (delay_axes, power_axes) = plt.subplots(1, 2, figsize=(11, 5), constrained_layout=True)
    for point in points:
        colour = colours[point["cell"]]
        style = dict(marker=markers[point["corner"]], markersize=8, markeredgecolor=colour, linestyle="none",
                     markerfacecolor=colour if point["subject"] == "cell" else "none", markeredgewidth=1.5)
        delay_axes.plot(point["area_um2"], point["delay_ps"], **style)
        power_axes.plot(point["area_um2"], point["static_uw"], **style)

    delay_axes.set_xlabel("area (um²)")
    delay_axes.set_ylabel("worst delay, 50% to 50% (ps)")
    delay_axes.set_title("Delay against area")
    power_axes.set_xlabel("area (um²)")
    power_axes.set_ylabel("static power, mean current × VDD (uW)")
    power_axes.set_yscale("log")
    power_axes.set_title("Static power against area")
    for axes in (delay_axes, power_axes):
        axes.grid(True, alpha=0.3)

    handles = [Line2D([], [], color=colours[cell], marker="o", linestyle="none", label=cell) for cell in cells]
    handles += [Line2D([], [], color="grey", marker="o", linestyle="none", label="our cell"),
                Line2D([], [], color="grey", marker="o", markerfacecolor="none", linestyle="none",
                       label="kit composition")]
    handles += [Line2D([], [], color="grey", marker=markers[corner], markerfacecolor="none", linestyle="none",
                       label=corner) for corner in corners]
    figure.legend(handles=handles, loc="outside lower center", ncol=min(len(handles), 5), frameon=False)

    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=120)
    plt.close(figure)
    if not args.out.is_file() or args.out.stat().st_size == 0:
        sys.exit(f"comparison_plot: matplotlib wrote no picture {args.out}")


if __name__ == "__main__":
    main()
