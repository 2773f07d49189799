Design review findings
======================

Before any design work, three reviewers read the requirements and the plan of "ixsel architecture"
and reported the twelve faults of "Design review of the ixsel plan". The plan already reads in its
fixed form. We keep the findings here, each with its failing case, severity and fix, and with the
test or run that covers it in this repository. Where that test or run does not exist yet, the table
names its row in signoff/pending, which ``make check`` prints on every CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The clock trim of a lane puts a kit inverter and TINV legs on one net. Yosys's
       ``check -assert`` in the flow's synthesis stops on the several drivers, so there is no
       routed block.
     - high
     - The block is structural Verilog given to the flow through SYNTH_NETLIST_FILES, with our
       instances and the trim nets dont_touch.
     - ``make block`` takes the release 1 lane, block/ser16x4_lane.v, through the flow, and
       signoff's routed check passes its DRC and LVS in CI. The four-lane block is pending as
       ``plan:ser16x4``.
   * - 2
     - A full 7×7 table for every side state makes about 450 tables at two corners, which is 5 to
       8 CPU hours at release 3 and far beyond the CI time.
     - high
     - One ``when`` for each controlling condition. Every allowed side state is timed at five grid
       points, and only the slowest are swept in full. Budgets are stated and measured on two cores.
     - ``ixsel char`` times every side state at five grid points and sweeps only the slowest, as
       doc/characterisation.rst describes. build/reports/characterisation.md gives the transient
       count and CPU time of each cell, and the README gives the time of a run under
       ``taskset -c 0,1``.
   * - 3
     - A rate sweep inside the eye deck takes 20 to 40 minutes a corner (one PRBS7 pass took
       267 s), more than the 30 minutes that signoff allows a run.
     - high
     - The binding eye at 1.25 Gb/s is one pass a corner with ``minutes`` set. The rate search is a
       bench of its own with one run for each rate.
     - The eye and eye_rate benches in ``signoff run``, with their run times in the report. Pending
       as ``plan:eye`` and ``plan:eye_rate``.
   * - 4
     - Routing as one model with an integer for every grid edge and net gave no optimum for a
       MUX2I-sized grid in 300 s, and no answer at all for the 68 fingers of TBUF_X16 in 420 s.
     - high
     - z3 chooses among candidate trees that a maze search finds for each net, with rule conflicts
       as constraints. The fingers of one device are placed as one group. The largest shape is
       timed first.
     - tests/test_route_tbuf.py places and routes a TBUF-shaped netlist of 68 fingers within the
       count limits of its spec, and signoff's drc judges every routed cell. The placement model of
       units places it; routing on the greedy rows does not succeed yet, and that miss stands as
       ``miss:route_tbuf_x16``. The drive cases of tests/cases/drives (``make drives``) place the
       TBUF_X8 and TBUF_X16 shapes with the default limits and stop in routing, as
       ``miss:drive_tbuf_x8`` and ``miss:drive_tbuf_x16``.
   * - 5
     - The power grid puts a Metal2 pad on every rail under a TopMetal1 stripe. A double-height
       cell crosses its middle VDD rail in Metal2, so one placed under a stripe shorts to VDD.
     - high
     - Placement blockages keep cells out of a band under each stripe, or the grid is made after
       placement with the instances fixed.
     - signoff's routed check (DRC and LVS) on the release block, whose lane output is TBUF_X8 on
       ixsel_DoubleSite rows that block/post_pdn.tcl cuts under the stripes with
       lef/ixsel_double_rows.tcl (``make block`` and ``signoff run`` at commit 24b3d07). The four-lane
       block with MUX4_X2 is pending as ``plan:ser16x4`` and ``plan:MUX4_X2``.
   * - 6
     - A wire moved by one horizontal track (0.42 µm) either keeps a legal 0.26 µm gap or merges
       into a short, so the route_m1_shift fault never shows a spacing error.
     - medium
     - The patch moves a vertical Metal1 segment one column (0.255 µm) towards a neighbour two
       columns away, which leaves 0.095 µm. It stops unless the new gap lies between 0 and
       0.18 µm.
     - The route_m1_shift fault (tests/faults/route_m1_shift.patch) moves the SB wire of MUX2I_X1
       from x = 1.565 to 1.935 µm, 0.095 µm from another net, and drc finds M1.b there (and M1.d at
       the piece left behind) in ``signoff run``.
   * - 7
     - A planted fault built with the full ``make`` breaks characterisation on the patched cell, a
       crash is no catch, and four full builds take hours.
     - medium
     - Each fault's build regenerates only the patched cell with ``make cell CELL=NAME``. The
       committed Liberty and Verilog stay as they are.
     - mux2i_swap_s_d0, tinv_swap_en_a and route_m1_shift each rebuild only their cell with
       ``make cell CELL=NAME`` and are caught in ``signoff run`` by logic, logic and drc.
       mux4_cut_inner waits for MUX4_X2, pending as ``plan:mux4_cut_inner``.
   * - 8
     - The build wrote the committed views in place, so [[rebuilt]] compared each view with itself
       and a stale view could never fail.
     - medium
     - The generator writes only under build/. ``make views`` copies the built views into the
       committed folders, and [[rebuilt]] pairs each folder with its build/ twin.
     - The stale_committed_lef fault, which edits lef/TINV_X1.lef in a copy of the project, caught
       by rebuilt in ``signoff run``. [[rebuilt]] pairs cdl/, lef/, lib/ and verilog/ with their
       build/ twins.
   * - 9
     - A PSEL4 clock arc characterised with its side state held reaches the illegal state
       CK0 = CK1 = CK2 = 1, where Y never moves. The arc is then missing or differs from signoff's
       run, in which legal partners switch together.
     - medium
     - The legal partner switches with the input, the other way, and is left out of the side state.
     - signoff's liberty and arcs checks on PSEL4_X2. Pending as ``plan:PSEL4_X2``, because the
       characteriser has no ``legal`` partner yet and no PSEL4 cell exists to use one.
   * - 10
     - With a row for every part not yet built and no release while a row stands, releases 1 and 2
       could never be cut.
     - medium
     - No rule is eased. Releases 1 to 3 are milestones, each reached when no row for its parts
       remains. A release of the library waits for an empty list.
     - The pending list, which ``make check`` prints in CI.
   * - 11
     - At the 0.31 µm pitch of an uncontacted shared diffusion, the 0.30 µm poly pads of
       neighbouring gates stand 0.01 µm apart (Gat.b asks for 0.18 µm). A column whose N and P
       gates differ cannot hold its two pads in the 0.73 µm gap.
     - medium
     - Every pitch is derived from the pads, with at least 0.48 µm between gate columns. In this
       generator the template places the N and P rows so that every gate column has room for two
       poly pads, one near each row, so a column whose N and P gates differ needs no jog.
     - tests/test_rules.cpp holds each derived pitch to a value worked out from the rule values,
       and signoff's drc judges every cell.
   * - 12
     - A kit flip-flop that retimes the selector output at 1.25 GHz leaves about 0.23 ns at the
       slow corner (0.385 ns clock to Q and 0.188 ns setup), less than a MUX4 select path needs
       (0.31 to 0.50 ns).
     - medium
     - The selector output is not retimed. The data are retimed on the word clock, the selects
       switch in quadrature, and the eye is taken at the TBUF output.
     - The eye bench at the ss corner. Pending as ``plan:eye``.

Second review
-------------

A second review of the plan, "Cases from a second review of the plan", raised six cases found by
reading the plan and the specification. We checked each against the text of "ixsel architecture"
and the specification's limits in signoff/ixsel.limits.toml, simulated case 5 on the TINV_X1
schematic, and read the kit's slow Liberty for case 4. All six hold, case 4 only for the 2.5 Gb/s
target of eye_rate and case 6 for nine cells rather than seven. Each fix stands as a rule in
"Serialiser block ser16x4" or "Benches". Cases 2, 3 and 4 are shown by the release 1 lane and its
simulation, and the others stand as rows in signoff/pending until their parts are built.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The eye rows judge only height and width. A lane with S1 stuck low sends D0, D1, D0, D1 with
       full swing on every bit boundary and passes, and so does one with swapped selects. The three
       lanes that the eye bench leaves out have no functional check at all.
     - high
     - The eye and eye_rate benches compare every bit at the eye centre with the expected stream
       and report a closed eye on any error. The routed Verilog of all four lanes is simulated
       against the same stream.
     - The routed release 1 lane is simulated bit by bit against a PRBS7 stream (block/lane_sim.py,
       run by tests/test_lane_sim.py, which also shows that copies with swapped selects or a binary
       count fail). The eye benches' bit check is pending as ``plan:eye_bit_check``, and the lanes
       with the release 2 and 3 selectors as ``plan:ser16x4_lane_function``.
   * - 2
     - With all four inputs retimed on one word-clock edge, one of them is always being sent when
       they change. A change inside a slot spoils that bit, and a change on a slot boundary races
       the selects, so no phase of the selects leaves a margin.
     - high
     - All four inputs are taken on the rising edge of the word clock, and D2 and D3 pass a second
       flip-flop on the falling edge. Each pair changes midway through the other pair's two slots,
       which leaves one UI on each side of every slot.
     - block/ser16x4_lane.v retimes so, and the lane simulation fails when a data pin of the tree
       changes less than half a UI before or after its slot. "Serialiser block ser16x4", section
       "Lane simulation", gives the margins.
   * - 3
     - Nothing sets a lane's count at the word edge. A lane that starts two slots late sends halves
       of two words as one, with an open eye, until power is removed.
     - high
     - A reset released in step with the word clock sets every count to the value that begins
       slot 3 at the rising word edge. The functional simulation starts each lane from every state
       of its count.
     - The lane simulation starts the routed lane from power-up and from each state of its select
       flip-flops, and every start sends every word in order after the reset.
   * - 4
     - A count at the bit clock must close its loop within one UI. At the ss corner the shortest
       loop of a kit flip-flop, Q_N straight to D, needs 0.41 ns, more than the 0.40 ns UI at
       2.5 Gb/s. The case's 0.58 ns used the 23.4 fF load point. At 1.875 Gb/s (0.53 ns) the loop
       closes, so only the stretch target of eye_rate is lost.
     - medium
     - The count runs on a lane clock at half the bit rate. S0 and S1 are toggle flip-flops on its
       two edges, and PSEL4_X2 takes its phases from the same flip-flops and their complements.
     - The lane simulation fails unless the clock pins of both select flip-flops rise every two UI.
       The loop at 2.5 Gb/s waits for the eye_rate bench, pending as ``plan:eye_rate``.
   * - 5
     - A TINV leg whose A follows the clock speeds both edges alike. In trim_duty.sp at tt, two
       enabled legs beside an sg13g2_inv_1 moved the duty cycle from 54.03% to 54.04%. No bench
       measures the trim.
     - medium
     - The legs' A inputs are tied to a static direction bit, and the main inverter overpowers all
       legs. In trim_direction.sp an sg13g2_inv_4 with two legs moved the duty cycle from 54.74%
       to 55.80% and to 52.88%.
     - "Serialiser block ser16x4", section "Duty-cycle trim", the studies under benches/studies/
       and the trim bench of "Benches", section "Trim". Pending as ``plan:trim_bench``.
   * - 6
     - The plan's skew bench loads every cell with 10 fF, but the specification's skew rows ask for
       10 fF per unit of drive (80 fF for TBUF_X8, 160 fF for TBUF_X16). The nine cells above X1
       would be measured at the wrong load, and the second deck would repeat it.
     - medium
     - Each Xn cell is loaded with n times 10 fF in the skew bench and in its second deck, and the
       load is printed beside the figure.
     - "Benches", section "Skew". Pending as ``plan:skew_load``.

Cases 4 and 6 are rated medium because the rows that they touch are stretch rows, which are printed
but gate nothing.

Flip-flop loop at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures for case 4 are read from sg13g2_dfrbp_1 in the kit's
$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib (1.08 V,
125 °C), at the first index of each table, which is the smallest load and the fastest slew.

.. list-table::
   :header-rows: 1
   :widths: 26 34 28 12

   * - Arc
     - Table
     - Index values
     - ns
   * - CLK to Q rising
     - cell_rise (TIMING_DELAY_7x7ds1)
     - 0.0186 ns, 0.001 pF
     - 0.293
   * - CLK to Q falling
     - cell_fall (TIMING_DELAY_7x7ds1)
     - 0.0186 ns, 0.001 pF
     - 0.270
   * - CLK to Q_N rising
     - cell_rise (TIMING_DELAY_7x7ds1)
     - 0.0186 ns, 0.001 pF
     - 0.210
   * - CLK to Q_N falling
     - cell_fall (TIMING_DELAY_7x7ds1)
     - 0.0186 ns, 0.001 pF
     - 0.225
   * - setup of D rising
     - setup_rising, rise_constraint (CONSTRAINT_4x4)
     - 0.0186 ns, 0.0186 ns
     - 0.188
   * - setup of D falling
     - setup_rising, fall_constraint (CONSTRAINT_4x4)
     - 0.0186 ns, 0.0186 ns
     - 0.183

The delay tables are indexed by input_net_transition and total_output_net_capacitance, and the
setup tables by constrained_pin_transition and related_pin_transition. The plan's 0.385 ns is the
CLK to Q rise at the second load point, 0.0234 pF. A one-bit loop from Q_N to D needs 0.398 ns
(Q_N rising) or 0.408 ns (Q_N falling). A loop from Q through an sg13g2_inv_1 (0.028 ns at the same
index values) needs 0.504 ns, and a loop from Q of one flip-flop to D of the next needs 0.481 ns.
Every loop closes within 0.53 ns, the Q_N loop with 0.12 ns to spare. None closes within 0.40 ns,
even before wires, clock skew and the real clock slew are counted.

Duty-cycle trim with TINV_X1 legs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures for case 5 come from the two studies under benches/studies/, run with ngspice-45 at tt
(mos_tt, 1.20 V, 25 °C) on the TINV_X1 schematic that the generator writes, with no parasitics.
The clock is 1.25 GHz with 50 ps edges and a duty cycle of 45.00% at its 50% crossings, and every
main inverter drives 10 fF. The duty cycle is the share of a period for which Y stays above half
VDD, measured in the third period. The commands, from the project's root, were these.

.. code-block:: sh

   mkdir -p build/studies && sed 's/^M/XM/' build/cdl/TINV_X1.cdl > build/studies/TINV_X1.spice
   cd build/studies && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
   PDK=ihp-sg13g2 ngspice -b ../../benches/studies/trim_duty.sp
   PDK=ihp-sg13g2 ngspice -b ../../benches/studies/trim_direction.sp

In trim_duty.sp the legs' A inputs follow the clock, as in the plan. The fall delay runs from the
clock's rising edge to Y falling, and the rise delay from the clock's falling edge to Y rising.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - sg13g2_inv_1 with
     - Duty cycle (%)
     - Fall delay (ps)
     - Rise delay (ps)
   * - no legs
     - 54.22
     - 43.8
     - 50.1
   * - two legs, none enabled
     - 54.03
     - 50.7
     - 58.4
   * - two legs, one enabled
     - 54.03
     - 44.0
     - 51.7
   * - two legs, both enabled
     - 54.04
     - 40.5
     - 48.2

Enabled legs shorten both delays by the same amount, so the duty cycle stays within 0.01 points.
The duty cycle agrees with a value worked out from the same run's delays. With no legs, Y is high from
the clock's falling edge plus the rise delay to the next rising edge plus the fall delay, that is
440 − 50.1 + 43.8 = 433.7 ps of the 800 ps period, or 54.21%, against 54.22% measured.

In trim_direction.sp the legs' A inputs are tied low (up) or high (down). The levels are the
highest and lowest values of Y in one period. Values beyond the rails are the clock edges coupled
through the gate to drain capacitance.

.. list-table::
   :header-rows: 1
   :widths: 16 24 20 20 20

   * - Main inverter
     - Legs enabled
     - Duty cycle (%)
     - High level (% of VDD)
     - Low level (% of VDD)
   * - sg13g2_inv_1
     - none
     - 54.03
     - 103.2
     - −2.6
   * - sg13g2_inv_1
     - one up
     - 58.67
     - 102.4
     - 9.7
   * - sg13g2_inv_1
     - two up
     - 65.91
     - 101.9
     - 28.6
   * - sg13g2_inv_1
     - one down
     - 43.71
     - 71.2
     - −1.7
   * - sg13g2_inv_1
     - two down
     - no crossing
     - 25.5
     - −1.3
   * - sg13g2_inv_4
     - none
     - 54.74
     - 105.3
     - −3.8
   * - sg13g2_inv_4
     - one up
     - 55.25
     - 104.5
     - 0.7
   * - sg13g2_inv_4
     - two up
     - 55.80
     - 103.9
     - 3.6
   * - sg13g2_inv_4
     - one down
     - 53.93
     - 96.7
     - −3.0
   * - sg13g2_inv_4
     - two down
     - 52.88
     - 89.4
     - −2.5

With the direction bit, the duty cycle moves both ways. An sg13g2_inv_1 cannot hold the clock against
the legs, and with two legs down Y never reaches half VDD, so trim_direction.sp prints no duty cycle
for that setting and reports the failed measures. An sg13g2_inv_4 keeps Y within 11% of either rail
with two legs on and moves the duty cycle by −1.86 to +1.06 points. These runs use one corner and
no parasitics, so the trim bench of "Benches" is still needed at both corners on the extracted lane.

Review of the changed plan
--------------------------

After the first cells were measured, the plan was changed to Metal1-and-poly single-height cells,
legs and placement units, a width that does not depend on the seed, and new lane clocking. A review of
the changed plan reported five more faults, numbered on from the first review in "Design review of the
ixsel plan", section "Review of the changed plan". The characteriser of finding 14 and the release 1
lane of findings 13 and 15 are built. What they do not yet cover stands as a row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Selects in binary order move both selects at two slot boundaries, and stage two of a MUX4
       switches while stage one still moves (Y fell to 0.19 V for 90 ps at tt).
     - high
     - S0 and S1 in quadrature from two toggle flip-flops on opposite lane-clock edges, in Gray
       order, with word bits 2 and 3 on pins D3 and D2.
     - The lane simulation from every start state, which fails when the selects step out of Gray
       order, and tests/test_lane_sim.py, in which a copy with a binary count fails. The eye
       bench's bit check is pending as ``plan:eye_bit_check``.
   * - 14
     - Screening and full sweeps at release 3 are about 18,600 transients, 31 to 52 minutes on two
       cores, against a 15-minute stage.
     - high
     - Screening at three grid points with all states of a ``when`` in one ngspice run, and a stage
       of 20 minutes measured on two cores at every release.
     - build/reports/characterisation.md and the README's two-core run. Release 1 screens at five
       points (the middle and the four corners), because its two cells cost little. Whether three
       points are needed to keep the 20-minute stage is measured again when the release 3 cells
       exist.
   * - 15
     - A reset released straight from the word clock misses the count flip-flop's recovery time at
       ss at 1.875 and 2.5 Gb/s, so the lane starts two slots late.
     - medium
     - Each count flip-flop takes its reset release from a flip-flop on its own clock edge.
     - The lane simulation from every start state at 1.25 Gb/s, and the recovery slack of the count
       flip-flops at tt and ss in reports/block.md. The eye_rate rates wait for the eye_rate bench,
       pending as ``plan:eye_rate``.
   * - 16
     - A double-height cell's Metal2 crossing of the middle VDD rail meets the Metal2 pad of the
       power grid's via stacks in about 3.7% of positions for each crossing, in any user's floorplan.
     - medium
     - Gate nets cross on GatPoly wherever they can; where a Metal2 crossing stays, the routability
       test runs with pdn.tcl and the floorplan step is shipped for users.
     - The routability test runs pdn.tcl and the shipped step lef/ixsel_double_rows.tcl, and checks
       the Metal2 of every double-height instance against the grid's Metal2; without the step the
       TBUF_X8 under the VDD stripe fails that check (tests/test_routability_double.py, passing at
       commit 24b3d07). TBUF_X8's gate nets PG and NG cross on Metal2, because a GatPoly crossing
       would need a break in the middle tie and a free column in the other half.
       MUX4_X2 is pending as ``plan:MUX4_X2``.
   * - 17
     - The NAND4 of PSEL4 was called an unstacked output, but its nmos side is a four-high stack.
     - low
     - At Xn it is n legs of the four-high nmos stack beside n fingers of each pmos.
     - A unit test on the PSEL4_X2 netlist and signoff's lvs. Pending as ``plan:PSEL4_X2``.


Characterisation faults
-----------------------

Faults found in the characterisation and its description after release, each with its fix and the
test or text that covers it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Fault
     - Fix
     - Covered by
   * - TINV_X1's ss disable delay at the first slew read the EN edge's coupling into Y, −15 ps, where
       the driver holds Y for 56 ps.
     - The measure takes the held current's last fall through 10%.
     - DisableAtFirstSlew in tests/test_char_decks.py.
   * - TBUF_X8's rise_power at 2.4 pF read up to 32% low, because the time step grew with the load.
     - The load's charge is summed on the supply's time points, and the input ramp carries
       breakpoints.
     - TbufEnergyAtTopLoad in tests/test_char_decks.py.
   * - The start state of a transient was not stated. A falling S edge 1 to 1.5 ns after a rising one
       reads MUX2I_X1 up to 6.8% faster than its tables, which start from DC.
     - "Characterisation" states the DC start.
     - The "Input edge" row of "Characterisation".
