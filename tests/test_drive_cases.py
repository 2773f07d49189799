#!/usr/bin/env python3
"""The reading and judging of scripts/drive_cases.py on outputs and pending lists written for the test."""

import os
import sys
import unittest

ROOT = os.environ.get("IXSEL_SOURCE_DIR", os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import drive_cases  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "drive_cases")
BOUND = "TINV_X2: 12 columns, at least 7 sites\n"


def routed(cell="TINV_X2", sites=9, bound=7):
    return (f"{cell}: 12 columns, at least {bound} sites\n"
            f"{cell}: {sites} sites (greedy 8), 65 placements, 104 route candidates\n")


class ParseBuild(unittest.TestCase):
    def test_routed(self):
        result = drive_cases.parse_build("TINV_X2", 0, routed(), "")
        self.assertEqual((result["columns"], result["bound"], result["sites"], result["greedy"]), (12, 7, 9, 8))

    def test_width_at_and_under_the_bound(self):
        self.assertEqual(drive_cases.parse_build("TINV_X2", 0, routed(sites=7, bound=7), "")["sites"], 7)
        with self.assertRaisesRegex(drive_cases.CaseError, "under its lower bound"):
            drive_cases.parse_build("TINV_X2", 0, routed(sites=6, bound=7), "")

    def test_routing_failure(self):
        stderr = ("ixsel: error: TINV_X2: routing: no placement routed after 128 placements (placements 32, "
                  "widths 4, max_candidates_per_net 32); placement count used 1200, routing count used 99000\n")
        result = drive_cases.parse_build("TINV_X2", 1, BOUND, stderr)
        self.assertEqual((result["step"], result["placement_count"], result["routing_count"]), ("routing", 1200, 99000))

    def test_placement_failure(self):
        stderr = ("ixsel: error: TINV_X2: placement: z3 returned unknown (canceled) within placement_rlimit 20000000; "
                  "placement count used 20000123\n")
        result = drive_cases.parse_build("TINV_X2", 1, BOUND, stderr)
        self.assertEqual((result["step"], result["placement_count"], result["routing_count"]),
                         ("placement", 20000123, None))

    def test_garbled_outputs_fail(self):
        with self.assertRaisesRegex(drive_cases.CaseError, "no lower bound"):
            drive_cases.parse_build("TINV_X2", 0, "TINV_X2: 9 sites (greedy 8), 65 placements, 104 route candidates\n", "")
        with self.assertRaisesRegex(drive_cases.CaseError, "unread line"):
            drive_cases.parse_build("TINV_X2", 0, routed() + "something else\n", "")
        with self.assertRaisesRegex(drive_cases.CaseError, "without a step"):
            drive_cases.parse_build("TINV_X2", 1, BOUND, "Segmentation fault\n")
        with self.assertRaisesRegex(drive_cases.CaseError, "without its counts"):
            drive_cases.parse_build("TINV_X2", 1, BOUND, "ixsel: error: TINV_X2: routing: no placement routed\n")
        with self.assertRaisesRegex(drive_cases.CaseError, "without its result line"):
            drive_cases.parse_build("TINV_X2", 0, BOUND, "")


class Judge(unittest.TestCase):
    def results(self, failing):
        return [{"cell": "TINV_X4", "failure": "routing stops" if failing else None}]

    def test_listed_miss_and_passing_case(self):
        rows = drive_cases.pending_rows(os.path.join(CASES, "pending_one.txt"))
        self.assertEqual(list(rows), ["miss:drive_tinv_x4"])
        self.assertEqual(drive_cases.judge(self.results(True), rows, "pending"), [])

    def test_missing_and_stale_rows_fail(self):
        rows = drive_cases.pending_rows(os.path.join(CASES, "pending_one.txt"))
        self.assertIn("remove the row miss:drive_tinv_x4", drive_cases.judge(self.results(False), rows, "pending")[0])
        self.assertIn("has no row miss:drive_tinv_x4", drive_cases.judge(self.results(True), {}, "pending")[0])
        self.assertIn("names no drive case",
                      drive_cases.judge([], {"miss:drive_tinv_x8": "gone"}, "pending")[0])

    def test_row_without_reason_or_missing_list_fails(self):
        with self.assertRaisesRegex(drive_cases.CaseError, "pending_no_reason.txt:1"):
            drive_cases.pending_rows(os.path.join(CASES, "pending_no_reason.txt"))
        with self.assertRaisesRegex(drive_cases.CaseError, "no_such_pending"):
            drive_cases.pending_rows(os.path.join(CASES, "no_such_pending"))


if __name__ == "__main__":
    unittest.main()
