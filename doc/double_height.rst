Double-height cells
===================

A double-height cell is two single-height halves on one outline 7.56 µm high. The lower half is drawn
as a single-height cell, and the upper half as another one mirrored about the shared VDD rail, so the
rows are N, P, P, N from the bottom. The cell sits on the site ixsel_DoubleSite (0.48 × 7.56 µm), which
`ixsel sites` writes from the kit's CoreSite into lef/ixsel_sites.lef. A floorplan adds the site with
`initialize_floorplan -additional_sites ixsel_DoubleSite` (in OpenROAD-flow-scripts, ADDITIONAL_SITES),
and the cell fits on a row pair whose shared rail is VDD.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Height and site
     - 7.56 µm, ixsel_DoubleSite of 0.48 × 7.56 µm
   * - Rails
     - Metal1 0.44 µm wide across the cell: VSS centred on y = 0 and y = 7.56 µm, VDD on y = 3.78 µm
   * - Ties
     - Activ 0.30 µm tall under all three rails with Cont at a 0.48 µm pitch; pSD over both VSS ties
   * - NWell
     - one well from y = 1.75 to 5.81 µm, x from −0.24 µm to the width plus 0.24 µm
   * - pSD over the p devices
     - y from 1.76 to 3.60 µm and from 3.96 to 5.80 µm
   * - Pins
     - Metal1 only; the two VSS rails are one pin of two pieces, as the rails of a row are

tests/test_template.cpp holds each half's rails to those of the kit's sg13g2_inv_1 and the site to the
kit's site width and twice its height.

Halves
------

The generator splits the netlist by placement units (src/double_height.cpp). A unit with a device whose
drain or source is on an output port stands in the lower half, and so does every unit that shares a port
with the lower half, until none is left to move. Every other unit stands in the upper half.
Each half is placed and routed as a single-height cell of its own, and the narrower half is centred in
the width of the wider one. A net that both halves use is a port of each half for that step, so each
half gives it a Metal1 pin, and the two pins are then joined across the middle rail on Metal2. A port of
the cell never lies in both halves, because a pin must be one piece of Metal1.

In TBUF_X8 the output pair (MP_OUT and MN_OUT, eight fingers each) stands in the lower half and the NAND,
the NOR and the EN inverter in the upper half, so the gate nets PG and NG of the output pair cross the
middle rail. Each crossing is a Via1 in the pin of each half and a Metal2 path up, across and up again;
the level of the part across is chosen so that no two nets conflict. Metal2 of an inner net is under
OBS in the LEF, and a pin's Metal2 would be in its PORT.

In MUX4 stage two drives Y, and the S1 inverter shares S1 with it, so both stand in the lower half and
the two stage-one cores with the S0 inverter in the upper half; the inner nodes M0 and M1 cross the
middle rail. MUX4_X2 is not in the library yet. Its lower half is a MUX2I core of two legs with an
inverter, the same shape as the MUX2I_X2 drive case, and like it finds no placement that routes
(tests/cases/double/MUX4_X2.toml, listed as miss:mux4_x2).

Gate nets do not cross on GatPoly. A poly crossing would need a break in the VDD tie under the rail
and a column without diffusion in the P row of the other half, and the halves are placed apart from each
other.

A limit of the Metal2 model is listed as miss:cross_rail_interleaved: two nets whose pins interleave
(one from lower left to upper right, the other from lower right to upper left) would need a path round
the other net, and the model offers one level across for each net.
