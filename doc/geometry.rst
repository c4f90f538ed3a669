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
expects of the schematic. Metal of a pin's net is written as the pin's ports, and every
other Metal1 and Metal2 shape as an obstruction.

4  Cells
========

The two central cells drawn so far are listed below with the channel plan of each.

+----------------+-------+-------------------------------------------------------------------+
| cell           | width | channel plan                                                      |
+================+=======+===================================================================+
| hoshake_ac2p_1 | 7     | Columns P, Q, A, X (output inverter). The NMOS strip splits at    |
|                | sites | the X and VSS ends. The feedback from Q to the Q gate runs on     |
|                |       | Metal2 over the X column.                                         |
+----------------+-------+-------------------------------------------------------------------+
| hoshake_c2r_1  | 10    | Columns X (output inverter), RESET_B, A, B, Q, B, A. The PMOS     |
|                | sites | strip splits after the series pair. The f node runs below the     |
|                |       | NMOS strip, the n2 and p2 jumpers in the channel, and A, B and    |
|                |       | the Q feedback on Metal2.                                         |
+----------------+-------+-------------------------------------------------------------------+

Both cells use Metal2 inside the cell, which their LEF abstracts declare. A Metal1-only
arrangement of the same columns was not found, because every gate that repeats (A and B
twice, Q between them) needs a horizontal run across a column that already carries a
vertical strap.
