#!/usr/bin/env python3
"""Placement and routing of a TBUF_X16-shaped netlist of 68 fingers within the count limits of its spec."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.environ.get("IXSEL_SOURCE_DIR", os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SPEC = os.path.join("tests", "cases", "route", "TBUF_X16.toml")
MISS = "miss:route_tbuf_x16"
PLACEMENT_MISS = "miss:place_tbuf_x16"


def pending_keys():
    with open(os.path.join(ROOT, "signoff", "pending"), encoding="utf-8") as rows:
        return {line.split()[0] for line in rows if line.strip() and not line.startswith("#")}


def build(placer):
    program = os.environ.get("IXSEL")
    if not program or not os.path.isfile(program):
        raise AssertionError("IXSEL must name the built program")
    with tempfile.TemporaryDirectory() as out:
        run = subprocess.run([program, "build", "--spec", SPEC, "--out", out, "--placer", placer],
                             cwd=ROOT, capture_output=True, text=True)
        return run, os.path.isfile(os.path.join(out, "gds", "TBUF_X16.gds"))


class RouteTbuf(unittest.TestCase):
    def test_routes_within_count_limits(self):
        # The greedy placer gives the rows, so that the case times routing alone.
        run, built = build("greedy")
        listed = MISS in pending_keys()
        if run.returncode == 0:
            self.assertTrue(built, run.stdout + run.stderr)
            self.assertFalse(listed, f"TBUF_X16 routes now: remove the row {MISS} from signoff/pending")
            return
        # a listed miss: the run stops at routing within its limits, not in a crash
        self.assertEqual(run.returncode, 1, run.stdout + run.stderr)
        self.assertIn("TBUF_X16: routing:", run.stderr)
        self.assertFalse(built, "a failed run left a layout")
        self.assertTrue(listed, f"TBUF_X16 does not route and signoff/pending has no row {MISS}:\n{run.stderr}")
        print(f"listed miss {MISS}: {run.stderr.strip()}", file=sys.stderr)

    def test_z3_placement_within_count_limit(self):
        run, built = build("z3")
        listed = PLACEMENT_MISS in pending_keys()
        placed = "TBUF_X16: placement:" not in run.stderr
        if placed:
            self.assertNotIn("z3 stopped", run.stderr)
            self.assertFalse(listed, f"z3 places TBUF_X16 now: remove the row {PLACEMENT_MISS} from signoff/pending")
            return
        self.assertEqual(run.returncode, 1, run.stdout + run.stderr)
        self.assertIn("placement_rlimit", run.stderr)
        self.assertFalse(built, "a failed run left a layout")
        self.assertTrue(listed, f"z3 does not place TBUF_X16 and signoff/pending has no row {PLACEMENT_MISS}:\n{run.stderr}")
        print(f"listed miss {PLACEMENT_MISS}: {run.stderr.strip()}", file=sys.stderr)


if __name__ == "__main__":
    unittest.main()
