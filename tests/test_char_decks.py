#!/usr/bin/env python3
"""Times one table point of every arc kind with the decks in tests/cases/char and compares it with the tt Liberty,
the disable arc at the first slew with the ss Liberty, and the energy of one arc at the top load with the ss Liberty."""

import collections
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys
import unittest

SOURCE = pathlib.Path(os.environ.get("IXSEL_SOURCE_DIR", pathlib.Path(__file__).resolve().parent.parent))
CASES = SOURCE / "tests" / "cases" / "char"
RUNS = SOURCE / "build" / "char_decks"

Corner = collections.namedtuple("Corner", "liberty models vdd temperature")
CORNERS = {
    "tt": Corner("build/lib/ixsel_tt.lib", "mos_tt", 1.2, 25),
    "ss": Corner("build/lib/ixsel_ss.lib", "mos_ss", 1.08, 125),
}

DELAY_RELATIVE = 0.03
DELAY_ABSOLUTE = 2e-12
CAPACITANCE_RELATIVE = 0.05
ENERGY_RELATIVE = 0.10
SETTLED_SHARE = 0.001

sys.path.insert(0, str(SOURCE / "scripts"))
from liberty_text import LibertyError, plain, read_liberty  # noqa: E402

# liberty_text reads only libraries in ns, pF and V, so energies are in pJ
Unit = collections.namedtuple("Unit", "name scale digits")
NS = Unit("ns", 1e-9, 5)
PF = Unit("pF", 1e-12, 6)
PJ = Unit("pJ", 1e-12, 7)

# Each edge of an arc lists the deck states that may give it. The table keeps the slowest.
Arc = collections.namedtuple("Arc", "deck cell related_pin timing_type when rise_states fall_states corner",
                             defaults=("tt",))
ARCS = {
    "mux2i_d0": Arc("mux2i_d0.sp", "MUX2I_X1", "D0", "combinational", "!S", ("d1lo", "d1hi"), ("d1lo", "d1hi")),
    "mux2i_s_d0lo": Arc("mux2i_s.sp", "MUX2I_X1", "S", "combinational", "!D0&D1", ("d0lo",), ("d0lo",)),
    "mux2i_s_d0hi": Arc("mux2i_s.sp", "MUX2I_X1", "S", "combinational", "D0&!D1", ("d0hi",), ("d0hi",)),
    "tinv_a": Arc("tinv_a.sp", "TINV_X1", "A", "combinational", None, ("enhi",), ("enhi",)),
    "tinv_enable": Arc("tinv_enable.sp", "TINV_X1", "EN", "three_state_enable", None, ("alo",), ("ahi",)),
    "tinv_disable": Arc("tinv_disable.sp", "TINV_X1", "EN", "three_state_disable", None, ("ahi",), ("alo",)),
}
DISABLE_ARC = Arc("tinv_disable_ss.sp", "TINV_X1", "EN", "three_state_disable", None, ("ahi",), ("alo",), "ss")
HOLD_SHARE = 0.1
CAPACITANCE_DECK = "tinv_y_cap.sp"
CAPACITANCE_STATES = ("alo", "ahi")
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
ENERGY_ARC = Arc("mux2i_d0_energy.sp", "MUX2I_X1", "D0", "combinational", "!S", ("d1lo", "d1hi"), ("d1lo", "d1hi"),
                 "ss")
TBUF_ENERGY_ARCS = (Arc("tbuf_energy.sp", "TBUF_X8", "EN", "three_state_enable", None, ("ahi",), ()),
                    Arc("tbuf_energy.sp", "TBUF_X8", "A", "combinational", None, ("enhi",), ()))
TBUF_ENERGY_RELATIVE = 0.05
ENERGY_NAMES = ("delay", "charge", "y", "leak_before", "leak_after")

MEASUREMENT = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def expected_names(deck):
    names = set()
    for arc in ARCS.values():
        if arc.deck == deck:
            for edge in TABLES:
                for state in getattr(arc, f"{edge}_states"):
                    names.update((f"delay_{edge}_{state}", f"slew_{edge}_{state}"))
    if deck == CAPACITANCE_DECK:
        names.update(f"cap_{edge}_{state}" for edge in TABLES for state in CAPACITANCE_STATES)
    if deck == DISABLE_ARC.deck:
        names.update(f"{name}_{edge}_{state}" for name in ("delay", "slew", "first", "held", "end") for edge in TABLES
                     for state in getattr(DISABLE_ARC, f"{edge}_states"))
    for arc in (ENERGY_ARC, *TBUF_ENERGY_ARCS):
        if deck == arc.deck:
            names.update(f"{name}_{edge}_{state}" for name in ENERGY_NAMES for edge in TABLES
                         for state in getattr(arc, f"{edge}_states"))
    return names


def deck_parameters(deck, *names):
    """The values in s or F of NAMES, which the deck's .param lines give in n or p."""
    text = (CASES / deck).read_text(encoding="utf-8")
    values = []
    for name in names:
        match = re.search(rf"^\.param\s.*\b{name}=([0-9.]+)([np])\b", text, re.M)
        if match is None:
            raise AssertionError(f"{deck}: no .param line with {name}=...n or {name}=...p")
        values.append(float(match.group(1)) * {"n": 1e-9, "p": 1e-12}[match.group(2)])
    return values


def deck_point(deck):
    """The slew in ns and the load in pF that the deck's .param line sets."""
    slew, load = deck_parameters(deck, "slew", "load")
    return round(slew / NS.scale, 9), round(load / PF.scale, 9)


def write_run_folder(deck, folder, corner):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise AssertionError("PDK_ROOT is not set")
    ngspice_folder = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    netlists = [SOURCE / "build" / "extracted" / f"{cell}.spice" for cell in ("MUX2I_X1", "TINV_X1", "TBUF_X8")]
    for required in [ngspice_folder / "models" / "cornerMOSlv.lib", *netlists]:
        if not required.is_file():
            raise AssertionError(f"missing {required}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    osdi = "".join(f"osdi '{ngspice_folder / 'osdi' / name}'\n"
                   for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))
    (folder / ".spiceinit").write_text("* written by tests/test_char_decks.py\nset num_threads=1\n" + osdi,
                                       encoding="utf-8")
    includes = "".join(f".include '{netlist}'\n" for netlist in netlists)
    (folder / "header.sp").write_text(
        "* written by tests/test_char_decks.py\n"
        f".lib '{ngspice_folder / 'models' / 'cornerMOSlv.lib'}' {CORNERS[corner].models}\n"
        f"{includes}.param vdd={CORNERS[corner].vdd}\n.temp {CORNERS[corner].temperature}\n", encoding="utf-8")
    shutil.copy(CASES / deck, folder / deck)


def run_deck(deck, names, corner="tt"):
    """{measurement: value in SI units} of a batch run of DECK in its own folder under build/, holding all NAMES."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise AssertionError("ngspice is not on PATH")
    folder = RUNS / corner / pathlib.Path(deck).stem
    write_run_folder(deck, folder, corner)
    with open(folder / "ngspice.out", "w", encoding="utf-8") as log:
        result = subprocess.run([ngspice, "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                check=False)
    log_name = os.path.relpath(folder / "ngspice.out", SOURCE)
    text = (folder / "ngspice.out").read_text(encoding="utf-8", errors="replace")
    if result.returncode != 0:
        raise AssertionError(f"{deck}: ngspice ended with {result.returncode}, see {log_name}")
    values = {}
    for line in text.splitlines():
        if "failed!" in line or re.search(r"\berror\b", line, re.I):
            raise AssertionError(f"{deck}: {line.strip()} (in {log_name})")
        match = MEASUREMENT.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = sorted(set(names) - values.keys())
    if missing:
        raise AssertionError(f"{deck}: no result for {', '.join(missing)} in {log_name}")
    return values


RESULTS = {}


def setUpModule():
    decks = {arc.deck: arc.corner for arc in [*ARCS.values(), DISABLE_ARC, ENERGY_ARC, *TBUF_ENERGY_ARCS]}
    decks[CAPACITANCE_DECK] = "tt"
    workers = min(len(os.sched_getaffinity(0)), len(decks))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {deck: pool.submit(run_deck, deck, expected_names(deck), corner)
                   for deck, corner in sorted(decks.items())}
    for deck, future in futures.items():
        try:
            RESULTS[deck] = future.result()
        except AssertionError as error:
            RESULTS[deck] = error


def results(deck):
    if isinstance(RESULTS.get(deck), AssertionError):
        raise RESULTS[deck]
    return RESULTS[deck]


def slowest_state(values, arc, edge):
    return max(getattr(arc, f"{edge}_states"), key=lambda state: values[f"delay_{edge}_{state}"])


def slowest(arc, edge):
    """(delay, slew, state) of the slowest state of ARC for an edge of Y, in s."""
    values = results(arc.deck)
    state = slowest_state(values, arc, edge)
    return values[f"delay_{edge}_{state}"], values[f"slew_{edge}_{state}"], state


def agrees(measured, table, relative, absolute=0.0):
    difference = abs(measured - table)
    return difference <= relative * abs(measured) or difference <= absolute


def settled(y_end, edge, vdd):
    rail = vdd if edge == "rise" else 0.0
    return abs(y_end - rail) <= SETTLED_SHARE * vdd


def energy(arc, values, edge, state):
    """The internal energy in J of an edge of Y in one state of the energy deck of ARC.

    This is the energy that the VDD source delivered up to the stop time, less the VDD leakage of the
    state before the input's 50% time and of the state after it, less C*VDD*V(Y at the stop time)
    when Y rises.
    """
    slew, load, start, stop = deck_parameters(arc.deck, "slew", "load", "start", "stop")
    vdd = CORNERS[arc.corner].vdd
    middle = start + slew / 0.6 / 2
    supply = -vdd * values[f"charge_{edge}_{state}"]
    leakage = vdd * (values[f"leak_before_{edge}_{state}"] * middle
                     + values[f"leak_after_{edge}_{state}"] * (stop - middle))
    load_charge = load * vdd * values[f"y_{edge}_{state}"] if edge == "rise" else 0.0
    return supply - leakage - load_charge


def compare_point(report, pair, state, measured, lookup, unit, relative, absolute=0.0):
    """Appends a line for PAIR to REPORT and returns whether MEASURED agrees with the Liberty value from LOOKUP."""
    deck = f"deck {measured / unit.scale:.{unit.digits}f} {unit.name} ({state})"
    try:
        value = lookup() * unit.scale
    except LibertyError as error:
        report.append(f"{pair}: {deck}, {error} FAIL")
        return False
    good = agrees(measured, value, relative, absolute)
    report.append(f"{pair}: {deck}, Liberty {value / unit.scale:.{unit.digits}f} {unit.name}, "
                  f"{(value - measured) / measured * 100:+.1f}% {'ok' if good else 'FAIL'}")
    return good


def compare_arc(library, arc, report):
    """Appends a line for every pair of ARC to REPORT and returns whether each agrees within 3% or 2 ps."""
    slew, load = deck_point(arc.deck)
    when = f" when {arc.when}" if arc.when else ""
    outcomes = []
    for edge, tables in TABLES.items():
        delay, transition, state = slowest(arc, edge)
        for table, measured in zip(tables, (delay, transition)):
            pair = f"{arc.cell} {arc.related_pin} to Y {arc.timing_type}{when} {table} at {slew:g} ns, {load:g} pF"
            lookup = lambda table=table: library.arc_table("timing", table, arc.cell, "Y", arc.related_pin, arc.when,
                                                           arc.timing_type).point(slew, load)
            outcomes.append(compare_point(report, pair, state, measured, lookup, NS, DELAY_RELATIVE, DELAY_ABSOLUTE))
    return outcomes


def compare_energy(library, arc, values, report, relative=ENERGY_RELATIVE):
    """Appends a line for each edge of Y that ARC has states for to REPORT and returns whether each agrees
    within RELATIVE.

    Each edge takes the slowest state, as the Liberty does, and fails when Y has not settled.
    """
    slew, load = deck_point(arc.deck)
    vdd = CORNERS[arc.corner].vdd
    when = f" when {arc.when}" if arc.when else ""
    outcomes = []
    for edge in TABLES:
        if not getattr(arc, f"{edge}_states"):
            continue
        state = slowest_state(values, arc, edge)
        table = f"{edge}_power"
        pair = f"{arc.cell} {arc.related_pin} to Y{when} {table} at {arc.corner}, {slew:g} ns, {load:g} pF"
        others = ", ".join(f"{energy(arc, values, edge, other) / PJ.scale:.{PJ.digits}f} pJ ({other})"
                           for other in getattr(arc, f"{edge}_states") if other != state)
        if others:
            report.append(f"{pair}: other states {others}")
        y_end = values[f"y_{edge}_{state}"]
        if not settled(y_end, edge, vdd):
            report.append(f"{pair}: Y ends at {y_end:.6f} V ({state}), more than {SETTLED_SHARE:.1%} of VDD "
                          "from its rail FAIL")
            outcomes.append(False)
            continue
        lookup = lambda table=table: library.arc_table("internal_power", table, arc.cell, "Y", arc.related_pin,
                                                       arc.when).point(slew, load)
        outcomes.append(compare_point(report, pair, state, energy(arc, values, edge, state), lookup, PJ, relative))
    return outcomes


def read_corner_liberty(corner):
    """(library, None) of the Liberty of CORNER, or (None, error)."""
    path = CORNERS[corner].liberty
    try:
        # the short name when run from the project root, as ctest does
        return read_liberty(path if pathlib.Path.cwd() == SOURCE.resolve() else SOURCE / path), None
    except LibertyError as error:
        return None, error


def check_report(test, error, compare):
    """Fails TEST with ERROR, the Liberty's read error, or with the FAIL lines of the report that COMPARE
    appends to, after printing that report."""
    if error:
        test.fail(str(error))
    report = []
    outcomes = compare(report)
    print("\n".join(report))
    if not all(outcomes):
        test.fail("\n".join(line for line in report if line.endswith("FAIL")))


class CompareWithLiberty(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.library, cls.error = read_corner_liberty("tt")

    def check_arc(self, name):
        check_report(self, self.error, lambda report: compare_arc(self.library, ARCS[name], report))

    def test_mux2i_d0(self):
        self.check_arc("mux2i_d0")

    def test_mux2i_s_when_not_d0_and_d1(self):
        self.check_arc("mux2i_s_d0lo")

    def test_mux2i_s_when_d0_and_not_d1(self):
        self.check_arc("mux2i_s_d0hi")

    def test_tinv_a(self):
        self.check_arc("tinv_a")

    def test_tinv_enable(self):
        self.check_arc("tinv_enable")

    def test_tinv_disable(self):
        self.check_arc("tinv_disable")

    def test_tinv_y_capacitance(self):
        if self.error:
            self.fail(str(self.error))
        values = results(CAPACITANCE_DECK)
        rise = [values[f"cap_rise_{state}"] for state in CAPACITANCE_STATES]
        fall = [values[f"cap_fall_{state}"] for state in CAPACITANCE_STATES]
        expected = {"rise_capacitance": sum(rise) / len(rise), "fall_capacitance": sum(fall) / len(fall),
                    "capacitance": sum(rise + fall) / len(rise + fall)}
        report = []
        for name, measured in expected.items():
            lookup = lambda name=name: self.library.pin_number("TINV_X1", "Y", name)
            compare_point(report, f"TINV_X1 Y {name} with EN low", "both states of A", measured, lookup, PF,
                          CAPACITANCE_RELATIVE)
        print("\n".join(report))
        bad = [line for line in report if line.endswith("FAIL")]
        if bad:
            self.fail("\n".join(bad))

    def test_tinv_y_three_state(self):
        if self.error:
            self.fail(str(self.error))
        self.assertEqual(plain(self.library.pin_attribute("TINV_X1", "Y", "three_state")), "!EN")


def compare_disable(library, arc, values, report):
    """Appends a line for every pair of ARC to REPORT and returns whether each agrees within 3% or 2 ps.

    The deck's delay and transition run to the last 10% crossing of the held current, which must end
    below 10% of its value before the edge. The first crossing is reported beside them.
    """
    slew, load = deck_point(arc.deck)
    outcomes = []
    for edge, tables in TABLES.items():
        for state in getattr(arc, f"{edge}_states"):
            pair = f"{arc.cell} {arc.related_pin} to Y {arc.timing_type} at {arc.corner}, {slew:g} ns ({state})"
            held, end = values[f"held_{edge}_{state}"], values[f"end_{edge}_{state}"]
            report.append(f"{pair}: first 10% crossing {values[f'first_{edge}_{state}'] / NS.scale:.5f} ns, "
                          f"last {values[f'delay_{edge}_{state}'] / NS.scale:.5f} ns")
            if not end / held < HOLD_SHARE:
                report.append(f"{pair}: the held current ends at {end / held:.1%} of its value before the edge FAIL")
                outcomes.append(False)
                continue
            for table, name in zip(tables, ("delay", "slew")):
                lookup = lambda table=table: library.arc_table("timing", table, arc.cell, "Y", arc.related_pin, arc.when,
                                                               arc.timing_type).point(slew, load)
                outcomes.append(compare_point(report, f"{arc.cell} {arc.related_pin} to Y {arc.timing_type} {table} at "
                                              f"{arc.corner}, {slew:g} ns", state, values[f"{name}_{edge}_{state}"],
                                              lookup, NS, DELAY_RELATIVE, DELAY_ABSOLUTE))
    return outcomes


class DisableAtFirstSlew(unittest.TestCase):
    def test_tinv_disable_ss(self):
        library, error = read_corner_liberty("ss")
        check_report(self, error,
                     lambda report: compare_disable(library, DISABLE_ARC, results(DISABLE_ARC.deck), report))


class EnergyAtTopLoad(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.library, cls.error = read_corner_liberty("ss")

    def test_mux2i_d0(self):
        check_report(self, self.error,
                     lambda report: compare_energy(self.library, ENERGY_ARC, results(ENERGY_ARC.deck), report))


class TbufEnergyAtTopLoad(unittest.TestCase):
    """TBUF_X8's rising energy at 2.4 pF, where the supply's charge is most sensitive to the time step."""

    @classmethod
    def setUpClass(cls):
        cls.library, cls.error = read_corner_liberty("tt")

    def check(self, arc):
        check_report(self, self.error, lambda report: compare_energy(self.library, arc, results(arc.deck), report,
                                                                     TBUF_ENERGY_RELATIVE))

    def test_en_rise(self):
        self.check(TBUF_ENERGY_ARCS[0])

    def test_a_rise(self):
        self.check(TBUF_ENERGY_ARCS[1])


class ReaderCases(unittest.TestCase):
    def assert_error(self, call, *texts):
        with self.assertRaises(LibertyError) as caught:
            call()
        for text in texts:
            self.assertIn(text, str(caught.exception))

    def test_garbled_file(self):
        self.assert_error(lambda: read_liberty(CASES / "garbled.lib"), "garbled.lib:13",
                          "arguments should be separated by ','")

    def test_table_with_a_point_missing(self):
        library = read_liberty(CASES / "point_missing.lib")
        self.assert_error(lambda: library.arc_table("timing", "cell_rise", "MUX2I_X1", "Y", "D0", "!S",
                                                    "combinational").point(0.0966, 0.039),
                          "point_missing.lib", "cell_rise", "8 values in rows of 3, 2, 3 for a table of 3 by 3")

    def test_slew_missing_from_the_index(self):
        library = read_liberty(CASES / "point_missing.lib")
        self.assert_error(lambda: library.arc_table("timing", "cell_fall", "MUX2I_X1", "Y", "D0", "!S",
                                                    "combinational").point(0.174, 0.039),
                          "point_missing.lib", "cell_fall", "no slew 0.174")

    def test_missing_group(self):
        library = read_liberty(CASES / "swapped_edge.lib")
        self.assert_error(lambda: library.arc_table("timing", "cell_rise", "MUX2I_X1", "Y", "S", "!D0&D1",
                                                    "combinational"),
                          "swapped_edge.lib", "0 groups of timing of cell MUX2I_X1 from S to Y")
        self.assert_error(lambda: library.arc_table("timing", "rise_transition", "MUX2I_X1", "Y", "D1", "S",
                                                    "combinational"),
                          "swapped_edge.lib", "0 groups of rise_transition")
        self.assert_error(lambda: library.pin_number("TINV_X1", "Y", "capacitance"),
                          "swapped_edge.lib", "no cell TINV_X1")

    def test_swapped_edge_does_not_match(self):
        library = read_liberty(CASES / "swapped_edge.lib")
        arc = ARCS["mux2i_d0"]
        self.assertAlmostEqual(library.arc_table("timing", "cell_rise", "MUX2I_X1", "Y", "D0", "!S",
                                                 "combinational").point(0.174, 0.039), 0.2566)
        self.assertAlmostEqual(library.arc_table("timing", "cell_rise", "MUX2I_X1", "Y", "D1", "S",
                                                 "combinational").point(0.174, 0.039), 0.3216)
        report = []
        outcomes = compare_arc(library, arc, report)
        print("\n".join(report))
        self.assertEqual(outcomes, [False] * 4)


class EnergyCases(unittest.TestCase):
    def compare(self, name, values=None):
        report = []
        outcomes = compare_energy(read_liberty(CASES / name), ENERGY_ARC, values or results(ENERGY_ARC.deck), report)
        print("\n".join(report))
        return outcomes

    def test_swapped_edges_do_not_match(self):
        self.assertEqual(self.compare("swapped_energy.lib"), [False, False])

    def test_twice_the_energy_does_not_match(self):
        self.assertEqual(self.compare("doubled_energy.lib"), [False, False])

    def test_unsettled_output_fails(self):
        values = dict(results(ENERGY_ARC.deck))
        vdd = CORNERS[ENERGY_ARC.corner].vdd
        for state in ENERGY_ARC.rise_states:
            values[f"y_rise_{state}"] = vdd * (1 - 1.1 * SETTLED_SHARE)
        for state in ENERGY_ARC.fall_states:
            values[f"y_fall_{state}"] = vdd * 1.1 * SETTLED_SHARE
        library, error = read_corner_liberty("ss")
        self.assertIsNone(error)
        report = []
        self.assertEqual(compare_energy(library, ENERGY_ARC, values, report), [False, False])
        self.assertIn("more than 0.1% of VDD from its rail FAIL", report[-1])


class StubTable:
    def __init__(self, value):
        self.value = value

    def point(self, slew, load):
        return self.value


class StubLibrary:
    """Answers every timing table of a disable arc with the value of its table name, in ns."""

    def __init__(self, **values):
        self.values = values

    def arc_table(self, group, table, cell, pin, related_pin, when, timing_type):
        return StubTable(self.values[table])


DISABLE_VALUES = {"held_rise_ahi": -30e-6, "end_rise_ahi": 1e-10, "delay_rise_ahi": 13.3e-12,
                  "slew_rise_ahi": 14.1e-12, "first_rise_ahi": 13.3e-12,
                  "held_fall_alo": 20e-6, "end_fall_alo": 1e-10, "delay_fall_alo": 56.4e-12,
                  "slew_fall_alo": 22.9e-12, "first_fall_alo": -15.4e-12}


class DisableCases(unittest.TestCase):
    def compare(self, values=DISABLE_VALUES, **tables):
        ns = {"cell_rise": 0.0133, "rise_transition": 0.0141, "cell_fall": 0.0564, "fall_transition": 0.0229}
        ns.update(tables)
        report = []
        outcomes = compare_disable(StubLibrary(**ns), DISABLE_ARC, values, report)
        print("\n".join(report))
        return outcomes, report

    def test_liberty_at_the_last_crossing_matches(self):
        self.assertEqual(self.compare()[0], [True] * 4)

    def test_liberty_at_the_first_crossing_does_not_match(self):
        self.assertEqual(self.compare(cell_fall=-0.01535, fall_transition=0.00013)[0], [True, True, False, False])

    def test_just_past_two_picoseconds_does_not_match(self):
        self.assertEqual(self.compare(cell_fall=0.0564 + 0.0021, fall_transition=0.0229 - 0.0021)[0],
                         [True, True, False, False])
        self.assertEqual(self.compare(cell_rise=0.0133 + 0.0019, rise_transition=0.0141 - 0.0019)[0], [True] * 4)

    def test_current_that_does_not_fall_for_good_fails(self):
        values = dict(DISABLE_VALUES, end_fall_alo=0.1001 * DISABLE_VALUES["held_fall_alo"],
                      end_rise_ahi=0.0999 * DISABLE_VALUES["held_rise_ahi"])
        outcomes, report = self.compare(values)
        self.assertEqual(outcomes, [True, True, False])
        self.assertIn("ends at 10.0% of its value before the edge FAIL", report[-1])

    def test_missing_value_fails(self):
        values = dict(DISABLE_VALUES)
        del values["end_fall_alo"]
        with self.assertRaises(KeyError):
            self.compare(values)


class DeckRuns(unittest.TestCase):
    def test_measurement_that_fails(self):
        with self.assertRaises(AssertionError) as caught:
            run_deck("no_edge.sp", ["delay_rise_enlo"])
        self.assertIn("no_edge.sp", str(caught.exception))
        self.assertIn("delay_rise_enlo", str(caught.exception))

    def test_result_missing(self):
        with self.assertRaises(AssertionError) as caught:
            run_deck("tinv_a.sp", ["delay_rise_enhi", "delay_rise_enlo"])
        self.assertIn("tinv_a.sp: no result for delay_rise_enlo", str(caught.exception))


class Tolerances(unittest.TestCase):
    def test_delay_limits(self):
        self.assertTrue(agrees(0.300e-9, 0.3089e-9, DELAY_RELATIVE, DELAY_ABSOLUTE))
        self.assertFalse(agrees(0.300e-9, 0.3091e-9, DELAY_RELATIVE, DELAY_ABSOLUTE))
        self.assertTrue(agrees(0.010e-9, 0.0119e-9, DELAY_RELATIVE, DELAY_ABSOLUTE))
        self.assertFalse(agrees(0.010e-9, 0.0121e-9, DELAY_RELATIVE, DELAY_ABSOLUTE))

    def test_factor_of_two(self):
        self.assertFalse(agrees(0.300e-9, 0.600e-9, DELAY_RELATIVE, DELAY_ABSOLUTE))
        self.assertFalse(agrees(0.300e-9, 0.150e-9, DELAY_RELATIVE, DELAY_ABSOLUTE))
        self.assertFalse(agrees(1.76e-15, 3.52e-15, CAPACITANCE_RELATIVE))

    def test_capacitance_limit(self):
        self.assertTrue(agrees(2.000e-15, 2.099e-15, CAPACITANCE_RELATIVE))
        self.assertFalse(agrees(2.000e-15, 2.101e-15, CAPACITANCE_RELATIVE))

    def test_energy_limit(self):
        self.assertTrue(agrees(5.00e-15, 5.49e-15, ENERGY_RELATIVE))
        self.assertFalse(agrees(5.00e-15, 5.51e-15, ENERGY_RELATIVE))
        self.assertTrue(agrees(5.00e-15, 4.51e-15, ENERGY_RELATIVE))
        self.assertFalse(agrees(5.00e-15, 4.49e-15, ENERGY_RELATIVE))
        self.assertFalse(agrees(5.00e-15, 10.0e-15, ENERGY_RELATIVE))
        self.assertFalse(agrees(5.00e-15, 2.50e-15, ENERGY_RELATIVE))

    def test_tbuf_energy_limit(self):
        self.assertTrue(agrees(23.0e-15, 24.14e-15, TBUF_ENERGY_RELATIVE))
        self.assertFalse(agrees(23.0e-15, 24.16e-15, TBUF_ENERGY_RELATIVE))
        self.assertTrue(agrees(23.0e-15, 21.86e-15, TBUF_ENERGY_RELATIVE))
        self.assertFalse(agrees(23.0e-15, 21.84e-15, TBUF_ENERGY_RELATIVE))

    def test_settled_limit(self):
        self.assertTrue(settled(1.08 - 0.00107, "rise", 1.08))
        self.assertFalse(settled(1.08 - 0.00109, "rise", 1.08))
        self.assertTrue(settled(0.00107, "fall", 1.08))
        self.assertFalse(settled(0.00109, "fall", 1.08))


if __name__ == "__main__":
    unittest.main()
