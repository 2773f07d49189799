#!/usr/bin/env python3
"""Runs tests/routability.py on inputs that must fail, each with one FAIL line that names the cause."""

import os
import re
import shutil
import subprocess
import unittest

from test_routability import CASES, SCRIPT, RoutabilityRun


class Cases(RoutabilityRun):
    def test_metal2_mux2i_fails_at_pin_access(self):
        # the block reduced to the MUX2I_X1 rows, with the MUX2I_X1 whose D0 joins two Metal1 pieces in Metal2
        result = self.route("mux2i", CASES / "MUX2I_X1_metal2.lef")
        self.assert_fails(result, "pin_access: DRT-0073 no access point for", "MUX2I_X1/D0")
        self.assertIn("routability: offsets: each cell of ours in R0, MY, MX and R180 at all 7 offsets",
                      result.stdout)
        self.assertIn("routability: abutment: each cell of ours beside kit cells on both sides", result.stdout)

    def test_one_access_point(self):
        # the TINV_X1 whose EN takes one access point in some instances, one under the limit
        result = self.route("tinv", CASES / "TINV_X1_metal2.lef")
        self.assert_fails(result, "pins of our cells with fewer than 2 access points: TINV_X1/EN", "least 1 at")
        self.assertRegex(result.stdout, r"(?m)^routability: access points: TINV_X1/A least [2-9]")

    def test_utilisation_under_limit(self):
        result = self.route("sparse", CASES / "MUX2I_X1_metal2.lef", "--utilisation", "0.69")
        line = self.assert_fails(result, "under the limit 0.70")
        value = float(re.search(r"utilisation (\d\.\d+)", line).group(1))
        self.assertGreater(value, 0.67, line)
        self.assertLess(value, 0.70, line)

    def test_missing_lef(self):
        missing = CASES / "NOCELL_X1.lef"
        result = self.route("missing", missing)
        self.assert_fails(result, f"{missing}: no such LEF")
        self.assertFalse((self.folder / "missing").exists(), "a refused run wrote its folder")

    def test_garbled_lef(self):
        text = (CASES / "MUX2I_X1_metal2.lef").read_text()
        garbled = self.folder / "MUX2I_X1_garbled.lef"
        garbled.write_text(text[: len(text) // 2])
        self.assert_fails(self.route("garbled", garbled), str(garbled), "MUX2I_X1 has no END MUX2I_X1")

    def edited_lef(self, name, *replacements):
        """A copy of MUX2I_X1_metal2.lef with each (old, new) text replaced once."""
        text = (CASES / "MUX2I_X1_metal2.lef").read_text()
        for old, new in replacements:
            self.assertIn(old, text)
            text = text.replace(old, new)
        path = self.folder / name
        path.write_text(text)
        return path

    def test_cell_without_family(self):
        lef = self.edited_lef("ADDER_X1.lef", ("MACRO MUX2I_X1", "MACRO ADDER_X1"), ("END MUX2I_X1", "END ADDER_X1"))
        self.assert_fails(self.route("adder", lef), "cell ADDER_X1 has no [family.ADDER]")

    def test_double_height_cell_without_site_lef(self):
        lef = self.edited_lef("MUX2I_X1.lef", ("SIZE 3.84 BY 3.78", "SIZE 3.84 BY 7.56"),
                              ("SITE CoreSite", "SITE ixsel_DoubleSite"))
        self.assert_fails(self.route("double", lef), "MUX2I_X1 is on site ixsel_DoubleSite, which no LEF given "
                          "declares; give the site LEF lef/ixsel_sites.lef with the cell LEFs")

    def test_triple_height_cell(self):
        lef = self.edited_lef("MUX2I_X1.lef", ("SIZE 3.84 BY 3.78", "SIZE 3.84 BY 11.34"))
        self.assert_fails(self.route("triple", lef), "MUX2I_X1 is no row cell of CoreSite or ixsel_DoubleSite",
                          "3.840 x 11.340 um on site CoreSite")

    def test_lef_missing_in_openroad(self):
        lef = self.folder / "MUX2I_X1.lef"
        shutil.copyfile(CASES / "MUX2I_X1_metal2.lef", lef)
        written = self.route("written", lef, "--write-only")
        self.assertEqual(written.returncode, 0, written.stdout + written.stderr)
        lef.unlink()
        setup = self.folder / "written" / "setup.tcl"
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=setup.parent,
                                capture_output=True, text=True, check=False,
                                env=dict(os.environ, ROUTABILITY_SETUP=str(setup)))
        self.assert_fails(result, f"{lef}: no such LEF")

    def test_garbled_netlist(self):
        written = self.route("written", CASES / "MUX2I_X1_metal2.lef", "--write-only")
        self.assertEqual(written.returncode, 0, written.stdout + written.stderr)
        lines = (self.folder / "written" / "block.v").read_text().splitlines(keepends=True)
        garbled = self.folder / "garbled.v"
        garbled.write_text("".join(lines[: len(lines) // 2]) + "  sg13g2_inv_1 (.A(\n")
        result = self.route("garbled", CASES / "MUX2I_X1_metal2.lef", "--netlist", garbled)
        self.assert_fails(result, f"read_verilog {garbled}")


if __name__ == "__main__":
    unittest.main()
