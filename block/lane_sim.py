#!/usr/bin/env python3
"""Simulates the routed ser16x4 lane with Icarus Verilog and its delays from OpenSTA (block/tb_ser16x4_lane.v).

OpenSTA writes the SDF of the netlist at tt with the routed parasitics, the kit's typical Liberty and
ours. The testbench then runs with the kit's Verilog models and ours, and every run has its own folder.
"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

SOURCE = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(SOURCE / "scripts"))
from text_files import read_text, write_text  # noqa: E402

ROUTED = SOURCE / "build" / "block" / "results" / "ihp-sg13g2" / "ser16x4_lane" / "base"
NETLIST = ROUTED / "6_final.v"
SPEF = ROUTED / "6_final.spef"
RUNS = SOURCE / "build" / "lane_sim"
TESTBENCH = SOURCE / "block" / "tb_ser16x4_lane.v"
SDC = SOURCE / "block" / "ser16x4_lane.sdc"
CELL_VERILOG = SOURCE / "build" / "verilog"
CELL_LIBERTY = SOURCE / "build" / "lib" / "ixsel_tt.lib"
KIT_VERILOG = ("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
               "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")
KIT_LIBERTY = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
DESIGN = "ser16x4_lane"
TOOLS = ("sta", "iverilog", "vvp")

# five starts (power-up and the four select states), 127 words of four bits each
EXPECTED_BITS = 5 * 127 * 4

STA_DONE = "lane_sim: sdf written"
BITS = re.compile(r"lane_sim: (\d+) bits compared")
COMPILE_ALLOWED = re.compile(r"(.+):(\d+): (sorry: ifnone with an edge-sensitive path is not supported\."
                             r"|warning: Timing checks are not supported\.( Delayed reference and data signals "
                             r"become copies of the original reference and data signals\.)?)")
RUN_ALLOWED = re.compile(r"SDF WARNING: .+:\d+: TIMINGCHECK not supported\."
                         r"|lane_sim: .*"
                         r"|.+:\d+: \$finish called at \d+ \(1ps\)")
TESTBENCH_FAILURE = re.compile(r"FATAL: .+:\d+: FAIL at .*|Time: \d+ +Scope: .*")
INTERCONNECT = re.compile(r"\s*\(INTERCONNECT (\S+) (\S+) (.*)\)\s*$")
SDF_HEADER_TRIPLES = re.compile(r"\s*\((VOLTAGE|PROCESS|TEMPERATURE) .*\)\s*$")
NUMBER = re.compile(r"-?\d+(\.\d+)?")


class LaneSimError(Exception):
    pass


def environment_path(name, relative, what):
    root = os.environ.get(name)
    if not root:
        raise LaneSimError(f"{name} is not set, so the {what} cannot be found")
    path = pathlib.Path(root) / relative
    if not path.is_file():
        raise LaneSimError(f"{path}: no {what}")
    return path


def inputs(netlist, spef):
    """Every file that the run reads, after checking that each exists."""
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise LaneSimError(f"the tool {tool} is not on PATH")
    if not netlist.is_file():
        raise LaneSimError(f"{netlist}: no netlist")
    if spef is not None and not spef.is_file():
        raise LaneSimError(f"{spef}: no parasitics")
    for path, what in ((TESTBENCH, "testbench"), (SDC, "constraints"), (CELL_LIBERTY, "Liberty of our cells")):
        if not path.is_file():
            raise LaneSimError(f"{path}: no {what}")
    cell_verilog = sorted(CELL_VERILOG.glob("*.v"))
    if not cell_verilog:
        raise LaneSimError(f"{CELL_VERILOG}: no Verilog of our cells")
    kit_verilog = [environment_path("PDK_ROOT", relative, "kit's Verilog model") for relative in KIT_VERILOG]
    kit_liberty = environment_path("FLOW_HOME", KIT_LIBERTY, "platform's typical Liberty")
    return cell_verilog, kit_verilog, kit_liberty


def run_tool(command, run, log_name):
    try:
        result = subprocess.run(command, cwd=run, capture_output=True, text=True, check=False)
    except OSError as error:
        raise LaneSimError(f"cannot run {command[0]} ({error.strerror})") from None
    text = result.stdout + result.stderr
    write_text(str(run / log_name), text)
    return result.returncode, text


def tail(text, count=5):
    return "\n".join(text.splitlines()[-count:])


# SDF from OpenSTA

def write_sdf(run, netlist, spef, kit_liberty):
    script = ["# lane_sta.tcl: written by block/lane_sim.py",
              f"read_liberty {{{kit_liberty}}}",
              f"read_liberty {{{CELL_LIBERTY}}}",
              f"read_verilog {{{netlist}}}",
              f"link_design {DESIGN}",
              f"read_sdc {{{SDC}}}",
              "set_propagated_clock [all_clocks]"]
    if spef is not None:
        script.append(f"read_spef {{{spef}}}")
    script += ["write_sdf -include_typ -no_timestamp -no_version -digits 4 lane_sta.sdf",
               f'puts "{STA_DONE}"', ""]
    write_text(str(run / "lane_sta.tcl"), "\n".join(script))
    status, text = run_tool(["sta", "-no_init", "-no_splash", "-exit", "lane_sta.tcl"], run, "sta.log")
    lines = text.splitlines()
    problems = [line for line in lines if re.match(r"\s*(Error|Warning)\b", line)]
    if problems:
        raise LaneSimError("sta: " + "; ".join(problems[:5]))
    if status != 0 or STA_DONE not in lines:
        raise LaneSimError(f"sta exited with {status} before it wrote the SDF; sta.log ends with:\n{tail(text)}")
    return run / "lane_sta.sdf"


def simulator_sdf(sdf, run):
    """The SDF without what Icarus Verilog cannot take, and a note on each part left out.

    Icarus Verilog cannot choose a value from the header's min::max pairs, and it cannot put an
    interconnect delay on a net with several drivers (the trim node of the lane clock).
    """
    lines = read_text(sdf, LaneSimError, "SDF").splitlines()
    sources = {}
    for line in lines:
        match = INTERCONNECT.match(line)
        if match:
            sources.setdefault(match.group(2), []).append(match.group(3))
    shared = {load: delays for load, delays in sources.items() if len(delays) > 1}
    if not sources or not any("(IOPATH " in line for line in lines):
        raise LaneSimError(f"{sdf}: no interconnect or cell delays")

    kept = []
    for line in lines:
        match = INTERCONNECT.match(line)
        if SDF_HEADER_TRIPLES.match(line) or (match and match.group(2) in shared):
            continue
        kept.append(line)
    write_text(str(run / "lane_sim.sdf"), "\n".join(kept) + "\n")

    notes = []
    for load, delays in sorted(shared.items()):
        largest = max(abs(float(number.group())) for text in delays for number in NUMBER.finditer(text))
        notes.append(f"lane_sim: {len(delays)} interconnect delays into {load} left out, a net with several "
                     f"drivers (largest {largest:.4f} ns)")
    return run / "lane_sim.sdf", notes


# Icarus Verilog

def module_at(path, line_number):
    """The module that holds line LINE_NUMBER of a Verilog file."""
    name = None
    for number, line in enumerate(read_text(path, LaneSimError, "Verilog model").splitlines(), start=1):
        if number > line_number:
            break
        match = re.match(r"\s*module\s+(\w+)", line)
        if match:
            name = match.group(1)
    return name


def check_compile(text, netlist_text):
    """Fails on a message other than the kit models' known ones, or on a dropped path of a cell in the netlist."""
    for line in text.splitlines():
        match = COMPILE_ALLOWED.fullmatch(line.strip())
        if not match:
            raise LaneSimError(f"iverilog: {line.strip()}")
        if match.group(3).startswith("sorry"):
            cell = module_at(match.group(1), int(match.group(2)))
            if cell is None or re.search(rf"\b{cell}\b", netlist_text):
                raise LaneSimError(f"iverilog drops a module path of {cell or 'an unknown module'}: {line.strip()}")


def check_run(status, text):
    """The summary lines of a simulation that passed, or the reason why it did not.

    A line that the testbench and the simulator are not known to print fails first, because an SDF
    that did not load can make the testbench fail for another reason.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        if not (RUN_ALLOWED.fullmatch(line) or TESTBENCH_FAILURE.fullmatch(line)):
            raise LaneSimError(f"vvp: {line}")
    failures = [line for line in lines if line.startswith("FATAL: ")]
    if failures:
        raise LaneSimError(failures[0][failures[0].index("FAIL at ") + len("FAIL "):])
    if status != 0:
        raise LaneSimError(f"vvp exited with {status}; its output ends with:\n{tail(text)}")
    counts = [int(match.group(1)) for match in map(BITS.fullmatch, lines) if match]
    if not counts:
        raise LaneSimError("the simulation printed no count of bits compared")
    if counts[-1] < EXPECTED_BITS:
        raise LaneSimError(f"the simulation compared {counts[-1]} bits, expected {EXPECTED_BITS}")
    return [line for line in lines if line.startswith("lane_sim: ")]


def simulate(run, netlist, sdf, cell_verilog, kit_verilog):
    netlist_text = read_text(netlist, LaneSimError, "netlist")
    command = ["iverilog", "-g2005", "-gspecify", "-ginterconnect", "-o", "lane.vvp", str(TESTBENCH), str(netlist),
               *map(str, cell_verilog), *map(str, kit_verilog)]
    status, text = run_tool(command, run, "iverilog.log")
    if status != 0:
        raise LaneSimError(f"iverilog exited with {status}; iverilog.log ends with:\n{tail(text)}")
    check_compile(text, netlist_text)
    status, text = run_tool(["vvp", "-n", "lane.vvp", f"+sdf={sdf.name}"], run, "vvp.log")
    return check_run(status, text)


def run_folder(name):
    if name:
        run = pathlib.Path(name)
        if run.exists() and any(run.iterdir()):
            raise LaneSimError(f"{run}: the run folder is not empty")
        run.mkdir(parents=True, exist_ok=True)
        return run.resolve()
    RUNS.mkdir(parents=True, exist_ok=True)
    return pathlib.Path(tempfile.mkdtemp(prefix="run_", dir=RUNS))


def main(argv):
    parser = argparse.ArgumentParser(description="Simulate the routed ser16x4 lane against a PRBS7 word stream.")
    parser.add_argument("netlist", nargs="?", help="netlist of the lane (default: the routed one of make block)")
    parser.add_argument("--spef", help="parasitics of the netlist (default: the routed ones, with the routed netlist)")
    parser.add_argument("--no-spef", action="store_true", help="take the delays from the Liberty pin loads alone")
    parser.add_argument("--run", help="run folder (default: a new folder under build/lane_sim)")
    args = parser.parse_args(argv[1:])

    try:
        netlist = pathlib.Path(args.netlist).resolve() if args.netlist else NETLIST
        if args.spef and args.no_spef:
            raise LaneSimError("--spef and --no-spef exclude each other")
        if args.spef:
            spef = pathlib.Path(args.spef).resolve()
        elif args.no_spef:
            spef = None
        elif netlist == NETLIST:
            spef = SPEF
        else:
            raise LaneSimError(f"{netlist}: name its parasitics with --spef FILE, or run with --no-spef")
        cell_verilog, kit_verilog, kit_liberty = inputs(netlist, spef)
        run = run_folder(args.run)
        print(f"lane_sim: run folder {run}")
        print(f"lane_sim: netlist {netlist}")
        print(f"lane_sim: parasitics {spef if spef else 'none'}")
        sdf = write_sdf(run, netlist, spef, kit_liberty)
        sdf, notes = simulator_sdf(sdf, run)
        print("\n".join(notes + simulate(run, netlist, sdf, cell_verilog, kit_verilog)))
    except LaneSimError as error:
        print(f"lane_sim: FAIL: {error}")
        return 1
    print("lane_sim: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
