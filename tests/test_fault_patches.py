#!/usr/bin/env python3
"""Every planted fault under tests/faults/ still applies to the tree and says first that it is a deliberate
test bug, so that a change to the sources cannot leave a fault that signoff can no longer plant."""

import glob
import os
import subprocess
import tomllib
import unittest

ROOT = os.environ.get("IXSEL_SOURCE_DIR", os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


class FaultPatches(unittest.TestCase):
    def test_every_listed_patch_exists_and_every_patch_is_listed(self):
        with open(os.path.join(ROOT, "signoff", "ixsel.toml"), "rb") as handle:
            listed = {fault["patch"] for fault in tomllib.load(handle).get("fault", []) if "patch" in fault}
        on_disk = {os.path.relpath(path, ROOT) for path in glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch"))}
        self.assertTrue(listed, "signoff/ixsel.toml lists no fault patch")
        self.assertEqual(listed, on_disk)

    def test_patches_apply_and_say_what_they_are(self):
        for path in sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch"))):
            with self.subTest(patch=os.path.basename(path)):
                with open(path, encoding="utf-8") as handle:
                    first = handle.readline()
                self.assertTrue(first.startswith("Deliberate test bug"), f"{path}: first line is {first!r}")
                with open(path, encoding="utf-8") as handle:
                    run = subprocess.run(["patch", "-p1", "--dry-run", "--force"], stdin=handle, cwd=ROOT,
                                         capture_output=True, text=True, check=False)
                self.assertEqual(run.returncode, 0, f"{path} no longer applies:\n{run.stdout}{run.stderr}")
                self.assertNotIn("fuzz", run.stdout, f"{path} applies only with fuzz:\n{run.stdout}")


if __name__ == "__main__":
    unittest.main()
