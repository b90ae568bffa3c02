"""Tests of scripts/unmet_figures.py on small reports written for them."""

import io
import json
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import unmet_figures  # noqa: E402


def item(check, name, status, text=""):
    return check, {"name": name, "status": status, "text": text}


def write_report(folder, items, verdict="FAIL"):
    checks = {}
    for check, body in items:
        checks.setdefault(check, {"status": "fail", "items": []})["items"].append(body)
    path = os.path.join(folder, "report.json")
    with open(path, "w", encoding="utf-8") as handle:
        json.dump({"verdict": verdict, "checks": checks}, handle)
    return path


def write_pending(folder, text):
    path = os.path.join(folder, "pending")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


def run(pending, report):
    out = io.StringIO()
    with redirect_stdout(out):
        code = unmet_figures.main(["unmet_figures.py", pending, report])
    return code, out.getvalue()


ROWS = ("extractcalc:liberty:cell_a/c1/present    missed the gate\n"
        "extractcalc:liberty:cell_b/*/present     not built\n"
        "step:other                               later\n")
SMALL = "the table gives 100 ps at slew 10 ps (a straight ramp), load 1 fF; ngspice 104 ps"
LARGE = "the table gives 90 ps at slew 10 ps (a straight ramp), load 1 fF; ngspice 100 ps"


class UnmetFigures(unittest.TestCase):
    def test_worst_entry_in_both_orders(self):
        for order in ((SMALL, LARGE), (LARGE, SMALL)):
            with tempfile.TemporaryDirectory() as folder:
                report = write_report(folder, [
                    item("arcs", "cell_a/c1/delay/A-Y/rise", "pass", order[0]),
                    item("arcs", "cell_a/c1/slew/A-Y/fall", "fail", order[1]),
                    item("logic", "cell_a/c1/liberty/Y", "pass"),
                    item("arcs", "cell_a/c2/delay/A-Y/rise", "fail", "the table gives 1 ps at x; ngspice 9 ps"),
                ])
                code, out = run(write_pending(folder, ROWS), report)
            self.assertEqual(code, 0)
            self.assertIn("arcs 1 of 2 pass, logic 1 of 1 pass", out)
            self.assertIn("-10.00%", out)
            self.assertNotIn("+800", out)
            self.assertIn("1 rows of", out)
            self.assertNotIn("cell_b", out)

    def test_row_with_no_item(self):
        with tempfile.TemporaryDirectory() as folder:
            report = write_report(folder, [item("arcs", "cell_z/c1/delay/A-Y/rise", "pass", SMALL)])
            code, out = run(write_pending(folder, ROWS), report)
        self.assertEqual(code, 0)
        self.assertIn("no item of the unmet run names it", out)

    def test_missing_or_garbled_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            pending = write_pending(folder, ROWS)
            code, out = run(pending, os.path.join(folder, "absent.json"))
            self.assertEqual(code, 1)
            self.assertIn("no figures", out)
            garbled = os.path.join(folder, "garbled.json")
            with open(garbled, "w", encoding="utf-8") as handle:
                handle.write('{"checks": {"arcs": {"items": [{"name": "x"')
            self.assertEqual(run(pending, garbled)[0], 1)
            nameless = os.path.join(folder, "nameless.json")
            with open(nameless, "w", encoding="utf-8") as handle:
                json.dump({"checks": {"arcs": {"items": [{"status": "pass"}]}}}, handle)
            self.assertEqual(run(pending, nameless)[0], 1)
            empty = os.path.join(folder, "empty.json")
            with open(empty, "w", encoding="utf-8") as handle:
                json.dump({"verdict": "PASS"}, handle)
            self.assertEqual(run(pending, empty)[0], 1)

    def test_row_without_reason_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            report = write_report(folder, [item("arcs", "cell_a/c1/delay/A-Y/rise", "pass", SMALL)])
            with self.assertRaises(ValueError):
                run(write_pending(folder, "extractcalc:liberty:cell_a/c1/present\n"), report)


if __name__ == "__main__":
    unittest.main()
