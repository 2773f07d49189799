#!/usr/bin/env python3
"""Runs the ixsel program on bad input, on count limits and on the release cells."""

import concurrent.futures
import json
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest

SOURCE = pathlib.Path(os.environ.get("IXSEL_SOURCE_DIR", pathlib.Path(__file__).resolve().parent.parent))
SPEC_CASES = SOURCE / "tests" / "cases" / "specs"
WRITER = SOURCE / "scripts" / "gds_klayout.py"
COMPARE = SOURCE / "tests" / "compare_gds.py"
KIT = "ihp-sg13g2"
RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# the kit files that the generator reads
KIT_FILES = [
    RULE_FILE,
    "libs.tech/klayout/tech/sg13g2.lyp",
    "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl",
]


def program():
    path = os.environ.get("IXSEL")
    if not path:
        raise RuntimeError("IXSEL is not set; ctest gives the path of the built ixsel")
    if not os.access(path, os.X_OK):
        raise RuntimeError(f"IXSEL={path} is not an executable program")
    return path


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return pathlib.Path(root)


def build(spec, out, *options):
    return subprocess.run([program(), "build", "--spec", str(spec), "--out", str(out), *map(str, options)],
                          cwd=SOURCE, capture_output=True, text=True, check=False)


def characterise(*options):
    return subprocess.run([program(), "char", *map(str, options)], cwd=SOURCE, capture_output=True, text=True,
                          check=False)


def run_script(script, *arguments):
    return subprocess.run([sys.executable, str(script), *map(str, arguments)],
                          cwd=SOURCE, capture_output=True, text=True, check=False)


def files_under(folder):
    folder = pathlib.Path(folder)
    if not folder.exists():
        return []
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


def spec_with_solver(folder, cell, **solver):
    """A copy of cells/CELL.toml in FOLDER with the given [solver] keys added."""
    text = (SOURCE / "cells" / f"{cell}.toml").read_text()
    spec = tomllib.loads(text)
    if "solver" not in spec or list(spec)[-1] != "solver":
        raise RuntimeError(f"cells/{cell}.toml must end with its [solver] table")
    for key, value in solver.items():
        if key in spec["solver"]:
            raise RuntimeError(f"cells/{cell}.toml already sets {key}")
        text += f"{key} = {value}\n"
    if tomllib.loads(text)["solver"] != {**spec["solver"], **solver}:
        raise RuntimeError(f"the [solver] keys {solver} did not go into the [solver] table")
    path = pathlib.Path(folder) / f"{cell}.toml"
    path.write_text(text)
    return path


class Scratch(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="ixsel_cli_")
        self.path = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def kit_copy(self):
        root = self.path / "pdk"
        for relative in KIT_FILES:
            target = root / KIT / relative
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(pdk_root() / KIT / relative, target)
        return root

    def kit_copy_without_rule(self, key):
        """A kit copy whose rule file lacks the line of KEY."""
        root = self.kit_copy()
        rule_file = root / KIT / RULE_FILE
        lines = rule_file.read_text().splitlines(keepends=True)
        kept = [line for line in lines if f'"{key}":' not in line]
        self.assertEqual(len(lines) - len(kept), 1, f"the kit's rule file should hold {key} on one line")
        rule_file.write_text("".join(kept))
        return root


class BadInput(Scratch):
    def assert_refused(self, result, out, *names):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertTrue(result.stderr.startswith("ixsel: error: "), result.stderr)
        for name in names:
            self.assertIn(name, result.stderr)
        self.assertEqual(files_under(out), [], f"a refused build wrote files: {result.stderr}")

    def assert_spec_refused(self, case, *names):
        """Builds the spec tests/cases/specs/CASE and expects a refusal that names the spec and NAMES."""
        out = self.path / "out"
        self.assert_refused(build(SPEC_CASES / case, out), out, case, *names)

    def test_unknown_family(self):
        self.assert_spec_refused("unknown_family.toml", "unknown family ADDER")

    def test_drive_0(self):
        self.assert_spec_refused("drive_0.toml", "drive", "not 0")

    def test_height_3(self):
        self.assert_spec_refused("height_3.toml", "height", "not 3")

    def test_missing_function(self):
        self.assert_spec_refused("missing_function.toml", "missing key function")

    def test_drive_3(self):
        self.assert_spec_refused("drive_3.toml", "drive must be 1, 2, 4, 8 or 16", "not 3")

    def test_drive_1000(self):
        self.assert_spec_refused("drive_1000.toml", "drive must be 1, 2, 4, 8 or 16", "not 1000")

    def test_name_of_another_drive(self):
        self.assert_spec_refused("name_drive.toml", "name MUX2I_X2 must be MUX2I_X1")

    def test_name_of_another_family(self):
        self.assert_spec_refused("name_family.toml", "name TINV_X1 must be MUX2I_X1")

    def test_kit_copy_builds(self):
        out = self.path / "out"
        result = build(SOURCE / "cells" / "TINV_X1.toml", out, "--pdk-root", self.kit_copy())
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("gds/TINV_X1.gds", files_under(out))

    def test_garbled_rule_file(self):
        root = self.kit_copy()
        rule_file = root / KIT / RULE_FILE
        text = rule_file.read_text()
        rule_file.write_text(text[: len(text) // 2])
        out = self.path / "out"
        self.assert_refused(build(SOURCE / "cells" / "TINV_X1.toml", out, "--pdk-root", root), out,
                            "sg13g2_tech_default.json")

    def test_missing_rule_key(self):
        root = self.kit_copy_without_rule("Gat_b")
        out = self.path / "out"
        self.assert_refused(build(SOURCE / "cells" / "TINV_X1.toml", out, "--pdk-root", root), out,
                            "Gat_b", "sg13g2_tech_default.json")

    def test_kit_nokit(self):
        out = self.path / "out"
        self.assert_refused(build(SOURCE / "cells" / "TINV_X1.toml", out, "--kit", "nokit"), out, "nokit")


class OutputFile(Scratch):
    """An --out that names a regular file, or a folder under one."""

    DATA = b"not a folder\n"

    def setUp(self):
        super().setUp()
        self.file = self.path / "out"
        self.file.write_bytes(self.DATA)

    def assert_refused(self, run, out):
        """Expects RUN to refuse OUT as not a folder and to leave the scratch folder as it was."""
        before = files_under(self.path)
        result = run()
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertTrue(result.stderr.startswith("ixsel: error: "), result.stderr)
        self.assertNotIn("filesystem error", result.stderr)
        for name in (str(out), str(self.file), "not a folder"):
            self.assertIn(name, result.stderr)
        self.assertEqual(files_under(self.path), before, result.stderr)
        self.assertTrue(self.file.is_file())
        self.assertEqual(self.file.read_bytes(), self.DATA)

    def test_build_out_is_a_file(self):
        self.assert_refused(lambda: build(SOURCE / "cells" / "TINV_X1.toml", self.file), self.file)

    def test_build_out_under_a_file(self):
        out = self.file / "views"
        self.assert_refused(lambda: build(SOURCE / "cells" / "TINV_X1.toml", out), out)

    def test_build_out_unreadable(self):
        # a name longer than the file system allows cannot be read, and is refused before any work
        out = self.path / ("x" * 300) / "views"
        before = files_under(self.path)
        result = build(SOURCE / "cells" / "TINV_X1.toml", out)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertTrue(result.stderr.startswith("ixsel: error: "), result.stderr)
        self.assertIn("cannot read", result.stderr)
        self.assertNotIn("filesystem error", result.stderr)
        self.assertEqual(files_under(self.path), before)

    def test_char_out_is_a_file(self):
        # an extracted netlist and a LEF that char reads before it makes its worker folders
        extracted, lef = self.path / "extracted", self.path / "lef"
        extracted.mkdir()
        lef.mkdir()
        (extracted / "TINV_X1.spice").write_text(".subckt TINV_X1 A EN Y VDD VSS\n.ends\n")
        (lef / "TINV_X1.lef").write_text("MACRO TINV_X1\n  SIZE 1.92 BY 3.78 ;\nEND TINV_X1\n")
        self.assert_refused(lambda: characterise("--spec", SOURCE / "cells" / "TINV_X1.toml", "--extracted", extracted,
                                                 "--lef", lef, "--out", self.file, "--workers", 1), self.file)


class Rebuild(Scratch):
    """TINV_X1 built into a folder that holds the views of an earlier build."""

    VIEWS = ("cdl/TINV_X1.cdl", "gds/TINV_X1.gds", "lef/TINV_X1.lef", "verilog/TINV_X1.v", "geometry/TINV_X1.json",
             "reports/TINV_X1.json")

    def first_build(self, out):
        result = build(SOURCE / "cells" / "TINV_X1.toml", out)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(files_under(out), sorted(self.VIEWS))
        return {path: (out / path).read_bytes() for path in self.VIEWS}

    def test_failed_rebuild_keeps_views(self):
        out = self.path / "out"
        before = self.first_build(out)
        result = build(spec_with_solver(self.path, "TINV_X1", placement_rlimit=1), out)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn("placement_rlimit", result.stderr)
        self.assertEqual(files_under(out), sorted(before), result.stderr)
        for path, data in before.items():
            self.assertEqual((out / path).read_bytes(), data, f"{path} changed in a failed build")

    def test_rebuild_replaces_views(self):
        out = self.path / "out"
        before = self.first_build(out)
        for path in before:
            (out / path).write_bytes(b"stale\n")
        result = build(SOURCE / "cells" / "TINV_X1.toml", out)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(files_under(out), sorted(before))
        for path, data in before.items():
            self.assertEqual((out / path).read_bytes(), data, f"{path} was not replaced")

    def test_partial_run_folder_cleared(self):
        out = self.path / "out"
        partial = out / "runs" / "TINV_X1" / "gds" / "TINV_X1.gds"
        partial.parent.mkdir(parents=True)
        partial.write_bytes(b"partial\n")
        result = build(SOURCE / "cells" / "TINV_X1.toml", out)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(files_under(out), sorted(self.VIEWS))


class GreedyWidths(Scratch):
    """The greedy rows of TINV_X1 with one candidate a net, which route at no width."""

    def test_failure_ends_after_its_widths(self):
        spec = spec_with_solver(self.path, "TINV_X1", candidates_per_net=1, max_candidates_per_net=1, widths=3)
        out = self.path / "out"
        result = build(spec, out, "--placer", "greedy")
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        # the greedy rows, then one more site at each of their two column boundaries
        self.assertIn("TINV_X1: routing: no placement routed after 3 placements", result.stderr)
        self.assertEqual([path for path in files_under(out) if path.endswith((".gds", ".lef"))], [])


class CountLimits(Scratch):
    """TINV_X1 with each z3 count limit one step under, and exactly at, what its own build used."""

    @classmethod
    def setUpClass(cls):
        cls.class_folder = tempfile.TemporaryDirectory(prefix="ixsel_cli_limits_")
        out = pathlib.Path(cls.class_folder.name) / "first"
        cls.first = build(SOURCE / "cells" / "TINV_X1.toml", out)
        cls.report = None
        if cls.first.returncode == 0:
            cls.report = json.loads((out / "reports" / "TINV_X1.json").read_text())

    @classmethod
    def tearDownClass(cls):
        cls.class_folder.cleanup()

    def used(self, key):
        self.assertEqual(self.first.returncode, 0, self.first.stdout + self.first.stderr)
        self.assertIn(key, self.report)
        value = self.report[key]
        self.assertIsInstance(value, int)
        self.assertGreater(value, 1, f"{key} of TINV_X1 is {value}")
        return value

    def assert_limit_one_short(self, step, key):
        limit = self.used(f"{key}_max") - 1
        out = self.path / "out"
        result = build(spec_with_solver(self.path, "TINV_X1", **{key: limit}), out)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertTrue(result.stderr.startswith("ixsel: error: "), result.stderr)
        for name in ("TINV_X1", step, key, str(limit)):
            self.assertIn(name, result.stderr)
        written = files_under(out)
        for view in ("gds/TINV_X1.gds", "lef/TINV_X1.lef", "geometry/TINV_X1.json"):
            self.assertNotIn(view, written, result.stderr)
        self.assertEqual([path for path in written if path.endswith((".gds", ".lef"))], [], written)

    def assert_limit_exact(self, key):
        limit = self.used(f"{key}_max")
        out = self.path / "out"
        result = build(spec_with_solver(self.path, "TINV_X1", **{key: limit}), out)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        written = files_under(out)
        for view in ("gds/TINV_X1.gds", "lef/TINV_X1.lef", "geometry/TINV_X1.json"):
            self.assertIn(view, written)
        report = json.loads((out / "reports" / "TINV_X1.json").read_text())
        self.assertEqual(report[f"{key}_max"], limit)

    def test_placement_limit_one_short(self):
        self.assert_limit_one_short("placement", "placement_rlimit")

    def test_routing_limit_one_short(self):
        self.assert_limit_one_short("routing", "routing_rlimit")

    def test_placement_limit_exact(self):
        self.assert_limit_exact("placement_rlimit")

    def test_routing_limit_exact(self):
        self.assert_limit_exact("routing_rlimit")


def spec_with_seed(folder, cell, seed):
    """A copy of cells/CELL.toml in FOLDER whose solver seed is SEED."""
    text = (SOURCE / "cells" / f"{cell}.toml").read_text()
    if tomllib.loads(text).get("solver", {}).get("seed") != 1 or text.count("\nseed = 1\n") != 1:
        raise RuntimeError(f"cells/{cell}.toml must set seed = 1 once in its [solver] table")
    path = pathlib.Path(folder) / f"{cell}.toml"
    path.write_text(text.replace("\nseed = 1\n", f"\nseed = {seed}\n"))
    if tomllib.loads(path.read_text())["solver"]["seed"] != seed:
        raise RuntimeError(f"the seed {seed} did not go into the spec copy of {cell}")
    return path


class CellBuild(unittest.TestCase):
    """Builds every cell in CELLS at every seed in SEEDS, side by side, into a temporary folder."""

    CELLS = ()
    SEEDS = (1,)

    @classmethod
    def setUpClass(cls):
        cls.class_folder = tempfile.TemporaryDirectory(prefix="ixsel_cells_")
        root = pathlib.Path(cls.class_folder.name)
        cls.outs = {(cell, seed): root / f"seed_{seed}" for cell in cls.CELLS for seed in cls.SEEDS}

        def run(key):
            cell, seed = key
            spec_folder = root / f"spec_{seed}"
            spec_folder.mkdir(exist_ok=True)
            return build(spec_with_seed(spec_folder, cell, seed), cls.outs[key])

        with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
            cls.results = dict(zip(cls.outs, pool.map(run, cls.outs)))
        cls.out = root / f"seed_{cls.SEEDS[0]}"

    @classmethod
    def tearDownClass(cls):
        cls.class_folder.cleanup()

    def built(self, cell, seed=None):
        result = self.results[(cell, self.SEEDS[0] if seed is None else seed)]
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def report(self, cell, seed):
        self.built(cell, seed)
        return json.loads((self.outs[(cell, seed)] / "reports" / f"{cell}.json").read_text())


class ReleaseCells(CellBuild):
    """MUX2I_X1 and TINV_X1 at seeds 1, 2 and 7, for the width and GDS tests."""

    CELLS = ("MUX2I_X1", "TINV_X1")
    SEEDS = (1, 2, 7)

    def assert_width_not_above_greedy(self, cell):
        report = self.report(cell, 1)
        solver, greedy = report["placement"]["sites"], report["greedy"]["sites"]
        self.assertIsInstance(solver, int)
        self.assertIsInstance(greedy, int)
        self.assertLessEqual(solver, greedy, f"{cell}: z3 placement {solver} sites, greedy {greedy}")

    def assert_one_width(self, cell):
        widths = {seed: self.report(cell, seed)["placement"]["sites"] for seed in self.SEEDS}
        self.assertEqual(len(set(widths.values())), 1, f"{cell}: sites by seed {widths}")
        for seed in self.SEEDS:
            self.assertIs(self.report(cell, seed)["placements_complete"], True, f"{cell} at seed {seed}")

    def assert_gds_writers_agree(self, cell):
        self.built(cell)
        klayout_gds = pathlib.Path(self.class_folder.name) / f"{cell}.klayout.gds"
        written = run_script(WRITER, self.out / "geometry" / f"{cell}.json", klayout_gds)
        self.assertEqual(written.returncode, 0, written.stdout + written.stderr)
        compared = run_script(COMPARE, self.out / "gds" / f"{cell}.gds", klayout_gds)
        self.assertEqual(compared.returncode, 0, compared.stdout + compared.stderr)

    def test_mux2i_x1_width_not_above_greedy(self):
        self.assert_width_not_above_greedy("MUX2I_X1")

    def test_tinv_x1_width_not_above_greedy(self):
        self.assert_width_not_above_greedy("TINV_X1")

    def test_mux2i_x1_one_width_over_seeds(self):
        self.assert_one_width("MUX2I_X1")

    def test_tinv_x1_one_width_over_seeds(self):
        self.assert_one_width("TINV_X1")

    def test_mux2i_x1_gds_writers_agree(self):
        self.assert_gds_writers_agree("MUX2I_X1")

    def test_tinv_x1_gds_writers_agree(self):
        self.assert_gds_writers_agree("TINV_X1")


if __name__ == "__main__":
    unittest.main()
