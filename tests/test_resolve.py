#!/usr/bin/env python3
"""Tests of the independent placement check (check/placement.py) and its report (check/resolve_report.py)."""

import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

REPOSITORY = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(REPOSITORY, "check", "placement.py")
REPORT = os.path.join(REPOSITORY, "check", "resolve_report.py")
CASES = os.path.join(REPOSITORY, "tests", "cases", "resolve")

# The check needs z3-solver, which the python of build/venv has and the test's own python may lack.
CHECK_PYTHON = os.path.join(REPOSITORY, "build", "venv", "bin", "python")


class ResolveRun(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if not os.access(CHECK_PYTHON, os.X_OK):
            raise AssertionError(f"{CHECK_PYTHON} is missing; make venv builds it with z3-solver")

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="resolve_")
        self.out = os.path.join(self.folder.name, "out")

    def tearDown(self):
        self.folder.cleanup()

    def path(self, *parts):
        return os.path.join(self.folder.name, *parts)

    def run_check(self, *arguments):
        return subprocess.run([CHECK_PYTHON, CHECK, *arguments], cwd=REPOSITORY, capture_output=True, text=True,
                              check=False)

    def write(self, name, text):
        path = self.path(name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        return path

    def variant(self, source, old, new, name=None):
        """A copy of SOURCE in the test folder with OLD replaced by NEW."""
        with open(source, encoding="utf-8") as handle:
            text = handle.read()
        self.assertIn(old, text)
        return self.write(name or os.path.basename(source), text.replace(old, new))

    def rules(self, **values):
        with open(os.path.join(CASES, "rules.json"), encoding="utf-8") as handle:
            rules = json.load(handle)
        for name, value in values.items():
            self.assertIn(name, rules["drc_rules"])
            rules["drc_rules"][name] = value
        return self.write("rules.json", json.dumps(rules, indent=1))

    def solve(self, cdl, rules=None, kit_lef=None, *extra):
        result = self.run_check("solve", cdl, "--rules", rules or os.path.join(CASES, "rules.json"),
                                "--kit-lef", kit_lef or os.path.join(CASES, "kit.lef"), *extra)
        self.assertEqual(result.returncode, 0, result.stderr)
        [solved] = json.loads(result.stdout)
        return solved

    def sites(self, cell, **rules):
        return self.solve(os.path.join(CASES, "cdl", f"{cell}.cdl"), self.rules(**rules))["sites"]

    def assert_fails_naming(self, result, *names):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        for name in names:
            self.assertIn(name, result.stderr)

    def check_cases(self, *cells, **options):
        settings = {"--cdl-dir": os.path.join(CASES, "cdl"), "--reports": os.path.join(CASES, "reports"),
                    "--lef-dir": os.path.join(CASES, "lef"), "--pending": os.path.join(CASES, "pending"),
                    "--rules": os.path.join(CASES, "rules.json"), "--kit-lef": os.path.join(CASES, "kit.lef"),
                    "--out": self.out, "--commit": "0123abc"}
        for option, value in options.items():
            option = "--" + option.replace("_", "-")
            if value is None:
                del settings[option]
            else:
                settings[option] = value
        arguments = [part for option, value in settings.items() for part in (option, value)]
        return self.run_check("check", *(cells or ("PAIR_AB", "PAIR_BA")), *arguments)


class RuleLimits(ResolveRun):
    """Each rule of the model at a value where the width fills its sites exactly, and one nanometre more."""

    def test_activ_space(self):
        # SPLIT2 breaks both rows: 2 * (65 + 110 + 160 + 70) + 2 * Act.b = 1920 nm at Act.b = 150
        self.assertEqual(self.sites("SPLIT2", Act_b=0.15), 4)
        self.assertEqual(self.sites("SPLIT2", Act_b=0.151), 5)

    def test_contact_space_at_a_break(self):
        # the contacts either side of the break stand 2 * 70 + 150 = 290 nm apart
        self.assertEqual(self.sites("SPLIT2", Act_b=0.15, Cnt_b=0.29), 4)
        self.assertEqual(self.sites("SPLIT2", Act_b=0.15, Cnt_b=0.291), 5)

    def test_contact_space_across_a_gate(self):
        # PAR2: row ends 65 + 110 + 160 + 25 + 105 = 465 and one contacted diffusion of 510, 1440 nm;
        # the contacts either side of a gate stand 130 + 2 * 110 = 350 nm apart
        self.assertEqual(self.sites("PAR2", Cnt_c=0.025, Cnt_b=0.35), 3)
        self.assertEqual(self.sites("PAR2", Cnt_c=0.025, Cnt_b=0.351), 4)

    def test_contact_size(self):
        self.assertEqual(self.sites("PAR2", Cnt_c=0.025), 3)
        self.assertEqual(self.sites("PAR2", Cnt_c=0.025, Cnt_a=0.161), 4)

    def test_contact_to_gate(self):
        self.assertEqual(self.sites("PAR2", Cnt_c=0.025, Cnt_f=0.11), 3)
        self.assertEqual(self.sites("PAR2", Cnt_c=0.025, Cnt_f=0.111), 4)

    def test_activ_enclosure_of_contact(self):
        self.assertEqual(self.sites("PAR2", Cnt_c=0.025), 3)
        self.assertEqual(self.sites("PAR2", Cnt_c=0.026), 4)

    def test_contact_between_fingers(self):
        # FOLD2 holds a contacted drain between the two fingers of each transistor, as PAR2 holds Y, though
        # an uncontacted one would do for n1 between two transistors
        self.assertEqual(self.sites("FOLD2", Cnt_c=0.025), 3)
        self.assertEqual(self.sites("FOLD2", Cnt_c=0.025, Cnt_f=0.111), 4)

    def test_shared_diffusion_of_a_port_or_gate(self):
        # with a contact on n1, STACK2's 1440 nm grow by 510 - 480 = 30 nm
        self.assertEqual(self.sites("STACK2", Cnt_c=0.04), 3)
        self.assertEqual(self.sites("PORTED", Cnt_c=0.04), 4)
        self.assertEqual(self.sites("GATED", Cnt_c=0.04), 4)

    def test_pad_enclosure(self):
        # STACK2: row ends of 480 at Cnt.c = 40 and pads 160 + 2 * 70 + 180 = 480 apart, 1440 nm
        self.assertEqual(self.sites("STACK2", Cnt_c=0.04), 3)
        self.assertEqual(self.sites("STACK2", Cnt_c=0.04, Cnt_d=0.071), 4)

    def test_pad_space(self):
        self.assertEqual(self.sites("STACK2", Cnt_c=0.04, Gat_b=0.18), 3)
        self.assertEqual(self.sites("STACK2", Cnt_c=0.04, Gat_b=0.181), 4)

    def test_gate_space_over_an_uncontacted_diffusion(self):
        # LONG2 has 400 nm gates, so 400 + Gat.b beats the pads: ends of 200 + 110 + 160 + 95 + 105 = 670,
        # 2 * 670 + 580 = 1920 nm
        self.assertEqual(self.sites("LONG2", Cnt_c=0.095, Gat_b=0.18), 4)
        self.assertEqual(self.sites("LONG2", Cnt_c=0.095, Gat_b=0.181), 5)

    def test_pad_to_outline(self):
        # INV: ends of 480 at Cnt.c = 40, and the pad of 300 needs 150 + Gat.b / 2 to the outline
        self.assertEqual(self.sites("INV", Cnt_c=0.04, Gat_b=0.66), 2)
        self.assertEqual(self.sites("INV", Cnt_c=0.04, Gat_b=0.661), 3)

    def test_site_width(self):
        cdl = os.path.join(CASES, "cdl", "INV.cdl")
        rules = self.rules(Cnt_c=0.04)
        self.assertEqual(self.solve(cdl, rules)["sites"], 2)
        kit_lef = self.variant(os.path.join(CASES, "kit.lef"), "SIZE        0.48 BY", "SIZE        0.479 BY")
        self.assertEqual(self.solve(cdl, rules, kit_lef)["sites"], 3)

    def test_gate_length(self):
        cdl = os.path.join(CASES, "cdl", "INV.cdl")
        self.assertEqual(self.solve(cdl, self.rules(Gat_a=0.13))["sites"], 3)
        result = self.run_check("solve", cdl, "--rules", self.rules(Gat_a=0.131), "--kit-lef",
                                os.path.join(CASES, "kit.lef"))
        self.assert_fails_naming(result, "INV.cdl:3", "MN", "Gat_a")

    def test_finger_width_of_the_rows(self):
        inv = os.path.join(CASES, "cdl", "INV.cdl")
        self.assertEqual(self.solve(inv)["sites"], 3)
        for old, new, device in (("w=740.00n", "w=741.00n", "MN"), ("w=1.120u", "w=1.121u", "MP")):
            cdl = self.variant(inv, old, new)
            result = self.run_check("solve", cdl, "--rules", os.path.join(CASES, "rules.json"), "--kit-lef",
                                    os.path.join(CASES, "kit.lef"))
            self.assert_fails_naming(result, cdl, device, "wider than")


class Widths(ResolveRun):
    def test_two_candidate_widths_in_both_orders(self):
        # PAIR_AB and PAIR_BA list the same transistors in opposite orders. Shared n1 and p1 give
        # 2 * 510 + 480 = 1500 nm (4 sites), a break in each row 2 * 510 + 1020 = 2040 nm (5 sites).
        for cell in ("PAIR_AB", "PAIR_BA"):
            solved = self.solve(os.path.join(CASES, "cdl", f"{cell}.cdl"))
            self.assertEqual(solved["sites"], 4, cell)
            self.assertEqual(solved["width_nm"], 1920, cell)

    def solve_committed(self, cell, *extra):
        pdk_root = os.environ.get("PDK_ROOT")
        self.assertTrue(pdk_root, "PDK_ROOT must name the folder that holds ihp-sg13g2")
        result = self.run_check("solve", os.path.join(REPOSITORY, "cdl", f"{cell}.cdl"), *extra)
        self.assertEqual(result.returncode, 0, result.stderr)
        [solved] = json.loads(result.stdout)
        return solved

    def test_tinv_x1_worked_out(self):
        # TINV_X1 with the kit's rules (nm): Gat.a 130, Cnt.a 160, Cnt.c 70, Cnt.d 70, Cnt.f 110, Gat.b 180,
        # Act.b 210. Three gate columns hold MN_ENB, MN_A, MN_EN below MP_ENB, MP_A, MP_EN.
        #   row end beyond the outer gate: 130 / 2 + 110 + 160 + 70 = 405, and 210 / 2 = 105 to the outline
        #   VSS and VDD between the first two columns, shared and contacted: 130 + 2 * 110 + 160 = 510
        #   n0 and p0 between the last two, shared without a contact: pads need 160 + 2 * 70 + 180 = 480
        #   width 2 * (405 + 105) + 510 + 480 = 2010 nm, 4.19 sites of 480 nm, so 5 sites
        # Four sites would need 2 * 510 + 2 * 480 = 1980 nm at least, over 1920.
        solved = self.solve_committed("TINV_X1")
        self.assertEqual(solved["sites"], 5)
        self.assertEqual(solved["width_nm"], 2400)

    def test_mux2i_x1_worked_out(self):
        # MUX2I_X1 in five gate columns, with the rules of TINV_X1 above. Each row forms one chain:
        #   nmos SB | MN_SB | VSS | MN_D0 | n0 | MN_D0S | Y | MN_D1S | n1 | MN_D1 | VSS
        #   pmos SB | MP_SB | VDD | MP_D1 | p1 | MP_D1S | Y | MP_D0S | p0 | MP_D0 | VDD
        # VSS and VDD, then Y, are contacted (510 each), n0 and p1, then n1 and p0, are not (480 each):
        #   width 2 * (405 + 105) + 2 * 510 + 2 * 480 = 3000 nm, 6.25 sites, so 7 sites
        # Six sites would leave 2880 - 2 * 510 = 1860 nm for four column pitches of at least 480.
        solved = self.solve_committed("MUX2I_X1")
        self.assertEqual(solved["sites"], 7)
        self.assertEqual(solved["width_nm"], 3360)

    def test_tbuf_x8_worked_out(self):
        # TBUF_X8 at double height, from the height of tests/cases/resolve/lef/TBUF_X8.lef, with the kit's rules.
        # The lower half holds the output pair, eight columns of MN_OUT and MP_OUT with Y and the rails on
        # alternate contacted diffusions: 2 * 510 + 7 * 510 = 4590 nm, 9.56 sites, so 10 sites.
        # The upper half holds nine columns, each row one chain without a break:
        #   nmos ENB | MN_ENB | VSS | MN_RA | NG | MN_RA | VSS | MN_RENB | NG | MN_RENB | VSS | MN_NEN_1 | n0_1
        #        | MN_NA_1 | PG | MN_NA_2 | n0_2 | MN_NEN_2 | VSS
        #   pmos ENB | MP_ENB | VDD | MP_NA | PG | MP_NA | VDD | MP_NEN | PG | MP_NEN | VDD | MP_RA_1 | p0_1
        #        | MP_RENB_1 | NG | MP_RENB_2 | p0_2 | MP_RA_2 | VDD
        # n0_1 and p0_1, then n0_2 and p0_2, share a boundary and stay uncontacted (480 each), the other six
        # are contacted (510): 2 * 510 + 6 * 510 + 2 * 480 = 5040 nm, 10.5 sites, so 11 sites. Ten sites
        # (4800 nm) would need an uncontacted diffusion at four boundaries of both rows, and each row has two.
        solved = self.solve_committed("TBUF_X8", "--lef-dir", os.path.join(CASES, "lef"))
        self.assertEqual((solved["halves"]["lower"]["sites"], solved["halves"]["upper"]["sites"]), (10, 11))
        self.assertEqual((solved["sites"], solved["width_nm"]), (11, 5280))
        self.assertEqual(sorted(solved["halves"]["lower"]["devices"]), ["MN_OUT", "MP_OUT"])
        self.assertEqual(solved["crossing"], ["NG", "PG"])

    def test_limit_by_count(self):
        result = self.run_check("solve", os.path.join(CASES, "cdl", "PAIR_AB.cdl"), "--rules",
                                os.path.join(CASES, "rules.json"), "--kit-lef", os.path.join(CASES, "kit.lef"),
                                "--rlimit", "1")
        self.assert_fails_naming(result, "PAIR_AB", "rlimit of 1")


class DoubleHeight(ResolveRun):
    def solve_double(self, cell, rules=None, lef_dir=None):
        return self.solve(os.path.join(CASES, "cdl", f"{cell}.cdl"), rules, None, "--lef-dir",
                          lef_dir or os.path.join(CASES, "lef"))

    def test_halves_and_the_wider_one(self):
        # DBUF: the output pair below (two columns on a contacted Y, 2 * 510 + 510 = 1530 nm, 4 sites) and
        # the inverter of its gate G above (one column, 2 * 510 = 1020 nm, 3 sites)
        solved = self.solve_double("DBUF")
        self.assertEqual((solved["halves"]["lower"]["sites"], solved["halves"]["upper"]["sites"]), (4, 3))
        self.assertEqual((solved["sites"], solved["width_nm"]), (4, 1920))
        self.assertEqual(solved["halves"]["upper"]["devices"], ["MN_G", "MP_G"])
        self.assertEqual(solved["crossing"], ["G"])

    def test_single_height_without_lef(self):
        # the same transistors in one row pair: three columns, 2 * 510 + 2 * 510 = 2040 nm, 5 sites
        self.assertEqual(self.solve(os.path.join(CASES, "cdl", "DBUF.cdl"))["sites"], 5)

    def test_wider_half_just_past_its_limit(self):
        # At Cnt.c = 25 the lower half fills its 3 sites exactly (2 * 465 + 510 = 1440 nm) and the upper
        # half takes 2 * 465 = 930 nm, 2 sites. One nanometre more widens the lower half and the cell.
        solved = self.solve_double("DBUF", self.rules(Cnt_c=0.025))
        self.assertEqual((solved["sites"], solved["halves"]["lower"]["sites"], solved["halves"]["upper"]["sites"]),
                         (3, 3, 2))
        solved = self.solve_double("DBUF", self.rules(Cnt_c=0.026))
        self.assertEqual((solved["sites"], solved["halves"]["lower"]["sites"], solved["halves"]["upper"]["sites"]),
                         (4, 4, 2))

    def test_units_of_a_stack_stay_together(self):
        # MN_A and MP_A touch no output, but share their uncontacted n0 and p0 with MN_EN and MP_EN, which drive
        # Y. The EN inverter shares the port EN with them, so it joins the lower half, and only the AN inverter
        # stands above, with A crossing.
        solved = self.solve_double("DTINV")
        self.assertEqual(sorted(solved["halves"]["lower"]["devices"]),
                         ["MN_A", "MN_EN", "MN_ENB", "MP_A", "MP_EN", "MP_ENB"])
        self.assertEqual(sorted(solved["halves"]["upper"]["devices"]), ["MN_AI", "MP_AI"])
        self.assertEqual(solved["crossing"], ["A"])

    def test_every_unit_on_a_lower_port_leaves_no_upper_half(self):
        # without the AN inverter, the EN inverter follows EN into the lower half and nothing is left above
        with open(os.path.join(CASES, "cdl", "DTINV.cdl"), encoding="utf-8") as handle:
            text = handle.read()
        text = text.replace("DTINV AN EN", "DTINV A EN").replace("*.PININFO AN:I", "*.PININFO A:I")
        text = "".join(line for line in text.splitlines(keepends=True) if not line.startswith(("MN_AI", "MP_AI")))
        cdl = self.write(os.path.join("cdl", "DTINV.cdl"), text)
        result = self.run_check("solve", cdl, "--rules", os.path.join(CASES, "rules.json"), "--kit-lef",
                                os.path.join(CASES, "kit.lef"), "--lef-dir", os.path.join(CASES, "lef"))
        self.assert_fails_naming(result, "DTINV", "shares a port", "upper half of the double-height cell is empty")

    def test_height_just_past_two_rows(self):
        lef = self.variant(os.path.join(CASES, "lef", "DBUF.lef"), "BY 7.56", "BY 7.561",
                           os.path.join("lef", "DBUF.lef"))
        result = self.run_check("solve", os.path.join(CASES, "cdl", "DBUF.cdl"), "--rules",
                                os.path.join(CASES, "rules.json"), "--kit-lef", os.path.join(CASES, "kit.lef"),
                                "--lef-dir", os.path.dirname(lef))
        self.assert_fails_naming(result, lef, "7561 nm high", "neither one row")

    def check_dbuf(self, **options):
        return self.check_cases("DBUF", pending=os.devnull, **options)

    def test_check_of_the_halves(self):
        result = self.check_dbuf()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("DBUF: check 4 sites (lower 4, upper 3), generator 4, greedy 4: no miss", result.stdout)
        with open(os.path.join(self.out, "DBUF.json"), encoding="utf-8") as handle:
            result = json.load(handle)
        self.assertEqual(result["rows_high"], 2)
        self.assertEqual({half: result["halves"][half]["check"]["sites"] for half in ("lower", "upper")},
                         {"lower": 4, "upper": 3})

    def test_lef_narrower_than_the_wider_half(self):
        lef = self.variant(os.path.join(CASES, "lef", "DBUF.lef"), "SIZE 1.92", "SIZE 1.44",
                           os.path.join("lef", "DBUF.lef"))
        self.assert_fails_naming(self.check_dbuf(lef_dir=os.path.dirname(lef)), lef, "3 sites", "takes 4")

    def test_cdl_without_pininfo(self):
        cdl = self.variant(os.path.join(CASES, "cdl", "DBUF.cdl"), "*.PININFO A:I Y:O VDD:B VSS:B\n", "",
                           os.path.join("cdl", "DBUF.cdl"))
        self.assert_fails_naming(self.check_dbuf(cdl_dir=os.path.dirname(cdl)), cdl, "no *.PININFO")

    def test_garbled_pininfo(self):
        for old, new, text in (("Y:O", "Y:Q", "Y:Q is no PIN:I"), ("Y:O", "Z:O", "names Z, which is no port"),
                               ("Y:O", "Y:I", "no output")):
            cdl = self.variant(os.path.join(CASES, "cdl", "DBUF.cdl"), old, new, os.path.join("cdl", "DBUF.cdl"))
            self.assert_fails_naming(self.check_dbuf(cdl_dir=os.path.dirname(cdl)), cdl, text)

    def write_dbuf_geometry(self, upper_gate_left):
        """Activ and GatPoly of DBUF drawn at double height: two lower columns 510 nm apart, and the upper
        column, mirrored about the middle rail, with its gate from UPPER_GATE_LEFT."""
        shapes = [[0, -150, 1920, 150], [0, 3630, 1920, 3930], [0, 7410, 1920, 7710],
                  [300, 480, 1620, 1220], [300, 2180, 1620, 3300], [300, 4260, 1620, 5380], [300, 6340, 1620, 7080]]
        shapes = [(1, rect) for rect in shapes]
        shapes += [(5, [640, 300, 770, 3400]), (5, [1150, 300, 1280, 3400]),
                   (5, [upper_gate_left, 4160, upper_gate_left + 130, 7260])]
        geometry = {"cell": "DBUF", "width": 1920, "height": 7560,
                    "shapes": [{"layer": layer, "datatype": 0, "rect": rect, "net": ""} for layer, rect in shapes]}
        return self.write(os.path.join("geometry", "DBUF.json"), json.dumps(geometry, indent=1))

    def test_drawn_columns_of_both_halves(self):
        # the upper gate's centre stands 510 nm from the outline, the least that its row end allows
        geometry = self.write_dbuf_geometry(445)
        result = self.check_dbuf(geometry=os.path.dirname(geometry), layers=os.path.join(CASES, "layers.lyp"))
        self.assertEqual(result.returncode, 0, result.stderr)
        geometry = self.write_dbuf_geometry(444)
        result = self.check_dbuf(geometry=os.path.dirname(geometry), layers=os.path.join(CASES, "layers.lyp"))
        self.assert_fails_naming(result, "DBUF (upper half)", "do not fit")

    def test_report_without_a_half(self):
        with open(os.path.join(CASES, "reports", "DBUF.json"), encoding="utf-8") as handle:
            report = json.load(handle)
        del report["placement"]["upper"]
        path = self.write(os.path.join("reports", "DBUF.json"), json.dumps(report))
        self.assert_fails_naming(self.check_dbuf(reports=os.path.dirname(path)), path, "no placement upper object")


class BadInputs(ResolveRun):
    def test_missing_cdl(self):
        cdl = self.path("cdl", "PAIR_AB.cdl")
        os.makedirs(os.path.dirname(cdl))
        result = self.check_cases(cdl_dir=os.path.dirname(cdl))
        self.assert_fails_naming(result, cdl)
        self.assertFalse(os.path.exists(self.out))

    def test_garbled_cdl(self):
        source = os.path.join(CASES, "cdl", "PAIR_AB.cdl")
        for old, new, text in (("w=740.00n", "w=7x0n", "w of MN_A"),
                               ("l=130.00n ng=1\nMN_B", "l=130.00n ng=1\nXMN n1 B VSS VSS inv\nMN_B", "unparsed line"),
                               ("MN_B n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1", "MN_B n1 B VSS",
                                "drain, gate, source, bulk and model"),
                               (".ENDS", "", "no .ENDS")):
            cdl = self.variant(source, old, new)
            result = self.check_cases(cdl_dir=os.path.dirname(cdl))
            self.assert_fails_naming(result, cdl, text)

    def test_missing_rule_file(self):
        rules = self.path("no_rules.json")
        self.assert_fails_naming(self.check_cases(rules=rules), rules)

    def test_garbled_rule_file(self):
        rules = self.write("rules.json", '{"drc_rules": {"Act_b": 0.21,')
        self.assert_fails_naming(self.check_cases(rules=rules), rules, "no JSON")
        rules = self.variant(os.path.join(CASES, "rules.json"), '"Cnt_f": 0.11,', "")
        self.assert_fails_naming(self.check_cases(rules=rules), rules, "Cnt_f")
        rules = self.variant(os.path.join(CASES, "rules.json"), '"Cnt_f": 0.11,', '"Cnt_f": "wide",')
        self.assert_fails_naming(self.check_cases(rules=rules), rules, "Cnt_f")

    def test_kit_lef_without_site(self):
        kit_lef = self.variant(os.path.join(CASES, "kit.lef"), "CoreSite", "OtherSite")
        self.assert_fails_naming(self.check_cases(kit_lef=kit_lef), kit_lef, "CoreSite")

    def test_missing_generator_report(self):
        reports = self.path("reports")
        os.makedirs(reports)
        shutil.copy(os.path.join(CASES, "reports", "PAIR_AB.json"), reports)
        self.assert_fails_naming(self.check_cases(reports=reports), os.path.join(reports, "PAIR_BA.json"))

    def test_garbled_generator_report(self):
        report = self.variant(os.path.join(CASES, "reports", "PAIR_BA.json"), '"start": 1', '"start": "one"')
        result = self.check_cases("PAIR_BA", reports=os.path.dirname(report), pending=os.devnull)
        self.assert_fails_naming(result, report, "placement")


class GeneratorViews(ResolveRun):
    def test_placement_narrower_than_the_model(self):
        # the break placement of PAIR_AB needs 2040 nm, which 4 sites cannot hold
        source = os.path.join(CASES, "reports", "PAIR_AB.json")
        with open(source, encoding="utf-8") as handle:
            report = json.load(handle)
        report["placement"]["sites"] = 4
        path = self.write(os.path.join("reports", "PAIR_AB.json"), json.dumps(report))
        lef = self.variant(os.path.join(CASES, "lef", "PAIR_AB.lef"), "SIZE 2.40", "SIZE 1.92",
                           os.path.join("lef", "PAIR_AB.lef"))
        result = self.check_cases("PAIR_AB", reports=os.path.dirname(path), lef_dir=os.path.dirname(lef))
        self.assert_fails_naming(result, path, "takes 4 sites", "needs 5")

    def test_lef_against_report(self):
        lef = self.variant(os.path.join(CASES, "lef", "PAIR_BA.lef"), "SIZE 1.92", "SIZE 2.40")
        shutil.copy(os.path.join(CASES, "lef", "PAIR_AB.lef"), self.path())
        self.assert_fails_naming(self.check_cases(lef_dir=os.path.dirname(lef)), lef, "5 sites", "takes 4")

    def drawn(self, geometry):
        return self.check_cases("PAIR_BA", geometry=os.path.dirname(geometry), layers=os.path.join(CASES, "layers.lyp"),
                                pending=os.devnull)

    def test_drawn_columns(self):
        geometry = os.path.join(CASES, "geometry", "PAIR_BA.json")
        result = self.drawn(geometry)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(os.path.join(self.out, "PAIR_BA.json"), encoding="utf-8") as handle:
            self.assertTrue(json.load(handle)["geometry_checked"])

    def geometry_with(self, change):
        with open(os.path.join(CASES, "geometry", "PAIR_BA.json"), encoding="utf-8") as handle:
            geometry = json.load(handle)
        change(geometry["shapes"])
        return self.write(os.path.join("geometry", "PAIR_BA.json"), json.dumps(geometry, indent=1))

    def test_drawn_columns_one_nanometre_close(self):
        # the gates stand 480 nm apart, the least that the pads allow
        def move(shapes):
            [gate] = [shape for shape in shapes if shape["layer"] == 5 and shape["rect"][0] == 1135]
            gate["rect"][0] -= 1
            gate["rect"][2] -= 1

        geometry = self.geometry_with(move)
        self.assert_fails_naming(self.drawn(geometry), geometry, "do not fit")

    def test_drawn_break_that_the_placement_lacks(self):
        def cut(shapes):
            [activ] = [shape for shape in shapes if shape["layer"] == 1 and shape["rect"][1] == 480]
            shapes.append({"layer": 1, "datatype": 0, "rect": [1110, 480, 1605, 1220], "net": ""})
            activ["rect"][2] = 900

        geometry = self.geometry_with(cut)
        self.assert_fails_naming(self.drawn(geometry), geometry, "do not fit")


class Pending(ResolveRun):
    def test_miss_with_its_row(self):
        result = self.check_cases()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("PAIR_AB: check 4 sites, generator 5, greedy 5: miss", result.stdout)
        self.assertIn("PAIR_BA: check 4 sites, generator 4, greedy 5: no miss", result.stdout)
        with open(os.path.join(self.out, "PAIR_AB.json"), encoding="utf-8") as handle:
            result = json.load(handle)
        self.assertEqual(result["generator"], "written by check/placement.py")
        self.assertTrue(result["miss"])
        self.assertEqual((result["check"]["sites"], result["final_sites"], result["greedy_sites"]), (4, 5, 5))

    def test_missing_row(self):
        pending = self.variant(os.path.join(CASES, "pending"), "resolve:PAIR_AB", "plan:PAIR_AB")
        result = self.check_cases(pending=pending)
        self.assert_fails_naming(result, pending, "no row resolve:PAIR_AB")
        self.assertFalse(os.path.exists(self.out))

    def test_stale_row(self):
        pending = self.variant(os.path.join(CASES, "pending"), "plan:other",
                               "resolve:PAIR_BA             A stale row.\nplan:other")
        self.assert_fails_naming(self.check_cases(pending=pending), pending, "row resolve:PAIR_BA has no miss")

    def test_row_of_a_cell_not_checked(self):
        self.assert_fails_naming(self.check_cases("PAIR_BA"), "row resolve:PAIR_AB has no miss")

    def test_row_without_reason(self):
        row = "resolve:PAIR_AB             The check places PAIR_AB in 4 sites and the generator in 5."
        pending = self.variant(os.path.join(CASES, "pending"), row, "resolve:PAIR_AB")
        self.assert_fails_naming(self.check_cases(pending=pending), pending, "gives no reason")

    def test_missing_pending_list(self):
        pending = self.path("pending")
        self.assert_fails_naming(self.check_cases(pending=pending), pending)


class Report(ResolveRun):
    def run_report(self, *cells):
        output = self.path("resolve.md")
        return output, subprocess.run([sys.executable, REPORT, output, *cells, "--results", self.out],
                                      cwd=REPOSITORY, capture_output=True, text=True, check=False)

    def test_report(self):
        self.assertEqual(self.check_cases().returncode, 0)
        output, result = self.run_report("PAIR_AB", "PAIR_BA")
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(output, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
        self.assertTrue(lines[0].startswith("Generated by `python3 check/resolve_report.py "), lines[0])
        self.assertIn("| PAIR_AB | 5 | 5 | 4 | 5 | yes | no |", lines)
        self.assertIn("| PAIR_BA | 4 | 5 | 4 | 4 | no | no |", lines)
        with open(os.path.join(self.out, "PAIR_AB.json"), encoding="utf-8") as handle:
            rows = json.load(handle)["check"]["rows"]
        for row, name in (("n", "nmos"), ("p", "pmos")):
            placed = ", ".join(item["device"] + (" (flipped)" if item["flipped"] else "") for item in rows[row])
            self.assertIn(f"| PAIR_AB | {name} | {placed} |", lines)
        self.assertTrue(any("commit `0123abc`" in line for line in lines))

    def test_report_of_the_halves(self):
        self.assertEqual(self.check_cases("DBUF", pending=os.devnull).returncode, 0)
        output, result = self.run_report("DBUF")
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(output, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
        self.assertIn("| DBUF | 4 | 4 | 4 | 4 | no | no |", lines)
        self.assertIn("| DBUF | lower | 4 | 4 | 4 | 4 |", lines)
        self.assertIn("| DBUF | upper | 3 | 3 | 3 | 3 |", lines)
        self.assertIn("| DBUF | upper nmos | MN_G |", lines)

    def test_half_wider_than_its_cell(self):
        self.assertEqual(self.check_cases("DBUF", pending=os.devnull).returncode, 0)
        path = os.path.join(self.out, "DBUF.json")
        with open(path, encoding="utf-8") as handle:
            result = json.load(handle)
        result["halves"]["upper"]["check"]["sites"] = 5
        with open(path, "w", encoding="utf-8") as handle:
            json.dump(result, handle)
        output, run = self.run_report("DBUF")
        self.assert_fails_naming(run, path, "wider half takes 5")

    def test_missing_result(self):
        self.assertEqual(self.check_cases().returncode, 0)
        output, result = self.run_report("PAIR_AB", "PAIR_BA", "INV")
        self.assert_fails_naming(result, os.path.join(self.out, "INV.json"))
        self.assertFalse(os.path.exists(output))

    def test_garbled_result(self):
        self.assertEqual(self.check_cases().returncode, 0)
        path = os.path.join(self.out, "PAIR_BA.json")
        with open(path, encoding="utf-8") as handle:
            result = json.load(handle)
        result["miss"] = True
        with open(path, "w", encoding="utf-8") as handle:
            json.dump(result, handle)
        output, run = self.run_report("PAIR_AB", "PAIR_BA")
        self.assert_fails_naming(run, path, "miss flag")


if __name__ == "__main__":
    unittest.main()
