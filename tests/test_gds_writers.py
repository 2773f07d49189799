#!/usr/bin/env python3
"""Missing and garbled inputs to the second GDS writer and to the GDS comparison."""

import json
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

SOURCE = pathlib.Path(os.environ.get("IXSEL_SOURCE_DIR", pathlib.Path(__file__).resolve().parent.parent))
WRITER = SOURCE / "scripts" / "gds_klayout.py"
COMPARE = SOURCE / "tests" / "compare_gds.py"

GEOMETRY = {
    "cell": "writers_sample",
    "width": 960,
    "height": 3780,
    "shapes": [
        {"layer": 8, "datatype": 0, "rect": [0, -220, 960, 220], "net": "VSS"},
        {"layer": 10, "datatype": 0, "rect": [100, 1000, 860, 1200], "net": "n0"},
    ],
    "labels": [{"layer": 8, "datatype": 25, "x": 480, "y": 0, "text": "VSS"}],
}


def run(script, *arguments):
    return subprocess.run([sys.executable, str(script), *map(str, arguments)],
                          capture_output=True, text=True, check=False)


class Scratch(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="ixsel_gds_writers_")
        self.path = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write_json(self, name, document):
        path = self.path / name
        path.write_text(json.dumps(document))
        return path

    def klayout_gds(self, name, document=GEOMETRY):
        target = self.path / name
        result = run(WRITER, self.write_json(name + ".json", document), target)
        self.assertEqual(result.returncode, 0, result.stderr)
        return target


class KlayoutWriter(Scratch):
    def assert_fails_naming(self, result, path):
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(str(path), result.stderr)

    def test_missing_input(self):
        missing = self.path / "missing.json"
        result = run(WRITER, missing, self.path / "out.gds")
        self.assert_fails_naming(result, missing)
        self.assertFalse((self.path / "out.gds").exists())

    def test_garbled_input(self):
        garbled = self.path / "garbled.json"
        garbled.write_text('{"cell": "x", "shapes": [')
        result = run(WRITER, garbled, self.path / "out.gds")
        self.assert_fails_naming(result, garbled)
        self.assertFalse((self.path / "out.gds").exists())

    def test_missing_key(self):
        document = dict(GEOMETRY)
        del document["shapes"]
        path = self.write_json("no_shapes.json", document)
        self.assert_fails_naming(run(WRITER, path, self.path / "out.gds"), path)

    def test_bad_rect(self):
        document = json.loads(json.dumps(GEOMETRY))
        document["shapes"][1]["rect"] = [100, 1000, "860", 1200]
        path = self.write_json("bad_rect.json", document)
        self.assert_fails_naming(run(WRITER, path, self.path / "out.gds"), path)

    def test_unwritable_output(self):
        blocker = self.path / "blocker"
        blocker.write_text("x")
        target = blocker / "out.gds"
        self.assert_fails_naming(run(WRITER, self.write_json("ok.json", GEOMETRY), target), target)

    def test_writes_geometry(self):
        import klayout.db as kdb
        layout = kdb.Layout()
        layout.read(str(self.klayout_gds("sample.gds")))
        self.assertAlmostEqual(layout.dbu, 0.001)
        self.assertEqual([cell.name for cell in layout.top_cells()], ["writers_sample"])
        top = layout.top_cells()[0]
        metal1 = kdb.Region(top.begin_shapes_rec(layout.layer(8, 0)))
        self.assertEqual(metal1.area(), 960 * 440)


class CompareGds(Scratch):
    def assert_unreadable(self, result, path):
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn(str(path), result.stderr)

    def test_equal(self):
        result = run(COMPARE, self.klayout_gds("a.gds"), self.klayout_gds("b.gds"))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_missing_shape(self):
        document = json.loads(json.dumps(GEOMETRY))
        del document["shapes"][1]
        result = run(COMPARE, self.klayout_gds("a.gds"), self.klayout_gds("b.gds", document))
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn("10/0", result.stdout)
        self.assertNotIn("8/0", result.stdout)

    def test_moved_label(self):
        document = json.loads(json.dumps(GEOMETRY))
        document["labels"][0]["x"] = 500
        result = run(COMPARE, self.klayout_gds("a.gds"), self.klayout_gds("b.gds", document))
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn("8/25", result.stdout)

    def test_missing_file(self):
        missing = self.path / "missing.gds"
        self.assert_unreadable(run(COMPARE, self.klayout_gds("a.gds"), missing), missing)
        self.assert_unreadable(run(COMPARE, missing, self.klayout_gds("b.gds")), missing)

    def test_text_file(self):
        garbled = self.path / "garbled.gds"
        garbled.write_text("0\nSECTION\n2\nENTITIES\n0\nENDSEC\n0\nEOF\n")
        self.assert_unreadable(run(COMPARE, self.klayout_gds("a.gds"), garbled), garbled)

    def test_truncated_stream(self):
        whole = self.klayout_gds("a.gds").read_bytes()
        truncated = self.path / "truncated.gds"
        truncated.write_bytes(whole[: len(whole) // 2])
        self.assert_unreadable(run(COMPARE, truncated, self.klayout_gds("b.gds")), truncated)


if __name__ == "__main__":
    unittest.main()
