#!/usr/bin/python3
# Our arc and wire delays on a whole design beside OpenSTA's, from sta/design.tcl

import argparse
import csv
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

OURS_COLUMNS = [
    "driver", "driver_cell", "from_pin", "timing_type", "timing_sense", "edge", "status",
    "driver_delay_ps", "load", "wire_delay_ps", "held_by",
]
STA_COLUMNS = [
    "kind", "driver", "driver_cell", "from_pin", "sense", "role", "edge", "load",
    "delay_ps", "slew_ps", "tie", "level",
]
STATUSES = ["ok", "failed", "constant"]
EDGES = ["rise", "fall"]
KINDS = ["arc", "wire"]
PORT_TYPE = "input port"

# a difference is within when under 5 % of OpenSTA's figure or 2 ps, whichever is larger
BAND_PCT = 5.0
FLOOR_PS = 2.0
WIRE_FINE_PS = 0.2
WORST_COUNT = 15

NUMBER = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?")


class CompareError(Exception):
    pass


def parse_number(text, column, where):
    if text == "":
        raise CompareError(f"{where}: {column} is empty")
    if not NUMBER.fullmatch(text):
        raise CompareError(f"{where}: {column} {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise CompareError(f"{where}: {column} {text!r} is not finite")
    return value


def read_csv(path, columns):
    if not os.path.isfile(path):
        raise CompareError(f"{path}: no such file")

    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.reader(handle)
        try:
            header = next(reader, None)
            if header is None:
                raise CompareError(f"{path}:1: no header")
            missing = [name for name in columns if name not in header]
            if missing:
                raise CompareError(f"{path}:1: missing column {', '.join(missing)}")
            repeated = sorted({name for name in header if header.count(name) > 1})
            if repeated:
                raise CompareError(f"{path}:1: repeated column {', '.join(repeated)}")

            rows = []
            for fields in reader:
                where = f"{path}:{reader.line_num}"
                if len(fields) != len(header):
                    raise CompareError(f"{where}: {len(fields)} fields, expected {len(header)}")
                row = dict(zip(header, fields))
                row["where"] = where
                rows.append(row)
        except csv.Error as error:
            raise CompareError(f"{path}:{reader.line_num}: {error}")
        except UnicodeDecodeError as error:
            raise CompareError(f"{path}: not UTF-8 text ({error})")

    if not rows:
        raise CompareError(f"{path}:1: no rows after the header")
    return rows


def check_choice(row, column, choices):
    if row[column] not in choices:
        raise CompareError(
            f"{row['where']}: unknown {column} {row[column]!r} (expected {', '.join(choices)})")


class Ours:
    """Our CSV, reduced to one delay per arc edge and per load pin and edge."""

    def __init__(self, path):
        self.arcs = {}
        self.wires = {}
        self.constant = {}
        self.failed = {}
        self.types = {}

        self.ties = set()
        for row in read_csv(path, OURS_COLUMNS):
            check_choice(row, "status", STATUSES)
            if row["driver"] == "":
                raise CompareError(f"{row['where']}: driver is empty")

            # a tie cell's net: one row with no arc and the tie that holds it
            if row["status"] == "constant" and row["from_pin"] == "" and row["edge"] == "":
                if row["held_by"] == "":
                    raise CompareError(f"{row['where']}: constant net with no held_by")
                self.ties.add(row["driver"])
                continue
            check_choice(row, "edge", EDGES)
            port = row["timing_type"] == PORT_TYPE
            arc = (row["driver"], row["from_pin"], row["timing_sense"], row["edge"])

            if row["status"] == "constant":
                self.constant.setdefault(arc, row)
                continue
            if row["status"] == "failed":
                self.failed.setdefault(arc, row)
                continue

            if not port:
                delay = parse_number(row["driver_delay_ps"], "driver_delay_ps", row["where"])
                self.keep_worst(self.arcs, arc, delay, row)
                self.types[arc] = row["timing_type"]

            # OpenSTA keeps the worst wire delay over the arcs into the driver
            if row["load"] != "":
                delay = parse_number(row["wire_delay_ps"], "wire_delay_ps", row["where"])
                wire = (row["driver"], row["load"], row["edge"])
                self.keep_worst(self.wires, wire, delay, row)

    @staticmethod
    def keep_worst(table, key, delay, row):
        if key not in table or delay > table[key][0]:
            table[key] = (delay, row)

    def drivers_without_timing(self):
        timed = {key[0] for key in self.arcs} | {key[0] for key in self.wires}
        held = {key[0] for key in self.constant} - timed
        broken = {key[0] for key in self.failed} - timed
        return held, broken


class Sta:
    """OpenSTA's CSV from sta/design.tcl."""

    def __init__(self, path):
        self.arcs = {}
        self.wires = {}

        for row in read_csv(path, STA_COLUMNS):
            check_choice(row, "kind", KINDS)
            check_choice(row, "edge", EDGES)
            row["delay_ps"] = parse_number(row["delay_ps"], "delay_ps", row["where"])
            row["slew_ps"] = parse_number(row["slew_ps"], "slew_ps", row["where"])

            if row["kind"] == "arc":
                key = (row["driver"], row["from_pin"], row["sense"], row["edge"])
                table = self.arcs
            else:
                key = (row["driver"], row["load"], row["edge"])
                table = self.wires
            if key in table:
                raise CompareError(
                    f"{row['where']}: {row['kind']} {' '.join(key)} repeats"
                    f" {table[key]['where']}")
            table[key] = row


def arc_name(key):
    driver, from_pin, sense, edge = key
    return f"{driver} from {from_pin or '(port)'} {sense or '-'} {edge}"


def wire_name(key):
    driver, load, edge = key
    return f"{driver} -> {load} {edge}"


def within(difference, reference):
    return abs(difference) <= max(BAND_PCT / 100.0 * abs(reference), FLOOR_PS)


def percent(difference, reference):
    return 100.0 * difference / reference if reference != 0.0 else None


class Comparison:
    def __init__(self, ours, sta):
        self.problems = []
        self.notes = []

        # arcs we hold constant must start at a pin OpenSTA holds too: on a
        # tie cell's net, or at 0 or 1 in its logic simulation
        self.constant = sorted(ours.constant)
        for key in self.constant:
            if key not in sta.arcs:
                self.problems.append(
                    f"constant arc of ours not in OpenSTA: {arc_name(key)}"
                    f" ({ours.constant[key]['where']})")
            elif sta.arcs[key]["tie"] == "" and sta.arcs[key]["level"] not in ("0", "1"):
                self.problems.append(
                    f"constant arc of ours switches in OpenSTA: {arc_name(key)}"
                    f" ({ours.constant[key]['where']})")

        self.failed = sorted(ours.failed)
        for key in self.failed:
            self.problems.append(f"failed arc of ours: {arc_name(key)} ({ours.failed[key]['where']})")

        # wires behind a tie cell or behind arcs that are all constant are not timed by us
        held, broken = ours.drivers_without_timing()
        self.tie_wires = sorted(
            key for key in sta.wires if sta.wires[key]["tie"] != "" and key not in ours.wires)
        self.held_wires = sorted(
            key for key in sta.wires
            if key[0] in held and key not in ours.wires and key not in self.tie_wires)
        excluded_wires = set(self.tie_wires) | set(self.held_wires)
        excluded_wires |= {key for key in sta.wires if key[0] in broken}
        excluded_arcs = set(ours.constant) | set(ours.failed)

        for key in sorted(set(ours.arcs) - set(sta.arcs)):
            self.problems.append(
                f"arc edge missing from OpenSTA: {arc_name(key)} ({ours.arcs[key][1]['where']})")
        for key in sorted(set(sta.arcs) - set(ours.arcs) - excluded_arcs):
            self.problems.append(
                f"arc edge missing from ours: {arc_name(key)} ({sta.arcs[key]['where']})")
        for key in sorted(set(ours.wires) - set(sta.wires)):
            self.problems.append(
                f"load pin missing from OpenSTA: {wire_name(key)} ({ours.wires[key][1]['where']})")
        for key in sorted(set(sta.wires) - set(ours.wires) - excluded_wires):
            self.problems.append(
                f"load pin missing from ours: {wire_name(key)} ({sta.wires[key]['where']})")

        self.arcs = []
        for key in sorted(set(ours.arcs) & set(sta.arcs)):
            ours_delay, row = ours.arcs[key]
            sta_delay = sta.arcs[key]["delay_ps"]
            self.arcs.append({
                "key": key, "cell": row["driver_cell"], "ours": ours_delay, "sta": sta_delay,
                "difference": ours_delay - sta_delay,
                "percent": percent(ours_delay - sta_delay, sta_delay)})

        self.wires = []
        for key in sorted(set(ours.wires) & set(sta.wires)):
            ours_delay = ours.wires[key][0]
            sta_delay = sta.wires[key]["delay_ps"]
            self.wires.append({
                "key": key, "ours": ours_delay, "sta": sta_delay,
                "difference": ours_delay - sta_delay,
                "percent": percent(ours_delay - sta_delay, sta_delay)})

    def counts(self):
        arcs_within = sum(within(arc["difference"], arc["sta"]) for arc in self.arcs)
        wires_fine = sum(abs(wire["difference"]) <= WIRE_FINE_PS for wire in self.wires)
        wires_within = sum(within(wire["difference"], wire["sta"]) for wire in self.wires)
        return arcs_within, wires_fine, wires_within


def percent_text(value):
    return "-" if value is None else f"{value:+.2f}"


def table(header, lines):
    widths = [max(len(line[index]) for line in [header] + lines) for index in range(len(header))]
    return ["  ".join(field.ljust(width) for field, width in zip(line, widths)).rstrip()
            for line in [header] + lines]


def worst_arcs(comparison):
    chosen = sorted(comparison.arcs, key=lambda arc: (-abs(arc["difference"]), arc["key"]))
    lines = []
    for arc in chosen[:WORST_COUNT]:
        driver, from_pin, sense, edge = arc["key"]
        lines.append([
            driver, arc["cell"], from_pin, sense, edge, f"{arc['ours']:.3f}", f"{arc['sta']:.3f}",
            f"{arc['difference']:+.3f}", percent_text(arc["percent"])])
    return table(["driver", "cell", "from", "sense", "edge", "ours_ps", "sta_ps", "diff_ps", "diff_%"],
                 lines)


def worst_wires(comparison):
    chosen = sorted(comparison.wires, key=lambda wire: (-abs(wire["difference"]), wire["key"]))
    lines = []
    for wire in chosen[:WORST_COUNT]:
        driver, load, edge = wire["key"]
        lines.append([
            driver, load, edge, f"{wire['ours']:.3f}", f"{wire['sta']:.3f}",
            f"{wire['difference']:+.3f}", percent_text(wire["percent"])])
    return table(["driver", "load", "edge", "ours_ps", "sta_ps", "diff_ps", "diff_%"], lines)


def constant_arcs(comparison):
    edges = {}
    for driver, from_pin, sense, edge in comparison.constant:
        edges.setdefault((driver, from_pin), set()).add(f"{sense} {edge}")
    return [f"  {driver} from {from_pin}: {len(names)} edges ({', '.join(sorted(names))})"
            for (driver, from_pin), names in sorted(edges.items())]


def summary(comparison, ours_path, sta_path):
    arcs_within, wires_fine, wires_within = comparison.counts()
    arcs = len(comparison.arcs)
    wires = len(comparison.wires)
    text = [
        f"Ours {ours_path} beside OpenSTA {sta_path}.",
        f"Driver delay: {arcs_within} of {arcs} arc edges within {BAND_PCT:g} % or {FLOOR_PS:g} ps.",
        f"Wire delay: {wires_fine} of {wires} load pin edges within {WIRE_FINE_PS:g} ps,"
        f" {wires_within} within {BAND_PCT:g} % or {FLOOR_PS:g} ps.",
    ]
    if comparison.arcs:
        worst = max(comparison.arcs, key=lambda arc: abs(arc["difference"]))
        text.append(f"Largest driver delay difference: {worst['difference']:+.3f} ps"
                     f" ({percent_text(worst['percent'])} %) on {arc_name(worst['key'])}.")
    if comparison.wires:
        worst = max(comparison.wires, key=lambda wire: abs(wire["difference"]))
        text.append(f"Largest wire delay difference: {worst['difference']:+.3f} ps"
                     f" on {wire_name(worst['key'])}.")
    text.append(
        f"Excluded: {len(comparison.constant)} arc edges we hold constant,"
        f" {len(comparison.tie_wires)} wire edges from tie cells,"
        f" {len(comparison.held_wires)} wire edges behind constant arcs.")
    text.append(f"Failed arc edges of ours: {len(comparison.failed)}.")
    return text


def histogram(values, title, label, band, path):
    figure, axis = pyplot.subplots(figsize=(8, 5))
    if values:
        axis.hist(values, bins=40, color="tab:blue", alpha=0.8)
    else:
        axis.text(0.5, 0.5, "no values", ha="center", va="center",
                  transform=axis.transAxes, color="grey")
    for limit in (-band, band):
        axis.axvline(limit, color="red", linestyle="--", linewidth=1)
    axis.set_title(title, fontsize=10)
    axis.set_xlabel(label)
    axis.set_ylabel("count")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def draw(comparison, output):
    arcs = comparison.arcs
    histogram([arc["difference"] for arc in arcs],
              f"Driver delay, ours - OpenSTA: {len(arcs)} arc edges",
              "difference (ps)", FLOOR_PS, os.path.join(output, "driver_delay_ps.png"))
    shares = [arc["percent"] for arc in arcs if arc["percent"] is not None]
    histogram(shares, f"Driver delay, ours - OpenSTA: {len(shares)} arc edges",
              "difference (% of OpenSTA)", BAND_PCT, os.path.join(output, "driver_delay_pct.png"))
    wires = comparison.wires
    histogram([wire["difference"] for wire in wires],
              f"Wire delay, ours - OpenSTA: {len(wires)} load pin edges",
              "difference (ps)", WIRE_FINE_PS, os.path.join(output, "wire_delay_ps.png"))


def main():
    parser = argparse.ArgumentParser(
        description="Compare ArrivalCalc's arc CSV with OpenSTA's from sta/design.tcl.")
    parser.add_argument("--ours", required=True, help="CSV written by arrivalcalc --csv")
    parser.add_argument("--sta", required=True, help="CSV written by sta/design.tcl")
    parser.add_argument("--output", required=True, help="folder for the histograms and summary.txt")
    arguments = parser.parse_args()

    try:
        ours = Ours(arguments.ours)
        sta = Sta(arguments.sta)
    except CompareError as error:
        print(f"compare_design: {error}", file=sys.stderr)
        return 1

    comparison = Comparison(ours, sta)
    os.makedirs(arguments.output, exist_ok=True)
    draw(comparison, arguments.output)

    text = summary(comparison, arguments.ours, arguments.sta)
    with open(os.path.join(arguments.output, "summary.txt"), "w") as handle:
        handle.write("\n".join(text) + "\n")

    lines = text + ["", "Largest driver delay differences, ours - OpenSTA:"]
    lines += worst_arcs(comparison)
    lines += ["", "Largest wire delay differences, ours - OpenSTA:"]
    lines += worst_wires(comparison)
    if comparison.constant:
        lines += ["", "Arcs we hold constant, left out:"]
        lines += constant_arcs(comparison)
    print("\n".join(lines))

    if comparison.problems:
        for problem in comparison.problems:
            print(f"compare_design: {problem}", file=sys.stderr)
        print(f"compare_design: {len(comparison.problems)} problems", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
