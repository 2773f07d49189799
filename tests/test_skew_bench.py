#!/usr/bin/env python3
"""The skew bench at tt, against the delays that it prints and against one run a delay of the decks in tests/cases/skew."""

import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys
import unittest

SOURCE = pathlib.Path(os.environ.get("IXSEL_SOURCE_DIR", pathlib.Path(__file__).resolve().parent.parent))
BENCH = SOURCE / "benches" / "skew.sp"
CASES = SOURCE / "tests" / "cases" / "skew"
NETLISTS = SOURCE / "build" / "extracted"
RUNS = SOURCE / "build" / "tests" / "skew"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
TT = {"models": "mos_tt", "vdd": 1.2, "temp": 25}
# 10 fF per unit of drive
LOADS_FF = {"MUX2I_X1": 10, "TINV_X1": 10, "TBUF_X8": 80}
HAND_LIMIT_PS = 0.01


# each delay: the input that switches, its edge and the levels of the other inputs
ARCS = {
    "MUX2I_X1": {
        "select": {
            "s_rise_y_fall": ("s", "rise", {"d0": 0, "d1": 1}),
            "s_fall_y_rise": ("s", "fall", {"d0": 0, "d1": 1}),
            "s_rise_y_rise": ("s", "rise", {"d0": 1, "d1": 0}),
            "s_fall_y_fall": ("s", "fall", {"d0": 1, "d1": 0}),
        },
        "data": {
            "d0_rise_y_fall_d1_low": ("d0", "rise", {"s": 0, "d1": 0}),
            "d0_fall_y_rise_d1_low": ("d0", "fall", {"s": 0, "d1": 0}),
            "d0_rise_y_fall_d1_high": ("d0", "rise", {"s": 0, "d1": 1}),
            "d0_fall_y_rise_d1_high": ("d0", "fall", {"s": 0, "d1": 1}),
            "d1_rise_y_fall_d0_low": ("d1", "rise", {"s": 1, "d0": 0}),
            "d1_fall_y_rise_d0_low": ("d1", "fall", {"s": 1, "d0": 0}),
            "d1_rise_y_fall_d0_high": ("d1", "rise", {"s": 1, "d0": 1}),
            "d1_fall_y_rise_d0_high": ("d1", "fall", {"s": 1, "d0": 1}),
        },
    },
    "TINV_X1": {
        "select": {
            "en_rise_y_rise": ("en", "rise", {"a": 0}),
            "en_rise_y_fall": ("en", "rise", {"a": 1}),
        },
        "data": {
            "a_rise_y_fall": ("a", "rise", {"en": 1}),
            "a_fall_y_rise": ("a", "fall", {"en": 1}),
        },
    },
    "TBUF_X8": {
        "select": {
            "en_rise_y_rise": ("en", "rise", {"a": 1}),
            "en_rise_y_fall": ("en", "rise", {"a": 0}),
        },
        "data": {
            "a_rise_y_rise": ("a", "rise", {"en": 1}),
            "a_fall_y_fall": ("a", "fall", {"en": 1}),
        },
    },
}

# Y as 0 or 1, or None when the output is off
FUNCTIONS = {
    "MUX2I_X1": lambda pins: 1 - (pins["d1"] if pins["s"] else pins["d0"]),
    "TINV_X1": lambda pins: 1 - pins["a"] if pins["en"] else None,
    "TBUF_X8": lambda pins: pins["a"] if pins["en"] else None,
}

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
ERROR = re.compile(r"error|failed", re.IGNORECASE)


class SkewError(Exception):
    pass


def delay_names(cell):
    return [name for group in ("select", "data") for name in ARCS[cell][group]]


def slowest_minus_slowest(cell, delays):
    return max(delays[name] for name in ARCS[cell]["select"]) - max(delays[name] for name in ARCS[cell]["data"])


def agrees(value, reference):
    return abs(value - reference) <= max(1.0, 0.03 * abs(reference))


def read_figures(text, cells):
    """Every 'CELL_name = value' line of the cells, which must be a number and printed once."""
    line_pattern = re.compile(r"\s*((?:%s)_\w+)\s*=(.*)$" % "|".join(cells))
    figures = {}
    for line in text.splitlines():
        match = line_pattern.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in figures:
            raise SkewError(f"{name} is printed twice")
        if not NUMBER.fullmatch(value):
            raise SkewError(f"{name}: '{value}' is not a number")
        figures[name] = float(value)
    return figures


def check_output(text, cells):
    """The delays of each cell from the bench's output, after the figure and the load are checked."""
    figures = read_figures(text, cells)
    delays = {}
    for cell in cells:
        expected = {f"{cell}_ps", f"{cell}_load_ff"} | {f"{cell}_{name}_ps" for name in delay_names(cell)}
        missing = sorted(expected - figures.keys())
        if missing:
            raise SkewError(f"{cell}: no line for {', '.join(missing)}")
        unknown = sorted(name for name in figures if name.startswith(cell + "_") and name not in expected)
        if unknown:
            raise SkewError(f"{cell}: unknown figures {', '.join(unknown)}")
        if figures[f"{cell}_load_ff"] != LOADS_FF[cell]:
            raise SkewError(f"{cell}: load {figures[f'{cell}_load_ff']} fF, not {LOADS_FF[cell]} fF")
        delays[cell] = {name: figures[f"{cell}_{name}_ps"] for name in delay_names(cell)}
        printed = figures[f"{cell}_ps"]
        hand = slowest_minus_slowest(cell, delays[cell])
        if abs(printed - hand) > HAND_LIMIT_PS:
            raise SkewError(f"{cell}_ps = {printed}, but its printed delays give {hand:.4f}")
    return delays


def disagreements(cell, delays, second):
    """The delays and the figure of a cell that differ from the second deck's by more than 1 ps and 3%."""
    misses = [f"{name}: {delays[name]} ps against {second[name]:.4f} ps" for name in delay_names(cell)
              if not agrees(delays[name], second[name])]
    figure, second_figure = slowest_minus_slowest(cell, delays), slowest_minus_slowest(cell, second)
    if not agrees(figure, second_figure):
        misses.append(f"{cell}_ps: {figure:.4f} ps against {second_figure:.4f} ps")
    return misses


def levels(cell, name):
    """The levels of the inputs and of Y at the start, before the edge and after it."""
    group = "select" if name in ARCS[cell]["select"] else "data"
    pin, edge, others = ARCS[cell][group][name]
    before = dict(others, **{pin: 0 if edge == "rise" else 1})
    after = dict(others, **{pin: 1 if edge == "rise" else 0})
    y_before, y_after = FUNCTIONS[cell](before), FUNCTIONS[cell](after)
    # An enable edge starts with Y at the other rail, and any other edge follows the opposite edge.
    if y_before is None:
        return before, before, after, 1 - y_after, 1 - y_after, y_after
    return after, before, after, y_after, y_before, y_after


def kit_ngspice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AssertionError("PDK_ROOT must name the folder that holds the kit ihp-sg13g2")
    folder = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for path in [folder / "models" / "cornerMOSlv.lib"] + [folder / "osdi" / name for name in OSDI]:
        if not path.is_file():
            raise AssertionError(f"{path} of the kit is missing")
    return folder


def run_deck(deck, folder, netlists, params=None, program="ngspice"):
    """Runs DECK at tt in FOLDER with our header under its title line, and returns its output."""
    for netlist in netlists:
        if not netlist.is_file():
            raise AssertionError(f"{netlist} is missing: signoff extract writes it")
    if shutil.which(program) is None:
        raise AssertionError(f"{program} is not on the PATH")
    kit = kit_ngspice()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    init = ["set num_threads=1"] + [f"osdi '{kit / 'osdi' / name}'" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    header = [f".lib {kit / 'models' / 'cornerMOSlv.lib'} {TT['models']}", f".param vdd={TT['vdd']}",
              f".temp {TT['temp']}"]
    header += [f".include {netlist.resolve()}" for netlist in netlists]
    if params:
        header.append(".param " + " ".join(f"{key}={value}" for key, value in params.items()))
    title, *body = deck.read_text().splitlines()
    (folder / "run.sp").write_text("\n".join([title] + header + body) + "\n")

    result = subprocess.run([program, "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    errors = [line for line in output.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise AssertionError(f"ngspice on {folder / 'run.sp'} exited {result.returncode}: {errors}")
    return output


def second_delay(cell, name):
    """One delay from the cell's second deck, one input edge a run."""
    first, before, after, y_first, y_before, y_after = levels(cell, name)
    params = {f"{pin}_first": level for pin, level in first.items()}
    params.update({f"{pin}_from": level for pin, level in before.items()})
    params.update({f"{pin}_to": level for pin, level in after.items()})
    params["y_first"] = y_first
    output = run_deck(CASES / f"{cell}.sp", RUNS / "second" / f"{cell}_{name}", [NETLISTS / f"{cell}.spice"],
                      params)
    measures = {}
    for line in output.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and NUMBER.fullmatch(match.group(2)):
            measures[match.group(1)] = float(match.group(2))
    for key in ("delay_ps", "y_start", "y_end"):
        if key not in measures:
            raise AssertionError(f"{cell} {name}: the second deck printed no {key}")
    # Y must leave the rail it starts at for the other one
    for key, level in (("y_start", y_before), ("y_end", y_after)):
        if abs(measures[key] - level * TT["vdd"]) > 0.1 * TT["vdd"]:
            raise AssertionError(f"{cell} {name}: {key} = {measures[key]} V, not {level * TT['vdd']} V")
    return measures["delay_ps"]


def workers():
    return len(os.sched_getaffinity(0))


class SkewChecker(unittest.TestCase):
    def read(self, case):
        return (CASES / case).read_text()

    def test_slowest_of_two_in_both_orders(self):
        for case in ("slowest_first.out", "slowest_last.out"):
            delays = check_output(self.read(case), ["TINV_X1"])
            self.assertEqual(slowest_minus_slowest("TINV_X1", delays["TINV_X1"]), 5.0, case)

    def test_fastest_minus_fastest_fails(self):
        with self.assertRaisesRegex(SkewError, "TINV_X1_ps = 8.0"):
            check_output(self.read("fastest_minus_fastest.out"), ["TINV_X1"])

    def test_figure_just_past_hand_limit(self):
        text = self.read("slowest_first.out")
        check_output(text.replace("TINV_X1_ps = 5", "TINV_X1_ps = 5.009"), ["TINV_X1"])
        with self.assertRaises(SkewError):
            check_output(text.replace("TINV_X1_ps = 5", "TINV_X1_ps = 5.011"), ["TINV_X1"])

    def test_wrong_load_fails(self):
        text = self.read("slowest_first.out").replace("load_ff = 10", "load_ff = 20")
        with self.assertRaisesRegex(SkewError, "load"):
            check_output(text, ["TINV_X1"])

    def test_garbled_delay_fails(self):
        with self.assertRaisesRegex(SkewError, "TINV_X1_a_fall_y_rise_ps: '' is not a number"):
            check_output(self.read("garbled.out"), ["TINV_X1"])

    def test_missing_delay_fails(self):
        with self.assertRaisesRegex(SkewError, "no line for TINV_X1_a_fall_y_rise_ps"):
            check_output(self.read("missing.out"), ["TINV_X1"])

    def test_load_of_each_cell(self):
        text = self.read("tbuf_x8.out")
        delays = check_output(text, ["TBUF_X8"])
        self.assertAlmostEqual(slowest_minus_slowest("TBUF_X8", delays["TBUF_X8"]), 24.687, places=3)
        with self.assertRaisesRegex(SkewError, "TBUF_X8: load 10.0 fF, not 80 fF"):
            check_output(text.replace("load_ff = 80", "load_ff = 10"), ["TBUF_X8"])
        with self.assertRaisesRegex(SkewError, "TBUF_X8: load 80.01 fF"):
            check_output(text.replace("load_ff = 80", "load_ff = 80.01"), ["TBUF_X8"])

    def test_enable_edges_of_a_buffer(self):
        # EN rising with A high makes Y rise from the low rail that .ic sets, and with A low fall from the high rail
        self.assertEqual(levels("TBUF_X8", "en_rise_y_rise"), ({"a": 1, "en": 0}, {"a": 1, "en": 0},
                                                               {"a": 1, "en": 1}, 0, 0, 1))
        self.assertEqual(levels("TBUF_X8", "en_rise_y_fall"), ({"a": 0, "en": 0}, {"a": 0, "en": 0},
                                                               {"a": 0, "en": 1}, 1, 1, 0))

    def test_empty_output_fails(self):
        with self.assertRaises(SkewError):
            check_output("", list(ARCS))

    def test_twice_printed_fails(self):
        text = self.read("slowest_first.out")
        with self.assertRaisesRegex(SkewError, "printed twice"):
            check_output(text + "TINV_X1_ps = 5\n", ["TINV_X1"])

    def test_agreement_just_past_each_limit(self):
        self.assertTrue(agrees(31.0, 30.0))
        self.assertFalse(agrees(31.01, 30.0))
        self.assertTrue(agrees(103.0, 100.0))
        self.assertFalse(agrees(103.1, 100.0))
        self.assertFalse(agrees(200.0, 100.0))

    def test_arc_names_match_functions(self):
        for cell in ARCS:
            for name in delay_names(cell):
                *_, y_before, y_after = levels(cell, name)
                self.assertNotEqual(y_before, y_after, f"{cell} {name}")
                self.assertIn(f"_y_{'rise' if y_after else 'fall'}", name, cell)

    def test_missing_netlist_fails(self):
        with self.assertRaisesRegex(AssertionError, "ABSENT_X1.spice is missing"):
            run_deck(BENCH, RUNS / "missing_netlist", [NETLISTS / "ABSENT_X1.spice"])

    def test_missing_ngspice_fails(self):
        with self.assertRaisesRegex(AssertionError, "not on the PATH"):
            run_deck(BENCH, RUNS / "missing_ngspice", [], program="ngspice-absent")


class SkewBench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        netlists = [NETLISTS / f"{cell}.spice" for cell in ARCS]
        cls.output = run_deck(BENCH, RUNS / "bench_tt", netlists)
        arcs = [(cell, name) for cell in ARCS for name in delay_names(cell)]
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
            values = list(pool.map(lambda arc: second_delay(*arc), arcs))
        cls.second = {cell: {} for cell in ARCS}
        for (cell, name), value in zip(arcs, values):
            cls.second[cell][name] = value

    def test_figures_are_slowest_minus_slowest(self):
        delays = check_output(self.output, list(ARCS))
        for cell in ARCS:
            print(f"{cell}_ps = {slowest_minus_slowest(cell, delays[cell]):.4f} at tt", file=sys.stderr)

    def test_second_deck_agrees(self):
        delays = check_output(self.output, list(ARCS))
        for cell in ARCS:
            self.assertEqual(disagreements(cell, delays[cell], self.second[cell]), [], cell)

    def test_factor_of_two_disagrees(self):
        delays = check_output(self.output, list(ARCS))
        for cell in ARCS:
            doubled = {name: 2 * value for name, value in delays[cell].items()}
            self.assertTrue(disagreements(cell, doubled, self.second[cell]), cell)

    def test_swapped_edges_disagree(self):
        delays = check_output(self.output, list(ARCS))
        for cell, first, second in (("MUX2I_X1", "s_rise_y_rise", "s_fall_y_fall"),
                                    ("TINV_X1", "a_rise_y_fall", "a_fall_y_rise"),
                                    ("TBUF_X8", "a_rise_y_rise", "a_fall_y_fall")):
            swapped = dict(delays[cell], **{first: delays[cell][second], second: delays[cell][first]})
            self.assertTrue(disagreements(cell, swapped, self.second[cell]), cell)


if __name__ == "__main__":
    unittest.main()
