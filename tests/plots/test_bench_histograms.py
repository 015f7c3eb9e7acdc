#!/usr/bin/python3
# Tests of plots/bench_histograms.py; run with /usr/bin/python3

import os
import re
import subprocess
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
SCRIPT = os.path.join(ROOT, "plots", "bench_histograms.py")
CASES = os.path.join(ROOT, "tests", "cases", "plots")
PYTHON = "/usr/bin/python3"

DRIVERS = ["clkbuf_4", "inv_6", "mux2_4", "nand3_2"]
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def run(csv_path, output):
    return subprocess.run(
        [PYTHON, SCRIPT, "--csv", csv_path, "--output", output],
        capture_output=True, text=True)


# The script takes seconds to start and draw, so the runs of one test go
# side by side
def run_all(jobs):
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def listed_misses(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("driver "))
    header = re.split(r"\s{2,}", lines[start])
    return [dict(zip(header, re.split(r"\s{2,}", line))) for line in lines[start + 1:] if line]


class GoodBench(unittest.TestCase):
    # the same rows in both orders, so every arc and every worst row is met first and last
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        names = ("good.csv", "good_reversed.csv")
        outputs = [os.path.join(cls.folder.name, name) for name in names]
        results = run_all([(os.path.join(CASES, name), output) for name, output in zip(names, outputs)])
        cls.runs = {name: (output, result) for name, output, result in zip(names, outputs, results)}

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def setUp(self):
        for name, (_, result) in self.runs.items():
            self.assertEqual(result.returncode, 0, f"{name}: {result.stderr}")

    def test_pictures(self):
        for name, (output, _) in self.runs.items():
            with self.subTest(csv=name):
                pictures = [
                    f"{kind}_{driver}.png" for kind in ("errors", "slew") for driver in DRIVERS]
                pictures.append("worst_ratio.png")
                self.assertEqual(sorted(pictures + ["misses.txt"]), sorted(os.listdir(output)))
                for picture in pictures:
                    path = os.path.join(output, picture)
                    with open(path, "rb") as handle:
                        self.assertEqual(handle.read(8), PNG_SIGNATURE, picture)
                    self.assertGreater(os.path.getsize(path), 10000, picture)

    def test_listing_printed_and_written(self):
        for name, (output, result) in self.runs.items():
            with self.subTest(csv=name):
                with open(os.path.join(output, "misses.txt")) as handle:
                    self.assertEqual(handle.read(), result.stdout)
                self.assertIn("3 of 8 arcs", result.stdout)

    def test_misses_worst_first(self):
        for name, (_, result) in self.runs.items():
            with self.subTest(csv=name):
                misses = listed_misses(result.stdout)
                self.assertEqual(
                    [(miss["driver"], miss["edge"], miss["ratio"]) for miss in misses],
                    [("nand3_2", "fall", "2.5000"),
                     ("clkbuf_4", "rise", "1.4000"),
                     ("mux2_4", "fall", "1.0001")])

    def test_arc_fields(self):
        for name, (_, result) in self.runs.items():
            with self.subTest(csv=name):
                first = listed_misses(result.stdout)[0]
                self.assertEqual(first["related_pin"], "A")
                self.assertEqual(first["timing_sense"], "negative_unate")
                self.assertEqual(first["side_state"], "B=1 C=1")
                self.assertEqual(first["missed"], "3/8")

    def test_worst_row_of_arc(self):
        # nand3_2 fall misses on three rows (2.5, 1.2, 1.8), clkbuf_4 rise on one
        expected = {
            "nand3_2": ("driver_delay", "tuning", "met1", "200", "1", "-",
                        "+27.31", "+12.50", "2.5000"),
            "clkbuf_4": ("far_end_slew", "unseen", "met3", "1000", "4", "r0_3/A",
                         "+7.66", "+7.00", "1.4000"),
        }
        columns = ("figure", "set", "layer", "length_um", "fanout", "load_pin",
                   "error_ps", "error_pct", "ratio")
        for name, (_, result) in self.runs.items():
            with self.subTest(csv=name):
                found = {
                    miss["driver"]: tuple(miss[column] for column in columns)
                    for miss in listed_misses(result.stdout) if miss["driver"] in expected}
                self.assertEqual(found, expected)

    def test_ratio_of_one_is_not_a_miss(self):
        # mux2_4 rise peaks at exactly 1.0, mux2_4 fall at 1.0001
        for name, (_, result) in self.runs.items():
            with self.subTest(csv=name):
                arcs = [(miss["driver"], miss["edge"]) for miss in listed_misses(result.stdout)]
                self.assertNotIn(("mux2_4", "rise"), arcs)
                self.assertIn(("mux2_4", "fall"), arcs)

    def test_sta_ratio_is_not_a_miss(self):
        # inv_6 misses only on OpenSTA's side
        for name, (_, result) in self.runs.items():
            with self.subTest(csv=name):
                drivers = [miss["driver"] for miss in listed_misses(result.stdout)]
                self.assertNotIn("inv_6", drivers)


class NoMisses(unittest.TestCase):
    def test_says_so(self):
        # the same rows, the second with its unseen rows in the review set
        names = ("no_misses.csv", "review_set.csv")
        with tempfile.TemporaryDirectory() as top:
            folders = [os.path.join(top, name) for name in names]
            results = run_all([(os.path.join(CASES, name), folder) for name, folder in zip(names, folders)])
            for name, folder, result in zip(names, folders, results):
                self.check_says_so(name, folder, result)

    def check_says_so(self, name, folder, result):
        with self.subTest(csv=name):
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("No misses", result.stdout)
            self.assertIn("1 arcs", result.stdout)
            with open(os.path.join(folder, "misses.txt")) as handle:
                self.assertEqual(handle.read(), result.stdout)
            self.assertTrue(os.path.isfile(os.path.join(folder, "errors_mux2_4.png")))
            self.assertTrue(os.path.isfile(os.path.join(folder, "slew_mux2_4.png")))
            self.assertTrue(os.path.isfile(os.path.join(folder, "worst_ratio.png")))


class Refusals(unittest.TestCase):
    CASES = [
        ("missing_column.csv", 1, "header has missing column sta_ratio"),
        ("unexpected_column.csv", 1, "header has unexpected column 'notes'"),
        ("too_few_fields.csv", 3, "23 fields, expected 24"),
        ("too_many_fields.csv", 4, "25 fields, expected 24"),
        ("bad_number.csv", 3, "ours_ps '12.3.4' is not a number"),
        ("bad_sta_number.csv", 3, "sta_ps 'n/a' is not a number"),
        ("not_finite_nan.csv", 4, "ours_error_pct 'nan' is not finite"),
        ("not_finite_inf.csv", 2, "ngspice_ps 'inf' is not finite"),
        ("partial_sta.csv", 2, "sta_ratio empty"),
        ("unknown_figure.csv", 3, "unknown figure 'wire_slew'"),
        ("unknown_edge.csv", 4, "unknown edge 'rising'"),
        ("unknown_set.csv", 3, "unknown set 'training'"),
        ("unknown_claimed.csv", 4, "unknown claimed 'maybe'"),
        ("missing_slew_column.csv", 1, "header has missing column input_slew_ps"),
        ("bad_slew.csv", 3, "input_slew_ps '5O0' is not a number"),
        ("empty_slew.csv", 3, "input_slew_ps is empty"),
        ("not_finite_slew.csv", 3, "input_slew_ps 'inf' is not finite"),
        ("negative_slew.csv", 3, "input_slew_ps '-550' is not positive"),
        ("zero_slew.csv", 3, "input_slew_ps '0' is not positive"),
        ("driver_path.csv", 3, "driver '../clkbuf_4' is not a plain cell name"),
        ("header_only.csv", 1, "no rows after the header"),
        ("empty.csv", 1, "no header"),
    ]

    def refused(self, paths):
        with tempfile.TemporaryDirectory() as folder:
            outputs = [os.path.join(folder, f"out{number}") for number in range(len(paths))]
            results = run_all(list(zip(paths, outputs)))
            for path, output, result in zip(paths, outputs, results):
                with self.subTest(csv=path):
                    self.assertNotEqual(result.returncode, 0)
                    self.assertEqual(result.stdout, "")
                    self.assertFalse(os.path.exists(output))
            return [result.stderr for result in results]

    def test_garbled(self):
        paths = [os.path.join(CASES, "bad", name) for name, _, _ in self.CASES]
        for path, (name, line, message), stderr in zip(paths, self.CASES, self.refused(paths)):
            with self.subTest(csv=name):
                self.assertIn(f"{path}:{line}: {message}", stderr)

    def test_missing_file(self):
        path = os.path.join(CASES, "bad", "absent.csv")
        self.assertFalse(os.path.exists(path))
        self.assertIn(f"{path}: no such file", self.refused([path])[0])


if __name__ == "__main__":
    unittest.main()
