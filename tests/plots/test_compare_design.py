#!/usr/bin/python3
# Tests of plots/compare_design.py on tiny CSV pairs; run with /usr/bin/python3

import csv
import os
import subprocess
import tempfile
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
SCRIPT = os.path.join(ROOT, "plots", "compare_design.py")
PYTHON = "/usr/bin/python3"

OURS_HEADER = [
    "net", "driver", "driver_cell", "from_pin", "to_pin", "timing_type", "timing_sense", "edge",
    "input_edge", "status", "driver_delay_ps", "load", "wire_delay_ps", "held_by",
]
STA_HEADER = [
    "kind", "driver", "driver_cell", "from_pin", "sense", "role", "edge", "load",
    "delay_ps", "slew_ps", "tie", "level",
]
PICTURES = ["driver_delay_pct.png", "driver_delay_ps.png", "wire_delay_ps.png"]


def ours(driver, from_pin, edge, delay, load="", wire="", status="ok", sense="negative_unate"):
    input_edge = {"rise": "fall", "fall": "rise"}[edge] if sense == "negative_unate" else edge
    return {
        "net": "n_" + driver.split("/")[0], "driver": driver, "driver_cell": "sky130_fd_sc_hd__inv_1",
        "from_pin": from_pin, "to_pin": driver.split("/")[-1], "timing_type": "combinational",
        "timing_sense": sense, "edge": edge, "input_edge": input_edge if status != "constant" else "",
        "status": status, "driver_delay_ps": delay, "load": load, "wire_delay_ps": wire,
        "held_by": "t1/HI (sky130_fd_sc_hd__conb_1, function 1)" if status == "constant" else ""}


def port(name, edge, load, wire):
    return {
        "net": name, "driver": name, "driver_cell": "", "from_pin": "", "to_pin": name,
        "timing_type": "input port", "timing_sense": "", "edge": edge, "input_edge": edge,
        "status": "ok", "driver_delay_ps": "", "load": load, "wire_delay_ps": wire}


def sta_arc(driver, from_pin, edge, delay, tie="", level="X", sense="negative_unate"):
    return {
        "kind": "arc", "driver": driver, "driver_cell": "sky130_fd_sc_hd__inv_1", "from_pin": from_pin,
        "sense": sense, "role": "combinational", "edge": edge, "load": "", "delay_ps": delay,
        "slew_ps": "50.000", "tie": tie, "level": level}


def sta_wire(driver, load, edge, delay, tie="", cell="sky130_fd_sc_hd__inv_1"):
    return {
        "kind": "wire", "driver": driver, "driver_cell": cell, "from_pin": "", "sense": "",
        "role": "wire", "edge": edge, "load": load, "delay_ps": delay, "slew_ps": "40.000",
        "tie": tie, "level": ""}


# One inverter u1 driven from port a and driving u2/A, matched on both edges
OURS = [
    port("a", "rise", "u1/A", "0.100"), port("a", "fall", "u1/A", "0.100"),
    ours("u1/Y", "A", "rise", "30.0", "u2/A", "1.000"),
    ours("u1/Y", "A", "fall", "20.0", "u2/A", "1.000"),
]
STA = [
    sta_wire("a", "u1/A", "rise", "0.100", cell=""), sta_wire("a", "u1/A", "fall", "0.100", cell=""),
    sta_arc("u1/Y", "A", "rise", "30.000"), sta_arc("u1/Y", "A", "fall", "21.000"),
    sta_wire("u1/Y", "u2/A", "rise", "1.000"), sta_wire("u1/Y", "u2/A", "fall", "1.000"),
]


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=header, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


class Run:
    def __init__(self, folder, ours_rows, sta_rows):
        self.ours = os.path.join(folder, "ours.csv")
        self.sta = os.path.join(folder, "sta.csv")
        self.output = os.path.join(folder, "out")
        write(self.ours, OURS_HEADER, ours_rows)
        write(self.sta, STA_HEADER, sta_rows)

    def __call__(self):
        result = subprocess.run(
            [PYTHON, SCRIPT, "--ours", self.ours, "--sta", self.sta, "--output", self.output],
            capture_output=True, text=True)
        self.code = result.returncode
        self.stdout = result.stdout
        self.stderr = result.stderr
        return self


class Compare(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def run_pair(self, ours_rows, sta_rows):
        return Run(self.folder.name, ours_rows, sta_rows)()

    def test_matched_arc(self):
        run = self.run_pair(OURS, STA)
        self.assertEqual(run.code, 0, run.stderr)
        self.assertIn("Driver delay: 2 of 2 arc edges within 5 % or 2 ps.", run.stdout)
        self.assertIn("Wire delay: 4 of 4 load pin edges within 0.2 ps, 4 within", run.stdout)
        self.assertIn("Largest driver delay difference: -1.000 ps (-4.76 %) on u1/Y from A"
                      " negative_unate fall.", run.stdout)
        with open(os.path.join(run.output, "summary.txt")) as handle:
            self.assertTrue(run.stdout.startswith(handle.read()))
        for picture in PICTURES:
            with open(os.path.join(run.output, picture), "rb") as handle:
                self.assertEqual(handle.read(8), b"\x89PNG\r\n\x1a\n", picture)

    def test_limits(self):
        # 5 % of 100 ps and the 2 ps floor under 10 ps, each met exactly and just missed
        cases = [("100.0", "105.0"), ("100.0", "105.01"), ("100.0", "95.0"), ("100.0", "94.99"),
                 ("10.0", "12.0"), ("10.0", "12.01")]
        ours_rows = list(OURS)
        sta_rows = list(STA)
        for index, (reference, value) in enumerate(cases):
            driver = f"v{index}/Y"
            ours_rows.append(ours(driver, "A", "rise", value))
            sta_rows.append(sta_arc(driver, "A", "rise", reference))
        ours_rows.append(ours("w/Y", "A", "rise", "30.0", "x/A", "1.2"))
        ours_rows.append(ours("w/Y", "A", "fall", "30.0", "x/A", "1.21"))
        sta_rows += [sta_arc("w/Y", "A", "rise", "30.0"), sta_arc("w/Y", "A", "fall", "30.0"),
                     sta_wire("w/Y", "x/A", "rise", "1.0"), sta_wire("w/Y", "x/A", "fall", "1.0")]

        run = self.run_pair(ours_rows, sta_rows)
        self.assertEqual(run.code, 0, run.stderr)
        self.assertIn("Driver delay: 7 of 10 arc edges within", run.stdout)
        self.assertIn("Wire delay: 5 of 6 load pin edges within 0.2 ps, 6 within", run.stdout)

    def test_worst_wire_over_arcs_in_both_orders(self):
        # OpenSTA keeps the worst wire delay over the driver's arcs, so ours must too
        rows = [ours("u1/Y", "B", "rise", "40.0", "u2/A", "1.150")]
        extra_sta = [sta_arc("u1/Y", "B", "rise", "40.000")]
        for order in (OURS + rows, rows + OURS):
            with self.subTest(first=order[0]["driver"]):
                sta_rows = [dict(row) for row in STA + extra_sta]
                for row in sta_rows:
                    if row["kind"] == "wire" and row["load"] == "u2/A" and row["edge"] == "rise":
                        row["delay_ps"] = "1.150"
                run = self.run_pair(order, sta_rows)
                self.assertEqual(run.code, 0, run.stderr)
                self.assertIn("Largest wire delay difference: +0.000 ps", run.stdout)

    def test_worst_driver_difference_in_both_orders(self):
        rows = [ours("v/Y", "A", "rise", "50.0"), ours("v/Y", "A", "fall", "55.0")]
        extra_sta = [sta_arc("v/Y", "A", "rise", "58.0"), sta_arc("v/Y", "A", "fall", "50.0")]
        for order in (rows, rows[::-1]):
            with self.subTest(first=order[0]["edge"]):
                run = self.run_pair(OURS + order, STA + extra_sta[::-1])
                self.assertEqual(run.code, 0, run.stderr)
                self.assertIn("Largest driver delay difference: -8.000 ps (-13.79 %) on v/Y from A"
                              " negative_unate rise.", run.stdout)

    def test_missing_arc_fails(self):
        run = self.run_pair(OURS, STA + [sta_arc("u9/Y", "A", "rise", "10.000")])
        self.assertEqual(run.code, 1)
        self.assertIn("arc edge missing from ours: u9/Y from A negative_unate rise", run.stderr)

        run = self.run_pair(OURS + [ours("u9/Y", "A", "rise", "10.0")], STA)
        self.assertEqual(run.code, 1)
        self.assertIn("arc edge missing from OpenSTA: u9/Y from A negative_unate rise", run.stderr)

    def test_missing_load_fails(self):
        run = self.run_pair(OURS, STA + [sta_wire("u1/Y", "u3/A", "fall", "1.000")])
        self.assertEqual(run.code, 1)
        self.assertIn("load pin missing from ours: u1/Y -> u3/A fall", run.stderr)

        run = self.run_pair(OURS + [ours("u1/Y", "A", "fall", "20.0", "u3/A", "1.0")], STA)
        self.assertEqual(run.code, 1)
        self.assertIn("load pin missing from OpenSTA: u1/Y -> u3/A fall", run.stderr)

    def test_constant_arc_excluded(self):
        # u3's A is on tie t1, which also drives a wire we do not time
        ours_rows = OURS + [ours("u3/Y", "A", "rise", "", status="constant"),
                            ours("u3/Y", "A", "fall", "", status="constant")]
        sta_rows = STA + [
            sta_arc("u3/Y", "A", "rise", "80.000", tie="t1/HI", level="1"),
            sta_arc("u3/Y", "A", "fall", "70.000", tie="t1/HI", level="1"),
            sta_wire("t1/HI", "u3/A", "rise", "0.010", tie="t1/HI", cell="sky130_fd_sc_hd__conb_1"),
            sta_wire("u3/Y", "u4/A", "rise", "0.500")]
        run = self.run_pair(ours_rows, sta_rows)
        self.assertEqual(run.code, 0, run.stderr)
        self.assertIn("Driver delay: 2 of 2 arc edges", run.stdout)
        self.assertIn("Excluded: 2 arc edges we hold constant, 1 wire edges from tie cells,"
                      " 1 wire edges behind constant arcs.", run.stdout)
        self.assertIn("u3/Y from A: 2 edges (negative_unate fall, negative_unate rise)", run.stdout)

    def test_tie_net_row_is_read(self):
        tie = {"net": "one", "driver": "t1/HI", "driver_cell": "sky130_fd_sc_hd__conb_1", "to_pin": "HI",
               "status": "constant", "held_by": "t1/HI (sky130_fd_sc_hd__conb_1, function 1)"}
        run = self.run_pair(OURS + [tie], STA)
        self.assertEqual(run.code, 0, run.stderr)

        run = self.run_pair(OURS + [dict(tie, held_by="")], STA)
        self.assertEqual(run.code, 1)
        self.assertIn("constant net with no held_by", run.stderr)

    def test_constant_arc_held_by_logic_is_excluded(self):
        ours_rows = OURS + [ours("u3/Y", "A", "rise", "", status="constant")]
        sta_rows = STA + [sta_arc("u3/Y", "A", "rise", "80.000", level="0")]
        run = self.run_pair(ours_rows, sta_rows)
        self.assertEqual(run.code, 0, run.stderr)

    def test_constant_arc_that_switches_fails(self):
        ours_rows = OURS + [ours("u3/Y", "A", "rise", "", status="constant")]
        sta_rows = STA + [sta_arc("u3/Y", "A", "rise", "80.000", level="X")]
        run = self.run_pair(ours_rows, sta_rows)
        self.assertEqual(run.code, 1)
        self.assertIn("constant arc of ours switches in OpenSTA: u3/Y from A negative_unate rise", run.stderr)

    def test_failed_row_fails(self):
        ours_rows = OURS + [ours("u3/Y", "A", "rise", "", status="failed")]
        sta_rows = STA + [sta_arc("u3/Y", "A", "rise", "80.000")]
        run = self.run_pair(ours_rows, sta_rows)
        self.assertEqual(run.code, 1)
        self.assertIn("Failed arc edges of ours: 1.", run.stdout)
        self.assertIn("failed arc of ours: u3/Y from A negative_unate rise", run.stderr)


class Refusals(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def refused(self, run):
        run()
        self.assertEqual(run.code, 1)
        self.assertEqual(run.stdout, "")
        self.assertFalse(os.path.exists(run.output))
        return run.stderr

    def test_garbled_number(self):
        rows = [dict(row) for row in OURS]
        rows[3]["driver_delay_ps"] = "12.3.4"
        run = Run(self.folder.name, rows, STA)
        self.assertIn(f"{run.ours}:5: driver_delay_ps '12.3.4' is not a number", self.refused(run))

        rows = [dict(row) for row in STA]
        rows[2]["delay_ps"] = "n/a"
        run = Run(self.folder.name, OURS, rows)
        self.assertIn(f"{run.sta}:4: delay_ps 'n/a' is not a number", self.refused(run))

        rows = [dict(row) for row in OURS]
        rows[0]["wire_delay_ps"] = "inf"
        run = Run(self.folder.name, rows, STA)
        self.assertIn(f"{run.ours}:2: wire_delay_ps 'inf' is not a number", self.refused(run))

    def test_missing_column(self):
        run = Run(self.folder.name, OURS, STA)
        write(run.sta, STA_HEADER[:-1], [{key: row[key] for key in STA_HEADER[:-1]} for row in STA])
        self.assertIn(f"{run.sta}:1: missing column level", self.refused(run))

    def test_wrong_field_count(self):
        run = Run(self.folder.name, OURS, STA)
        with open(run.ours, "a") as handle:
            handle.write("n,u1/Y,cell,A\n")
        self.assertIn(f"{run.ours}:6: 4 fields, expected {len(OURS_HEADER)}", self.refused(run))

    def test_unknown_status(self):
        rows = [dict(row) for row in OURS]
        rows[2]["status"] = "skipped"
        run = Run(self.folder.name, rows, STA)
        self.assertIn(f"{run.ours}:4: unknown status 'skipped'", self.refused(run))

    def test_repeated_row(self):
        run = Run(self.folder.name, OURS, STA + [STA[2]])
        self.assertIn(f"{run.sta}:8: arc u1/Y A negative_unate rise repeats {run.sta}:4",
                      self.refused(run))

    def test_empty_and_missing_files(self):
        run = Run(self.folder.name, OURS, STA)
        open(run.ours, "w").close()
        self.assertIn(f"{run.ours}:1: no header", self.refused(run))

        run = Run(self.folder.name, OURS, STA)
        os.remove(run.sta)
        self.assertIn(f"{run.sta}: no such file", self.refused(run))


if __name__ == "__main__":
    unittest.main()
