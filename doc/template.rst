Single-height cell template
===========================

Every single-height cell is drawn on one template, so that it abuts the kit's sg13g2_stdcell cells in
either order and flip. The rails, ties, wells and implants below were read from the kit's LEF and from
the layout of sg13g2_inv_1. The unit test tests/test_template.cpp holds the height, the site and the
rails to the kit's LEF and fails on any difference.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Height and site
     - 3.78 µm, CoreSite of 0.48 × 3.78 µm (the kit's)
   * - Rails
     - Metal1 0.44 µm wide, centred on y = 0 (VSS) and y = 3.78 (VDD), the full cell width
   * - Ties
     - Activ 0.30 µm tall under each rail with Cont at a 0.48 µm pitch from x = 0.24 µm; pSD under
       VSS from y = −0.18 to 0.18 µm
   * - NWell
     - y from 1.75 to 4.17 µm, x from −0.24 µm to the width plus 0.24 µm
   * - pSD over the p devices
     - y from 1.76 to 3.60 µm, x from −0.07 µm to the width plus 0.07 µm
   * - Outline
     - prBoundary (189/4) equal to the LEF size

Device rows
-----------

The device rows are not copied from a kit cell. The generator places them from the rule values, as
far apart as the template allows, so that the gap between the rows holds two poly pads in every gate
column.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Derived from
   * - nmos Activ
     - y from 0.48 to 1.22 µm
     - pSD.j (0.30 µm) above the VSS tie's pSD, which is more than Gat.c and Gat.d above the tie
   * - pmos Activ
     - y from 2.18 to 3.30 µm
     - pSD.i (0.30 µm) below the top of pSD
   * - Poly pad near the N row
     - contact centre at y = 1.44 µm
     - Cnt.e (0.14 µm) above the nmos Activ
   * - Poly pad near the P row
     - contact centre at y = 1.96 µm
     - Cnt.e below the pmos Activ
   * - Activ to the outline
     - at least 0.105 µm
     - half of Act.b

The two pads stand 0.22 µm apart (Gat.b asks for 0.18 µm), so a column whose N and P gates are on
different nets keeps both pads on the gate line and needs no jog. A column whose gates share a net has
one pad, at whichever level its route takes. Two gate columns stand at least 0.48 µm apart, because
pads at one level need Gat.b between them, and 0.51 µm apart across a contacted diffusion.

The finger widths are those of sg13g2_inv_1 (0.74 µm nmos, 1.12 µm pmos), read from the kit's CDL.
The diffusion contacts sit in the outer half of each row, next to the rail, so the inner half of each
row and the gap between the rows are free for Metal1 tracks. A contacted diffusion between two
fingers of one device, or between devices whose shared net goes elsewhere, gets one contact.

Routing and pins
----------------

Routes use Metal1, Via1 and Metal2 on a grid of the gate and contact columns, the lines x = 0.48·k,
the Metal1 tracks y = 0.42·j, the two pad levels and tracks at the Metal1 wire pitch above and below
them. Every signal pin is a Metal1 strip over two crossings of x = 0.48·k and y = 0.42·j, 0.21 µm wide
where a Via1 lands with V1.c and V1.c1. All Metal2 of a cell is under OBS in its LEF.

Where no route fits at the least width, the generator tries the same placement again with one site of
room at one column boundary, then two. MUX2I_X1 routes with one site of room beside its output
contact, at 8 sites (the kit's sg13g2_mux2_1 has 10), and TINV_X1 routes at its least width, 5 sites
(sg13g2_einvn_2 has 9, sg13g2_ebufn_2 has 10). Both widths are from `make` on this change, and
reports/cells.md lists them from the built LEFs.
