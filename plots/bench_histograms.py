#!/usr/bin/python3
# Error histograms, errors by input slew, worst ratios and misses by arc from an acbench nets CSV

import argparse
import csv
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
from matplotlib.lines import Line2D
from matplotlib.patches import Patch
import numpy

COLUMNS = [
    "corner", "set", "layer", "length_um", "fanout", "input_slew_ps", "driver",
    "instance", "related_pin", "timing_sense", "side_state", "edge", "figure", "load_pin",
    "ngspice_ps", "ours_ps", "ours_error_ps", "ours_error_pct", "ours_ratio",
    "sta_ps", "sta_error_ps", "sta_error_pct", "sta_ratio", "claimed",
]
OURS_NUMBERS = [
    "length_um", "fanout", "input_slew_ps", "ngspice_ps", "ours_ps",
    "ours_error_ps", "ours_error_pct", "ours_ratio",
]
STA_NUMBERS = ["sta_ps", "sta_error_ps", "sta_error_pct", "sta_ratio"]

FIGURES = ["driver_delay", "driver_slew", "wire_delay", "far_end_slew"]
EDGES = ["rise", "fall"]
SETS = ["tuning", "unseen", "review", "points"]
CLAIMED = ["yes", "no"]

ARC = ["driver", "related_pin", "timing_sense", "side_state", "edge"]
BAND_PCT = 5.0
OURS_COLOUR = "tab:blue"
STA_COLOUR = "tab:orange"
EDGE_MARKERS = {"rise": "^", "fall": "v"}

NUMBER = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?")
CELL_NAME = re.compile(r"[A-Za-z0-9_]+")


class BenchError(Exception):
    pass


def parse_number(text, column, where):
    if text == "":
        raise BenchError(f"{where}: {column} is empty")

    if NUMBER.fullmatch(text):
        value = float(text)
        if math.isfinite(value):
            return value
        raise BenchError(f"{where}: {column} {text!r} is not finite")

    try:
        value = float(text)
    except ValueError:
        value = 0.0
    if not math.isfinite(value):
        raise BenchError(f"{where}: {column} {text!r} is not finite")
    raise BenchError(f"{where}: {column} {text!r} is not a number")


def check_choice(row, column, choices, where):
    if row[column] not in choices:
        raise BenchError(
            f"{where}: unknown {column} {row[column]!r}"
            f" (expected {', '.join(choices)})")


def check_header(header, where):
    missing = [name for name in COLUMNS if name not in header]
    unexpected = [name for name in header if name not in COLUMNS]
    repeated = sorted({name for name in header if header.count(name) > 1})
    problems = []
    if missing:
        problems.append("missing column " + ", ".join(missing))
    if unexpected:
        problems.append("unexpected column " + ", ".join(repr(name) for name in unexpected))
    if repeated:
        problems.append("repeated column " + ", ".join(repeated))
    if problems:
        raise BenchError(f"{where}: header has " + "; ".join(problems))


def read_rows(path):
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")

    rows = []
    with open(path, newline="", encoding="utf-8-sig") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise BenchError(f"{path}:1: no header")
        check_header(header, f"{path}:1")

        for fields in reader:
            where = f"{path}:{reader.line_num}"
            if len(fields) != len(header):
                raise BenchError(
                    f"{where}: {len(fields)} fields, expected {len(header)}")
            row = dict(zip(header, fields))
            row["line"] = reader.line_num

            slew_text = row["input_slew_ps"]
            for column in OURS_NUMBERS:
                row[column] = parse_number(row[column], column, where)
            if row["input_slew_ps"] <= 0:
                raise BenchError(f"{where}: input_slew_ps {slew_text!r} is not positive")

            # OpenSTA gives no figure for some arcs, and then all four fields are empty
            empty = [column for column in STA_NUMBERS if row[column] == ""]
            if len(empty) == len(STA_NUMBERS):
                for column in STA_NUMBERS:
                    row[column] = None
            elif empty:
                raise BenchError(
                    f"{where}: {', '.join(empty)} empty but other OpenSTA fields are not")
            else:
                for column in STA_NUMBERS:
                    row[column] = parse_number(row[column], column, where)

            check_choice(row, "figure", FIGURES, where)
            check_choice(row, "edge", EDGES, where)
            check_choice(row, "set", SETS, where)
            check_choice(row, "claimed", CLAIMED, where)

            # the driver names an output file
            if not CELL_NAME.fullmatch(row["driver"]):
                raise BenchError(f"{where}: driver {row['driver']!r} is not a plain cell name")

            rows.append(row)

    if not rows:
        raise BenchError(f"{path}:1: no rows after the header")
    return rows


def histogram_bins(values):
    low = min(min(values, default=0.0), -BAND_PCT)
    high = max(max(values, default=0.0), BAND_PCT)
    margin = 0.05 * (high - low)
    return numpy.linspace(low - margin, high + margin, 31)


def plot_driver(driver, rows, corners, output):
    figure, axes = pyplot.subplots(
        len(FIGURES), len(EDGES), figsize=(11, 13), squeeze=False)

    for row_index, name in enumerate(FIGURES):
        for column_index, edge in enumerate(EDGES):
            axis = axes[row_index][column_index]
            chosen = [row for row in rows if row["figure"] == name and row["edge"] == edge]
            ours = [row["ours_error_pct"] for row in chosen]
            sta = [row["sta_error_pct"] for row in chosen if row["sta_error_pct"] is not None]

            axis.set_title(
                f"{name}, {edge}: {len(ours)} rows, {len(sta)} from OpenSTA", fontsize=10)
            axis.set_xlabel("error against ngspice (%)")
            axis.set_ylabel("rows")
            if not chosen:
                axis.text(0.5, 0.5, "no rows", ha="center", va="center",
                          transform=axis.transAxes, color="grey")
                axis.set_xlim(-2 * BAND_PCT, 2 * BAND_PCT)

            bins = histogram_bins(ours + sta)
            if ours:
                axis.hist(ours, bins=bins, color=OURS_COLOUR, alpha=0.6)
            if sta:
                axis.hist(sta, bins=bins, color=STA_COLOUR, histtype="step", linewidth=1.8)
            for limit in (-BAND_PCT, BAND_PCT):
                axis.axvline(limit, color="red", linestyle="--", linewidth=1)
            axis.set_ylim(0, 1.15 * max(axis.get_ylim()[1], 1))
            axis.yaxis.get_major_locator().set_params(integer=True)

    handles = [
        Patch(color=OURS_COLOUR, alpha=0.6, label="ours"),
        Line2D([], [], color=STA_COLOUR, linewidth=1.8, label="OpenSTA"),
        Line2D([], [], color="red", linestyle="--", linewidth=1, label=f"±{BAND_PCT:g}%"),
    ]
    figure.legend(handles=handles, loc="upper center", ncol=3, bbox_to_anchor=(0.5, 0.965))
    figure.suptitle(f"{driver}: error against ngspice, corner {corners}")
    figure.tight_layout(rect=(0, 0, 1, 0.94))
    path = os.path.join(output, f"errors_{driver}.png")
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return path


def plot_slew(driver, rows, corners, output):
    figure, axes = pyplot.subplots(2, 2, figsize=(12, 9), squeeze=False)

    slews = [row["input_slew_ps"] for row in rows]
    span = max(slews) - min(slews)
    margin = max(0.08 * span, 50.0)
    limits = (max(min(slews) - margin, 0.0), max(slews) + margin)

    # ours sits left of its slew and OpenSTA's right, so equal errors do not hide each other
    shift = 0.015 * (limits[1] - limits[0])

    for index, name in enumerate(FIGURES):
        axis = axes[index // 2][index % 2]
        chosen = [row for row in rows if row["figure"] == name]
        with_sta = [row for row in chosen if row["sta_error_pct"] is not None]

        axis.set_title(f"{name}: {len(chosen)} rows, {len(with_sta)} from OpenSTA", fontsize=10)
        axis.set_xlabel("input slew (ps)")
        axis.set_ylabel("error against ngspice (%)")
        if not chosen:
            axis.text(0.5, 0.5, "no rows", ha="center", va="center",
                      transform=axis.transAxes, color="grey")

        for edge in EDGES:
            ours = [row for row in chosen if row["edge"] == edge]
            sta = [row for row in with_sta if row["edge"] == edge]
            axis.scatter([row["input_slew_ps"] - shift for row in ours],
                         [row["ours_error_pct"] for row in ours],
                         marker=EDGE_MARKERS[edge], color=OURS_COLOUR, alpha=0.8, zorder=3)
            axis.scatter([row["input_slew_ps"] + shift for row in sta],
                         [row["sta_error_pct"] for row in sta],
                         marker=EDGE_MARKERS[edge], color=STA_COLOUR, alpha=0.8, zorder=3)

        errors = [row["ours_error_pct"] for row in chosen]
        errors += [row["sta_error_pct"] for row in with_sta]
        low = min(errors + [-BAND_PCT])
        high = max(errors + [BAND_PCT])
        for limit in (-BAND_PCT, BAND_PCT):
            axis.axhline(limit, color="red", linestyle="--", linewidth=1)
        axis.set_xlim(*limits)
        axis.set_ylim(low - 0.1 * (high - low), high + 0.1 * (high - low))

    handles = [
        Patch(color=OURS_COLOUR, alpha=0.8, label="ours"),
        Patch(color=STA_COLOUR, alpha=0.8, label="OpenSTA"),
        Line2D([], [], color="grey", marker=EDGE_MARKERS["rise"], linestyle="", label="rise"),
        Line2D([], [], color="grey", marker=EDGE_MARKERS["fall"], linestyle="", label="fall"),
        Line2D([], [], color="red", linestyle="--", linewidth=1, label=f"±{BAND_PCT:g}%"),
    ]
    figure.legend(handles=handles, loc="upper center", ncol=5, bbox_to_anchor=(0.5, 0.955))
    figure.suptitle(f"{driver}: error against input slew, corner {corners}")
    figure.tight_layout(rect=(0, 0, 1, 0.93))
    path = os.path.join(output, f"slew_{driver}.png")
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return path


def worst(values):
    return max(values) if values else None


def ratio_label(value):
    # a miss such as 1.0001 must not print as 1.00, so add digits until it reads above 1
    digits = 2
    while value > 1.0 and round(value, digits) <= 1.0 and digits < 6:
        digits += 1
    return f"{value:.{digits}f}"


def plot_worst_ratio(rows, drivers, corners, output):
    figure, axes = pyplot.subplots(2, 2, figsize=(12, 9), squeeze=False)

    table = {}
    for driver in drivers:
        for name in FIGURES:
            chosen = [row for row in rows if row["driver"] == driver and row["figure"] == name]
            table[driver, name] = (
                worst([row["ours_ratio"] for row in chosen]),
                worst([row["sta_ratio"] for row in chosen if row["sta_ratio"] is not None]))

    # log scale, so zero ratios are drawn at the floor
    ratios = [value for pair in table.values() for value in pair if value is not None]
    positive = [value for value in ratios if value > 0]
    floor = 10 ** math.floor(math.log10(min(positive + [0.1])))
    top = 4 * max(ratios + [1.0])

    positions = numpy.arange(len(drivers))
    width = 0.38
    for index, name in enumerate(FIGURES):
        axis = axes[index // 2][index % 2]
        for offset, side, colour, label in (
                (-width / 2, 0, OURS_COLOUR, "ours"),
                (width / 2, 1, STA_COLOUR, "OpenSTA")):
            for position, driver in zip(positions, drivers):
                value = table[driver, name][side]
                if value is None:
                    axis.text(position + offset, floor * 1.2, "none", ha="center",
                              va="bottom", rotation=90, fontsize=8, color="grey")
                    continue
                axis.bar(position + offset, max(value, floor) - floor, width, bottom=floor,
                         color=colour, label=label)
                axis.text(position + offset, max(value, floor) * 1.1, ratio_label(value),
                          ha="center", va="bottom", fontsize=8)
                label = None
        axis.axhline(1.0, color="red", linestyle="--", linewidth=1, label="allowance")
        axis.set_yscale("log")
        axis.set_ylim(floor, top)
        axis.set_xticks(positions)
        axis.set_xticklabels(drivers)
        axis.set_title(name, fontsize=10)
        axis.set_ylabel("worst |error| / allowance")
        axis.legend(fontsize=8, loc="upper left")

    figure.suptitle(f"Worst ratio per driver, corner {corners}")
    figure.tight_layout(rect=(0, 0, 1, 0.96))
    path = os.path.join(output, "worst_ratio.png")
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return path


def misses_by_arc(rows):
    arcs = {}
    for row in rows:
        arcs.setdefault(tuple(row[column] for column in ARC), []).append(row)

    misses = []
    for key, arc_rows in arcs.items():
        over = [row for row in arc_rows if row["ours_ratio"] > 1.0]
        if over:
            # max keeps the first of equal rows, so ties go to the earlier line
            worst_row = max(arc_rows, key=lambda row: row["ours_ratio"])
            misses.append((key, worst_row, len(over), len(arc_rows)))
    misses.sort(key=lambda miss: (-miss[1]["ours_ratio"], miss[0]))
    return misses, len(arcs)


def format_misses(path, misses, arc_count):
    if not misses:
        return f"No misses in {path}: no ours_ratio is above 1 on any of {arc_count} arcs.\n"

    header = ARC + [
        "missed", "figure", "set", "layer", "length_um", "fanout", "load_pin",
        "error_ps", "error_pct", "ratio", "line"]
    lines = [header]
    for key, row, over, total in misses:
        lines.append(list(key) + [
            f"{over}/{total}", row["figure"], row["set"], row["layer"],
            f"{row['length_um']:g}", f"{row['fanout']:g}", row["load_pin"],
            f"{row['ours_error_ps']:+.2f}", f"{row['ours_error_pct']:+.2f}",
            f"{row['ours_ratio']:.4f}", str(row["line"])])

    widths = [max(len(line[index]) for line in lines) for index in range(len(header))]
    text = [
        f"Misses by arc in {path}: {len(misses)} of {arc_count} arcs"
        " have a row with ours_ratio above 1, worst first.",
        "Each line gives the arc's worst row.",
        "",
    ]
    for line in lines:
        text.append("  ".join(field.ljust(width) for field, width in zip(line, widths)).rstrip())
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(
        description="Plot the errors of an acbench nets CSV and list its misses by arc.")
    parser.add_argument("--csv", required=True, help="nets CSV written by acbench nets")
    parser.add_argument("--output", required=True, help="folder for the PNG files and misses.txt")
    arguments = parser.parse_args()

    try:
        rows = read_rows(arguments.csv)
    except BenchError as error:
        print(f"bench_histograms: {error}", file=sys.stderr)
        return 1

    os.makedirs(arguments.output, exist_ok=True)
    drivers = sorted({row["driver"] for row in rows})
    corners = ", ".join(sorted({row["corner"] for row in rows}))

    for driver in drivers:
        driver_rows = [row for row in rows if row["driver"] == driver]
        plot_driver(driver, driver_rows, corners, arguments.output)
        plot_slew(driver, driver_rows, corners, arguments.output)
    plot_worst_ratio(rows, drivers, corners, arguments.output)

    misses, arc_count = misses_by_arc(rows)
    text = format_misses(arguments.csv, misses, arc_count)
    sys.stdout.write(text)
    with open(os.path.join(arguments.output, "misses.txt"), "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
