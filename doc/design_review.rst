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

The geometry core and the four central cells (hoshake_c2r_1, hoshake_ac2p_1,
hoshake_mutex2_1 and hoshake_hbctl_1) are built, with their Liberty files, Verilog models
and comparison benches, the mutex contention bench, the central sign-off and the Release 1
test block, which is placed and routed (block/test). For Release 2 the FIFO-plus-arbiter
block is written as structural Verilog (block/fifo/hoshake_fifo.v), and its netlist is
generated from it by scripts/block_spice.py. hoshake_dlym4_1 and hoshake_dlym8_1 exist as
hand schematics with no layout. The threshold bench with its test structure hoshake_vthn,
the latch setup search (benches/latch_setup.inc), the margin bench (benches/margin.sp, run
by benches/margin_run.py) with its report (benches/margin.py) and the FIFO sign-off
configuration (signoff/fifo.toml) are built as well.

The cells hoshake_c2_1, hoshake_c2_2 and hoshake_c3_1, the dlym layouts, the FIFO block's
layout, the post-layout supply sweep, the dlym8 fault and the energy study are not built
yet. A finding whose test belongs to one of these parts is on the pending list
(signoff/pending), and no release is cut while that list holds a row.

----------------------------------------------------
1  Findings of the Design Review of the Architecture
----------------------------------------------------

The findings of the Design Review of the Architecture are listed below, one row each.

+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| id  | severity | failing case                             | fix in the plan                          | covered by                         |
+=====+==========+==========================================+==========================================+====================================+
| R1  | high     | First token into an empty FIFO at        | Each path is timed from its own launch.  | Unit cases of benches/margin.py in |
|     |          | tt 1.2 V. Every latch is transparent, so | The data start at the later of the       | tests/test_margin.py: the first    |
|     |          | the data run ahead of the requests (the  | sending latch's last D crossing and its  | token's ripple through an empty    |
|     |          | D of stage 3 settles 0.40 ns after       | EN rising, and the request runs from the | FIFO against a hand calculation    |
|     |          | stage 1, while the RIN of stage 2        | sender's RIN to the receiving latch's EN | (transparent launch), the direct   |
|     |          | follows the RIN of stage 1 by 0.44 ns or | falling. Capture slack is reported and   | switch of token 5 (stalled         |
|     |          | more). Timed from the sender's RIN, the  | must be positive. A missing crossing or  | launch), and a missing crossing    |
|     |          | datapath time is 0.06 ns or less, and a  | a datapath time of zero or less fails    | and a datapath time of zero, which |
|     |          | healthy block reads +1070 % or -184 %.   | the point (hoshake Architecture,         | must fail. The margin rows of fifo |
|     |          |                                          | section 5.3).                            | sign-off apply the same rules at   |
|     |          |                                          |                                          | every corner and supply point on   |
|     |          |                                          |                                          | the block's generated netlist.     |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| R2  | high     | A dlym8 of eight kit and2 stages takes   | Each dlym stage is a single fast static  | dlym8 is a hand schematic with     |
|     |          | 0.61 to 0.68 ns at tt 1.2 V against a    | inverting gate sized from the bundling   | first sizes, and the margin rows   |
|     |          | 0.30 ns latch datapath. Its path keeps   | budget (about 22 ps at tt 1.2 V). dlym8  | of fifo sign-off run it in the     |
|     |          | 110 % margin or more, and still 97 %     | sits on every FIFO request path and      | generated netlist at every point.  |
|     |          | with one tap halved, so the tap fault    | dlym4 on the arbiter entry. A schematic  | The catch bound and the dlym8      |
|     |          | cannot be caught. The catch bound is     | sweep before layout gives the            | half-tap [[fault]] entry wait for  |
|     |          | 1.1 / (1 - f/16) - 1, with f the dlym8's | worst-point margin and the catch bound.  | the dlym sizing that follows, so   |
|     |          | share of the request time, and not a     | If no static stage reaches the bound,    | the item is on the pending list    |
|     |          | flat 17 %. A dlym8 in the spare row      | the fault stays a listed miss with those | (hoshake:fault:dlym8_half_tap).    |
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
|     |          | the FIFO block's decks and the 1.5 V     | scale with the point. The dlym8 fault    | of every stage with the core       |
|     |          | corners. On 2 cores the ngspice stages   | streams the block GDS again without      | count, the characterisation and    |
|     |          | alone take 88 to 120 minutes.            | routing and simulates only the worst     | the FIFO sign-off included. The    |
|     |          |                                          | corner's row. The fast and 1.5 V corners | FIFO sign-off stage is new, and    |
|     |          |                                          | wait until the first two are measured. A | its time is not given in this      |
|     |          |                                          | run over 60 minutes is an unmet figure   | table.                             |
|     |          |                                          | on the pending list, met by faster runs  |                                    |
|     |          |                                          | and never by dropping one. No time-out   |                                    |
|     |          |                                          | is set for each stage, because the       |                                    |
|     |          |                                          | project's limits are counts and not      |                                    |
|     |          |                                          | seconds (hoshake Architecture,           |                                    |
|     |          |                                          | section 7).                              |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| R6  | medium   | Maximum-transconductance extrapolation   | Both definitions are fixed before the    | tests/test_threshold.py, with      |
|     |          | and constant current at 100 nA x W/L     | run. Each is checked against numpy on    | agreement just inside and just     |
|     |          | give 0.548 V and 0.453 V for             | the saved sweep within 2 mV, and both    | past 2 mV for both definitions,    |
|     |          | sg13_lv_nmos at tt 25 C, 95 mV apart,    | are reported at every corner. 0.5 V      | thresholds at the ends of the      |
|     |          | and 91 to 97 mV apart at every corner.   | counts as near threshold when it lies    | sweep window, distances just       |
|     |          | An agreement limit of 50 mV fails on a   | within 0.15 V of both at tt 25 C, and    | inside and past the 0.15 V window  |
|     |          | correct kit and could only be met by     | the corners where it lies below both are | on both sides, and missing or      |
|     |          | tuning a criterion. At ss -40 C, 0.5 V   | stated (hoshake Architecture,            | garbled sweeps and logs, which     |
|     |          | lies below both thresholds.              | section 5.4).                            | must fail. The threshold rows of   |
|     |          |                                          |                                          | fifo sign-off run both definitions |
|     |          |                                          |                                          | on hoshake_vthn at every corner.   |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| R7  | medium   | The sweep ran sf and fs only at 25 C.    | The sweep corners are tt 25 C, ss        | signoff/fifo.limits.toml holds one |
|     |          | With kit cells at 0.5 V the ratio of     | at 125 C and -40 C, ff -40 C, and sf and | margin row a corner for the eight  |
|     |          | delay chain to latch path was 2.87 at    | fs at -40 C and 125 C (hoshake           | corners, each run at every supply  |
|     |          | fs 25 C and 2.58 at fs -40 C, so a block | Architecture, section 5.4).              | point from 1.2 V to 0.5 V on the   |
|     |          | sized to 12 % at fs 25 C keeps about 1 % |                                          | generated netlist. The rows on the |
|     |          | at fs -40 C, a point that was never      |                                          | routed block stay on the pending   |
|     |          | simulated.                               |                                          | list until the block is laid out.  |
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
margin report and its unit cases cover every case, and the margin rows of fifo sign-off
run on the block's generated netlist.

+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| id  | severity | failing case                             | fix in the method                        | covered by                         |
+=====+==========+==========================================+==========================================+====================================+
| B1  | high     | One hop with transparent latches and the | Each bit is timed from its own launch    | A unit case of benches/margin.py   |
|     |          | request rising at 0 ps. Bit 7 crosses    | (the later of its D crossing at the      | in tests/test_margin.py with these |
|     |          | the sending D at 0 ps and needs 210 ps   | sending latch and that latch's EN        | figures, given with the slow bit   |
|     |          | to reach the receiving D. Bit 0 crosses  | rising) to its arrival at the receiving  | as bit 7 and as bit 0. Both read   |
|     |          | at 20 ps and needs 190 ps, so both       | D plus setup. The datapath time is the   | 6.5 % and fail the margin row,     |
|     |          | arrive at 210 ps. The last arrival less  | longest of these over the bits, and the  | while the last-arrival reading of  |
|     |          | the last D crossing is 190 ps, or 290 ps | capture slack uses each bit's own        | 13.8 % would pass it. The margin   |
|     |          | with 100 ps setup, and a 330 ps request  | arrival (hoshake Bundling Margin Method, | rows of fifo sign-off time each    |
|     |          | time reads 13.8 % and passes. The        | section 2).                              | bit from its own launch at every   |
|     |          | critical path is bit 7 at 310 ps, and    |                                          | point.                             |
|     |          | the true margin is 6.5 %. The capture    |                                          |                                    |
|     |          | slack is still +20 ps, so it does not    |                                          |                                    |
|     |          | show the fault.                          |                                          |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| B2  | high     | The first FIFO stage has no sending      | The entry hop is a fourth margin row at  | The entry hop is part of every     |
|     |          | latch and no sender RIN, because its     | every corner and supply point. It is     | margin row of fifo sign-off, at    |
|     |          | data and request come from the clients   | timed from the client request as it      | every corner and supply point.     |
|     |          | through the arbiter. Only the three      | leaves the arbiter (the mutex2 grant),   | Unit cases in tests/test_margin.py |
|     |          | inter-stage hops were measured, and      | or from the client data where they cross | without the grant columns and with |
|     |          | dlym4 had no budget. By the plan's       | later, through the data select to the    | a client that is never granted     |
|     |          | figures dlym4 (4 x 22 ps) and hbctl RIN  | first latch's D plus setup and to that   | must fail, and two more make the   |
|     |          | to EN falling (90 ps) come to about      | latch's EN falling. dlym4 is sized from  | entry hop the least margin and the |
|     |          | 0.18 ns. A client data select that       | this row (hoshake Bundling Margin        | least capture slack. dlym4 is a    |
|     |          | switches as the input of dlym4 rises     | Method, section 3).                      | hand schematic not yet sized from  |
|     |          | costs one 80 ps kit gate and 0.10 ns of  |                                          | this row, and its sizing is on the |
|     |          | setup, also 0.18 ns. The margin is about |                                          | pending list (hoshake:cell:dlym).  |
|     |          | zero where 10 % is required.             |                                          |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| B3  | medium   | Tokens 0x00, 0xFF, 0x55, 0xAA with the   | The data input is held at 0x00 during    | The five-token stimulus of the     |
|     |          | receiver stalled on the third. Bits 0,   | reset, and the tokens are 0xFF, 0x00,    | margin bench (hoshake Bundling     |
|     |          | 2, 4 and 6 fall only in the fourth       | 0x55, 0xAA with the receiver stalled on  | Margin Method, section 4), which   |
|     |          | token, whose request time on hops 2 to 3 | the third. Every bit then rises and      | adds a fifth token 0x55 for R15.   |
|     |          | and 3 to 4 holds the whole stall. A slow | falls on every hop before the stall, at  | The report lists the edge          |
|     |          | falling path with a true margin of 7 %   | no extra simulation time (hoshake        | directions that never reach each   |
|     |          | does not show on those hops.             | Bundling Margin Method, section 4).      | hop.                               |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+

---------------------------------------
3  Review of the Bundling Margin Method
---------------------------------------

A second review took the amended method against the Statement of Work. It worked its
cases with a kit-cell run at tt 1.2 V (sg13g2_mux2_1 as the data select in front of two
sg13g2_dlhq_1 stages) and an event model of the four-stage FIFO on the plan's tt 1.2 V
figures. The cases below came from that review and from working the method through while
it was written. Each fix is written into the hoshake Bundling Margin Method.

+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| id  | severity | failing case                             | fix in the method                        | covered by                         |
+=====+==========+==========================================+==========================================+====================================+
| B4  | high     | The data select follows the four-phase   | The block states the select's idle       | A unit case of benches/margin.py   |
|     |          | grant, so the first latch's D returns to | value. The entry row expects edges from  | in tests/test_margin.py whose      |
|     |          | an idle value between tokens. In the     | the idle value to the token's value and  | select returns to 0x00 before      |
|     |          | kit-cell run D1 rises at 0.311 ns and    | times only those (section 3).            | every grant. It must pass, with    |
|     |          | falls at 0.690 ns, before the second     |                                          | entry rows only for the rising     |
|     |          | grant at 0.815 ns, so token 2 (0x00)     |                                          | edges of tokens 1, 3, 4 and 5 and  |
|     |          | has no falling crossing after its        |                                          | the entry's falling edges listed   |
|     |          | launch. The missing-crossing rule then   |                                          | as never reaching it.              |
|     |          | fails a healthy block at every point, or |                                          |                                    |
|     |          | the datapath reads -0.025 ns.            |                                          |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| B5  | medium   | Token 2 waits at stage 1 until stage 2   | A row where a controller fired on AOUT   | A unit case of benches/margin.py   |
|     |          | empties, so its entry and hop 1 to 2     | falling is marked as waited. Every hop,  | in tests/test_margin.py in which a |
|     |          | request times hold that wait (226 ps and | bit and edge direction needs one         | hop's only falling edges lie in    |
|     |          | 384 ps against 178 ps and 336 ps         | unwaited row, and the client is paced by | waited rows, which must fail with  |
|     |          | unwaited, with a 50 ps client). A        | events (section 4).                      | the miss "waited rows only", and   |
|     |          | falling path with a true 7 % margin      |                                          | the rule applied to rows in both   |
|     |          | reads 22 % on hop 1 to 2 and 36 % at the |                                          | orders. The margin rows of fifo    |
|     |          | entry.                                   |                                          | sign-off apply the rule at every   |
|     |          |                                          |                                          | point.                             |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| B6  | medium   | One setup time for each point. The kit's | The setup bench measures each D edge     | The setup search                   |
|     |          | Liberty gives dlhq_1 a setup of 0.103 ns | apart at the block's D and EN slews, and | (benches/latch_setup.inc) measures |
|     |          | for rising D and 0.046 ns for falling D  | each bit uses its own edge (section 2).  | each D edge apart at the block's   |
|     |          | at fast slews. Measured on a sharp       |                                          | slews at every point of fifo       |
|     |          | falling D, a rising bit with 0.20 ns to  |                                          | sign-off, and each bit uses the    |
|     |          | arrival and a 0.31 ns request reads 24 % |                                          | setup of its own edge, which a     |
|     |          | while its true margin is 3.3 %.          |                                          | unit case of tests/test_margin.py  |
|     |          |                                          |                                          | holds with the setups in both      |
|     |          |                                          |                                          | orders. Its comparison with the    |
|     |          |                                          |                                          | kit's Liberty at tt 1.2 V in       |
|     |          |                                          |                                          | tests/test_latch_setup.py passes   |
|     |          |                                          |                                          | for a rising D (-13 %) and misses  |
|     |          |                                          |                                          | for a falling D (-47 %), a listed  |
|     |          |                                          |                                          | miss (strict xfail).               |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| B7  | medium   | Neighbouring bits switch in opposite     | Partly fixed. The stall now ends in a    | The stall of the five-token        |
|     |          | directions only in token 4, which sits   | direct switch from 0xAA to 0x55 under a  | stimulus gives neighbours          |
|     |          | behind the stall on hops 2 to 3 and 3 to | request, so neighbours switch in         | switching in opposite directions   |
|     |          | 4, and bits of the same parity never do. | opposite directions at hop 3 to 4 and    | under a request at hop 3 to 4 and  |
|     |          | If opposite switching adds 20 ps to a    | the exit (section 4). Tokens such as     | at the exit (token 5). A unit case |
|     |          | 290 ps path, a true 6.5 % margin never   | 0x0F, 0xF0, 0x33 and 0xCC ahead of the   | of tests/test_margin.py with 20 ps |
|     |          | shows.                                   | stall wait for the extracted coupling    | of coupling reads the true 6.5 %.  |
|     |          |                                          | between bits.                            | Where that direct switch is        |
|     |          |                                          |                                          | waited, the point fails on the     |
|     |          |                                          |                                          | stalled-launch rule but the true   |
|     |          |                                          |                                          | figure is not read, and that case  |
|     |          |                                          |                                          | stays a listed miss (strict        |
|     |          |                                          |                                          | xfail).                            |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| B8  | medium   | The exit hop has no margin row. Stage    | The exit hop is timed against a client   | The exit hop to the bench's stage  |
|     |          | 4's Q can change up to 0.10 ns after its | stated in the bench: one more stage of   | 5 (hoshake_hbctl_1 with eight      |
|     |          | EN falls, up to 0.12 ns after its ROUT   | the block's kind (an hbctl with eight    | sg13g2_dlhq_1) is a row of the     |
|     |          | rises, so a client can see the request   | dlhq_1), behind the dlym8 of the output  | margin report at every point of    |
|     |          | before the data.                         | request (hoshake Bundling Margin Method, | fifo sign-off. A unit case of      |
|     |          |                                          | sections 1 and 4).                       | tests/test_margin.py makes the     |
|     |          |                                          |                                          | exit hop the worst margin.         |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+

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

----------------------------------
5  Review of the Release 2 Changes
----------------------------------

The changes to hoshake Architecture, sections 2.1.1, 5.2, 5.3, 5.4, 6.1 and 7 (the fast
corner for the full library, the hoshake_c2_2 comparison, the block netlist generated from
its Verilog, the exit hop and the output dlym8, the setup measured inside the margin deck,
the five-token stimulus, and the locked limits of hoshake.limits.toml and fifo.limits.toml)
were worked through against the Statement of Work. The cases come from a delay-level event
model of four hbctl stages and a client stage on the plan's tt 1.2 V figures, and from
short ngspice runs on kit cells and on the extracted hoshake_c2r_1. They are listed below,
with the part of the library that covers each.

+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| id  | severity | failing case                             | fix in the plan                          | covered by                         |
+=====+==========+==========================================+==========================================+====================================+
| R14 | high     | The select returns to idle (0x00)        | Expected edges come from the value at    | benches/margin.py takes the        |
|     |          | between tokens, and an empty stage's     | the receiving D just before the launch.  | expected edges from the receiving  |
|     |          | latch reopens only after its input is    | Every edge direction that reaches a hop  | D before the launch and lists the  |
|     |          | idle, so every hop sees edges from the   | under a request needs one unwaited row,  | directions that never reach each   |
|     |          | idle value to the token. With tokens     | and the report lists the directions that | hop. tests/test_margin.py holds    |
|     |          | 0xFF, 0x00, 0x55, 0xAA, 0x55, no bit     | never do (hoshake Architecture, section  | the idle-returning select case     |
|     |          | falls under a request on any hop, and    | 5.4).                                    | (B4), which must pass, and the hop |
|     |          | the change from 0x55 to 0xAA never       |                                          | whose only falling edges are       |
|     |          | reaches a D. A rule that demands an      |                                          | waited (B5), which must fail.      |
|     |          | unwaited row for every bit and edge      |                                          |                                    |
|     |          | direction then fails a correct block at  |                                          |                                    |
|     |          | every point.                             |                                          |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| R15 | medium   | With the receiver stalled on the fourth  | The receiver holds its acknowledge of    | The margin bench's receiver        |
|     |          | token, the fifth stops in stage 3,       | the third token and then releases it.    | withholds the acknowledge of the   |
|     |          | passes the open stage 4 and waits at the | The stalled launch switches every bit    | third token (hoshake Bundling      |
|     |          | client, so every launch is transparent   | under a request, falling edges and       | Margin Method, section 4), and the |
|     |          | and no stalled launch occurs. In the     | opposite neighbours included, and a run  | direct-switch rule of section 2    |
|     |          | event model a stall on the third token   | with no stalled launch fails (hoshake    | fails a point with no stalled,     |
|     |          | holds the fourth in stage 3 with the     | Architecture, section 5.4).              | unwaited launch that switches bits |
|     |          | fifth at its D, and stage 4's D then     |                                          | both ways. A unit case of          |
|     |          | switches from 0xAA to 0x55 directly.     |                                          | tests/test_margin.py with the      |
|     |          |                                          |                                          | stall on the fourth token must     |
|     |          |                                          |                                          | fail with the miss "no stalled     |
|     |          |                                          |                                          | launch". The margin rows of fifo   |
|     |          |                                          |                                          | sign-off apply the rule on the     |
|     |          |                                          |                                          | generated netlist, where hop 3 to  |
|     |          |                                          |                                          | 4 at token 5 is that launch.       |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| R16 | medium   | A c2_2 with only a _1 output stage (the  | c2_2 is judged at 46.8 fF on the kit's   | The locked rows                    |
|     |          | extracted c2r at 64.8 fF) reads 0.90 to  | _2 index, and a locked row holds its     | c2_2_transition_vs_kit and         |
|     |          | 0.98 against three sg13g2_nand2_1 and an | output transition to the composite's,    | c2_2_transition_vs_kit_0p5V at     |
|     |          | sg13g2_nand3_1 buffered by sg13g2_buf_2, | with compare_c2_2.worst_transition_ratio | 46.8 fF are in                     |
|     |          | because the buffer's two stages cost as  | at most 1.0 (hoshake Architecture,       | hoshake.limits.toml. They wait for |
|     |          | much as its drive gains, so the c2_2     | section 5.2).                            | hoshake_c2_2, so the item is on    |
|     |          | rows cannot fail. Its output transition  |                                          | the pending list.                  |
|     |          | is 264/180 ps against the buffer's       |                                          |                                    |
|     |          | 138/106 ps. 64.8 fF is also not a point  |                                          |                                    |
|     |          | of the kit's _2 index (46.8 and 78 fF).  |                                          |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| R17 | medium   | The plan named three Liberty corners for | fast_1p32V_m40C is locked in             | fast_1p32V_m40C is a corner of     |
|     |          | the full library, but the locked file    | hoshake.limits.toml, and the budget      | hoshake.limits.toml. The lock      |
|     |          | held two, so the fast corner sat in an   | counts three corners (hoshake            | check and the stage time of three  |
|     |          | unlocked file that could be dropped. The | Architecture, sections 5.2 and 7).       | corners wait for                   |
|     |          | CI table still counted 9 cells at 2      |                                          | signoff/hoshake.toml, so the item  |
|     |          | corners for 20 core-minutes, while the   |                                          | is on the pending list.            |
|     |          | measured 1.27 core-minutes a cell and    |                                          |                                    |
|     |          | corner give 34 for three corners.        |                                          |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| R18 | low      | The threshold rows passed definition     | A locked row holds the two definitions   | The locked row vth_gm_minus_cc of  |
|     |          | errors. A doubled criterion current      | 79 to 109 mV apart at every corner. The  | fifo sign-off (79 to 109 mV), run  |
|     |          | (0.488 V), a halved one (0.423 V), W/L   | kit's models give 88 to 99 mV, and the   | on hoshake_vthn at every corner.   |
|     |          | left out (0.370 V) or Vds/2 dropped from | four errors give 59, 125, 178 and 119 mV | tests/test_threshold.py applies    |
|     |          | the gm method (0.573 V) all stay within  | (hoshake Architecture, section 5.4).     | the four errors to the sweep saved |
|     |          | 0.15 V of 0.5 V, and the 2 mV agreement  |                                          | at tt 25 C, which then reads 59.4, |
|     |          | rows share the same mistake in both      |                                          | 124.9, 177.9 and 119.4 mV, each    |
|     |          | computations.                            |                                          | outside the row, while the         |
|     |          |                                          |                                          | agreement rows stay met.           |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+

The same review recomputed the catch bound of hoshake Architecture, section 5.3, as
1.1 / (1 - 0.53/16) - 1 = 13.8 % rather than 13.6 %. The hoshake Bundling Margin Method,
section 5, uses 13.8 %.

-----------------------------
6  Review of the Arbiter Hold
-----------------------------

The arbiter of both blocks holds each client's mutex request by stage 1's AIN under the
client's own grant, and its acknowledge falls with the grant (hoshake Bundling Margin
Method, section 1). The change was worked through against the Statement of Work with
free-running clients at responses from 0.5 to 2 gate delays, tied requests, client data
that changes after the acknowledge, and a supply ramp with a request held through reset,
on the FIFO's front netlist at tt 1.2 V, ff 1.2 V -40 C and at ss, fs and sf 0.5 V -40 C.
No fault could be shown. Routed wire loads, the 125 C corners and the whole blocks were not
tried. The finding that led to the change is listed below.

+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| id  | severity | failing case                             | fix                                      | covered by                         |
+=====+==========+==========================================+==========================================+====================================+
| R23 | high     | A client answering within 2.4 gate       | Hold by AIN and grant, and the           | The arbiter rows of the FIFO       |
|     |          | delays of its acknowledge falling        | acknowledge falls with the grant.        | sign-off.                          |
|     |          | re-raised the mutex request before the   |                                          |                                    |
|     |          | grant fell: starvation or wrong words.   |                                          |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+

----------------
7  Later Changes
----------------

Every later change to the architecture gets the same review before design work on it
starts, and its findings are added here under new ids with the same columns. A finding with
no fix keeps its row with the reason. When a pending part lands, its rows name the test or
run that now covers them, and the matching rows leave the pending list.

+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
| id  | severity | failing case                             | fix                                      | covered by                         |
+=====+==========+==========================================+==========================================+====================================+
| R24 | low      | README, section 3, read as holding the   | README and the comparison document name  | No limit is set.                   |
|     |          | composite comparison at every 0.5 V -40  | tt, ss and both fs edges.                |                                    |
|     |          | C corner; two fs edges are slower.       |                                          |                                    |
+-----+----------+------------------------------------------+------------------------------------------+------------------------------------+
