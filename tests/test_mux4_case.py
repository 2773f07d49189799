#!/usr/bin/env python3
"""Builds MUX4_X2 on the double-height template from tests/cases/double/MUX4_X2.toml. A build that stops
must stop in a listed step: the row miss:mux4_x2 of signoff/pending names it."""

import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.environ.get("IXSEL_SOURCE_DIR", os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SPEC = os.path.join("tests", "cases", "double", "MUX4_X2.toml")
MISS = "miss:mux4_x2"


def pending_rows():
    with open(os.path.join(ROOT, "signoff", "pending"), encoding="utf-8") as rows:
        return {line.split()[0]: line.split(None, 1)[1] for line in rows if line.strip() and not line.startswith("#")}


class Mux4Case(unittest.TestCase):
    def test_builds_or_stops_where_listed(self):
        program = os.environ.get("IXSEL")
        self.assertTrue(program and os.path.isfile(program), "IXSEL must name the built program")
        with tempfile.TemporaryDirectory() as out:
            run = subprocess.run([program, "build", "--spec", SPEC, "--out", out], cwd=ROOT, capture_output=True,
                                 text=True)
            built = os.path.isfile(os.path.join(out, "gds", "MUX4_X2.gds"))
        rows = pending_rows()
        if run.returncode == 0:
            self.assertTrue(built, run.stdout + run.stderr)
            self.assertFalse(MISS in rows, f"MUX4_X2 builds now: remove the row {MISS} from signoff/pending")
            return
        self.assertFalse(built, "a failed build left a layout")
        stop = re.search(r"^ixsel: error: MUX4_X2 (lower|upper) half: (placement|routing): ", run.stderr, re.M)
        self.assertTrue(stop, f"MUX4_X2 stops outside placement and routing of a half:\n{run.stderr}")
        self.assertTrue(MISS in rows, f"MUX4_X2 stops and signoff/pending has no row {MISS}:\n{run.stderr}")
        self.assertIn(f"{stop.group(1)} half", rows[MISS], f"the row {MISS} names another half than the build")
        print(f"listed miss {MISS}: {run.stderr.strip()}", file=sys.stderr)


if __name__ == "__main__":
    unittest.main()
