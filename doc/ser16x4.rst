Serialiser block ser16x4
========================

ser16x4 takes sixteen inputs at 312.5 Mb/s and sends them on four lanes at 1.25 Gb/s. It is the 4:1
step of the CMOS section in "40–43-Gb/s OC-768 16:1 MUX/CMU Chipset With SFI-5 Compliance"
(section III). Each lane takes the four inputs D0 to D3 of one word and sends them in that order, one
unit interval (UI, 0.8 ns at 1.25 Gb/s) each, through its selector and a TBUF whose enable turns the
lane off. The four lanes use different selectors (MUX4_X2, MUX4_X4, PSEL4_X2 on four phases, and a
tree of MUX2I), so that the block places every row cell of the library. Until the MUX4 and PSEL4
cells exist, the block is one lane, block/ser16x4_lane.v, with a tree of three MUX2I_X1, TINV_X1 legs
in its clock trim, a TINV_X1 pre-driver and TBUF_X8 as its output driver.

The rules below come from the reviews in "Design review findings", sections "Second review" and
"Review of the changed plan".

Lane
----

A lane holds its data flip-flops, its count, its selector, the output driver and a duty-cycle trim
on its clock. The flip-flops are the kit's sg13g2_dfrbp_1. The lane's pre-driver is a TINV_X1 that
is always enabled and inverts, so its data flip-flops feed the tree from Q_N, and TBUF_X8 drives the
output under the lane's enable. TBUF_X8 is a double-height cell, so the flow adds the site
ixsel_DoubleSite and cuts its rows under the power stripes with lef/ixsel_double_rows.tcl
(block/post_pdn.tcl), as the README's section "Double-height cells and the power grid" describes.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Signal
     - Direction
     - Function
   * - d0 to d3
     - input
     - The four bits of one word, sent in the order d0, d1, d2, d3.
   * - word_clk
     - input
     - 312.5 MHz at 1.25 Gb/s, one period a word, 50% duty cycle.
   * - lane_clk
     - input
     - Half the bit rate (625 MHz at 1.25 Gb/s), falling where word_clk rises. It passes the lane's
       trim before it reaches the flip-flops.
   * - reset_n
     - input
     - Asserted low, taken on the rising word edge. Its release sets the count.
   * - lane_en
     - input
     - The output driver's enable. The lane output is three-state while it is low.
   * - trim_en0, trim_en1
     - input
     - One enable for each TINV_X1 leg of the trim.
   * - trim_dir
     - input
     - Static. Low makes the enabled legs lengthen the high phase of the lane clock, high shortens it.
   * - y
     - output
     - The serial stream.

Data retiming
-------------

All four inputs change at one moment if they are retimed on one word-clock edge, and at every moment
one of them is being sent. A change inside a slot spoils that slot's bit, and a change on a slot
boundary races the selects. We therefore retime on both edges of the word clock. All four inputs are
taken on its rising edge. D2 and D3 then pass a second flip-flop on the falling edge, so they change
half a word later. The rising edge is placed at the start of slot 3 and the falling edge at the
start of slot 1. Each pair then changes midway through the other pair's two slots, and every input
is stable from at least one UI before its own slot to one UI after it. The table gives one word at
1.25 Gb/s, with time counted from the start of slot 0.

.. list-table::
   :header-rows: 1
   :widths: 10 22 40 28

   * - Input
     - Sent in
     - Retimed on
     - Changes at
   * - D0
     - slot 0, 0 to 0.8 ns
     - the rising edge
     - −0.8 ns
   * - D1
     - slot 1, 0.8 to 1.6 ns
     - the rising edge
     - −0.8 ns
   * - D2
     - slot 2, 1.6 to 2.4 ns
     - the rising edge, then the falling edge
     - 0.8 ns
   * - D3
     - slot 3, 2.4 to 3.2 ns
     - the rising edge, then the falling edge
     - 0.8 ns

The same rule holds for every selector. In the MUX2I tree and in PSEL4_X2 each input is sent in
one slot, and it must be stable around that slot in the same way.

Count and selects
-----------------

The count runs on the lane clock at half the bit rate. A kit flip-flop whose Q_N feeds its own D,
with no gate in the loop, needs 0.41 ns of clock to output and setup at the ss corner, which does
not fit the 0.40 ns UI at the eye_rate target of 2.5 Gb/s. At half rate each loop has a whole
lane-clock period, which is 0.8 ns at 2.5 Gb/s.

Two toggle flip-flops make the selects. S0 toggles on the rising edge of the trimmed lane clock and
S1 on its falling edge, so they are quarter-rate clocks in quadrature, and every slot boundary moves
exactly one select. The selects step in Gray order (S1, S0) = 00, 01, 11, 10. The first stage of the
tree switches on S0 and the second on S1. Word bit 2 is wired to the tree's D3 pin and bit 3 to its
D2 pin, so the bits still leave in the order d0, d1, d2, d3. Selects in binary order would move both
selects at two slot boundaries, and stage two would then switch while stage one is still moving.

The reset sets the count so that slot 3 of each word starts at the rising word edge. reset_n is
taken on the rising word edge, then by two flip-flops on the rising lane-clock edge and one on the
falling edge. S0 is reset by the last flip-flop on the rising edge and S1 by the one on the falling
edge. Each count flip-flop therefore sees its reset released by a flip-flop on its own clock edge,
which leaves it almost a whole lane-clock period for recovery. Without the reset, a lane could run
two slots late, and a receiver that frames on d0 would get halves of two words, with an open eye,
until power is removed.

Duty-cycle trim
---------------

The lane clock passes a kit inverter with TINV legs in parallel, as in "A 40-to-64Gb/s NRZ
Transmitter with Supply-Regulated Front-End in 16nm FinFET". A leg whose A input follows the clock
only adds drive to both edges, so it cannot correct the duty cycle. The legs' A inputs are therefore
tied to the static trim direction bit. An enabled leg then pulls the clock node towards one rail
for the whole cycle. It lengthens one phase of the clock and shortens the other, and it draws
current while it fights the main inverter. The trim enables set how many legs pull. Since S0 and
S1 toggle on opposite edges of the lane clock, its duty cycle sets the width of the even bits
against the odd ones.

The main inverter must overpower every leg, so that the clock still swings close to both rails with
all legs on. In our study at tt, an sg13g2_inv_4 with two TINV_X1 legs at 10 fF moved the duty cycle
both ways, but an sg13g2_inv_1 could not hold the clock against two legs. The figures are in "Design
review findings", section "Second review". The trim bench of "Benches", section "Trim", shows the
duty cycle of the lane clock moving both ways at both corners.

Flow
----

``make block`` builds the lane with OpenROAD-flow-scripts on the ihp-sg13g2 platform, with the
configuration block/config.mk, into build/block/. The netlist is given through SYNTH_NETLIST_FILES,
because Yosys's ``check -assert`` refuses the trim node with its several drivers. Our LEF, Liberty
and GDS come from build/ through ADDITIONAL_LEFS, ADDITIONAL_LIBS and ADDITIONAL_GDS. The platform's
tracks and power grid are used as they are, and the fill has no decaps.

A step before the floorplan, block/dont_touch.tcl, connects the supplies of every cell and then
marks our cells, the main clock inverter and the trim nets dont_touch. The supplies come first,
because OpenROAD's global_connect skips instances that are dont_touch. A kit buffer takes the trim
node to the flip-flops, because clock tree synthesis would otherwise try to buffer the node itself.
The core is 70 × 70 µm, which leaves room for the platform's TopMetal1 stripes. Detailed routing
has the fixed seed 1, and two runs of the flow give the same DEF. The routed .odb and .gds go to
signoff's routed check. The flow's own ``make lvs`` is not used, because it fails as installed.

Lane simulation
---------------

We simulate the routed lane, the flow's final Verilog netlist, with Icarus Verilog, the kit's
Verilog models and ours (``make lane-sim``, which runs block/lane_sim.py). The delays come from an
SDF that OpenSTA writes at tt from the kit's typical Liberty, ours and the routed parasitics. A
simulation without delays does not serve here, because the edges of the word clock and the lane
clock coincide. Its reset synchroniser then takes the word-clock flip-flop's new value or its old one
by the order of the clock buffers' events, and on the routed netlist the count started two slots
early.

The clocks and inputs follow the block's constraints. The word clock rises at 0 ns in a period of
3.2 ns, the lane clock falls there in a period of 1.6 ns, and the inputs change 0.4 ns after each
rising word edge. The testbench sends a PRBS7 stream (x^7 + x^6 + 1, seed all ones), four bits a
word, with the trim legs off. It starts the lane once from power-up, with the selects unknown, and
once from each of the four states of the select flip-flops. A state is loaded through the
flip-flop's own loop while the lane runs, by forcing its output to the complement across one edge of
its clock. The lane then runs two words from that state, and reset_n is held low for four words and
released 0.4 ns after a rising word edge. The word applied one word after the release is the first
that is compared, from its D0, and 127 words follow it. Every start therefore compares 508 bits,
four passes of the PRBS7, and the simulation compares 2540 bits in all.

At tt the selects settle 0.45 to 0.55 ns and y 0.6 to 0.85 ns after the lane-clock edge that starts
a slot. The testbench therefore reads y one UI after the middle of each slot and the selects
0.1 ns before its end. It stops with a non-zero exit, the time, the slot, the expected and the seen
value at the first of these faults:

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Check
     - Fails when
   * - Bits at y
     - A bit differs from the word's bit, or is X or Z.
   * - Selects
     - (S1, S0) is not 00, 01, 11 or 10 at the end of slots 0 to 3, or steps in another order.
   * - Tree data pins
     - A data pin of the tree changes inside its slot, or less than half a UI before or after it,
       timed at the select outputs.
   * - Count clocks
     - A rising edge at the clock pin of either select flip-flop follows the one before by other
       than 1.6 ns (two UI).
   * - Start state
     - A select flip-flop does not take the state that is loaded.
   * - Lane enable
     - y is not Z while lane_en is low.

The driver also fails when a tool, the netlist, its parasitics or a model is missing, when OpenSTA
prints an error or a warning, when Icarus Verilog prints a message other than the kit models' known
ones on timing checks and on paths of cells that the lane does not use, and when fewer than 2540 bits
are compared. Icarus Verilog runs no timing checks, so setup, hold and recovery remain OpenSTA's. It
cannot place an interconnect delay on a net with several drivers either, so the three delays into
the trim node (under 1 ps) are left out. A trim leg that is on cannot be simulated this way, because
the models of the inverter and of TINV_X1 drive the node with equal strength and make it unknown.

The routed lane of release 1 passes from all five starts. The margins of its tree data pins, from
``make lane-sim`` on the block of commit 9563b42 at tt, show the retiming on both word-clock edges:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Tree pin
     - Stable before its slot
     - Stable after its slot
   * - D0
     - 0.93 ns
     - 1.41 ns
   * - D1
     - 1.78 ns
     - 0.64 ns
   * - D2
     - 0.95 ns
     - 1.43 ns
   * - D3
     - 1.76 ns
     - 0.66 ns

The shorter margins fall short of one UI by the skew between the word-clock and lane-clock
flip-flops. y settled at least 0.39 ns before each reading and held 0.27 ns after it.
