#!/usr/bin/env python3
"""The double-height Metal2 check of tests/double_metal2.tcl and the keep-out step lef/ixsel_double_rows.tcl,
each on a block of one stand-in TBUF_X8 beside one Metal2 shape of VDD."""

import os
import pathlib
import subprocess
import tempfile
import unittest

SOURCE = pathlib.Path(os.environ.get("IXSEL_SOURCE_DIR", pathlib.Path(__file__).resolve().parent.parent))
CASES = SOURCE / "tests" / "cases" / "routability"
BLOCK = CASES / "metal2_block.tcl"
STANDIN = CASES / "DOUBLE_standin.lef"
KIT_LEF = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef"

# The stand-in's left crossing in R0 at the core corner, and the middle VDD rail.
CROSSING = (10.08 + 2.14, 15.12 + 3.2, 10.08 + 2.34, 15.12 + 4.4)
RAIL_Y = 15.12 + 3.78


def tcl_dict(entries):
    return " ".join(f"{key} {{{value}}}" for key, value in entries.items())


class Metal2Block(unittest.TestCase):
    def run_block(self, orient="R0", pad=None, step=False, lefs=None, double_rows=True):
        lefs = lefs or [KIT_LEF / "sg13g2_tech.lef", KIT_LEF / "sg13g2_stdcell.lef", SOURCE / "lef" / "ixsel_sites.lef",
                        STANDIN]
        case = {"lefs": " ".join(f"{{{lef}}}" for lef in lefs), "orient": orient,
                "pad": " ".join(f"{value:.3f}" for value in pad) if pad else "none", "step": int(step),
                "double_rows": int(double_rows)}
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(BLOCK)], cwd=folder,
                                    capture_output=True, text=True, check=False,
                                    env=dict(os.environ, METAL2_CASE=tcl_dict(case), IXSEL_SOURCE=str(SOURCE)))
        lines = [line[len("metal2: "):] for line in result.stdout.splitlines() if line.startswith("metal2: ")]
        self.assertTrue(lines, result.stdout + result.stderr)
        return lines

    def pad_right(self, gap, length=0.8):
        """A VDD shape of the grid's height right of the left crossing, GAP um away, on the middle rail."""
        return (CROSSING[2] + gap, RAIL_Y - 0.145, CROSSING[2] + gap + length, RAIL_Y + 0.145)


class Check(Metal2Block):
    def test_narrow_pad_just_past_the_spacing(self):
        # 0.29 um wide beside 0.2 um: 0.21 um of the table at any run length
        lines = self.run_block(pad=self.pad_right(0.205))
        self.assertEqual(lines[-1], "FAIL", lines)
        self.assertEqual(len(lines), 2, lines)
        self.assertIn("d0 (TBUF_X8 R0 at 10.080 15.120 um): OBS Metal2 (12.220 18.320 12.420 19.520) lies 0.205 um "
                      "from VDD Metal2 (12.625 18.755 13.425 19.045), under the spacing 0.210 um", lines[0])

    def test_narrow_pad_at_the_spacing(self):
        lines = self.run_block(pad=self.pad_right(0.21))
        self.assertEqual(lines, ["PASS: 2 shapes of 1 instances"])

    def test_wide_pad_just_past_the_spacing(self):
        # 0.5 um wide with 1.2 um of parallel run: 0.24 um of the table
        lines = self.run_block(pad=(CROSSING[2] + 0.235, CROSSING[1], CROSSING[2] + 0.735, CROSSING[3]))
        self.assertEqual(lines[-1], "FAIL", lines)
        self.assertIn("lies 0.235 um from VDD Metal2", lines[0])
        self.assertIn("under the spacing 0.240 um", lines[0])

    def test_wide_pad_at_the_spacing(self):
        lines = self.run_block(pad=(CROSSING[2] + 0.24, CROSSING[1], CROSSING[2] + 0.74, CROSSING[3]))
        self.assertEqual(lines, ["PASS: 2 shapes of 1 instances"])

    def test_pad_under_crossing(self):
        lines = self.run_block(pad=(11.5, RAIL_Y - 0.145, 12.5, RAIL_Y + 0.145))
        self.assertEqual(lines[-1], "FAIL", lines)
        self.assertIn("d0 (TBUF_X8 R0 at 10.080 15.120 um): OBS Metal2 (12.220 18.320 12.420 19.520) overlaps VDD "
                      "Metal2 (11.500 18.755 12.500 19.045)", lines[0])

    def test_mirrored_cell(self):
        # In MY the crossings come to 12.06 and 13.50 um, so the pad that clears them in R0 does not.
        lines = self.run_block(orient="MY", pad=self.pad_right(0.21))
        self.assertEqual(lines[-1], "FAIL", lines)
        self.assertIn("d0 (TBUF_X8 MY at 10.080 15.120 um): OBS Metal2 (13.500 18.320 13.700 19.520) lies 0.070 um",
                      lines[0])
        lines = self.run_block(orient="MY", pad=(12.465, RAIL_Y - 0.145, 13.0, RAIL_Y + 0.145))
        self.assertEqual(lines[-1], "FAIL", lines)
        self.assertIn("OBS Metal2 (12.060 18.320 12.260 19.520) lies 0.205 um", lines[0])
        lines = self.run_block(orient="MY", pad=(12.47, RAIL_Y - 0.145, 13.0, RAIL_Y + 0.145))
        self.assertEqual(lines, ["PASS: 2 shapes of 1 instances"])

    def test_no_special_wiring(self):
        lines = self.run_block(pad=None)
        self.assertEqual(lines, ["FAIL: no Metal2 in the special wiring of the supply nets (no power grid)"])

    def test_no_double_height_instance(self):
        lines = self.run_block(orient="none", pad=self.pad_right(1.0))
        self.assertEqual(lines, ["FAIL: no instance on site ixsel_DoubleSite"])


class KeepOut(Metal2Block):
    def test_cuts_double_rows_only(self):
        # a pad on the middle rail of the lowest row pair; the spacing 0.21 um reaches 12.005 and 14.675
        lines = self.run_block(orient="none", pad=(12.215, RAIL_Y - 0.145, 14.465, RAIL_Y + 0.145), step=True)
        self.assertEqual(lines[-1], "PASS", lines)
        rows = [line.split()[1:] for line in lines if line.startswith("row ")]
        double = sorted(tuple(map(int, row[1:])) for row in rows if row[0] == "ixsel_DoubleSite")
        core = [tuple(map(int, row[1:])) for row in rows if row[0] == "CoreSite"]
        self.assertEqual(double, [(10080, 15120, 12000), (10080, 22680, 30240), (14880, 15120, 30240)], lines)
        self.assertEqual(len(core), 4, lines)
        self.assertTrue(all(row[0] == 10080 and row[2] == 30240 for row in core), lines)

    def test_before_power_grid(self):
        lines = self.run_block(orient="none", pad=None, step=True)
        self.assertEqual(len(lines), 1, lines)
        self.assertTrue(lines[0].startswith("FAIL: ixsel_double_rows: the nets VDD have no special wiring; call it "
                                            "after pdngen"), lines)

    def test_without_double_rows(self):
        lines = self.run_block(orient="none", pad=self.pad_right(1.0), step=True, double_rows=False)
        self.assertEqual(lines, ["FAIL: ixsel_double_rows: the block has no rows of site ixsel_DoubleSite; add the "
                                 "site with initialize_floorplan -additional_sites ixsel_DoubleSite"])


if __name__ == "__main__":
    unittest.main()
