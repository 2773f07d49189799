#!/usr/bin/env python3
"""Tests of scripts/block_report.py and block/sta.tcl, on the cases in tests/cases/block_report and the built block."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

REPOSITORY = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(REPOSITORY, "scripts", "block_report.py")
CASES = os.path.join("tests", "cases", "block_report")
RELEASE_CASES = os.path.join("tests", "cases", "release_report")
FAKE_OPENROAD = os.path.join(REPOSITORY, CASES, "fake_openroad.sh")
COMMIT = "0123456789abcdef0123456789abcdef01234567"

# the built block and views that make block leaves
BUILT_RESULTS = os.path.join("build", "block", "results", "ihp-sg13g2", "ser16x4_lane", "base")
BUILT_METRICS = os.path.join("build", "block", "logs", "ihp-sg13g2", "ser16x4_lane", "base")
BUILT_FLOW_TIME = os.path.join("build", "block", "flow_time.toml")
BUILT_LIBS = {"tt": os.path.join("build", "lib", "ixsel_tt.lib"), "ss": os.path.join("build", "lib", "ixsel_ss.lib")}

sys.path.insert(0, os.path.join(REPOSITORY, "scripts"))
import block_report  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def section(lines, heading):
    """The lines under HEADING up to the next heading of its level."""
    start = lines.index(heading) + 1
    level = heading.split()[0] + " "
    end = next((k for k in range(start, len(lines)) if lines[k].startswith(level)), len(lines))
    return lines[start:end]


def table_rows(lines):
    return [[field.strip() for field in line.strip().strip("|").split("|")] for line in lines
            if line.startswith("| ")]


def table_row(lines, *cells):
    """The one table row that starts with CELLS."""
    rows = [row for row in table_rows(lines) if row[:len(cells)] == list(cells)]
    if len(rows) != 1:
        raise AssertionError(f"{len(rows)} rows start with {cells}")
    return rows[0]


def path(slack, end="u_s0/D", kind="max", clock="lane_clk"):
    return block_report.Path(kind, "setup" if kind == "max" else "hold", clock, slack, "u_s0/Q_N", end)


class ReportRun(unittest.TestCase):
    """A run of the report in a test folder, with the inputs of self.inputs."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="block_report_")
        self.output = os.path.join(self.folder.name, "block.md")
        self.environment = dict(os.environ)

    def tearDown(self):
        self.folder.cleanup()

    def run_report(self, *extra, **changed):
        inputs = dict(self.inputs)
        for option, value in changed.items():
            option = "--" + option.replace("_", "-")
            if value is None:
                del inputs[option]
            else:
                inputs[option] = value
        arguments = []
        for option, value in inputs.items():
            for one in value if isinstance(value, list) else [value]:
                arguments += [option, one]
        return subprocess.run([sys.executable, SCRIPT, self.output, *arguments, *extra], cwd=REPOSITORY,
                              env=self.environment, capture_output=True, text=True, check=False)

    def report_lines(self, *extra, **changed):
        result = self.run_report(*extra, **changed)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(self.output, encoding="utf-8") as report:
            return report.read().splitlines()

    def variant(self, source, old, new, name=None):
        """A copy of SOURCE in the test folder with OLD replaced by NEW."""
        with open(os.path.join(REPOSITORY, source), encoding="utf-8") as handle:
            text = handle.read()
        self.assertIn(old, text)
        path = os.path.join(self.folder.name, name or os.path.basename(source))
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text.replace(old, new))
        return path

    def assert_fails_naming(self, result, *names):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        for name in names:
            self.assertIn(name, result.stderr)
        self.assertFalse(os.path.exists(self.output), "a failed run must write no report")


class CaseReport(ReportRun):
    """The report on the case metrics, with a stand-in for openroad that prints the case STA output."""

    def setUp(self):
        super().setUp()
        self.results = os.path.join(self.folder.name, "results")
        os.mkdir(self.results)
        for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
            with open(os.path.join(self.results, name), "w", encoding="utf-8") as handle:
                handle.write("stand-in\n")
        self.environment["FAKE_STA_CASES"] = os.path.join(REPOSITORY, CASES)
        self.inputs = {
            "--results": self.results,
            "--metrics": case("metrics"),
            "--lib-tt": os.path.join(RELEASE_CASES, "ixsel_tt.lib"),
            "--lib-ss": os.path.join(RELEASE_CASES, "ixsel_ss.lib"),
            "--flow-time": [case("flow_time.toml")],
            "--kit-lib-tt": os.path.join(RELEASE_CASES, "kit_typ.lib"),
            "--kit-lib-ss": os.path.join(RELEASE_CASES, "kit_slow.lib"),
            "--flow-lib-tt": os.path.join(RELEASE_CASES, "kit_typ.lib"),
            "--openroad": FAKE_OPENROAD,
            "--commit": COMMIT,
        }

    def sta_case(self, corner, *changes):
        """A folder of STA case outputs with each (old, new) of CHANGES made in the output of CORNER."""
        folder = os.path.join(self.folder.name, "sta")
        os.makedirs(folder, exist_ok=True)
        for name in ("sta_tt.out", "sta_ss.out"):
            with open(os.path.join(REPOSITORY, case(name)), encoding="utf-8") as handle:
                text = handle.read()
            if name == f"sta_{corner}.out":
                for old, new in changes:
                    self.assertIn(old, text)
                    text = text.replace(old, new)
            with open(os.path.join(folder, name), "w", encoding="utf-8") as handle:
                handle.write(text)
        self.environment["FAKE_STA_CASES"] = folder

    # report content

    def test_report_rows(self):
        lines = self.report_lines()
        self.assertTrue(lines[0].startswith("Generated by `python3 scripts/block_report.py "), lines[0])
        self.assertIn("| core area (µm²) | 4472.50 |", lines)
        self.assertIn("| standard cells | 47 |", lines)
        self.assertIn("| cell area (µm²) | 950.75 |", lines)
        self.assertIn("| wire length (µm) | 876 |", lines)
        self.assertIn("| word_clk | tt | 1.288 | setup | u_d3_late/D | 0.336 | hold | u_d2/D |", lines)
        self.assertIn("| lane_clk | tt | 0.453 | setup | u_reset_fall/D | 0.078 | hold | u_reset_sync/D |", lines)
        self.assertIn("| word_clk | ss | 1.087 | setup | u_d3_late/D | 0.282 | hold | u_d2/D |", lines)
        self.assertIn(f"| `{case('flow_time.toml')}` | `{COMMIT}` | 8 | 44 | 0:44 |", lines)

    def test_recovery_and_removal_count_as_setup_and_hold(self):
        # In the ss case, recovery (0.220 ns) is below setup (0.236 ns), and removal (0.12440 ns) is below
        # hold (0.12447 ns).
        row = table_row(self.report_lines(), "lane_clk", "ss")
        self.assertEqual(row[2:], ["0.220", "recovery", "u_s0/RESET_B", "0.124", "removal", "u_s1/RESET_B"])

    def test_notes(self):
        text = " ".join(self.report_lines())
        self.assertIn("Note that the SPEF was extracted by the flow with its typical RC", text)
        self.assertIn("Paths from the false-path inputs (lane_en, trim_dir, trim_en0 and trim_en1) are not timed, and "
                      "neither is the output y, which has no output delay, so neither is in the figures.", text)
        self.assertIn(f"in place of the kit's, `{RELEASE_CASES}/kit_typ.lib` (revision 0.0.1). Its final report "
                      "gives a worst setup slack of 0.461 ns and a worst hold slack of 0.083 ns over both clocks", text)

    def test_sources(self):
        lines = self.report_lines()
        metrics = case("metrics")
        self.assertIn(f"The areas are from `{metrics}/6_report.json` and the wire length from "
                      f"`{metrics}/5_2_route.json`, of commit `{COMMIT}`.", lines)
        text = " ".join(lines)
        self.assertIn(f"The ss figures are from OpenSTA on 6_final.odb, 6_final.sdc and 6_final.spef in "
                      f"`{self.results}` of commit `{COMMIT}`, with `{RELEASE_CASES}/kit_slow.lib` (revision "
                      f"0.0.1) and `{RELEASE_CASES}/ixsel_ss.lib`.", text)
        self.assertIn(f"beside it. A file that names no commit is taken as of commit `{COMMIT}`.", lines)

    def test_commit_from_git(self):
        head = subprocess.run(["git", "-C", REPOSITORY, "rev-parse", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        lines = self.report_lines(commit=None)
        self.assertIn(f"beside it. A file that names no commit is taken as of commit `{head}`.", lines)

    def test_garbled_commit(self):
        self.assert_fails_naming(self.run_report(commit="HEAD"), "'HEAD' is no commit hash")

    def test_two_flow_times(self):
        other = "89abcdef0123456789abcdef0123456789abcdef"
        two_cores = self.variant(case("flow_time.toml"), "seconds = 44\ncores = 8",
                                 f"seconds = 131\ncores = 2\ncommit = \"{other}\"", "two_cores.toml")
        lines = self.report_lines(flow_time=[case("flow_time.toml"), two_cores])
        rows = table_rows(section(lines, "## Flow wall time"))
        self.assertEqual(rows[2:], [[f"`{case('flow_time.toml')}`", f"`{COMMIT}`", "8", "44", "0:44"],
                                    [f"`{two_cores}`", f"`{other}`", "2", "131", "2:11"]])

    def test_garbled_flow_time_commit(self):
        garbled = self.variant(case("flow_time.toml"), "seconds = 44\ncores = 8",
                               "seconds = 44\ncores = 8\ncommit = \"main\"", "garbled_commit.toml")
        self.assert_fails_naming(self.run_report(flow_time=[garbled]), garbled, "'main' is no commit hash")

    # figures against a calculation from the case files

    def test_utilisation_against_areas(self):
        row = table_row(self.report_lines(), "utilisation (%)")
        # finish__design__instance__area__stdcell over finish__design__core__area
        self.assertAlmostEqual(float(row[1]), 100 * 950.746 / 4472.5, delta=0.006)

    def test_utilisation_tolerance(self):
        # The areas give 21.25759 %, so the flow's figure may lie within 0.01 points of it.
        inside = self.variant(case("metrics/6_report.json"), '"finish__design__instance__utilization__stdcell": '
                              '0.212576', '"finish__design__instance__utilization__stdcell": 0.2126750',
                              "inside/6_report.json")
        shutil.copy(os.path.join(REPOSITORY, case("metrics/5_2_route.json")), os.path.dirname(inside))
        self.report_lines(metrics=os.path.dirname(inside))
        os.remove(self.output)
        past = self.variant(case("metrics/6_report.json"), '"finish__design__instance__utilization__stdcell": '
                            '0.212576', '"finish__design__instance__utilization__stdcell": 0.2126770',
                            "past/6_report.json")
        shutil.copy(os.path.join(REPOSITORY, case("metrics/5_2_route.json")), os.path.dirname(past))
        self.assert_fails_naming(self.run_report(metrics=os.path.dirname(past)), past,
                                 "is 21.2677%, but finish__design__instance__area__stdcell over")

    def test_slack_in_nanoseconds(self):
        # 4.530997799179204e-10 s in the tt case
        row = table_row(self.report_lines(), "lane_clk", "tt")
        self.assertAlmostEqual(float(row[2]), 0.4531, delta=0.0006)

    # the worst slack of a clock

    def test_worst_in_both_orders(self):
        low, high = path(0.2, "u_s1/D"), path(0.3, "u_s0/D")
        self.assertEqual(block_report.worst([low, high]), low)
        self.assertEqual(block_report.worst([high, low]), low)
        negative, positive = path(-0.01), path(0.01)
        self.assertEqual(block_report.worst([positive, negative]), negative)
        self.assertEqual(block_report.worst([negative, positive]), negative)

    def test_equal_slack_takes_first_endpoint(self):
        first, second = path(0.2, "u_s0/D"), path(0.2, "u_s1/D")
        self.assertEqual(block_report.worst([second, first]), first)
        self.assertEqual(block_report.worst([first, second]), first)

    def test_worst_by_clock_in_both_orders(self):
        paths = [path(0.5, "u_s0/D"), path(0.4, "u_s1/D"), path(0.2, "u_s0/D", "min"), path(0.3, "u_s1/D", "min"),
                 path(1.5, "u_d0/D", clock="word_clk"), path(1.2, "u_d1/D", clock="word_clk"),
                 path(0.6, "u_d0/D", "min", "word_clk"), path(0.7, "u_d1/D", "min", "word_clk")]
        for order in (paths, paths[::-1]):
            figures = block_report.worst_by_clock(order, "tt")
            self.assertEqual({key: (worst.slack, worst.end) for key, worst in figures.items()},
                             {("lane_clk", "max"): (0.4, "u_s1/D"), ("lane_clk", "min"): (0.2, "u_s0/D"),
                              ("word_clk", "max"): (1.2, "u_d1/D"), ("word_clk", "min"): (0.6, "u_d0/D")})

    def test_report_in_reversed_order(self):
        folder = os.path.join(self.folder.name, "reversed")
        os.mkdir(folder)
        for corner in ("tt", "ss"):
            with open(os.path.join(REPOSITORY, case(f"sta_{corner}.out")), encoding="utf-8") as handle:
                lines = handle.read().splitlines()
            with open(os.path.join(folder, f"sta_{corner}.out"), "w", encoding="utf-8") as handle:
                handle.write("\n".join(lines[-2::-1] + lines[-1:]) + "\n")
        expected = [line for line in self.report_lines() if line.startswith("| lane_clk") or line.startswith("| word")]
        os.remove(self.output)
        self.environment["FAKE_STA_CASES"] = folder
        reversed_rows = [line for line in self.report_lines() if line.startswith(("| lane_clk", "| word"))]
        self.assertEqual(reversed_rows, expected)

    # missing and garbled flow files

    def test_missing_metrics(self):
        folder = os.path.join(self.folder.name, "metrics")
        os.mkdir(folder)
        shutil.copy(os.path.join(REPOSITORY, case("metrics/5_2_route.json")), folder)
        self.assert_fails_naming(self.run_report(metrics=folder), os.path.join(folder, "6_report.json"),
                                 "cannot read the metrics file")

    def test_missing_route_metrics(self):
        folder = os.path.join(self.folder.name, "metrics")
        os.mkdir(folder)
        shutil.copy(os.path.join(REPOSITORY, case("metrics/6_report.json")), folder)
        self.assert_fails_naming(self.run_report(metrics=folder), os.path.join(folder, "5_2_route.json"),
                                 "cannot read the metrics file")

    def metrics_variant(self, name, old, new):
        """A metrics folder with OLD replaced by NEW in NAME, and the other file as in the case."""
        changed = self.variant(case(f"metrics/{name}"), old, new, f"metrics/{name}")
        for other in ("6_report.json", "5_2_route.json"):
            if other != name:
                shutil.copy(os.path.join(REPOSITORY, case(f"metrics/{other}")), os.path.dirname(changed))
        return changed

    def test_truncated_metrics(self):
        changed = self.metrics_variant("6_report.json", "0.212576\n}", "0.212576,\n")
        self.assert_fails_naming(self.run_report(metrics=os.path.dirname(changed)), changed, "not a JSON file")

    def test_metrics_without_key(self):
        changed = self.metrics_variant("5_2_route.json", '"detailedroute__route__wirelength": 876',
                                       '"detailedroute__route__wirelength__final": 876')
        self.assert_fails_naming(self.run_report(metrics=os.path.dirname(changed)), changed,
                                 "no detailedroute__route__wirelength")

    def test_metrics_with_text(self):
        changed = self.metrics_variant("6_report.json", '"finish__design__core__area": 4472.5',
                                       '"finish__design__core__area": "4472.5"')
        self.assert_fails_naming(self.run_report(metrics=os.path.dirname(changed)), changed,
                                 'finish__design__core__area is "4472.5", no finite number')

    def test_metrics_with_zero_area(self):
        changed = self.metrics_variant("6_report.json", '"finish__design__core__area": 4472.5',
                                       '"finish__design__core__area": 0')
        self.assert_fails_naming(self.run_report(metrics=os.path.dirname(changed)), changed,
                                 "finish__design__core__area is 0, not above zero")

    def test_metrics_given_twice_unequal(self):
        # The flow writes finish__design__instance__area twice, with and without fill cells.
        changed = self.metrics_variant("6_report.json", '"finish__design__instance__area__stdcell": 950.746',
                                       '"finish__design__instance__area__stdcell": 950.746,\n'
                                       '\t"finish__design__instance__area__stdcell": 4472.5')
        self.assert_fails_naming(self.run_report(metrics=os.path.dirname(changed)), changed,
                                 "finish__design__instance__area__stdcell is given 2 times with different values")

    def test_missing_results(self):
        for name, what in (("6_final.spef", "SPEF file"), ("6_final.odb", "routed database"),
                           ("6_final.sdc", "SDC file")):
            with self.subTest(name=name):
                missing = os.path.join(self.results, name)
                os.rename(missing, missing + ".away")
                self.assert_fails_naming(self.run_report(), f"{missing}: cannot read the {what}")
                os.rename(missing + ".away", missing)

    def test_missing_liberty(self):
        missing = os.path.join(self.folder.name, "ixsel_ss.lib")
        self.assert_fails_naming(self.run_report(lib_ss=missing), f"{missing}: cannot read the Liberty file")
        self.assert_fails_naming(self.run_report(kit_lib_tt=missing), f"{missing}: cannot read the Liberty file")

    def test_missing_flow_library(self):
        missing = os.path.join(self.folder.name, "typ.lib")
        self.assert_fails_naming(self.run_report(flow_lib_tt=missing), f"{missing}: cannot read the Liberty file")

    def test_kit_without_pdk_root(self):
        self.environment.pop("PDK_ROOT", None)
        self.assert_fails_naming(self.run_report(kit_lib_ss=None), "PDK_ROOT is not set")

    def test_missing_flow_time(self):
        missing = os.path.join(self.folder.name, "flow_time.toml")
        self.assert_fails_naming(self.run_report(flow_time=[case("flow_time.toml"), missing]), missing,
                                 "cannot read the flow time")

    def test_garbled_flow_time(self):
        for old, new, message in (("seconds = 44", "seconds = ", "flow_time.toml"),
                                  ("seconds = 44\n", "", "no seconds"),
                                  ("seconds = 44", 'seconds = "44"', "seconds is '44', no whole number"),
                                  ("seconds = 44", "seconds = 44.5", "seconds is 44.5, no whole number"),
                                  ("seconds = 44", "seconds = -1", "seconds is -1, below zero"),
                                  ("cores = 8", "cores = 0", "cores is 0, below one"),
                                  ("cores = 8", "cores = 8\nthreads = 8", "unknown key threads")):
            with self.subTest(new=new):
                changed = self.variant(case("flow_time.toml"), old, new)
                self.assert_fails_naming(self.run_report(flow_time=[changed]), changed, message)

    def test_one_core(self):
        changed = self.variant(case("flow_time.toml"), "cores = 8", "cores = 1")
        self.assertIn(f"| `{changed}` | `{COMMIT}` | 1 | 44 | 0:44 |", self.report_lines(flow_time=[changed]))

    # OpenSTA output

    def test_unparsed_line(self):
        warning = "[WARNING STA-1140] library sg13g2_stdcell_slow_1p08V_125C already exists."
        self.sta_case("ss", ("slack\tmin\thold\tword_clk", f"{warning}\nslack\tmin\thold\tword_clk"))
        self.assert_fails_naming(self.run_report(), f"line 3 of OpenSTA's output at ss is not a slack or done line: "
                                                    f"{warning!r}")

    def test_slack_line_with_missing_field(self):
        self.sta_case("tt", ("\td0\tu_d0/D", "\tu_d0/D"))
        self.assert_fails_naming(self.run_report(), "line 10 of OpenSTA's output at tt is not a slack or done line")

    def test_slack_no_number(self):
        for slack in ("1.2877771071728716e-9ns", "inf", ""):
            with self.subTest(slack=slack):
                self.sta_case("tt", ("1.2877771071728716e-9", slack))
                self.assert_fails_naming(self.run_report(), f"line 9 of OpenSTA's output at tt: slack {slack!r} is "
                                                            "no finite number")

    def test_path_kind(self):
        self.sta_case("tt", ("slack\tmax\tsetup\tword_clk\t1.28", "slack\tmax_rise\tsetup\tword_clk\t1.28"))
        self.assert_fails_naming(self.run_report(), "path kind 'max_rise' is neither max nor min")

    def test_without_done_line(self):
        self.sta_case("ss", ("done\tss\t9\n", ""))
        self.assert_fails_naming(self.run_report(), "OpenSTA's output at ss ends without its done line")

    def test_done_line_count(self):
        self.sta_case("ss", ("done\tss\t9", "done\tss\t10"))
        self.assert_fails_naming(self.run_report(), "counts 10 paths, but 9 were given")

    def test_done_line_of_other_corner(self):
        self.sta_case("ss", ("done\tss\t9", "done\ttt\t9"))
        self.assert_fails_naming(self.run_report(), "line 10 of OpenSTA's output at ss is the done line of corner 'tt'")

    def test_line_after_done(self):
        self.sta_case("tt", ("done\ttt\t10\n", "done\ttt\t10\nslack\n"))
        self.assert_fails_naming(self.run_report(), "line 12 of OpenSTA's output at tt follows the done line")

    def test_path_without_capture_clock(self):
        self.sta_case("tt", ("slack\tmax\tsetup\tword_clk\t2.77", "slack\tmax\tsetup\t\t2.77"))
        self.assert_fails_naming(self.run_report(), "the path from d0 to u_d0/D has no capture clock")

    def test_path_of_other_clock(self):
        self.sta_case("tt", ("slack\tmax\tsetup\tword_clk\t2.77", "slack\tmax\tsetup\tbit_clk\t2.77"))
        self.assert_fails_naming(self.run_report(), "OpenSTA at tt timed paths captured by bit_clk")

    def test_clock_without_hold(self):
        self.sta_case("ss", ("slack\tmin\thold\tword_clk\t2.8192487233624774e-10\td2\tu_d2/D\n"
                             "slack\tmin\thold\tword_clk\t1.9274428719739944e-9\tu_d2/Q\tu_d2_late/D\n", ""),
                      ("done\tss\t9", "done\tss\t7"))
        self.assert_fails_naming(self.run_report(), "OpenSTA at ss timed no hold path captured by word_clk")

    def test_failed_run(self):
        self.environment["FAKE_STA_STATUS"] = "1"
        self.environment["FAKE_STA_ERROR"] = "Error: sta.tcl, 20 STA-0164"
        self.assert_fails_naming(self.run_report(), "OpenSTA at tt failed with exit status 1", "STA-0164")

    def test_error_output(self):
        self.environment["FAKE_STA_ERROR"] = "[ERROR STA-1670] 6_final.spef line 200, syntax error"
        self.assert_fails_naming(self.run_report(), "OpenSTA at tt wrote to its error output: [ERROR STA-1670]")

    def test_missing_openroad(self):
        missing = os.path.join(self.folder.name, "openroad")
        self.assert_fails_naming(self.run_report(openroad=missing), f"cannot run {missing} for OpenSTA at tt")


class BuiltBlock(ReportRun):
    """block/sta.tcl in OpenROAD on the block that make block has built."""

    def setUp(self):
        super().setUp()
        for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
            self.assertTrue(os.path.isfile(os.path.join(REPOSITORY, BUILT_RESULTS, name)),
                            f"{BUILT_RESULTS}/{name} is missing; make block builds it")
        for built in (os.path.join(BUILT_METRICS, "6_report.json"), BUILT_FLOW_TIME, *BUILT_LIBS.values()):
            self.assertTrue(os.path.isfile(os.path.join(REPOSITORY, built)), f"{built} is missing; make block builds it")
        self.assertTrue(os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds ihp-sg13g2")
        self.assertTrue(shutil.which(os.environ.get("OPENROAD_EXE") or "openroad"), "openroad is not on PATH")
        self.inputs = {
            "--results": BUILT_RESULTS,
            "--metrics": BUILT_METRICS,
            "--lib-tt": BUILT_LIBS["tt"],
            "--lib-ss": BUILT_LIBS["ss"],
            "--flow-time": [BUILT_FLOW_TIME],
            "--commit": COMMIT,
        }
        self.results = {key: os.path.join(REPOSITORY, BUILT_RESULTS, name)
                        for key, (name, _) in block_report.RESULTS.items()}

    def kit_library(self, corner):
        return os.path.join(os.environ["PDK_ROOT"], block_report.KIT_LIBS[corner])

    def libraries(self, corner):
        return [self.kit_library(corner), os.path.join(REPOSITORY, BUILT_LIBS[corner])]

    def sta(self, corner, results=None, libraries=None):
        return block_report.run_sta(corner, results or self.results, libraries or self.libraries(corner),
                                    os.environ.get("OPENROAD_EXE") or "openroad")

    def results_with(self, key, text):
        """The built results with the file of KEY replaced by TEXT."""
        results = dict(self.results)
        results[key] = os.path.join(self.folder.name, block_report.RESULTS[key][0])
        with open(results[key], "w", encoding="utf-8") as handle:
            handle.write(text)
        return results

    def read(self, path):
        with open(path, encoding="utf-8") as handle:
            return handle.read()

    def test_built_report(self):
        self.assertTrue(os.environ.get("FLOW_HOME"), "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts")
        lines = self.report_lines()
        timing = section(lines, "## Timing")
        for clock in block_report.CLOCKS:
            for corner in block_report.CORNERS:
                row = table_row(timing, clock, corner)
                self.assertIn(row[3], ("setup", "recovery"))
                self.assertIn(row[6], ("hold", "removal"))
                self.assertIsNotNone(block_report.finite_number(row[2]), row)
                self.assertIsNotNone(block_report.finite_number(row[5]), row)

    def test_every_flip_flop_once(self):
        netlist = self.read(os.path.join(REPOSITORY, "block", "ser16x4_lane.v"))
        flip_flops = re.findall(r"^\s*sg13g2_dfrbp_1\s+(\w+)\s*\(", netlist, re.MULTILINE)
        self.assertTrue(flip_flops)
        paths = self.sta("tt")
        for kind in ("max", "min"):
            ends = [path.end for path in paths if path.kind == kind]
            self.assertEqual(len(ends), len(set(ends)), kind)
            self.assertLessEqual({f"{name}/D" for name in flip_flops}, set(ends), kind)

    def test_untimed_ports(self):
        for corner in block_report.CORNERS:
            paths = self.sta(corner)
            starts = {path.start for path in paths}
            self.assertFalse(starts & set(block_report.FALSE_PATH_INPUTS), corner)
            self.assertNotIn("y", {path.end for path in paths}, corner)

    def test_flow_figures_with_flow_library(self):
        # With the platform's library that the flow timed with, the worst slacks must be the flow's own.
        flow_home = os.environ.get("FLOW_HOME")
        self.assertTrue(flow_home, "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts")
        libraries = [os.path.join(flow_home, block_report.FLOW_LIB_TT), os.path.join(REPOSITORY, BUILT_LIBS["tt"])]
        paths = self.sta("tt", libraries=libraries)
        flow = block_report.flow_figures(os.path.join(REPOSITORY, BUILT_METRICS))
        setup = block_report.worst([path for path in paths if path.kind == "max"])
        hold = block_report.worst([path for path in paths if path.kind == "min"])
        self.assertAlmostEqual(setup.slack, flow.setup_slack, delta=0.0005)
        self.assertAlmostEqual(hold.slack, flow.hold_slack, delta=0.0005)

    def test_truncated_spef(self):
        text = self.read(self.results["spef"])
        results = self.results_with("spef", text[:len(text) // 2])
        with self.assertRaises(block_report.BlockError) as caught:
            self.sta("ss", results)
        self.assertIn(results["spef"], str(caught.exception))
        self.assertIn("syntax error", str(caught.exception))

    def test_spef_without_net(self):
        text = self.read(self.results["spef"])
        start = text.index("*D_NET ")
        end = text.index("*END", start) + len("*END\n")
        results = self.results_with("spef", text[:start] + text[end:])
        with self.assertRaises(block_report.BlockError) as caught:
            self.sta("tt", results)
        self.assertIn(f"{results['spef']}: no parasitics for the net of", str(caught.exception))

    def test_truncated_liberty(self):
        text = self.read(os.path.join(REPOSITORY, BUILT_LIBS["ss"]))
        garbled = os.path.join(self.folder.name, "ixsel_ss.lib")
        with open(garbled, "w", encoding="utf-8") as handle:
            handle.write(text[:len(text) // 2])
        with self.assertRaises(block_report.BlockError) as caught:
            self.sta("ss", libraries=[self.kit_library("ss"), garbled])
        self.assertIn(garbled, str(caught.exception))

    def test_liberty_without_cell(self):
        text = self.read(os.path.join(REPOSITORY, BUILT_LIBS["ss"]))
        self.assertIn("cell (MUX2I_X1)", text)
        renamed = os.path.join(self.folder.name, "ixsel_ss.lib")
        with open(renamed, "w", encoding="utf-8") as handle:
            handle.write(text.replace("cell (MUX2I_X1)", "cell (MUX2I_X2)"))
        with self.assertRaises(block_report.BlockError) as caught:
            self.sta("ss", libraries=[self.kit_library("ss"), renamed])
        self.assertIn("no Liberty cell at ss for", str(caught.exception))
        self.assertIn("u_stage2 (MUX2I_X1)", str(caught.exception))

    def test_kit_library_alone(self):
        with self.assertRaises(block_report.BlockError) as caught:
            self.sta("tt", libraries=[self.kit_library("tt")])
        self.assertIn("u_out (TINV_X1)", str(caught.exception))


if __name__ == "__main__":
    unittest.main()
