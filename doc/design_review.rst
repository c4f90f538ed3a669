.. ---------------------------------------------------------------------------
.. design_review.rst    Design review findings and their coverage
.. ---------------------------------------------------------------------------

==============================
hoshake Design Review Findings
==============================

The plan of the hoshake library (hoshake Architecture) was worked through with concrete
failing cases before design work began, and it was amended for every fault that could be
shown. This table keeps each finding with its severity, the fix and the test or run that
covers it.

The geometry core, the cells hoshake_c2r_1 and hoshake_ac2p_1 with their comparison
benches, the characteriser with the Liberty files and Verilog models of both cells, the
template test, the central sign-off configuration and the stage-time table of the CI script
are built. The cells hoshake_mutex2_1, hoshake_hbctl_1, hoshake_dlym4_1 and
hoshake_dlym8_1, the blocks, the supply sweep, the threshold bench and the energy study
are not built yet. A finding whose test belongs to one of these parts is on the pending
list (signoff/pending), and no release is cut while that list holds a row.

----------------------------------------------------
1  Findings of the Design Review of the Architecture
----------------------------------------------------

The findings of the Design Review of the Architecture are listed below, one row each.

+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| id  | severity | failing case                             | fix in the plan                          | covered by                         |
+=====+==========+==========================================+==========================================+====================================+
| R1  | high     | First token into an empty FIFO at        | Each path is timed from its own launch.  | Unit cases of the margin report    |
|     |          | tt 1.2 V. Every latch is transparent, so | The data start at the later of the       | (transparent launch, stalled       |
|     |          | the data run ahead of the requests (the  | sending latch's last D crossing and its  | launch, missing crossing, zero     |
|     |          | D of stage 3 settles 0.40 ns after       | EN rising, and the request runs from the | datapath time) and the stalled     |
|     |          | stage 1, while the RIN of stage 2        | sender's RIN to the receiving latch's EN | token of the supply sweep. These   |
|     |          | follows the RIN of stage 1 by 0.44 ns or | falling. Capture slack is reported and   | belong to the FIFO-plus-arbiter    |
|     |          | more). Timed from the sender's RIN, the  | must be positive. A missing crossing or  | block and the sweep, which are not |
|     |          | datapath time is 0.06 ns or less, and a  | a datapath time of zero or less fails    | built yet, so the item is on the   |
|     |          | healthy block reads +1070 % or -184 %.   | the point (hoshake Architecture,         | pending list.                      |
|     |          |                                          | section 5.3).                            |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| R2  | high     | A dlym8 of eight kit and2 stages takes   | Each dlym stage is a single fast static  | The schematic sweep, and the dlym8 |
|     |          | 0.61 to 0.68 ns at tt 1.2 V against a    | inverting gate sized from the bundling   | [[fault]] entry against the worst  |
|     |          | 0.30 ns latch datapath. Its path keeps   | budget (about 22 ps at tt 1.2 V). dlym8  | corner's margin row. These wait    |
|     |          | 110 % margin or more, and still 97 %     | sits on every FIFO request path and      | for the dlym4 and dlym8 cells, the |
|     |          | with one tap halved, so the tap fault    | dlym4 on the arbiter entry. A schematic  | FIFO-plus-arbiter block and the    |
|     |          | cannot be caught. The catch bound is     | sweep before layout gives the            | supply sweep, so the item is on    |
|     |          | 1.1 / (1 - f/16) - 1, with f the dlym8's | worst-point margin and the catch bound.  | the pending list.                  |
|     |          | share of the request time, and not a     | If no static stage reaches the bound,    |                                    |
|     |          | flat 17 %. A dlym8 in the spare row      | the fault stays a listed miss with those |                                    |
|     |          | moves no margin at all.                  | figures and the design is left as it is  |                                    |
|     |          |                                          | (hoshake Architecture, sections 2.5 and  |                                    |
|     |          |                                          | 5.3).                                    |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| R3  | high     | An NWell edge of about 1.6 um was read   | Well and implant edges are measured      | The template test                  |
|     |          | from the bounding box of sg13g2_dlhq_1.  | within 0.55 um of each side (NWell 1.75  | (scripts/template_check.py with    |
|     |          | A cell with NWell at 1.60 um reaching    | to 4.17 um, pSD 1.76 to 3.60 um). A dip  | tests/test_template.py), whose     |
|     |          | 0.24 um past its side, placed beside     | is allowed only further inside the cell  | case with NWell at 1.60 um at a    |
|     |          | sg13g2_inv_1, comes within 0.279 um of   | (hoshake Architecture, section 3).       | side must fail, and the abutment   |
|     |          | that cell's NMOS Activ and breaks NW.d   |                                          | check of signoff on the central    |
|     |          | (0.31 um). At their sides every kit cell |                                          | cells (signoff/central.toml).      |
|     |          | has NWell from 1.75 um and pSD from      |                                          |                                    |
|     |          | 1.76 um.                                 |                                          |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| R4  | high     | Fault builds stopped before the check    | A fault's build remakes only what its    | Every [[fault]] entry of           |
|     |          | meant to catch them. `signoff extract`   | patch touches (GDS and LEF, and the      | signoff/central.toml rebuilds only |
|     |          | exits non-zero when layout and schematic | schematic for a fault in both views) and | GDS and LEF and keeps the          |
|     |          | differ, so a build that characterises    | keeps the committed Liberty and Verilog. | committed Liberty and Verilog. The |
|     |          | after a layout-only fault fails, and a   | The mutex bench always prints the losing | ac2p swap in the layout recipe and |
|     |          | failed build is no catch. With the ac2p  | grant's peak during contention (at most  | the mutex filter cut in the layout |
|     |          | swap in both views the characteriser     | 10 % of the supply) and the winning      | recipe are caught by lvs, the ac2p |
|     |          | finds no falling Q and stops. A mutex    | grant's final level (at least 90 %), and | swap in both views by logic, and   |
|     |          | bench that reports only the resolution   | the mutex fault aims at that row         | the mutex filter cut in both views |
|     |          | time constant either does not move when  | (hoshake Architecture, section 6.3).     | by the winning-grant row of the    |
|     |          | the filter is cut or fails to measure.   |                                          | contention bench, which prints its |
|     |          |                                          |                                          | figures whatever the outcome.      |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| R5  | high     | The CI table came to 57 of 60 minutes on | The budget is kept in core-minutes. The  | The 49 points of an arc run in one |
|     |          | 8 cores while leaving out the energy     | 49 points of an arc run in one ngspice   | ngspice process (char/deck.py),    |
|     |          | study, the rebuild for the dlym8 fault,  | process, and sweep step and stop time    | and .ci/run prints the wall time   |
|     |          | the FIFO block's decks and the 1.5 V     | scale with the point. The dlym8 fault    | of every stage, the                |
|     |          | corners. On 2 cores the ngspice stages   | streams the block GDS again without      | characterisation included, with    |
|     |          | alone take 88 to 120 minutes.            | routing and simulates only the worst     | the core count. The 2-core time of |
|     |          |                                          | corner's row. The fast and 1.5 V corners | the sweep waits for the sweep,     |
|     |          |                                          | wait until the first two are measured. A | which is on the pending list.      |
|     |          |                                          | run over 60 minutes is an unmet figure   |                                    |
|     |          |                                          | on the pending list, met by faster runs  |                                    |
|     |          |                                          | and never by dropping one. No time-out   |                                    |
|     |          |                                          | is set for each stage, because the       |                                    |
|     |          |                                          | project's limits are counts and not      |                                    |
|     |          |                                          | seconds (hoshake Architecture,           |                                    |
|     |          |                                          | section 7).                              |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| R6  | medium   | Maximum-transconductance extrapolation   | Both definitions are fixed before the    | Unit tests of the threshold        |
|     |          | and constant current at 100 nA x W/L     | run. Each is checked against numpy on    | extraction with cases just past    |
|     |          | give 0.548 V and 0.453 V for             | the saved sweep within 2 mV, and both    | 2 mV and at the edges of the       |
|     |          | sg13_lv_nmos at tt 25 C, 95 mV apart,    | are reported at every corner. 0.5 V      | 0.15 V window. These wait for the  |
|     |          | and 91 to 97 mV apart at every corner.   | counts as near threshold when it lies    | threshold bench, which is not      |
|     |          | An agreement limit of 50 mV fails on a   | within 0.15 V of both at tt 25 C, and    | built yet, so the item is on the   |
|     |          | correct kit and could only be met by     | the corners where it lies below both are | pending list.                      |
|     |          | tuning a criterion. At ss -40 C, 0.5 V   | stated (hoshake Architecture,            |                                    |
|     |          | lies below both thresholds.              | section 5.4).                            |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| R7  | medium   | The sweep ran sf and fs only at 25 C.    | The sweep corners are tt 25 C, ss        | The sweep's rows, one for each     |
|     |          | With kit cells at 0.5 V the ratio of     | at 125 C and -40 C, ff -40 C, and sf and | corner. These wait for the         |
|     |          | delay chain to latch path was 2.87 at    | fs at -40 C and 125 C (hoshake           | FIFO-plus-arbiter block and the    |
|     |          | fs 25 C and 2.58 at fs -40 C, so a block | Architecture, section 5.4).              | supply sweep, so the item is on    |
|     |          | sized to 12 % at fs 25 C keeps about 1 % |                                          | the pending list.                  |
|     |          | at fs -40 C, a point that was never      |                                          |                                    |
|     |          | simulated.                               |                                          |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| R8  | medium   | A Liberty file for each cell with the    | Each file has its own library name       | signoff's liberty check on         |
|     |          | kit's header gives two files the library | (hoshake_c2r_1_typ_1p20V_25C) and keeps  | lib/typ_1p20V_25C and              |
|     |          | name sg13g2_stdcell_typ_1p20V_25C.       | the kit's units and thresholds (hoshake  | lib/slow_1p08V_125C, where each    |
|     |          | OpenSTA warns "library already exists"   | Architecture, section 5.2).              | file has its own library name      |
|     |          | (1140) on the second, the liberty check  |                                          | (hoshake_c2r_1_typ_1p20V_25C).     |
|     |          | allows no warning, and the block flow    |                                          |                                    |
|     |          | reads the kit's library beside ours.     |                                          |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+

------------------------
2  Bundling Margin Cases
------------------------

A second review of the bundling method of hoshake Architecture, sections 5.3 and 5.4, gave
the three cases below. Each fix is written into the hoshake Bundling Margin Method. The
FIFO-plus-arbiter block is not built yet, so every case is on the pending list.

+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| id  | severity | failing case                             | fix in the method                        | covered by                         |
+=====+==========+==========================================+==========================================+====================================+
| B1  | high     | One hop with transparent latches and the | Each bit is timed from its own launch    | A unit case of the margin report   |
|     |          | request rising at 0 ps. Bit 7 crosses    | (the later of its D crossing at the      | with these figures, given with the |
|     |          | the sending D at 0 ps and needs 210 ps   | sending latch and that latch's EN        | two bits in both orders, which     |
|     |          | to reach the receiving D. Bit 0 crosses  | rising) to its arrival at the receiving  | must read 6.5 % and fail. The      |
|     |          | at 20 ps and needs 190 ps, so both       | D plus setup. The datapath time is the   | margin report belongs to the       |
|     |          | arrive at 210 ps. The last arrival less  | longest of these over the bits, and the  | FIFO-plus-arbiter block, which is  |
|     |          | the last D crossing is 190 ps, or 290 ps | capture slack uses each bit's own        | not built yet, so the case is on   |
|     |          | with 100 ps setup, and a 330 ps request  | arrival (hoshake Bundling Margin Method, | the pending list.                  |
|     |          | time reads 13.8 % and passes. The        | section 2).                              |                                    |
|     |          | critical path is bit 7 at 310 ps, and    |                                          |                                    |
|     |          | the true margin is 6.5 %. The capture    |                                          |                                    |
|     |          | slack is still +20 ps, so it does not    |                                          |                                    |
|     |          | show the fault.                          |                                          |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| B2  | high     | The first FIFO stage has no sending      | The entry hop is a fourth margin row at  | The entry row of the margin report |
|     |          | latch and no sender RIN, because its     | every corner and supply point. It is     | at every corner and supply point,  |
|     |          | data and request come from the clients   | timed from the client request as it      | with a unit case in which the      |
|     |          | through the arbiter. Only the three      | leaves the arbiter (the mutex2 grant),   | entry row is missing and must      |
|     |          | inter-stage hops were measured, and      | or from the client data where they cross | fail. It waits for                 |
|     |          | dlym4 had no budget. By the plan's       | later, through the data select to the    | hoshake_mutex2_1, hoshake_hbctl_1, |
|     |          | figures dlym4 (4 x 22 ps) and hbctl RIN  | first latch's D plus setup and to that   | hoshake_dlym4_1 and the            |
|     |          | to EN falling (90 ps) come to about      | latch's EN falling. dlym4 is sized from  | FIFO-plus-arbiter block, so the    |
|     |          | 0.18 ns. A client data select that       | this row (hoshake Bundling Margin        | case is on the pending list.       |
|     |          | switches as the input of dlym4 rises     | Method, section 3).                      |                                    |
|     |          | costs one 80 ps kit gate and 0.10 ns of  |                                          |                                    |
|     |          | setup, also 0.18 ns. The margin is about |                                          |                                    |
|     |          | zero where 10 % is required.             |                                          |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| B3  | medium   | Tokens 0x00, 0xFF, 0x55, 0xAA with the   | The data input is held at 0x00 during    | The stimulus of the supply sweep,  |
|     |          | receiver stalled on the third. Bits 0,   | reset, and the tokens are 0xFF, 0x00,    | with a test that every bit rises   |
|     |          | 2, 4 and 6 fall only in the fourth       | 0x55, 0xAA with the receiver stalled on  | and falls on every hop before the  |
|     |          | token, whose request time on hops 2 to 3 | the third. Every bit then rises and      | stalled token. The sweep is not    |
|     |          | and 3 to 4 holds the whole stall. A slow | falls on every hop before the stall, at  | built yet, so the case is on the   |
|     |          | falling path with a true margin of 7 %   | no extra simulation time (hoshake        | pending list.                      |
|     |          | does not show on those hops.             | Bundling Margin Method, section 4).      |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+

---------------------------------------
3  Review of the Bundling Margin Method
---------------------------------------

A second review took the amended method against the Statement of Work. It worked its
cases with a kit-cell run at tt 1.2 V (sg13g2_mux2_1 as the data select in front of two
sg13g2_dlhq_1 stages) and an event model of the four-stage FIFO on the plan's tt 1.2 V
figures. The cases below came
from that review and from working the method through while it was written. Each fix is
written into the hoshake Bundling Margin Method, and each case stays on the pending list
until the block and its report exist.

+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| id  | severity | failing case                             | fix in the method                        | covered by                         |
+=====+==========+==========================================+==========================================+====================================+
| B4  | high     | The data select follows the four-phase   | The block states the select's idle       | A unit case of the margin report   |
|     |          | grant, so the first latch's D returns to | value. The entry row expects edges from  | with an idle-returning select,     |
|     |          | an idle value between tokens. In the     | the idle value to the token's value and  | which must pass. Pending until the |
|     |          | kit-cell run D1 rises at 0.311 ns and    | times only those (section 3).            | block exists.                      |
|     |          | falls at 0.690 ns, before the second     |                                          |                                    |
|     |          | grant at 0.815 ns, so token 2 (0x00)     |                                          |                                    |
|     |          | has no falling crossing after its        |                                          |                                    |
|     |          | launch. The missing-crossing rule then   |                                          |                                    |
|     |          | fails a healthy block at every point, or |                                          |                                    |
|     |          | the datapath reads -0.025 ns.            |                                          |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| B5  | medium   | Token 2 waits at stage 1 until stage 2   | A row where a controller fired on AOUT   | A unit case of a hop whose only    |
|     |          | empties, so its entry and hop 1 to 2     | falling is marked as waited. Every hop,  | falling edges lie in waited rows,  |
|     |          | request times hold that wait (226 ps and | bit and edge direction needs one         | which must fail. Pending until the |
|     |          | 384 ps against 178 ps and 336 ps         | unwaited row, and the client is paced by | block exists.                      |
|     |          | unwaited, with a 50 ps client). A        | events (section 4).                      |                                    |
|     |          | falling path with a true 7 % margin      |                                          |                                    |
|     |          | reads 22 % on hop 1 to 2 and 36 % at the |                                          |                                    |
|     |          | entry.                                   |                                          |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| B6  | medium   | One setup time for each point. The kit's | The setup bench measures each D edge     | The setup bench against the kit's  |
|     |          | Liberty gives dlhq_1 a setup of 0.103 ns | apart at the block's D and EN slews, and | Liberty at tt 1.2 V. Pending until |
|     |          | for rising D and 0.046 ns for falling D  | each bit uses its own edge (section 2).  | the bench exists.                  |
|     |          | at fast slews. Measured on a sharp       |                                          |                                    |
|     |          | falling D, a rising bit with 0.20 ns to  |                                          |                                    |
|     |          | arrival and a 0.31 ns request reads 24 % |                                          |                                    |
|     |          | while its true margin is 3.3 %.          |                                          |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| B7  | medium   | Neighbouring bits switch in opposite     | No fix yet. Tokens such as 0x0F, 0xF0,   | Listed as open on the pending      |
|     |          | directions only in token 4, which sits   | 0x33 and 0xCC ahead of the stall would   | list.                              |
|     |          | behind the stall on hops 2 to 3 and 3 to | trigger it at the cost of sweep time,    |                                    |
|     |          | 4, and bits of the same parity never do. | and the choice waits for the extracted   |                                    |
|     |          | If opposite switching adds 20 ps to a    | coupling between bits.                   |                                    |
|     |          | 290 ps path, a true 6.5 % margin never   |                                          |                                    |
|     |          | shows.                                   |                                          |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| B8  | medium   | The exit hop has no margin row. Stage    | No fix yet. An exit row needs a stated   | Listed as open on the pending      |
|     |          | 4's Q can change up to 0.10 ns after its | client, such as a dlhq_1 stage with an   | list.                              |
|     |          | EN falls, up to 0.12 ns after its ROUT   | hbctl, at the block's outputs.           |                                    |
|     |          | rises, so a client can see the request   |                                          |                                    |
|     |          | before the data.                         |                                          |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+

----------------
4  Later Changes
----------------

Every later change to the architecture gets the same review before design work on it
starts, and its findings are added here under new ids with the same columns. A finding with
no fix keeps its row with the reason. When a pending part lands, its rows name the test or
run that now covers them, and the matching rows leave the pending list.

---------------------------------------------------
4  Review of the Sizing, Comparison and Mutex Rows
---------------------------------------------------

The changes to hoshake Architecture, sections 2.1, 5.2, 5.3 and 6.1 (sizing against the kit
composites, the comparison benches, the locked mutex contention rows and the Release 1 test
block) were worked through against the Statement of Work with short ngspice runs on
stand-ins built from kit devices and kit cells at schematic level. The cases are listed
below, with the part of the library that covers each.

+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| id  | severity | failing case                             | fix in the plan                          | covered by                         |
+=====+==========+==========================================+==========================================+====================================+
| R9  | high     | A winning-grant row judged after a fixed | The mutex bench sweeps the skew in both  | The three locked mutex rows of     |
|     |          | count of gate delays cannot be met near  | orders down to the balance point found   | central sign-off, run by           |
|     |          | threshold. A stand-in latch of kit-sized | by bisection. The losing grant's peak is | benches/mutex.sp at every supply   |
|     |          | NAND2 gates with a Seitz filter has a    | taken over every run until one grant     | and temperature of the lock on tt  |
|     |          | time constant of about 1 gate delay at   | reaches 90 %. The winning grant's level  | and ss (hoshake_mutex2_1           |
|     |          | tt 1.2 V, 23 at tt 0.5 V and 170 to 320  | is judged only where the skew is at      | Contention Bench), the stretch row |
|     |          | at ss 0.5 V -40 C. There a 25 ps skew    | least one expected gate delay, after 20  | mutex_tau, the [[fault]]           |
|     |          | needs 17.6 us to reach 90 %, and zero    | expected gate delays. The time constant  | mutex_cut_both (the filter cut in  |
|     |          | skew gave no grant within 150 ns at 0.5  | is reported at every point as a stretch  | both views, caught by              |
|     |          | V. A count that passes at ss 0.5 V means | row and compared once with gm over the   | mutex_winning_level) and           |
|     |          | nothing at 1.2 V.                        | node capacitance at tt 1.2 V (hoshake    | tests/test_mutex.py, which         |
|     |          |                                          | Architecture, section 6.1).              | compares the time constant with gm |
|     |          |                                          |                                          | over C at tt 1.2 V and 0.5 V and   |
|     |          |                                          |                                          | the filter's threshold with the    |
|     |          |                                          |                                          | PMOS threshold at tt 1.2 V. The    |
|     |          |                                          |                                          | time constant is not fitted at ss  |
|     |          |                                          |                                          | 0.6 and 0.5 V -40 C, which is on   |
|     |          |                                          |                                          | the pending list.                  |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| R10 | medium   | A check of the comparison bench against  | The comparison benches load each output  | benches/compare_c2r.sp,            |
|     |          | the cell's Liberty at 10 fF fails on a   | with 23.4 fF and drive 96.6 ps edges (20 | compare_ac2p.sp and                |
|     |          | correct cell, because 10 fF lies between | % to 80 %) at tt 1.2 V, both points of   | compare_hbctl.sp, and              |
|     |          | the kit's load points of 1 fF and 23.4   | the kit's index. Elsewhere the ramp      | tests/test_liberty_sum.py, which   |
|     |          | fF. Linear interpolation on              | scales with the kit inverter's delay     | holds the bench's ramp at tt 1.2 V |
|     |          | sg13g2_nand3_1 at tt 1.2 V reads 6.3 %   | (hoshake Architecture, section 5.2).     | to 96.6 ps within 0.1 %.           |
|     |          | low at 96.6 ps (rise), 11 % low at 329   |                                          | tests/test_char.py holds every     |
|     |          | ps (rise) and 8.7 % low at 329 ps        |                                          | bench arc of the three cells to    |
|     |          | (fall).                                  |                                          | the cell's own Liberty table at    |
|     |          |                                          |                                          | that point within 5 %.             |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| R11 | medium   | The comparison rows were stretch rows,   | compare_CELL.worst_delay_ratio is locked | The rows c2r_vs_kit,               |
|     |          | so no slower than the composite gated    | at 1.0 at both Liberty corners and at    | c2r_vs_kit_0p5V, ac2p_vs_kit,      |
|     |          | nothing. The first hoshake_c2r_1 rose    | 0.5 V -40 C on tt and ss. Energy ratios  | ac2p_vs_kit_0p5V, hbctl_vs_kit and |
|     |          | 1.34 times slower than its composite at  | stay stretch rows (hoshake Architecture, | hbctl_vs_kit_0p5V of central sign- |
|     |          | tt 1.2 V and 1.68 times slower at ss 0.5 | sections 2.1 and 5.2).                   | off, run on the extracted cells.   |
|     |          | V -40 C, and it would have passed        |                                          | The cells were sized until these   |
|     |          | central sign-off with no pending row.    |                                          | rows passed (hoshake Comparison    |
|     |          |                                          |                                          | With the Kit Composites).          |
|     |          |                                          |                                          |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| R12 | low      | The hbctl composite computed C(RIN,      | The composite takes AOUT through an      | benches/compare_hbctl.sp, whose    |
|     |          | AOUT) and not C(RIN, !AOUT). From reset  | sg13g2_inv_1, counted in its delay       | composite takes AOUT through an    |
|     |          | with AOUT low, a rising RIN raises ROUT  | (hoshake Architecture, section 5.2).     | sg13g2_inv_1, and the locked rows  |
|     |          | on the cell but gives no edge on the     |                                          | hbctl_vs_kit and hbctl_vs_kit_0p5V |
|     |          | composite, so the two sides measure      |                                          | of central sign-off.               |
|     |          | different arcs or fail.                  |                                          | tests/test_liberty_sum.py holds    |
|     |          |                                          |                                          | the composite's 18 arcs to the kit |
|     |          |                                          |                                          | Liberty sums within 10 %.          |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| R13 | low      | The composite's own figures had no       | The composite's delay at tt 1.2 V is     | tests/test_liberty_sum.py. Every   |
|     |          | second method. The c2r composite at tt   | compared once with the sum of the kit's  | composite arc of both benches lies |
|     |          | 1.2 V, 10 fF and 96.6 ps rises in 168 ps | Liberty arcs of its gates, within 10 %   | within 10 % of its Liberty sum. A  |
|     |          | and falls in 213 ps, so a bench that     | (hoshake Architecture, section 5.2).     | swap of the edges on the whole     |
|     |          | swaps these edges moves the rise ratio   |                                          | path departs by more than 10 % on  |
|     |          | by 1.27 times and nothing catches it.    |                                          | all ten arcs. A swap at the first  |
|     |          |                                          |                                          | stage alone is caught on c2r       |
|     |          |                                          |                                          | a_rise, a_fall, b_rise, b_fall and |
|     |          |                                          |                                          | ac2p p_rise, and not on the other  |
|     |          |                                          |                                          | five arcs.                         |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
