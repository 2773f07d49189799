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
    def judge(self, run, built, key, step, limit):
        """Passes a success with no pending row, or a failure at STEP within LIMIT that KEY lists."""
        listed = key in pending_keys()
        if f"TBUF_X16: {step}:" not in run.stderr:
            self.assertNotIn("z3 stopped", run.stderr)
            self.assertFalse(listed, f"TBUF_X16 gets past {step} now: remove the row {key} from signoff/pending")
            return
        self.assertEqual(run.returncode, 1, run.stdout + run.stderr)
        self.assertIn(limit, run.stderr)
        self.assertFalse(built, "a failed run left a layout")
        self.assertTrue(listed, f"TBUF_X16 fails at {step} and signoff/pending has no row {key}:\n{run.stderr}")
        print(f"listed miss {key}: {run.stderr.strip()}", file=sys.stderr)

    def test_routes_within_count_limits(self):
        # The greedy placer gives the rows, so that the case times routing alone.
        run, built = build("greedy")
        self.judge(run, built, MISS, "routing", "max_candidates_per_net")
        if run.returncode == 0:
            self.assertTrue(built, run.stdout + run.stderr)

    def test_z3_placement_within_count_limit(self):
        run, built = build("z3")
        self.judge(run, built, PLACEMENT_MISS, "placement", "placement_rlimit")


if __name__ == "__main__":
    unittest.main()
