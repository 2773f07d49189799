#!/usr/bin/env python3
"""Routes the committed TBUF_X8 with the other cells of lef/ under the platform's power grid, with and
without the keep-out step lef/ixsel_double_rows.tcl."""

import re
import unittest

from test_routability import SOURCE, RoutabilityRun

RELEASE = SOURCE / "lef"
TBUF = RELEASE / "TBUF_X8.lef"


class DoubleHeight(RoutabilityRun):
    def test_keep_out_routes(self):
        result = self.route("kept", RELEASE)
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 0, output)
        self.assertEqual(result.stdout.splitlines()[-1], "routability: PASS", output)
        self.assertRegex(result.stdout, r"(?m)^routability: keep-out: ixsel_double_rows cut [1-9]\d* of the \d+ rows "
                                        r"of ixsel_DoubleSite")
        self.assertRegex(result.stdout, r"(?m)^routability: double-height Metal2: \d+ shapes of \d+ instances clear")
        self.assertIn("routability: offsets: each cell of ours in R0, MY, MX and R180 at all 7 offsets", result.stdout)
        self.assertIn("routability: abutment: each cell of ours beside kit cells on both sides and beside each cell "
                      "of ours", result.stdout)
        self.assertRegex(result.stdout, r"(?m)^routability: access points: TBUF_X8/EN least [2-9]")
        # The legaliser moves the probe under the VDD stripe and leaves the one under the VSS stripe.
        probes = re.findall(r"(?m)^routability: probe (\S+) \(TBUF_X8 R0\) at (\S+ \S+) um", result.stdout)
        self.assertEqual(len(probes), 2, output)
        placed = dict(re.findall(r"(?m)^place_inst -name (\S+) -origin \{(\S+ \S+)\} -orient R0 -status PLACED$",
                                 (self.folder / "kept" / "place.tcl").read_text()))
        self.assertEqual(sorted(placed), sorted(name for name, _ in probes))
        moved = [name for name, at in probes if placed[name] != at]
        self.assertEqual(len(moved), 1, f"{probes} from {placed}")

    def test_without_keep_out_fails(self):
        result = self.route("whole", RELEASE, "--without-keep-out")
        line = self.assert_fails(result, "double-height Metal2:", "with the supply nets' special wiring",
                                 "(TBUF_X8 R0 at ", "OBS Metal2", "overlaps VDD Metal2")
        self.assertRegex(line, r"tbuf_x8_\d+ \(TBUF_X8 R0 at \d+\.\d{3} \d+\.\d{3} um\)")
        self.assertIn("routability: keep-out: not run", result.stdout)

    def test_without_site_lef(self):
        result = self.route("nosite", RELEASE / "TINV_X1.lef", TBUF)
        self.assert_fails(result, f"{TBUF}: TBUF_X8 is on site ixsel_DoubleSite, which no LEF given declares")
        self.assertFalse((self.folder / "nosite").exists(), "a refused run wrote its folder")

    def test_site_lef_of_one_row(self):
        sites = self.folder / "ixsel_sites.lef"
        sites.write_text((RELEASE / "ixsel_sites.lef").read_text().replace("SIZE 0.48 BY 7.56", "SIZE 0.48 BY 3.78"))
        result = self.route("short", sites, RELEASE / "TINV_X1.lef", TBUF)
        self.assert_fails(result, "site ixsel_DoubleSite is 0.480 x 3.780 um, not 0.480 x 7.560 um")


if __name__ == "__main__":
    unittest.main()
