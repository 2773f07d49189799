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
column and poly runs between the columns.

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
A contacted diffusion between two fingers of one device, or between devices whose shared net goes
elsewhere, gets one contact. The contacts of VSS and VDD sit at the outer edge of the row and join the
rail. The contacts of any other net sit at the outer edge or at the inner one, as the router chooses,
so that a Metal1 wire can pass the contact on either side. The inner place keeps M1.b between the
contact's Metal1 and a pad landing on the near pad level.

.. list-table::
   :header-rows: 1

   * - Contact place
     - nmos row
     - pmos row
   * - Outer
     - Cont y from 0.55 to 0.71 µm (Cnt.c above the Activ edge)
     - Cont y from 3.07 to 3.23 µm
   * - Inner
     - Cont y from 0.97 to 1.13 µm, Metal1 to 1.18 µm, 0.18 µm under the pad landing at 1.36 µm
     - Cont y from 2.27 to 2.43 µm, Metal1 from 2.22 µm, 0.18 µm over the pad landing at 2.04 µm

Routing and pins
----------------

A single-height cell holds no Metal2 or Via1, like the kit's cells, so that a block router may take
every Metal2 track over it. Routes use Metal1 and GatPoly. The grid has a line at every gate and
contact column, halfway between neighbouring gates, beside every gate as far as a poly pad can stand
from the neighbouring gates (0.085 µm at a 0.48 µm pitch), and at x = 0.48·k. Its rows are the two pad
levels, a third level halfway between them (y = 1.70 µm), the contact centres, the Metal1 tracks
y = 0.42·j and tracks at the Metal1 wire pitch above and below the pad levels. GatPoly stays in the gap
between the device rows, where Gat.d keeps it clear of the Activ. A gate column whose N and P gates
differ ends each gate at its pad level, so a poly run on the middle level passes it. Where poly meets
Metal1 there is a contact on a 0.30 µm poly pad (Cnt.d) with a Metal1 landing of 0.16 × 0.26 µm
(M1.c1), and Cnt.e keeps the contact 0.14 µm from the Activ, which allows it from y = 1.44 to 1.96 µm.

The Metal1 of a pin's net is one connected piece, and its LEF port lists all of it. Each pin holds a
Metal1 rectangle of 0.21 × 0.32 µm, in either direction, with no other net within M1.b. The short
side is the Via1 landing's (V1.a and V1.c), and the long side leaves the landing a second position.
The size comes from a study run while the cells were redrawn, with synthetic cells whose one pin was a
single rectangle, placed at each of the seven offsets of the site against the Metal2 tracks, at each
of the eight positions of a row against the Metal1 tracks and in every orientation, on the ihp-sg13g2
platform's tracks. With other nets 0.18 µm away all round, OpenROAD's pin access found three access
points or more on a rectangle of 0.21 × 0.32 µm, one on 0.21 × 0.29 µm and none on a pin 0.16 µm wide.
The study's scripts are not kept in the repository; the routability test (tests/routability.py) is the
check that stands. `python3 scripts/cell_rules.py LEF...` checks the built LEFs for pins of more than one piece, and the
single-height ones for Metal2 and Via1.

Placement and width
-------------------

The z3 placement places units, not devices. A unit is a piece of a row whose inside is fixed: devices
that share an inner node (a net of two diffusions and nothing else) stand side by side as one leg of a
stack, and two legs of the same gates that meet on a shared net other than a supply stand as a mirrored
pair, such as VSS, A, n0_1, EN, Y, EN, n0_2, A, VSS in the nmos row of TINV_X2. A device of several
fingers is a unit of its own. The model chooses the order and the flip of the units in each row and
the junctions between neighbours, so it grows with the units. At Xn a stacked output is n legs, each
with its own inner nodes, in the netlist and the CDL (MN_A_1, MN_EN_1 with n0_1, and so on), and the
X1 cells keep their device names.

The z3 placement lists every placement of a width, a placement and its mirror image once, up to a
count in the spec (placements_listed, 2000 by default). The generator tries them in order of the sum
of net spans, then of the device starts and flips, up to a second count (placements, 32 by default),
and then tries the placements of the width before with one more site of room at each column boundary
in turn. Only then does it add a site. A cell fails after a count of routing attempts in all
(attempts, 128 by default, the placements at each width times the widths), whatever its width, so that a cell of many columns reports within a bounded
count and does not try a wider placement at every column boundary. Routing takes a fixed seed of its
own, so where the list of a width is complete (the report's placements_complete) the seed of a spec
changes no view.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Placements listed at each width
     - Placements tried
     - Kit cells for comparison
   * - MUX2I_X1
     - 8 (3.84 µm)
     - 8 at 7 sites, 800 at 8 sites
     - 32, the 24th placement of 8 sites routes
     - sg13g2_mux2_1, 10 sites
   * - TINV_X1
     - 5 (2.40 µm)
     - 2 at 5 sites
     - 1
     - sg13g2_einvn_2, 9 sites; sg13g2_ebufn_2, 10 sites

The widths, counts and placements tried are those of `make` at the commit that added this section,
and reports/cells.md lists the widths from the built LEFs. With placement units (commit 64e292a) the
lists are shorter and MUX2I_X1 routes at the 20th placement tried, with the same layout and width as
before; TINV_X1 is unchanged.

Unit straps
-----------

Before the router starts, each unit brings its own wiring where it fits (src/router.cpp,
build_straps):

- a Metal1 comb over the unit's contacts of one net other than a supply, when it has two or more: the
  contacts take their inner place and a bar of Metal1 as wide as M1.a runs along their inner ends;
- a poly strap over the unit's gates of one net, when it has two or more: a bar of GatPoly as wide as
  Gat.a at the pad level of the unit's row, or, where that does not fit, in the middle of the gap, with
  each gate that ends at its pad level drawn on to it.

The poly straps with the widest span are tried first, because the router joins neighbouring gates
easily and distant ones hardly. A strap is left out when it would conflict with another net, leave a
contact of another net no place, leave a gate of another net no room for its poly pad, or break a rule
within its own net. A strap in the middle of the gap comes 130 nm from both pad levels, under Gat.b
(180 nm), so it stands only where no gate of another net ends at a pad level under it. The router sees
a strap, with the contacts and gates that it takes in, as one terminal, and every other net treats it
as a fixed shape.

An X1 stack has one contact and one gate of each net, so the X1 cells have no straps, and their GDS is
the same byte for byte as before the straps. The combs pay where a unit has many contacts of one net:
the folded output devices of TBUF_X8 each get one comb and one poly strap, and its lower half of
16 fingers routes at the first placement tried. In the mirrored pairs of TINV and MUX2I only the
gates beside the shared Y diffusion can be strapped, and the drive cases of those families are no
narrower than before (build/reports/units.md). tests/test_straps.cpp holds the combs and straps of
TBUF_X8's folded output and the straps that MUX2I_X2 leaves out.
