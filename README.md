# ixsel

ixsel is a library of selector and three-state cells for the IHP SG13G2 kit, and the C++17 generator
`ixsel` that draws them. The cells serve the CMOS half of a serialiser, and a chip team places them in
rows beside the kit's sg13g2_stdcell and routes them with OpenROAD. Every cell is made from a short
spec under cells/. The generator builds the cell's netlist, places and routes it with z3 on rules
read from the kit, and writes the layout, schematic, LEF and Verilog from the same data. Every shape
comes from the cell template, the rule table and the solvers, and no kit cell is copied. The Liberty
views at the tt and ss corners come from our own ngspice runs on the netlists that `signoff extract`
writes from the layouts. Release 1 holds MUX2I_X1 and TINV_X1, and release 2 so far TBUF_X8.

## Set-up

On a fresh machine, two commands build the library and pass the tests.

```
make
make check
```

`make` builds the library from source: a venv with z3-solver, the program, every cell, the
extracted netlists, the Liberty views and the width report, all under build/. `make check` builds
what is missing, routes the release 1 block, writes the release and block reports, runs the unit
tests and `signoff run signoff/ixsel.toml`, prints the pending list, and fails when a test or the
sign-off fails. .ci/run installs the Debian
packages that the build uses and then runs `make` and `make check`.

The project needs the `signoff` command, ngspice, OpenROAD with OpenSTA (`openroad`, `sta`), Icarus
Verilog 12 or later, OpenROAD-flow-scripts under the folder that FLOW_HOME names, and the kit under
the folder that PDK_ROOT names. These come with the machine and are used where they lie. `make` stops at once when PDK_ROOT is not set or is not a folder. Only the
last line of `signoff run`, SIGNOFF PASS, means that the library is signed off. SIGNOFF OPEN means
that everything that failed stands on the pending list.

| command | does |
| --- | --- |
| `make` | builds the venv, the program, every cell in CELLS (several at once, one worker a core) and build/reports/cells.md |
| `make cell CELL=NAME` | regenerates the views of one cell, and leaves the Liberty as it was |
| `make extract` | writes build/extracted/CELL.spice with `signoff extract` |
| `make liberty` | characterises every cell at tt and ss with `ixsel char`: build/lib/ixsel_tt.lib, build/lib/ixsel_ss.lib, the Verilog with specify delays and build/reports/characterisation.md |
| `make views` | copies the built CDL, LEF, Liberty, Verilog and reports over the committed cdl/, lef/, lib/, verilog/ and reports/ |
| `make report` | writes build/reports/cells.md from the built LEFs and the kit's LEF |
| `make release-report` | runs the skew bench once with `signoff sim` and writes build/reports/release1.md, our cells beside the kit's |
| `make block` | places and routes one ser16x4 lane with OpenROAD-flow-scripts into build/block/ |
| `make lane-sim` | simulates the routed lane bit by bit with Icarus Verilog |
| `make block-report` | writes build/reports/block.md: area, wire length, slack at tt and ss and the flow's wall time of each file in BLOCK_TIMES (build/block/flow_time.toml unless given) |
| `make datasheets` | writes build/datasheet/CELL.pdf, one A4 page a cell, from the built views and the skew values of `make release-report` |
| `make drives` | builds the drive cases of tests/cases/drives with the default limits, judges the routed ones with drc and the routability test, and writes build/reports/units.md |
| `make resolve` | runs the independent placement check of check/ and writes build/reports/resolve.md |
| `make routability` | routes the built cells in a dense block beside kit cells with OpenROAD |
| `make check` | runs ctest and `signoff run signoff/ixsel.toml`, then prints signoff/pending |

One cell is built with `build/ixsel build --spec cells/CELL.toml --out build`, which writes its views
under build/cdl, build/gds, build/lef, build/verilog, build/geometry and build/reports. A failed build
leaves the earlier views of that cell as they were.

## Characterisation

`ixsel char` simulates each extracted cell with ngspice at tt (mos_tt, 1.20 V, 25 °C) and ss (mos_ss,
1.08 V, 125 °C) on the kit's 7×7 index grids, one ngspice run a worker and one worker a core. It
writes one `when` for each condition under which an input controls Y, and each table keeps the
slowest side state that its `when` allows. Three-state cells get enable and disable arcs from EN and
Y's capacitance with the driver off. Every input has its capacitance, every state its leakage, and
every arc its rise and fall energy. The Verilog specify delays are the tt table values at the middle
grid point, rounded to 1 ps. doc/characterisation.rst gives the definition of every figure.

A failed ngspice run, a failed measure or a missing value stops the characterisation with the cell's
name, and the earlier Liberty and Verilog then stay. Each run's deck and output stay in
build/char/workerN/. build/reports/characterisation.md gives the transient count and the CPU seconds
of every cell at each corner.

## Release 1 block

block/ holds one lane of the serialiser ser16x4 in structural Verilog: retiming flip-flops on both
word-clock edges, a lane clock with TINV_X1 trim legs, two select flip-flops that count in Gray order
on opposite lane-clock edges, a tree of three MUX2I_X1, a TINV_X1 pre-driver and a TBUF_X8 output
driver.
doc/ser16x4.rst describes it. `make block` takes it through OpenROAD-flow-scripts on the ihp-sg13g2
platform with the built LEF, Liberty and GDS, and signoff's routed check runs DRC and LVS on the
result. `make lane-sim` simulates the routed netlist with delays from OpenSTA against a PRBS7 word
stream, from every start state of its count, and fails on any wrong bit. reports/block.md gives the
block's area, wire length and slack at tt and ss, and the flow's wall time.

## Datasheets

`make datasheets` writes build/datasheet/CELL.pdf, a datasheet of one A4 page, for every cell in
CELLS. `make check` builds the datasheets too, so CI shows that they still build. The page gives the
cell's function and a truth table from the Liberty function and three_state. It lists the pins with
their direction and capacitance from the tt Liberty, where a three-state output's capacitance is
taken with the driver off. A picture of the layout from build/gds in the kit's layer colours gives
the width in sites beside the kit's nearest cell. A double-height cell such as TBUF_X8 is drawn at
the same picture height as a single-height one, so at half the scale, and its area is given beside
the kit cell's because its sites are two rows high. Delay and output slew are plotted against load at
the middle slew of the grid for every arc at tt and ss, and a table gives them at the first, middle
and last load. The leakage of every state, the internal energy of every arc and the skew figure of
the skew bench at both corners follow, with the bench's load of 10 fF per unit of drive. The footer names the commit and the command that made the
page.

scripts/datasheet.py draws the page with matplotlib from Debian's python3-matplotlib 3.10, which
.ci/run installs, so it runs under /usr/bin/python3 (DATASHEET_PYTHON). The layout is drawn by
scripts/datasheet_layout.py under PYTHON_EXE, which has the klayout module. A missing or garbled
Liberty, GDS or LEF stops the script with the file's name and leaves no PDF.

## Drives above X1

A stacked output at Xn is n legs, copies of the X1 stack with their own inner nodes, and the z3
placement places units: a leg, a mirrored pair of legs, or a device of several fingers, as
doc/template.rst describes. TBUF_X8, at double height, is the first cell above X1 in the library. The
drive cases under
tests/cases/drives (TINV_X2, TINV_X4, MUX2I_X2, MUX2I_X4 and the output shapes of TBUF_X8 and
TBUF_X16, all at single height) are built by `make drives`, which `make check` runs, with the default
count limits of a cell spec. A routed case faces signoff's drc on a scratch configuration and the
routability test, and a case that fails anywhere must stand in signoff/pending as miss:drive_CASE.
build/reports/units.md gives each case's z3 counts, wall time, width and lower bound.

Each unit brings its own straps where they fit: a Metal1 comb over its contacts of one net and a poly
strap over its gates of one net (doc/template.rst, "Unit straps"). The router sees a strap and what it
takes in as one terminal.

A run of `make drives` on the code of commit b2a8c6b under `taskset -c 6,7` with two workers took
1269 s of wall time for all six cases (MUX2I_X4 alone 847 s), from its build/reports/units.md. Every
case places. TINV_X2 routes at 9 sites (its lower bound is 7) and passes drc and the routability test.
The other five stop in routing after the 128 attempts of the default limits, and each stands in
signoff/pending as miss:drive_CASE with its counts. The straps do not make these cases route. In the
mirrored pairs of TINV and MUX2I only the gates beside Y can be strapped, so the router still joins the
gates at the ends of each pair. The double-height TBUF_X8 (see "Double-height cells") routes the lower
half, its folded output pair of 16 fingers, at the first placement tried.

## Double-height cells

TBUF_X8 is the first double-height cell: 12 sites wide (5.76 µm) and two rows high (7.56 µm), on the
site ixsel_DoubleSite of lef/ixsel_sites.lef, which `ixsel sites` writes and `make` builds. Its area
of 43.5 µm² is below the 45.4 µm² of the kit's sg13g2_ebufn_8 (25 sites at single height), as
reports/cells.md shows. The generator builds it from two single-height halves, the output pair in the
lower half and the NAND, the NOR and the EN inverter in the upper half, mirrored about the shared VDD
rail, and joins PG and NG across that rail on Metal2. doc/double_height.rst describes the template and
the halves. On the code of commit b2a8c6b, `build/ixsel build --spec cells/TBUF_X8.toml` took 165 s of
wall time on one thread: the lower half routed at the first placement and the upper half at the 67th,
at 12 sites. signoff's drc, abutment, lvs, pex, lef, original, logic, liberty and arcs pass for it.

The MUX4 family (D0 to D3, S0, S1, Y; Y = D[S1,S0]) is in the generator: two MUX2I cores on S0 make
the inner nodes M0 and M1, and a MUX2I core on S1 with a leg a drive makes Y. MUX4_X2 is not in the
library yet, because the build of tests/cases/double/MUX4_X2.toml stops in routing its lower half, a
MUX2I core of two legs like the MUX2I_X2 drive case (miss:mux4_x2). tests/test_mux4_case.py builds it
and fails when it stops anywhere else or builds without its row being removed.

### Double-height cells and the power grid

A user reads lef/ixsel_sites.lef after the kit's LEF and before our cell LEFs, and the floorplan adds
the site with `initialize_floorplan ... -site CoreSite -additional_sites ixsel_DoubleSite`. A
double-height cell stands on two rows whose shared rail is VDD.

The platform's pdn.tcl joins every Metal1 rail to each TopMetal1 stripe with a via stack that leaves a
Metal2 pad on the rail, so TBUF_X8, whose PG and NG cross the middle VDD rail on Metal2, would short
to VDD under a VDD stripe. The procedure `ixsel_double_rows` in lef/ixsel_double_rows.tcl keeps it
away: it reads the Metal2 in the special wiring of the power nets and cuts every ixsel_DoubleSite row
where such a shape, widened by the Metal2 spacing, lies over it. The CoreSite rows stay whole, so
single-height cells still use the rows under the stripes. It is called after pdngen and before
global placement:

```tcl
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/pdn.tcl
pdngen
source path/to/ixsel/lef/ixsel_double_rows.tcl
ixsel_double_rows
```

By default it takes every special net of type POWER, and `-nets {VDD VSS}` also keeps the cells away
from the pads on the outer rails. In OpenROAD-flow-scripts the design's config.mk names the site LEF
first among ADDITIONAL_LEFS, sets `ADDITIONAL_SITES = ixsel_DoubleSite`, and names in POST_PDN_TCL a
script that sources the file and calls the procedure, as block/config.mk and block/post_pdn.tcl do for
the release block.

## Independent placement check

check/placement.py reads each cell's committed CDL and the kit's rule values, places the transistors
with a z3 model of its own, and finds the least width in sites. It does not share code with the
generator. A cell that the check places narrower than the generator's LEF is a miss, and the check
then asks for a row `resolve:CELL` in signoff/pending, and fails when the row is missing or stands
with no miss behind it. reports/resolve.md gives the widths by the generator, by greedy and by the
check. At commit 275eacd the check places MUX2I_X1 in 7 sites against the generator's 8, because
none of the generator's placements of 7 sites routes, and TINV_X1 in 5 sites like the generator.

A double-height cell, whose LEF is two rows (7.56 µm) high, is checked half by half. The check reads
the split from the CDL's own ports and directions: every unit that drives an output port, and every
unit that shares a port with those, goes to the lower half and the rest to the upper half, where a unit
is a group of transistors joined by uncontacted shared diffusions. Each half is placed with its own model, and the wider half gives the
cell's width. At commit 864a676 the check places TBUF_X8 in 11 sites (lower half 10, upper half 11)
against the generator's 12, whose upper half holds a spacer column, so signoff/pending has the row
resolve:TBUF_X8.

## Planted faults

signoff/ixsel.toml lists four planted faults. Each is a patch under tests/faults/ that signoff applies
to a copy of the project, and each must turn a passing check into a failing one.

| fault | patch | build | caught by |
| --- | --- | --- | --- |
| stale_committed_lef | widens one rectangle of pin A in lef/TINV_X1.lef | none | rebuilt |
| mux2i_swap_s_d0 | swaps the S and D0 nets of the MUX2I topology | `make cell CELL=MUX2I_X1` | logic |
| tinv_swap_en_a | swaps the EN and A nets of the TINV topology | `make cell CELL=TINV_X1` | logic |
| route_m1_shift | moves one routed vertical Metal1 wire of MUX2I_X1 into a gap of 0.095 µm to another net | `make cell CELL=MUX2I_X1` | drc (M1.b) |

Each build regenerates only the patched cell, so the committed Liberty and Verilog stay as they are.
In `signoff run signoff/ixsel.toml --only faults` on the tree of commit d3f184f on all eight cores, the four
faults ran side by side in 140 s. Their builds took 87 s (tinv_swap_en_a), 118 s (mux2i_swap_s_d0)
and 122 s (route_m1_shift), read from the times of their logs, and most of each is the program's
build in the copy.

## Routability

Our single-height cells hold no Metal2, and the Metal1 of each signal pin is one piece that holds a
0.21 × 0.32 µm rectangle free of other nets, as doc/template.rst explains. A double-height cell may
hold Metal2 where its nets cross the middle rail. `python3 scripts/cell_rules.py LEF...` checks the
first two rules on a LEF. `make routability` places
every built row cell in a dense block beside kit cells, in all four orientations and at all seven
offsets of the site against the Metal2 tracks, at 78% utilisation, and routes the block with OpenROAD
on the ihp-sg13g2 platform's own tracks. It fails when a pin has no access point, a pin of ours has
fewer than two, or global or detailed routing leaves overflow or violations. Each run keeps its inputs
and openroad.log in a folder of its own under build/routability/. It needs `openroad` on the PATH and
the flow scripts under the folder that FLOW_HOME names. The unit tests run both on the built cells.

The block runs the platform's pdn.tcl after the floorplan. When double-height cells are given, the
floorplan adds ixsel_DoubleSite, the test calls `ixsel_double_rows` after pdngen as a user would, and
places the double-height cells on row pairs that share VDD in all four orientations and at all seven
offsets, with one of them placed under each of the first two TopMetal1 stripes for the detailed
placer to legalise. Before routing it fails when a Metal2 shape of a double-height instance comes
within the Metal2 space of the supply nets' Metal2. With `--without-keep-out` the rows stay whole and
the cell under the VDD stripe fails that check, which tests/test_routability_double.py holds. The grid
needs a core of at least 53.6 µm on each side, so a small block gets more kit cells at the same
utilisation.

On the tree of commit e99a821 with the cells built there, `taskset -c 0,1 make routability` passed in
87 s of wall time, with 359 instances (141 of ours) at 0.780 utilisation, two access points or more
on every pin of ours, the Metal2 of 31 TBUF_X8 clear of the supply nets' Metal2, and no violation
after the third iteration of detailed routing.

## Repository

| folder | holds |
| --- | --- |
| src/ | the generator (C++17) |
| cells/ | one spec a cell |
| cdl/, lef/, lib/, verilog/ | committed views, copied from build/ by `make views` |
| block/ | the release 1 lane, its flow configuration, testbench and timing script |
| check/ | the independent placement check and its report |
| benches/ | ngspice decks |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| scripts/ | report and check scripts |
| tests/ | unit tests, with tests/cases/ for inputs we write and tests/faults/ for planted faults |
| doc/ | the cell template, characterisation, the design review table, the block and the benches |
| reports/ | short generated reports |

Everything that the build makes goes under build/, which is not committed. signoff/ixsel.limits.toml
is locked and must stay equal to its shared copy.

## Pending list

signoff/pending is the one list of what is not met. Each row is a key and a one-sentence reason.
Rows such as `ixsel:liberty` name a sign-off check that fails today, and signoff prints their reason
beside the failure and refuses a row under which nothing fails. Rows such as `plan:MUX4_X2` name a
cell, bench, block or fault of the plan that is not built yet. `make check` prints the list on every
run. A release milestone is reached when no row for its cells, benches and faults remains, and a
release of the library needs an empty list.

## Build times

The wall times below were measured on 2026-12-20 on fresh clones with an empty HOME, running
`bash .ci/run`. The eight-core run is of commit 24b3d07, with TBUF_X8 in the library and the drive
cases in `make check`. The two-core run under `taskset -c 0,1` is of commit d5726c2, before TBUF_X8
and the drive cases, and has not been repeated since. `make` includes the venv with z3-solver from
PyPI, the cells, their extraction and characterisation. `make check` routes the release block, writes
the release and block reports, runs the drive cases and the unit tests, and runs `signoff run`
(SIGNOFF OPEN both times).

| run | commit | `make` | `make check` |
| --- | --- | --- | --- |
| all eight cores | 24b3d07 | 216 s | 1143 s |
| two cores (`taskset -c 0,1`) | d5726c2 | 124 s | 227 s |

Most of the eight-core `make check` is `make drives`: its six cases took 805 s there (its
build/reports/units.md), and 1269 s under `taskset -c 6,7` with two workers (see "Drives above X1"). Most of the eight-core `make`
is the build of TBUF_X8 (see "Double-height cells"), which runs on one thread. The characterisation
within `make` of commit 24b3d07 simulated 2045 transients in 29.6 s of wall time with 8 workers, from
its build/reports/characterisation.md.

| cell | transients (tt + ss) | CPU s (tt + ss) |
| --- | ---: | ---: |
| MUX2I_X1 | 554 + 603 | 37.6 + 40.6 |
| TINV_X1 | 222 + 222 | 9.3 + 10.3 |
| TBUF_X8 | 222 + 222 | 46.2 + 44.4 |

The flow of the release block took 50 s on eight cores and 51 s under `taskset -c 0,1` on the
fresh clone of commit 24b3d07, as reports/block.md gives.
