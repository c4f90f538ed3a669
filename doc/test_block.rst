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
| u_hold1, u_hold2      | sg13g2_or2_1              | a client's mutex request, held by its        |
|                       |                           | acknowledge                                  |
+-----------------------+---------------------------+----------------------------------------------+
| u_mutex               | hoshake_mutex2_1          | grants one client at a time                  |
+-----------------------+---------------------------+----------------------------------------------+
| u_ack1, u_ack2        | hoshake_ac2p_1            | client acknowledge: A is stage 1's AIN, P    |
|                       |                           | the client's grant                           |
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
once stage 2 has taken the token, and its AIN falling lowers the acknowledge whatever the
grant is, because the ac2p's P acts on the rising edge only.

Each client's mutex request is the OR of its request and its acknowledge, so the grant
stays up until stage 1 has returned to zero. The other client's grant therefore cannot
raise RIN again before AIN has fallen, which would merge two tokens in stage 1. The request
and the data select are AND-OR gates of the grants with the requests and data, so both
idle at zero between tokens.

Stage 2 is the same half buffer built from hoshake_c2r_1, with AOUT inverted on its B
input and EN taken from Q through an inverter. Its Q is the block's rout and stage 1's
AOUT. Both controllers reset to empty with reset_b low, and the acknowledges follow AIN to
zero.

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

The figures below are from `make block` on commit 1757fd0, on 8 cores.

+-------------------------------+------------------------------------------+
| figure                        | value                                    |
+===============================+==========================================+
| die, core                     | 140 x 140 um, 99.8 x 102.1 um            |
+-------------------------------+------------------------------------------+
| cells                         | 29 (5 hoshake, 24 kit), and 703 fill     |
+-------------------------------+------------------------------------------+
| cell area                     | 495 um2, of which the hoshake cells      |
|                               | take 108.9 um2                           |
+-------------------------------+------------------------------------------+
| flow time                     | 80 to 90 s                               |
+-------------------------------+------------------------------------------+
| antenna violations            | 0 (OpenROAD check_antennas)              |
+-------------------------------+------------------------------------------+

The central sign-off's routed check finds every central cell in the routed GDS as now
drawn, and the GDS clean in the kit's KLayout DRC deck and in LVS against the routed
database. It leaves out the block's timing, antennas and density.

4  Timing
=========

The SDC (block/test/hoshake_test.sdc) breaks the handshake loops with set_disable_timing
on the arcs below, each a return path that no bundled path uses.

+------------------+-------------+------------------------------------------------------+
| instance         | arc         | reason                                               |
+==================+=============+======================================================+
| u_hold1, u_hold2 | B to X      | the acknowledge holding a client's mutex request     |
+------------------+-------------+------------------------------------------------------+
| u_ctl1           | AOUT to ROUT| stage 2's acknowledge into stage 1's request output  |
+------------------+-------------+------------------------------------------------------+

OpenSTA 3.1.0 finds its loops without regard to these constraints and cuts some arcs of
its own: u_ack1 P to Q, u_ctl1 AOUT to AIN and RIN to AIN, and u_mutex R2 to G2. None of
them lies on a bundled path after the grant, but the cut at the mutex means that a grant
of client 2 is timed only as the hand-over from client 1 (r1 falling), never from r2
rising.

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

The worst figures of each hop are listed below, from `make block-timing` on commit 1757fd0,
at typ_1p20V_25C. Times are in ns.

+------------------------+---------------+---------------+---------------+---------------+
| figure                 | entry, G1     | entry, G2     | 1 to 2, rise  | 1 to 2, fall  |
+========================+===============+===============+===============+===============+
| data delay, max        | 0.156 to 0.183| 0.140 to 0.167| 0.166         | 0.175         |
+------------------------+---------------+---------------+---------------+---------------+
| data delay, min        | 0.141 to 0.167| 0.121 to 0.147| 0.162 to 0.163| 0.172         |
+------------------------+---------------+---------------+---------------+---------------+
| setup of the receiving | 0.105 to 0.106| 0.105 to 0.106| 0.103         | 0.038         |
| latch                  |               |               |               |               |
+------------------------+---------------+---------------+---------------+---------------+
| request delay, min/max | 0.441 / 0.465 | 0.422 / 0.449 | 0.504 / 0.526 | 0.504 / 0.526 |
+------------------------+---------------+---------------+---------------+---------------+
| least margin           | 52.5 %        | 54.7 %        | 87.7 %        | 136.3 %       |
+------------------------+---------------+---------------+---------------+---------------+
| bound slack, max       | 0.041 to 0.069 (both grants)  | 0.151 to 0.152                |
+------------------------+-------------------------------+-------------------------------+
| bound slack, min       | 0.547 to 0.574 (both grants)  | 0.196 to 0.197                |
+------------------------+-------------------------------+-------------------------------+

These figures leave out several things. The latch setup is the kit's Liberty figure at the
slews that OpenSTA computes, not the project's own setup bench. The wire model is
OpenRCX's extraction with the platform's rules, without coupling, where the sign-off
extracts with Magic. Only the typical corner is timed, and the kit delay cells on the
request paths track the datapath only at this corner. The margins hold each least request
delay against each greatest data delay, and the hop 1 to 2 data and request are launched
by different events, so they are an estimate and not the Bundling Margin Method's
transient figure, which the Release 2 block adds.

The request delay was compared once with a hand sum. Before layout, the Liberty
arcs along the G1 request path to u_stage1_0's GATE, added in Python at each stage's
slew and load, give 0.4199 ns against OpenSTA's 0.4313 ns. The 2.6 % gap is the load:
OpenSTA takes the top of each kit pin's capacitance range on a max path, and with those
loads the two agree within 1 fs. With the rise and fall of hbctl's RIN to EN arc swapped,
the hand sum moves by 13 %. A swap on one of the kit gates of the path moves it by 1 to
3 %, inside the 10 % agreement, and these three cases are listed as misses in the tests.
