.. ---------------------------------------------------------------------------
.. geometry.rst    Geometry core and cell recipes
.. ---------------------------------------------------------------------------

=============================
hoshake Geometry Core Recipes
=============================

1  Design
=========

The geometry core (geometry/, C++17) turns a recipe into a cell's GDS, its LEF abstract
and a device list. A recipe describes the cell as a row of transistor columns: diffusion
columns and gate columns alternate from left to right, with the NMOS strip at the bottom
of the 3.78 um row and the PMOS strip at the top. Every width, space, enclosure and
extension comes from the kit's rule tables, the layers from sg13g2.lyp, the site from the
kit's LEF files, and the rails, wells, implants and ties from cells/template.json. The
recipe holds only design choices: device widths, the order of the columns, where each
poly contact sits, and the routes.

The core draws the frame of every cell the same way. The VSS and VDD rails, the substrate
and well tie strips with their contacts, the NWell and both pSD bands run the full width
of the cell and reach past its sides by the template's overhangs, so cells abut in every
flip. A diffusion column holds one contact column for each side, placed from the outer
edge of the strip (the bottom of the NMOS strip, the top of the PMOS strip). A VSS contact
on the NMOS side is strapped to the VSS rail, and a VDD contact on the PMOS side to the
VDD rail.

2  Column statements
====================

The statements that place devices are listed below. Widths and heights are in nm.

+--------------------------------+-----------------------------------------------------------+
| statement                      | meaning                                                   |
+================================+===========================================================+
| ``cell NAME``                  | cell name, also the GDS top cell and LEF macro            |
+--------------------------------+-----------------------------------------------------------+
| ``nmos bottom=Y width=W``      | bottom edge of the NMOS strip and its default width       |
+--------------------------------+-----------------------------------------------------------+
| ``pmos top=Y width=W``         | top edge of the PMOS strip and its default width          |
+--------------------------------+-----------------------------------------------------------+
| ``diff NNET PNET``             | diffusion column, NMOS node then PMOS node                |
+--------------------------------+-----------------------------------------------------------+
| ``gate NNET PNET``             | gate column, with ``wn=`` and ``wp=`` for its own widths  |
+--------------------------------+-----------------------------------------------------------+
| ``sites N``                    | least cell width in sites                                 |
+--------------------------------+-----------------------------------------------------------+
| ``shift X``                    | moves every column right by X                             |
+--------------------------------+-----------------------------------------------------------+

A node name with a leading underscore (``_n1``) is a diffusion node with no contact, a dot
leaves the side empty, and ``X:VSS`` splits the strip into two contacted ends with an
Activ space between them. A diffusion column takes ``nc=``, ``ncn=`` or ``ncp=`` to limit
its contacts and ``spl=`` or ``spr=`` to add space on its left or right.

3  Routing statements
=====================

Routes use x anchors and plain y values. ``gK`` is the centre of gate column K, ``dK`` the
contact of diffusion column K, and ``dKl``, ``dKm``, ``dKr`` the left, middle and right
places of a split column. An anchor can carry an offset (``g2+100``), and a plain number
is an x in nm.

+------------------------------------------+---------------------------------------------------+
| statement                                | meaning                                           |
+==========================================+===================================================+
| ``pad NET gK Y``                         | poly contact on gate column K at height Y, with   |
|                                          | ``shape=h`` for a horizontal Metal1 pad and       |
|                                          | ``at=`` or ``dx=`` to move it off the column      |
+------------------------------------------+---------------------------------------------------+
| ``m1 NET X Y X Y ...``                   | Metal1 path of minimum width                      |
+------------------------------------------+---------------------------------------------------+
| ``m2 NET X Y X Y ...``                   | Metal2 path of minimum width                      |
+------------------------------------------+---------------------------------------------------+
| ``poly NET X Y X Y ...``                 | GatPoly path of minimum width                     |
+------------------------------------------+---------------------------------------------------+
| ``via1 NET X Y``                         | Via1 with its Metal1 and Metal2 pads              |
+------------------------------------------+---------------------------------------------------+
| ``pin NET input|output|inout X0 Y0 X1 Y1`` | Metal1 pin rectangle with its label             |
+------------------------------------------+---------------------------------------------------+
| ``pin VDD power``, ``pin VSS ground``    | rails as pins, in the LEF pin order               |
+------------------------------------------+---------------------------------------------------+

The LEF lists the pins in the recipe's order, which is also the port order that LVS
expects of the schematic.

4  Pins and abstracts
=====================

A signal pin is a Metal1 rectangle of the recipe, drawn on the Metal1 drawing and pin
layers with its label at the centre. Every signal pin must hold a whole Via1 landing,
which is the Metal1 of the kit's Via1_YX (0.21 x 0.29 um) or Via1_XX (0.29 x 0.21 um),
centred on a track x = k x 0.48 um of the Metal2 pitch in the kit's technology LEF and
not on a cell side. The template test checks this on every built cell. A bare 0.16 um
Metal1 bar at the minimum space from its neighbours fails the rule, and OpenROAD's
detailed router found no access point on such pins.

The landings are placed with these rules:

- Two tracks hold a landing wherever the neighbours leave room, because the Metal2
  tracks of OpenROAD-flow-scripts on ihp-sg13g2 lie at x = k x 0.42 um, so the phase of
  the cell against them changes with its placement.
- The cell's own Metal2 stays 0.21 um clear of the router's Via1 Metal2 pad on each
  landing. Metal2 bridges inside c2r and hbctl were lowered for this.
- A pin wider than 0.30 um falls under M1.e and keeps 0.22 um from any Metal1 that runs
  beside it for more than 1 um.
- Pins are kept near 0.4 um tall. The first taller drawings of the hbctl pins raised its
  worst comparison ratio by 0.017, through coupling to the internal nodes.

The pins of the four central cells and the tracks that hold a landing are listed below
(cell coordinates, um).

+------------------+---------+--------------------------+-------------+
| cell             | pin     | pin shape                | tracks      |
+==================+=========+==========================+=============+
| hoshake_ac2p_1   | A       | 0.28 1.40 0.66 2.30      | 0.48        |
|                  | P       | 1.69 1.28 2.19 1.74      | 1.92        |
|                  | Q       | 3.90 1.28 4.44 2.16      | 4.32        |
+------------------+---------+--------------------------+-------------+
| hoshake_c2r_1    | A       | 3.96 1.45 5.015 1.81     | 4.32, 4.80  |
|                  | B       | 3.69 2.07 5.015 2.40     | 3.84, 4.32, |
|                  |         |                          | 4.80        |
|                  | RESET_B | 1.20 1.73 2.33 2.06      | 1.44, 1.92  |
|                  | Q       | 0.265 1.28 1.14 1.51     | 0.48, 0.96  |
+------------------+---------+--------------------------+-------------+
| hoshake_mutex2_1 | R1      | 2.675 1.75 3.175 2.16    | 2.88        |
|                  | R2      | 1.145 1.28 1.645 1.65    | 1.44        |
|                  | G1      | 0.295 1.28 0.625 2.16    | 0.48        |
|                  | G2      | 3.695 1.28 4.025 2.16    | 3.84        |
+------------------+---------+--------------------------+-------------+
| hoshake_hbctl_1  | RIN     | 7.02 1.37 7.83 1.79      | 7.20, 7.68  |
|                  | AOUT    | 8.01 1.37 8.755 1.79     | 8.16, 8.64  |
|                  | RESET_B | 4.10 1.69 5.02 2.08      | 4.32, 4.80  |
|                  | ROUT    | 1.77 1.49 2.535 1.91     | 1.92, 2.40  |
|                  | AIN     | 2.715 1.49 3.065 1.91    | 2.88        |
|                  | EN      | 0.285 1.49 1.17 1.91     | 0.48, 0.96  |
+------------------+---------+--------------------------+-------------+

The LEF port of a pin holds all Metal1 and Metal2 of its net, and every other Metal1 and
Metal2 shape is an obstruction. The core writes each of them as the union of its shapes,
cut into rectangles that do not overlap: the union is taken slab by slab in y, and a span
that continues into the next slab grows upwards.

Each input pin carries ANTENNAMODEL OXIDE1 and ANTENNAGATEAREA, the sum of W x L of the
gates on its net, and each output pin carries ANTENNADIFFAREA, the Activ contacted to its
net. A diffusion column owns the Activ between the gate edges on either side of it, and a
split column divides at its middle. Both figures are in um2 on Metal1, as in the kit's
LEF. For hoshake_ac2p_1 a test holds them to a hand count: A 0.4836, P 0.3016 and Q
0.665 um2 (0.38 um of drain between the gate edges, times 0.75 plus 1.00 um).

The pin-access check (scripts/pin_access.py, `make pin-access`) places every cell alone in
OpenROAD, runs the detailed router's pin access and fails when a signal pin has no access
point in any placement. Each cell is placed in the four flips (N, FN, S, FS), at the 7 x
phases of the 0.48 um site against the 0.42 um Metal2 tracks and the 8 row phases of the
3.78 um row against the 0.48 um Metal1 tracks, which makes 224 placements a cell. Every
placement is a renamed copy of the cell with a row of its own, 10 um from the next, so
each access point in the database belongs to one placement. DRT-0073 stops pin access at
the first pin without access in each placement, so the check leaves the named pins
unconnected, counts them as zero and runs again. The router stops collecting at 3 access
points on most pins, so 3 means enough and not a margin.

The least access-point count of each pin over its 56 placements a flip is listed below,
before and after the landings were drawn. Every flip gave the same figures. The earlier
figures are from the check run on the abstracts of commit 4ec18f8, and the later ones
from scripts/pin_access.py on the abstracts of commit 6bbee29 (8 threads, 136 s).

+------------------+---------+-----------------------+-----------------------+
| cell             | pin     | before: least, none   | after: least, none    |
+==================+=========+=======================+=======================+
| hoshake_ac2p_1   | A P Q   | 3, 0                  | 3, 0                  |
+------------------+---------+-----------------------+-----------------------+
| hoshake_c2r_1    | A       | 1, 0                  | 3, 0                  |
|                  | B       | 0, 42                 | 3, 0                  |
|                  | RESET_B | 0, 42                 | 3, 0                  |
|                  | Q       | 3, 0                  | 3, 0                  |
+------------------+---------+-----------------------+-----------------------+
| hoshake_mutex2_1 | R1      | 4, 0                  | 4, 0                  |
|                  | R2      | 11, 0                 | 11, 0                 |
|                  | G1 G2   | 3, 0                  | 3, 0                  |
+------------------+---------+-----------------------+-----------------------+
| hoshake_hbctl_1  | RIN     | 0, 52                 | 5, 0                  |
|                  | AOUT    | 0, 42                 | 3, 0                  |
|                  | RESET_B | 0, 42                 | 3, 0                  |
|                  | ROUT    | 3, 0                  | 3, 0                  |
|                  | AIN     | 3, 0                  | 3, 0                  |
|                  | EN      | 3, 0                  | 3, 0                  |
+------------------+---------+-----------------------+-----------------------+

The check's tests narrow the P pin of hoshake_ac2p_1 to a bare 0.16 um bar, which then has
no access point in 42 of 56 placements a flip, and a fault of signoff/central.toml narrows
the RIN pin of hoshake_hbctl_1 back to its old bar, which fails in 42 of 56. The router
reads the platform's technology LEF with its LEF58 enclosure rules of the cuts skipped
(DRT-0349), as it does in the flow.

5  Cells
========

The four central cells are listed below with the channel plan of each.

+------------------+-------+-------------------------------------------------------------------+
| cell             | width | channel plan                                                      |
+==================+=======+===================================================================+
| hoshake_ac2p_1   | 10    | Columns A, A, P, P, Q, X, X (output inverter). A, P and the       |
|                  | sites | inverter are two fingers each, and the first P column has no PMOS |
|                  |       | device. The n1 link across the VSS column, the X run and the Q    |
|                  |       | feedback use the channel. n1 crosses the X column on one short    |
|                  |       | Metal2 bar, because X runs straight up from its NMOS contact.     |
+------------------+-------+-------------------------------------------------------------------+
| hoshake_c2r_1    | 11    | Columns X (output inverter), RESET_B, RESET_B, B, A, Q, B, A. The |
|                  | sites | RESET_B foot is two fingers joined by a poly bridge, and the      |
|                  |       | second finger has no PMOS device. f, Q, A, B and X run on Metal1  |
|                  |       | tracks. n2 and the X drain cross them on two short Metal2 pieces, |
|                  |       | because in any single row an n2 contact lies between two f        |
|                  |       | contacts.                                                         |
+------------------+-------+-------------------------------------------------------------------+
| hoshake_mutex2_1 | 9     | Columns n1 (G1 filter), n1, R2, R1, n2, n2 (G2 filter), mirrored  |
|                  | sites | about a split column with n2 on its left and n1 on its right.     |
|                  |       | Each latch node rings its own half on Metal1, above the VSS       |
|                  |       | contacts and below the VDD contacts, so the VSS columns keep one  |
|                  |       | contact and the VDD columns two. The other node enters the ring   |
|                  |       | through its open side to reach its gate pad, so no Metal2 is      |
|                  |       | needed. The G1 filter PMOS shares the n2 diffusion d1 with a      |
|                  |       | latch PMOS, and splitting that column cuts the filter node.       |
+------------------+-------+-------------------------------------------------------------------+
| hoshake_hbctl_1  | 20    | Columns Q, Q (EN inverter, two fingers about a shared EN column), |
|                  | sites | X (ROUT), X (AIN), X (Q inverter), then the columns of            |
|                  |       | hoshake_c2r_1 on RIN and AN, with RIN next to X in the stack, and |
|                  |       | the AOUT inverter. The three X gates are one poly bridge          |
|                  |       | and the two EN gates another. Q crosses the ROUT and AIN outputs  |
|                  |       | to the EN gates on one Metal2 bar below the pins, and n2 and the  |
|                  |       | X drain cross the core's tracks on Metal2 as in hoshake_c2r_1.    |
+------------------+-------+-------------------------------------------------------------------+

c2r, ac2p and hbctl use Metal2 inside the cell only where no Metal1 route was found, and
their LEF abstracts declare it as obstruction. The mutex uses none. The strips of every
cell reach the kit's limits. The NMOS Activ spans 480 to 1440 nm at most (pSD.j below,
NW.d above) and the PMOS Activ 2060 to 3300 nm (NW.c below, pSD.i above), so an NMOS finger
is at most 0.96 um wide.
