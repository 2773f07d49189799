#!/usr/bin/env python3
"""The lane simulation (block/lane_sim.py) on the routed ser16x4 lane, on mutated copies of it and on bad inputs."""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

SOURCE = pathlib.Path(os.environ.get("IXSEL_SOURCE_DIR", pathlib.Path(__file__).resolve().parent.parent))
DRIVER = SOURCE / "block" / "lane_sim.py"
NETLIST = SOURCE / "build" / "block" / "results" / "ihp-sg13g2" / "ser16x4_lane" / "base" / "6_final.v"
RUNS = SOURCE / "build" / "tests" / "lane_sim"
SLOT_FAILURE = re.compile(r"lane_sim: FAIL: at \d+\.\d+ ns: slot \d+ .*expected .+, seen .+")

# Import the driver without writing bytecode into block/, because every file there is an input of make block.
sys.dont_write_bytecode = True
sys.path.insert(0, str(SOURCE / "block"))
import lane_sim  # noqa: E402


# instances of a netlist

def instance(text, name):
    matches = list(re.finditer(rf"^\s*\w+\s+{name}\s*\((.*?)\);", text, re.S | re.M))
    if len(matches) != 1:
        raise AssertionError(f"the netlist has {len(matches)} instances named {name}")
    return matches[0]


def pins(text, name):
    return dict(re.findall(r"\.(\w+)\(\s*([^)\s]*)\s*\)", instance(text, name).group(1)))


def connect(text, name, pin, net):
    match = instance(text, name)
    body, count = re.subn(rf"\.{pin}\([^)]*\)", f".{pin}({net})", match.group(1))
    if count != 1:
        raise AssertionError(f"{name} has {count} pins {pin}")
    return text[:match.start(1)] + body + text[match.end(1):]


class LaneSimRun(unittest.TestCase):
    """A folder under build/tests/lane_sim for each test, removed after it."""

    def setUp(self):
        RUNS.mkdir(parents=True, exist_ok=True)
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix=f"{self._testMethodName}_", dir=RUNS))

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def simulate(self, *arguments, environment=None):
        return subprocess.run([sys.executable, str(DRIVER), *map(str, arguments), "--run", str(self.folder / "run")],
                              cwd=SOURCE, capture_output=True, text=True, check=False, env=environment)

    def failure(self, result):
        """The one FAIL line of a run that failed."""
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 1, output)
        lines = [line for line in output.splitlines() if line.startswith("lane_sim: FAIL: ")]
        self.assertEqual(len(lines), 1, output)
        return lines[0]

    def assert_passes(self, result):
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 0, output)
        lines = result.stdout.splitlines()
        self.assertEqual(lines[-1], "lane_sim: PASS", output)
        self.assertIn(f"lane_sim: {lane_sim.EXPECTED_BITS} bits compared", lines, output)
        for start in ("x", "00", "01", "10", "11"):
            self.assertIn(f"lane_sim: start {start}: {lane_sim.EXPECTED_BITS // 5} bits compared", lines, output)

    def routed_text(self):
        self.assertTrue(NETLIST.is_file(), f"{NETLIST} does not exist; make block builds it")
        return NETLIST.read_text(encoding="utf-8")

    def write_copy(self, name, text):
        path = self.folder / name
        path.write_text(text, encoding="utf-8")
        return path


class RoutedLane(LaneSimRun):
    def test_routed_netlist_passes(self):
        self.routed_text()
        self.assert_passes(self.simulate())


# The copies run without parasitics, because the routed SPEF no longer matches a mutated netlist and
# sta warns about it. The unmutated copy shows that running without them does not fail by itself.
class MutatedCopies(LaneSimRun):
    def test_copy_without_parasitics_passes(self):
        copy = self.write_copy("lane.v", self.routed_text())
        self.assert_passes(self.simulate(copy, "--no-spef"))

    def test_swapped_selects_fail(self):
        text = self.routed_text()
        s0 = pins(text, "u_stage1_low")["S"]
        s1 = pins(text, "u_stage2")["S"]
        self.assertEqual(pins(text, "u_stage1_high")["S"], s0)
        self.assertNotEqual(s0, s1)
        mutated = connect(text, "u_stage1_low", "S", s1)
        mutated = connect(mutated, "u_stage1_high", "S", s1)
        mutated = connect(mutated, "u_stage2", "S", s0)
        self.assertNotEqual(mutated, text)
        self.assertEqual([pins(mutated, name)["S"] for name in ("u_stage1_low", "u_stage1_high", "u_stage2")],
                         [s1, s1, s0])
        line = self.failure(self.simulate(self.write_copy("swapped.v", mutated), "--no-spef"))
        self.assertRegex(line, SLOT_FAILURE)

    def test_binary_order_fails(self):
        text = self.routed_text()
        s0_n = pins(text, "u_s0")["Q_N"]
        self.assertTrue(s0_n)
        self.assertNotEqual(pins(text, "u_s1")["CLK"], s0_n)
        mutated = connect(text, "u_s1", "CLK", s0_n)
        self.assertNotEqual(mutated, text)
        self.assertEqual(pins(mutated, "u_s1")["CLK"], s0_n)
        line = self.failure(self.simulate(self.write_copy("binary.v", mutated), "--no-spef"))
        self.assertRegex(line, SLOT_FAILURE)


class BadInputs(LaneSimRun):
    def test_missing_netlist_fails(self):
        missing = self.folder / "no_such_lane.v"
        line = self.failure(self.simulate(missing, "--no-spef"))
        self.assertIn("no_such_lane.v", line)
        self.assertIn("no netlist", line)

    def test_truncated_netlist_fails(self):
        text = self.routed_text()
        copy = self.write_copy("truncated.v", text[:len(text) // 2])
        line = self.failure(self.simulate(copy, "--no-spef"))
        self.assertIn("truncated.v", line)

    def test_netlist_without_parasitics_named_fails(self):
        copy = self.write_copy("lane.v", self.routed_text())
        line = self.failure(self.simulate(copy))
        self.assertIn("--no-spef", line)

    def test_missing_tool_fails(self):
        empty = self.folder / "bin"
        empty.mkdir()
        line = self.failure(self.simulate(environment=dict(os.environ, PATH=str(empty))))
        self.assertRegex(line, r"the tool \w+ is not on PATH")


class SimulationOutput(unittest.TestCase):
    """The driver's reading of the simulator's output, without a simulation."""

    def output(self, bits):
        return (f"lane_sim: start x: {bits} bits compared\n"
                "SDF WARNING: lane_sim.sdf:220: TIMINGCHECK not supported.\n"
                f"lane_sim: {bits} bits compared\n"
                "tb_ser16x4_lane.v:332: $finish called at 2209200 (1ps)\n")

    def test_expected_count_passes(self):
        lines = lane_sim.check_run(0, self.output(lane_sim.EXPECTED_BITS))
        self.assertIn(f"lane_sim: {lane_sim.EXPECTED_BITS} bits compared", lines)

    def test_one_bit_short_fails(self):
        with self.assertRaisesRegex(lane_sim.LaneSimError, rf"compared {lane_sim.EXPECTED_BITS - 1} bits"):
            lane_sim.check_run(0, self.output(lane_sim.EXPECTED_BITS - 1))

    def test_no_count_fails(self):
        with self.assertRaisesRegex(lane_sim.LaneSimError, "no count"):
            lane_sim.check_run(0, "tb_ser16x4_lane.v:332: $finish called at 2209200 (1ps)\n")

    def test_unknown_line_fails(self):
        text = self.output(lane_sim.EXPECTED_BITS) + "SDF ERROR: lane_sim.sdf:66: Could not find intermodpath!\n"
        with self.assertRaisesRegex(lane_sim.LaneSimError, "intermodpath"):
            lane_sim.check_run(0, text)

    def test_exit_status_fails(self):
        with self.assertRaisesRegex(lane_sim.LaneSimError, "exited with 1"):
            lane_sim.check_run(1, self.output(lane_sim.EXPECTED_BITS))

    def test_testbench_failure_fails(self):
        text = ("FATAL: tb_ser16x4_lane.v:93: FAIL at 23.600 ns: slot 29 (word 6, bit D0) expected 1, seen 0\n"
                "       Time: 23600  Scope: tb_ser16x4_lane\n")
        with self.assertRaisesRegex(lane_sim.LaneSimError, r"^at 23\.600 ns: slot 29 .* expected 1, seen 0$"):
            lane_sim.check_run(1, text)

    def test_unknown_compiler_message_fails(self):
        with self.assertRaisesRegex(lane_sim.LaneSimError, "iverilog: tb.v:3: warning: implicit"):
            lane_sim.check_compile("tb.v:3: warning: implicit definition of wire 'q'.\n", "")

    def test_dropped_path_of_a_used_cell_fails(self):
        RUNS.mkdir(parents=True, exist_ok=True)
        folder = pathlib.Path(tempfile.mkdtemp(prefix="compile_", dir=RUNS))
        self.addCleanup(shutil.rmtree, folder, True)
        model = folder / "cells.v"
        model.write_text("module used_cell (Y, A);\nendmodule\nmodule other_cell (Y, A);\nendmodule\n",
                         encoding="utf-8")
        message = "sorry: ifnone with an edge-sensitive path is not supported."
        lane_sim.check_compile(f"{model}:3: {message}\n", "used_cell u_one (.A(a), .Y(y));")
        with self.assertRaisesRegex(lane_sim.LaneSimError, "drops a module path of used_cell"):
            lane_sim.check_compile(f"{model}:1: {message}\n", "used_cell u_one (.A(a), .Y(y));")


if __name__ == "__main__":
    RUNS.mkdir(parents=True, exist_ok=True)
    unittest.main()
