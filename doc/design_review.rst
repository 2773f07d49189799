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
     - The release 1 block through the flow to signoff's routed check in CI. Pending as
       ``plan:ser16x4`` and ``ixsel:routed``.
   * - 2
     - A full 7×7 table for every side state makes about 450 tables at two corners, which is 5 to
       8 CPU hours at release 3 and far beyond the CI time.
     - high
     - One ``when`` for each controlling condition. Every allowed side state is timed at five grid
       points, and only the slowest are swept in full. Budgets are stated and measured on two cores.
     - build/reports/characterisation.md with the transient count and CPU time of each cell, and a
       CI run under ``taskset -c 0,1``. Pending as ``plan:characteriser``.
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
     - tests/test_router.cpp routes a TBUF-shaped netlist of 68 fingers within the count limit,
       and signoff's drc judges every routed cell. While that netlist does not route, the miss
       stands as ``plan:route_tbuf_x16``.
   * - 5
     - The power grid puts a Metal2 pad on every rail under a TopMetal1 stripe. A double-height
       cell crosses its middle VDD rail in Metal2, so one placed under a stripe shorts to VDD.
     - high
     - Placement blockages keep cells out of a band under each stripe, or the grid is made after
       placement with the instances fixed.
     - signoff's routed check (DRC and LVS) on the release 2 block with double-height cells.
       Pending as ``plan:ser16x4``, ``plan:double_height``, ``plan:MUX4_X2`` and ``plan:TBUF_X8``.
   * - 6
     - A wire moved by one horizontal track (0.42 µm) either keeps a legal 0.26 µm gap or merges
       into a short, so the route_m1_shift fault never shows a spacing error.
     - medium
     - The patch moves a vertical Metal1 segment one column (0.255 µm) towards a neighbour two
       columns away, which leaves 0.095 µm. It stops unless the new gap lies between 0 and
       0.18 µm.
     - The route_m1_shift fault caught by drc. Pending as ``plan:route_m1_shift``.
   * - 7
     - A planted fault built with the full ``make`` breaks characterisation on the patched cell, a
       crash is no catch, and four full builds take hours.
     - medium
     - Each fault's build regenerates only the patched cell with ``make cell CELL=NAME``. The
       committed Liberty and Verilog stay as they are.
     - ``make cell`` is in the Makefile. The faults caught in ``signoff run`` are pending as
       ``plan:mux2i_swap_s_d0``, ``plan:tinv_swap_en_a``, ``plan:mux4_cut_inner`` and
       ``plan:route_m1_shift``.
   * - 8
     - The build wrote the committed views in place, so [[rebuilt]] compared each view with itself
       and a stale view could never fail.
     - medium
     - The generator writes only under build/. ``make views`` copies the built views into the
       committed folders, and [[rebuilt]] pairs each folder with its build/ twin.
     - The stale_committed_lef fault caught by rebuilt. Pending as ``plan:stale_committed_lef``
       and ``plan:rebuilt``.
   * - 9
     - A PSEL4 clock arc characterised with its side state held reaches the illegal state
       CK0 = CK1 = CK2 = 1, where Y never moves. The arc is then missing or differs from signoff's
       run, in which legal partners switch together.
     - medium
     - The legal partner switches with the input, the other way, and is left out of the side state.
     - signoff's liberty and arcs checks on PSEL4_X2. Pending as ``plan:PSEL4_X2`` and
       ``plan:characteriser``.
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
