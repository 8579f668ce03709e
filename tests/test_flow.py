"""Report parsers of the sequencer's flow."""

import importlib.util
import pathlib
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)


def sta_log(rows):
    text = "[INFO ORD-0030] Using 1 thread(s).\n"
    for corner, check, slack in rows:
        text += (f"corner {corner} {check}\n"
                 "Group                                    Slack\n"
                 "----------------------------------------------\n"
                 f"clk                                     {slack}\n")
    return text


class Slack(unittest.TestCase):
    def test_worst_in_either_order(self):
        rows = [("slow", "setup", "7.0045"), ("slow", "hold", "0.3827"),
                ("fast", "setup", "7.5206"), ("fast", "hold", "0.1033")]
        for order in (rows, rows[::-1]):
            with self.subTest(first=order[0][0]):
                self.assertEqual(figures.worst_slacks(sta_log(order)),
                                 {"setup": 7.0045, "hold": 0.1033})

    def test_negative_slack(self):
        rows = [("slow", "setup", "-0.2500"), ("slow", "hold", "0.3000"),
                ("fast", "setup", "1.0000"), ("fast", "hold", "-0.0100")]
        self.assertEqual(figures.worst_slacks(sta_log(rows)), {"setup": -0.25, "hold": -0.01})

    def test_missing_corner(self):
        rows = [("slow", "setup", "7.0"), ("slow", "hold", "0.3"), ("fast", "setup", "7.5")]
        with self.assertRaises(figures.ReportError):
            figures.worst_slacks(sta_log(rows))

    def test_header_without_row(self):
        text = sta_log([("slow", "setup", "7.0"), ("slow", "hold", "0.3"),
                        ("fast", "setup", "7.5")]) + "corner fast hold\nNo paths found.\n"
        with self.assertRaises(figures.ReportError):
            figures.worst_slacks(text)


class Violations(unittest.TestCase):
    def test_route_metric_and_report(self):
        report = ("violation type: Short\n  srcs: net1 net2\n"
                  "violation type: Metal2 spacing\n  srcs: net3\n")
        self.assertEqual(figures.route_violations('{"detailedroute__route__drc_errors": 0}',
                                                  report), 2)
        self.assertEqual(figures.route_violations('{"detailedroute__route__drc_errors": 3}', ""),
                         3)

    def test_route_metric_missing(self):
        with self.assertRaises(figures.ReportError):
            figures.route_violations('{"detailedroute__route__wirelength": 1200}', "")

    def test_drc_count(self):
        self.assertEqual(figures.drc_count("15\n"), 15)
        with self.assertRaises(figures.ReportError):
            figures.drc_count("DRC not supported on this platform\n")

    def test_density_rules_from_deck(self):
        deck = ("-&gt; do\n    Act_a.dup\nend.().output(\"Act.a\", \"Min. Activ width\")\n"
                "if $densityRules\n\t-&gt; do\n\t    M1_density.ext_without_density(0.35 .. 0.6)\n"
                "\tend.().output(\"M1.j/k\", \"Global Metal1 density\")\nend\n"
                "-&gt; do\n    Gat_b.dup\nend.().output(\"Gat.b\", \"Min. GatPoly space\")\n")
        self.assertEqual(figures.density_rules(deck), {"M1.j/k"})
        with self.assertRaises(figures.ReportError):
            figures.density_rules("end.().output(\"Act.a\", \"Min. Activ width\")\n")

    def test_drc_markers_split(self):
        report = ("<report-database><items>"
                  "<item><category>'M1.j/k'</category><values><value>polygon</value></values></item>"
                  "<item><category>'M2.b'</category><values><value>edge-pair</value>"
                  "<value>edge-pair</value></values></item>"
                  "</items></report-database>")
        self.assertEqual(figures.drc_markers(report, {"M1.j/k"}), (2, 1))
        with self.assertRaises(figures.ReportError):
            figures.drc_markers("<report-database><items>", {"M1.j/k"})

    def test_missing_report(self):
        with tempfile.TemporaryDirectory() as scratch:
            with self.assertRaises(figures.ReportError):
                figures.read(pathlib.Path(scratch) / "6_drc_count.rpt")


if __name__ == "__main__":
    unittest.main()
