.. ---------------------------------------------------------------------------
.. test_block.rst    Release 1 test block
.. ---------------------------------------------------------------------------

=============================
hoshake Release 1 Test Block
=============================

1  Design
=========

The test block is a two-client arbiter in front of a two-stage bundled-data pipeline with
a 4-bit sg13g2_dlhq_1 datapath. Every central cell has a working function in it, and the
block is the [routed] block of the central sign-off. It is written as a structural netlist
(block/test/hoshake_test.v) and placed as written. Its ports are listed below.

+---------+-----------+--------------------------------------------------------------+
| port    | direction | function                                                     |
+=========+===========+==============================================================+
| r1, r2  | input     | client requests, four-phase                                  |
+---------+-----------+--------------------------------------------------------------+
| d1, d2  | input     | client data, 4 bits each, bundled with the request           |
+---------+-----------+--------------------------------------------------------------+
| a1, a2  | output    | client acknowledges                                          |
+---------+-----------+--------------------------------------------------------------+
| rout    | output    | request of stage 2 to the receiver                           |
+---------+-----------+--------------------------------------------------------------+
| q       | output    | data of stage 2, 4 bits                                      |
+---------+-----------+--------------------------------------------------------------+
| aout    | input     | acknowledge of the receiver                                  |
+---------+-----------+--------------------------------------------------------------+
| reset_b | input     | reset of both stages, active low                             |
+---------+-----------+--------------------------------------------------------------+

The instances are grouped by function in the table below.

+-----------------------+---------------------------+----------------------------------------------+
| instance              | cell                      | function                                     |
+=======================+===========================+==============================================+
| u_hold1, u_hold2      | sg13g2_a21o_1             | a client's mutex request: its request, or    |
|                       |                           | stage 1's AIN under its grant                |
+-----------------------+---------------------------+----------------------------------------------+
| u_mutex               | hoshake_mutex2_1          | grants one client at a time                  |
+-----------------------+---------------------------+----------------------------------------------+
| u_ack1, u_ack2        | hoshake_ac2p_1            | client acknowledge: A is the client's grant, |
|                       |                           | P stage 1's AIN                              |
+-----------------------+---------------------------+----------------------------------------------+
| u_req_n, u_req        | sg13g2_a22oi_1,           | request of the granted client                |
|                       | sg13g2_inv_1              |                                              |
+-----------------------+---------------------------+----------------------------------------------+
| u_select_n0..3,       | sg13g2_a22oi_1,           | data select, zero while no client is granted |
| u_select0..3          | sg13g2_inv_1              |                                              |
+-----------------------+---------------------------+----------------------------------------------+
| u_match1, u_match2    | sg13g2_dlygate4sd1_1      | matched delay of each stage's request        |
+-----------------------+---------------------------+----------------------------------------------+
| u_ctl1                | hoshake_hbctl_1           | stage 1 controller                           |
+-----------------------+---------------------------+----------------------------------------------+
| u_aout_n, u_ctl2,     | sg13g2_inv_1,             | stage 2 controller: C-element of its request |
| u_en2                 | hoshake_c2r_1,            | and the inverse of aout, and EN as the       |
|                       | sg13g2_inv_1              | inverse of its output                        |
+-----------------------+---------------------------+----------------------------------------------+
| u_stage1_0..3,        | sg13g2_dlhq_1             | stage latches, transparent while EN is high  |
| u_stage2_0..3         |                           |                                              |
+-----------------------+---------------------------+----------------------------------------------+

2  Handshake
============

A client raises its request with its data. The mutex grants it, the select passes its data
to stage 1, and the request reaches stage 1's RIN through u_match1. Stage 1 closes its
latches (EN falls) and raises AIN, which raises the granted client's acknowledge through
its ac2p. The client then lowers its request, which lowers RIN. Stage 1 returns to zero
once stage 2 has taken the token, and AIN falls.

The mutex request of each client (u_hold1, u_hold2) is the OR of the client's request
and the AND of stage 1's AIN with the client's grant. AIN holds the mutex request up from
the moment the client lowers its request until stage 1 has returned to zero. The grant
falls after that, and only then can the other client's grant rise, so it cannot raise RIN
before AIN has fallen, which would merge two tokens in stage 1. AIN has no effect on the
mutex request of a client that is not granted.

The acknowledge is an ac2p with the grant on A and AIN on P. It rises when AIN rises under
the grant and falls with the grant, because P acts on the rising edge only. A client
therefore sees its acknowledge fall only after its mutex request has returned to zero and
its grant has fallen. Even a client that raises its next request at once reaches the
mutex after the mutex has completed its handshake, so the grant falls between every two
tokens, whether they come from one client or from both. The arbiter rows of the FIFO
sign-off are met on the test block's generated netlist for client responses from 1.5 to
3.5 gate delays (hoshake Bundling Margin Method, section 10). They stay open until the
sign-off simulates the routed block's extraction.

The request and the data select are AND-OR gates of the grants with the requests and data,
so both idle at zero between tokens.

Stage 2 is the same half buffer built from hoshake_c2r_1, with AOUT inverted on its B
input and EN taken from Q through an inverter. Its Q is the block's rout and stage 1's
AOUT. Both controllers reset to empty with reset_b low. With the client requests low, the
mutex requests follow AIN to zero, and the grants and acknowledges follow them. The clients
must hold their requests low during reset, because a request held high keeps its grant,
and its acknowledge then keeps the level that it powered up with.

The matched delays are kit delay cells until hoshake_dlym4_1 and hoshake_dlym8_1 are drawn
for the Release 2 block. They hold each request behind its data at tt 1.2 V (section 4)
but are not sized or swept over the supply.

3  Layout
=========

`make block` runs OpenROAD-flow-scripts on the ihp-sg13g2 platform with block/test/config.mk.
The netlist is given as the synthesised netlist, so Yosys does not run. The project's LEF,
typical and slow Liberty and GDS are added to the platform's. A script before the
floorplan connects the supplies and marks every instance and signal net dont_touch, so no
step of the flow may buffer, resize or restructure them. Port buffering and timing-driven
placement are off, and the placer's seed (OR_SEED) is 42. Only fill cells are placed in
the gaps, because the kit's decap cells break rule M1.b. After the flow,
scripts/block_netlist.py compares the routed netlist with the source, instance by
instance and pin by pin, with fill cells left out, and `make block` fails on any
difference.

The figures below are from `make block` on commit 659b74c, on 8 cores that were shared with
circuit simulations. The test block flow stage of .ci/run on the same commit gave the same
routed netlist and DEF.

+-------------------------------+------------------------------------------+
| figure                        | value                                    |
+===============================+==========================================+
| die, core                     | 140 x 140 um, 99.8 x 102.1 um            |
+-------------------------------+------------------------------------------+
| cells                         | 29 (5 hoshake, 24 kit), and 694 fill     |
+-------------------------------+------------------------------------------+
| cell area                     | 502.6 um2, of which the hoshake cells    |
|                               | take 108.9 um2                           |
+-------------------------------+------------------------------------------+
| flow time                     | 98 to 146 s in three runs                |
+-------------------------------+------------------------------------------+
| antenna violations            | 0 (OpenROAD check_antennas)              |
+-------------------------------+------------------------------------------+

The central sign-off's routed check (`signoff run signoff/central.toml --only routed` on
the same commit) finds every central cell in the routed GDS as now drawn, the GDS clean
in the kit's KLayout DRC deck, and its 308 devices matched in LVS against the routed
database. It leaves out the block's timing, antennas and density.

4  Timing
=========

The SDC (block/test/hoshake_test.sdc) breaks the handshake loops with set_disable_timing
on the arcs below, each a return path that no bundled path uses.

+------------------+-------------+------------------------------------------------------+
| instance         | arc         | reason                                               |
+==================+=============+======================================================+
| u_hold1, u_hold2 | A1 to X,    | stage 1's AIN and the grant holding a client's mutex |
|                  | A2 to X     | request                                              |
+------------------+-------------+------------------------------------------------------+
| u_ctl1           | AOUT to ROUT| stage 2's acknowledge into stage 1's request output  |
+------------------+-------------+------------------------------------------------------+

OpenSTA 3.1.0 finds its loops without regard to these constraints and cuts some arcs of
its own: u_ctl1 AOUT to AIN and RIN to AIN, and u_mutex R2 to G2. It also picks u_hold1 A2
to X, which the SDC disables as well. None of them lies on a bundled path after the grant,
but the cut at the mutex means that a grant of client 2 is timed only as the hand-over
from client 1 (r1 falling), never from r2 rising. In the block a hand-over follows
stage 1's AIN falling through the A1 arc of the client that was granted, which the SDC
disables, so OpenSTA starts it at that client's request falling through B1 (r2 for G1,
r1 for G2). The entry rows are launched at the grant, so only the SDC bound, which runs
from the port, includes that start.

Each bundled path is bounded with set_max_delay and set_min_delay to the receiving
latch's D. OpenSTA accepts no grant pin as a start point, so the entry bound runs from the
client request ports through the grants. scripts/block_timing.py (`make block-timing`)
has OpenSTA read the routed netlist with its parasitics (6_final.spef from OpenRCX), the
kit's and the project's typical Liberty and the SDC, and fails on any warning or error,
on a path that is not found, on a margin below 10 % and on a negative bound slack. It
times each data path and each request path from its own launch, as in the Bundling Margin
Method, section 2: the entry from the grant rising, and hop 1 to 2 from stage 1's GATE
rising (data) and from u_ctl1 RIN rising (request). The margin is the least request delay
over the greatest data delay plus the latch's setup, less one.

The worst figures of each hop are listed below, from `make block-timing` on the routed
block of section 3, at typ_1p20V_25C. Each range runs over the four bits, and the bound
slacks are those of the rows' own paths. Times are in ns.

+------------------------+---------------+---------------+---------------+---------------+
| figure                 | entry, G1     | entry, G2     | 1 to 2, rise  | 1 to 2, fall  |
+========================+===============+===============+===============+===============+
| data delay, max        | 0.179 to 0.187| 0.163 to 0.171| 0.166         | 0.175 to 0.176|
+------------------------+---------------+---------------+---------------+---------------+
| data delay, min        | 0.161 to 0.169| 0.141 to 0.150| 0.163         | 0.172         |
+------------------------+---------------+---------------+---------------+---------------+
| setup of the receiving | 0.106         | 0.106         | 0.103         | 0.038         |
| latch                  |               |               |               |               |
+------------------------+---------------+---------------+---------------+---------------+
| request delay, min/max | 0.442 / 0.467 | 0.422 / 0.451 | 0.518 / 0.540 | 0.518 / 0.540 |
+------------------------+---------------+---------------+---------------+---------------+
| least margin           | 50.4 %        | 52.2 %        | 92.5 %        | 143.0 %       |
+------------------------+---------------+---------------+---------------+---------------+
| bound slack, max       | 0.020 to 0.029| 0.029 to 0.038| 0.151         | 0.207         |
+------------------------+---------------+---------------+---------------+---------------+
| bound slack, min       | 0.570 to 0.579| 0.622 to 0.631| 0.255 to 0.256| 0.196         |
+------------------------+---------------+---------------+---------------+---------------+

These figures leave out several things. The latch setup is the kit's Liberty figure at the
slews that OpenSTA computes, not the project's own setup bench. The wire model is
OpenRCX's extraction with the platform's rules, without coupling, where the sign-off
extracts with Magic. Only the typical corner is timed, and the kit delay cells on the
request paths track the datapath only at this corner. The margins hold each least request
delay against each greatest data delay, and the hop 1 to 2 data and request are launched
by different events, so they are an estimate and not the Bundling Margin Method's
transient figure, which the Release 2 block adds.

The request delay is compared with a hand sum in the tests (tests/test_block_timing.py,
on commit 659b74c). Before layout, the Liberty arcs along the G1 request
path to u_stage1_0's GATE, added in Python at each stage's slew and load, give 0.4258 ns
against OpenSTA's 0.4377 ns. The 2.7 % gap is the load. OpenSTA takes the top of each kit
pin's capacitance range on a max path, and with those loads the two agree within 1 fs.
With the rise and fall of hbctl's RIN to EN arc swapped, the hand sum comes out 13 % above
OpenSTA's figure. A swap on one of the kit gates of the path leaves it within 1.0 to 3.3 %
of OpenSTA's figure, inside the 10 % agreement, and these three cases are listed as misses
in the tests.
