.. ---------------------------------------------------------------------------
.. comparison.rst    Cells against their kit composites
.. ---------------------------------------------------------------------------

==========================================
hoshake Comparison With the Kit Composites
==========================================

1  Benches
==========

Each central cell is simulated beside the kit composite of the same function in one
ngspice run, on the netlist that `signoff extract` writes for the cell and for the kit
cells. Each side has its own supply, and each output carries 23.4 fF. The composites are
listed below.

+-----------------+------------------------------------------------------------+---------------+
| cell            | kit composite                                              | bench         |
+=================+============================================================+===============+
| hoshake_c2r_1   | four sg13g2_nand3_1: n1 = (A, B, RESET_B), n2 = (A, Q,     | compare_c2r   |
|                 | RESET_B), n3 = (B, Q, RESET_B), Q = (n1, n2, n3), each     |               |
|                 | listed from pin A, the input nearest the output            |               |
+-----------------+------------------------------------------------------------+---------------+
| hoshake_ac2p_1  | sg13g2_o21ai_1 (A1 = P, A2 = Q, B1 = A) into sg13g2_inv_1  | compare_ac2p  |
+-----------------+------------------------------------------------------------+---------------+
| hoshake_hbctl_1 | AOUT through sg13g2_inv_1 (AN) into the c2r composite on   | compare_hbctl |
|                 | RIN and AN, ROUT and AIN each an sg13g2_buf_1 on its Q, EN |               |
|                 | an sg13g2_inv_2 on its Q                                   |               |
+-----------------+------------------------------------------------------------+---------------+

Input edges are straight ramps of 96.6 ps from 20 % to 80 % at tt 1.2 V 25 C, so that the
load and the ramp are both points of the kit's Liberty index. At every other point the
ramp scales with the delay of sg13g2_inv_1 at fanout 3, which each run measures first
(50.74 ps at tt 1.2 V 25 C), and the events are 60 such delays apart. The ramp at 0.5 V
-40 C is therefore 8.2 ns on tt. Delays run from the 50 % crossing of the input that
arrives last to the 50 % crossing of the output (Q, or each of ROUT, AIN and EN). The energy per cycle is the charge drawn from each
side's supply over two full cycles of Q, times the supply, halved. It includes the load's
CV\ :sup:`2` and the leakage over the window, and leaves out the charge that the ideal
input sources deliver.

benches/compare.py reads each run's measures and prints every arc's delays and ratio,
worst_delay_ratio (the largest ratio of the cell's delay to the composite's over the
arcs), the energy of both sides and their ratio. A failed measure, an ngspice error, a
missing or garbled value or a delay of zero or less stops it, so that the row cannot pass.

2  Arcs
=======

The arcs of each bench are listed below in the order in which they occur. The name gives
the input that arrives last and the edge of Q.

+----------------+------------+---------------------------------------------------------+
| bench          | arc        | condition                                               |
+================+============+=========================================================+
| compare_c2r    | a_rise     | A rises with B high                                     |
|                +------------+---------------------------------------------------------+
|                | a_fall     | A falls with B low                                      |
|                +------------+---------------------------------------------------------+
|                | b_rise     | B rises with A high                                     |
|                +------------+---------------------------------------------------------+
|                | b_fall     | B falls with A low                                      |
|                +------------+---------------------------------------------------------+
|                | reset      | RESET_B falls with A and B high                         |
|                +------------+---------------------------------------------------------+
|                | release    | RESET_B rises with A and B high                         |
+----------------+------------+---------------------------------------------------------+
| compare_ac2p   | a_rise     | A rises with P high                                     |
|                +------------+---------------------------------------------------------+
|                | a_fall_p1  | A falls with P high                                     |
|                +------------+---------------------------------------------------------+
|                | p_rise     | P rises with A high                                     |
|                +------------+---------------------------------------------------------+
|                | a_fall_p0  | A falls with P low                                      |
+----------------+------------+---------------------------------------------------------+
| compare_hbctl  | rin_rise   | RIN rises with AOUT low, ROUT and AIN rise, EN falls    |
|                +------------+---------------------------------------------------------+
|                | rin_fall   | RIN falls with AOUT high, ROUT and AIN fall, EN rises   |
|                +------------+---------------------------------------------------------+
|                | aout_fall  | AOUT falls with RIN high, ROUT and AIN rise, EN falls   |
|                +------------+---------------------------------------------------------+
|                | aout_rise  | AOUT rises with RIN low, ROUT and AIN fall, EN rises    |
|                +------------+---------------------------------------------------------+
|                | reset      | RESET_B falls with RIN high and AOUT low                |
|                +------------+---------------------------------------------------------+
|                | release    | RESET_B rises with RIN high and AOUT low                |
+----------------+------------+---------------------------------------------------------+

Each hbctl edge is measured on all three outputs, so the bench has 18 arcs
(rin_rise_rout, rin_rise_ain, rin_rise_en and so on), and its energy window holds two
cycles of the core from 1.5 to 9.5 event spacings.

The composite's figures at tt 1.2 V are checked against the kit's Liberty
(scripts/liberty_sum.py, tests/test_liberty_sum.py). Each delay must lie within 10 % of the
sum of the Liberty arcs of its gates, and each does. The energy per cycle must lie within
25 % of the sum of the internal power of every arc that fires, the CV\ :sup:`2` of every
net that the composite's supply charges (pin capacitances and the 23.4 fF load) and the
leakage. The estimate is 83.7 fJ against 78.8 fJ from the bench for c2r, 51.8 fJ against
53.4 fJ for ac2p and 207.1 fJ against 203.7 fJ for hbctl. The sums of the hbctl
composite's 18 arcs lie between 0.975 and 1.056 times its bench delays. The kit gives no
energy to an input edge that changes no output, so the estimate leaves that out.

3  Sizing
=========

The present sizes are listed below. Every device is sg13_lv_nmos or sg13_lv_pmos at
0.13 um, and a finger is at most 0.96 um (NMOS) and 1.24 um (PMOS) wide in the kit's row.

+----------------+---------------------------------------------------------------------------+
| cell           | devices (W in um)                                                         |
+================+===========================================================================+
| hoshake_c2r_1  | A.B stack 0.95 and 0.95, RESET_B foot 2 x 0.95, Q feedback NMOS 0.50,     |
|                | A.B pull-up 0.75 and 0.75, feedback and reset PMOS 0.50, output inverter  |
|                | 0.90 / 1.20                                                               |
+----------------+---------------------------------------------------------------------------+
| hoshake_ac2p_1 | A and P NMOS 2 x 0.96 each, Q feedback NMOS 0.40, A pull-up 2 x 0.90,     |
|                | P and Q PMOS 0.40, output inverter 2 x 0.75 / 2 x 1.00                    |
+----------------+---------------------------------------------------------------------------+
| hoshake_hbctl_1| AOUT inverter 0.74 / 1.12, core as c2r with RIN for A and AN for B but    |
|                | RIN next to X in the stack, RIN.AN pull-up 0.95 and 0.95, RESET_B PMOS    |
|                | 0.75, Q inverter, ROUT and AIN inverters 0.74 / 1.12 each, EN inverter    |
|                | 2 x 0.74 / 2 x 1.12                                                       |
+----------------+---------------------------------------------------------------------------+

The first layouts (0.50 um stacks and a 0.64 / 0.96 um inverter) rose 1.32 to 1.52 times
slower than the composites. In c2r the late input A sits in the middle of the stack, while
the composite's sg13g2_nand3_1 has it next to the output, so the stack and the shared
foot were widened until a_rise came below the composite at each point of section 4.

ac2p is the harder cell at 0.5 V. Its composite sg13g2_o21ai_1 uses 0.15 um devices, and
at 0.5 V -40 C on tt an sg13_lv_nmos of 0.15 um carries about 1.55 times the current of
one of 0.13 um and the same width (1 um wide, Vds = Vgs = 0.5 V). A stack of two single
1.0 um fingers with a 0.9 / 1.3 um inverter stayed 1.04 to 1.06 times slower than the
composite at 0.5 V at schematic level. Split into fingers the cell is slower again than
with single wide devices of the same total width, so the A and P devices went to two
0.96 um fingers each. Sixteen sizings were simulated on the extracted layout, and the chosen
one has the lowest worst ratio of them at ss 0.5 V -40 C.

hbctl reaches EN in three stages (X, Q, EN), as its composite does (the second nand3, Q,
sg13g2_inv_2), while ROUT and AIN are one inverter after X against a two-stage buffer. The
EN arcs are therefore the tight ones. With the c2r core as it stands, AOUT rising to EN
rising was 1.005 times the composite at tt 1.2 V on the schematic and RIN rising to EN
falling 0.975 at tt 0.5 V -40 C. Moving RIN next to X in the stack, widening the RIN.AN
pull-up and the RESET_B PMOS brought the worst schematic ratio to 0.89 at 1.2 V and 0.94 at
0.5 V. The pull-up is 0.95 um and not 1.0 um, because a wider PMOS leaves no room for the
AN poly contact above the RIN track.

4  Results
==========

The figures below come from `signoff run signoff/central.toml` on the extracted cells, at
the two Liberty corners and at tt and ss 0.5 V -40 C. At fs 0.5 V -40 C the B-falling edge
of hoshake_c2r_1 and the RIN-falling-to-EN edge of hoshake_hbctl_1 are slower than their
composites. The ac2p figures are from a CI run on a clean clone of commit c0354b6, and the
c2r figures from a run on commit 096eb8d, after its pins were redrawn with Via1 landings.
Each entry gives the cell's delay, the composite's delay (both in ps) and their ratio.

+------------+-----------------------+-----------------------+-----------------------+-----------------------+
| c2r arc    | tt 1.2 V 25 C         | ss 1.08 V 125 C       | tt 0.5 V -40 C        | ss 0.5 V -40 C        |
+============+=======================+=======================+=======================+=======================+
| a_rise     | 176.1 / 200.4 (0.88)  | 284.5 / 323.1 (0.88)  | 17406 / 20659 (0.84)  | 110438 / 135650 (0.81)|
+------------+-----------------------+-----------------------+-----------------------+-----------------------+
| a_fall     | 214.3 / 284.1 (0.75)  | 344.7 / 467.8 (0.74)  | 18055 / 35849 (0.50)  | 118884 / 226529 (0.52)|
+------------+-----------------------+-----------------------+-----------------------+-----------------------+
| b_rise     | 172.1 / 205.4 (0.84)  | 276.4 / 333.5 (0.83)  | 16601 / 21641 (0.77)  | 105987 / 141131 (0.75)|
+------------+-----------------------+-----------------------+-----------------------+-----------------------+
| b_fall     | 227.6 / 285.3 (0.80)  | 367.5 / 470.3 (0.78)  | 19297 / 35818 (0.54)  | 127407 / 226136 (0.56)|
+------------+-----------------------+-----------------------+-----------------------+-----------------------+
| reset      | 232.2 / 313.8 (0.74)  | 371.5 / 514.0 (0.72)  | 17809 / 38806 (0.46)  | 118286 / 244703 (0.48)|
+------------+-----------------------+-----------------------+-----------------------+-----------------------+
| release    | 175.0 / 205.5 (0.85)  | 284.2 / 334.7 (0.85)  | 17678 / 21789 (0.81)  | 111930 / 141823 (0.79)|
+------------+-----------------------+-----------------------+-----------------------+-----------------------+
| worst      | 0.879                 | 0.880                 | 0.843                 | 0.814                 |
+------------+-----------------------+-----------------------+-----------------------+-----------------------+
| energy, fJ | 56.8 / 78.8 (0.72)    | 45.9 / 63.8 (0.72)    | 9.7 / 13.4 (0.72)     | 9.6 / 13.4 (0.72)     |
+------------+-----------------------+-----------------------+-----------------------+-----------------------+

+------------+-----------------------+-----------------------+-----------------------+-----------------------+
| ac2p arc   | tt 1.2 V 25 C         | ss 1.08 V 125 C       | tt 0.5 V -40 C        | ss 0.5 V -40 C        |
+============+=======================+=======================+=======================+=======================+
| a_rise     | 111.1 / 172.6 (0.64)  | 179.0 / 277.7 (0.64)  | 11278 / 13071 (0.86)  | 73018 / 82394 (0.89)  |
+------------+-----------------------+-----------------------+-----------------------+-----------------------+
| a_fall_p1  | 106.5 / 144.8 (0.74)  | 173.8 / 235.3 (0.74)  | 10576 / 13140 (0.80)  | 67366 / 76345 (0.88)  |
+------------+-----------------------+-----------------------+-----------------------+-----------------------+
| p_rise     | 114.4 / 177.8 (0.64)  | 186.2 / 288.8 (0.64)  | 11940 / 13812 (0.86)  | 76736 / 86534 (0.89)  |
+------------+-----------------------+-----------------------+-----------------------+-----------------------+
| a_fall_p0  | 107.3 / 145.1 (0.74)  | 175.0 / 235.7 (0.74)  | 10589 / 13156 (0.80)  | 67439 / 76418 (0.88)  |
+------------+-----------------------+-----------------------+-----------------------+-----------------------+
| worst      | 0.739                 | 0.742                 | 0.865                 | 0.887                 |
+------------+-----------------------+-----------------------+-----------------------+-----------------------+
| energy, fJ | 58.3 / 53.4 (1.09)    | 47.0 / 43.1 (1.09)    | 10.0 / 9.0 (1.11)     | 10.0 / 9.0 (1.12)     |
+------------+-----------------------+-----------------------+-----------------------+-----------------------+

The hbctl figures below come from `signoff run signoff/central.toml` on commit 096eb8d, on
the extracted cells with the redrawn pins. The worst arc at every point is an EN arc, at
0.90 to 0.94 of the composite, while ROUT and AIN, one stage from the core, stay at 0.39
to 0.77. The landings cost 0.003 to 0.004 of the worst c2r ratio and 0.007 to 0.008 of the
worst hbctl ratio, mostly through coupling of the larger pins to the internal nodes.

+------------------+-------------------------+-------------------------+-------------------------+-------------------------+
| hbctl arc        | tt 1.2 V 25 C           | ss 1.08 V 125 C         | tt 0.5 V -40 C          | ss 0.5 V -40 C          |
+==================+=========================+=========================+=========================+=========================+
| rin_rise_rout    | 203.0 / 302.6 (0.67)    | 326.4 / 487.1 (0.67)    | 21759 / 29651 (0.73)    | 136936 / 197114 (0.69)  |
+------------------+-------------------------+-------------------------+-------------------------+-------------------------+
| rin_rise_ain     | 201.6 / 302.6 (0.67)    | 324.2 / 487.1 (0.67)    | 21679 / 29651 (0.73)    | 136410 / 197114 (0.69)  |
+------------------+-------------------------+-------------------------+-------------------------+-------------------------+
| rin_rise_en      | 214.1 / 240.8 (0.89)    | 345.9 / 388.7 (0.89)    | 23965 / 25629 (0.94)    | 148542 / 166047 (0.89)  |
+------------------+-------------------------+-------------------------+-------------------------+-------------------------+
| rin_fall_rout    | 263.5 / 349.5 (0.75)    | 420.7 / 573.1 (0.73)    | 21593 / 44476 (0.49)    | 142989 / 283437 (0.50)  |
+------------------+-------------------------+-------------------------+-------------------------+-------------------------+
| rin_fall_ain     | 262.2 / 349.5 (0.75)    | 418.6 / 573.1 (0.73)    | 21492 / 44476 (0.48)    | 142425 / 283437 (0.50)  |
+------------------+-------------------------+-------------------------+-------------------------+-------------------------+
| rin_fall_en      | 276.4 / 304.9 (0.91)    | 440.1 / 497.8 (0.88)    | 23053 / 39352 (0.59)    | 155968 / 254447 (0.61)  |
+------------------+-------------------------+-------------------------+-------------------------+-------------------------+
| aout_fall_rout   | 246.7 / 347.4 (0.71)    | 398.2 / 560.5 (0.71)    | 24942 / 32898 (0.76)    | 157836 / 217748 (0.72)  |
+------------------+-------------------------+-------------------------+-------------------------+-------------------------+
| aout_fall_ain    | 245.4 / 347.4 (0.71)    | 396.1 / 560.5 (0.71)    | 24861 / 32898 (0.76)    | 157310 / 217748 (0.72)  |
+------------------+-------------------------+-------------------------+-------------------------+-------------------------+
| aout_fall_en     | 258.0 / 285.6 (0.90)    | 418.0 / 462.1 (0.90)    | 27149 / 28877 (0.94)    | 169451 / 186686 (0.91)  |
+------------------+-------------------------+-------------------------+-------------------------+-------------------------+
| aout_rise_rout   | 296.5 / 384.0 (0.77)    | 476.6 / 629.1 (0.76)    | 25197 / 47968 (0.53)    | 163754 / 303660 (0.54)  |
+------------------+-------------------------+-------------------------+-------------------------+-------------------------+
| aout_rise_ain    | 295.2 / 384.0 (0.77)    | 474.4 / 629.1 (0.75)    | 25096 / 47968 (0.52)    | 163190 / 303660 (0.54)  |
+------------------+-------------------------+-------------------------+-------------------------+-------------------------+
| aout_rise_en     | 309.5 / 339.4 (0.91)    | 495.9 / 553.8 (0.90)    | 26658 / 42844 (0.62)    | 176732 / 274667 (0.64)  |
+------------------+-------------------------+-------------------------+-------------------------+-------------------------+
| reset_rout       | 237.8 / 373.5 (0.64)    | 379.6 / 610.9 (0.62)    | 18418 / 47247 (0.39)    | 119073 / 300975 (0.40)  |
+------------------+-------------------------+-------------------------+-------------------------+-------------------------+
| reset_ain        | 236.4 / 373.5 (0.63)    | 377.2 / 610.9 (0.62)    | 18302 / 47247 (0.39)    | 118414 / 300975 (0.39)  |
+------------------+-------------------------+-------------------------+-------------------------+-------------------------+
| reset_en         | 251.1 / 328.9 (0.76)    | 399.1 / 535.7 (0.74)    | 19876 / 42126 (0.47)    | 132476 / 271989 (0.49)  |
+------------------+-------------------------+-------------------------+-------------------------+-------------------------+
| release_rout     | 205.1 / 308.0 (0.67)    | 333.4 / 499.2 (0.67)    | 22891 / 30779 (0.74)    | 143427 / 203165 (0.71)  |
+------------------+-------------------------+-------------------------+-------------------------+-------------------------+
| release_ain      | 203.7 / 308.0 (0.66)    | 331.3 / 499.2 (0.66)    | 22811 / 30779 (0.74)    | 142902 / 203165 (0.70)  |
+------------------+-------------------------+-------------------------+-------------------------+-------------------------+
| release_en       | 216.4 / 246.2 (0.88)    | 353.3 / 400.8 (0.88)    | 25101 / 26758 (0.94)    | 155054 / 172106 (0.90)  |
+------------------+-------------------------+-------------------------+-------------------------+-------------------------+
| worst            | 0.912                   | 0.905                   | 0.940                   | 0.908                   |
+------------------+-------------------------+-------------------------+-------------------------+-------------------------+
| energy, fJ       | 165.2 / 203.7 (0.81)    | 133.3 / 164.2 (0.81)    | 28.4 / 34.9 (0.81)      | 28.3 / 34.8 (0.81)      |
+------------------+-------------------------+-------------------------+-------------------------+-------------------------+

The areas are 19.96 um2 for hoshake_c2r_1 against 36.3 um2 for its composite,
18.14 um2 for hoshake_ac2p_1 against 14.5 um2, and 36.29 um2 for hoshake_hbctl_1 against
63.5 um2 (sg13g2_inv_1, four sg13g2_nand3_1, two sg13g2_buf_1 and sg13g2_inv_2).

5  Limits of the Method
=======================

The inputs are ideal ramps, so a cell's input capacitance costs its driver nothing in
these benches. hoshake_ac2p_1 loads A with 3.72 um of gate against 1.86 um on the
composite's B1 input, and P with 2.32 um against 1.86 um. A driver of A will be slower
than the benches show, and this is on the pending list. The energy leaves out the charge
that the inputs draw for the same reason. ac2p's energy ratio of 1.09 to 1.12 misses its
stretch row, which is the cost of the wider stack and inverter that meet the delay rows at
0.5 V.
