.. ---------------------------------------------------------------------------
.. bundling.rst    Bundling margin method of the FIFO block
.. ---------------------------------------------------------------------------

==============================
hoshake Bundling Margin Method
==============================

The FIFO-plus-arbiter block, its margin report and its supply sweep are not built yet. This
method is the rule that they must follow. It restates hoshake Architecture, sections 5.3
and 5.4, and amends them with the cases of hoshake Design Review Findings, sections 2
and 3.

-----------------
1  Block and Hops
-----------------

The block is the two-client arbiter (hoshake_mutex2_1 and hoshake_ac2p_1) in front of a
four-stage FIFO with an 8-bit sg13g2_dlhq_1 datapath. Each stage has a hoshake_hbctl_1
whose EN drives the eight latch gates. A latch is transparent while its EN is high, so a
stage passes data while it is empty and closes when it takes a token. A dlym8 sits on every
request path between stages, and a dlym4 on the arbiter's entry path.

The block has four hops, listed below. Each hop has a margin row at every corner and supply
point.

+--------+--------------------------+---------------------+-----------------+---------------+
| hop    | data launched by         | request launched by | receiving latch | matched delay |
+========+==========================+=====================+=================+===============+
| entry  | client data, through the | mutex2 grant        | stage 1         | dlym4         |
|        | arbiter's data select    |                     |                 |               |
+--------+--------------------------+---------------------+-----------------+---------------+
| 1 to 2 | stage 1 latch            | stage 1 RIN         | stage 2         | dlym8         |
+--------+--------------------------+---------------------+-----------------+---------------+
| 2 to 3 | stage 2 latch            | stage 2 RIN         | stage 3         | dlym8         |
+--------+--------------------------+---------------------+-----------------+---------------+
| 3 to 4 | stage 3 latch            | stage 3 RIN         | stage 4         | dlym8         |
+--------+--------------------------+---------------------+-----------------+---------------+

All times are taken post-layout on the extracted block, for every token, at 50 % of the
supply of the point.

-------------------
2  Inter-stage Hops
-------------------

Each bit is timed from its own launch, which is the later of its D crossing at the sending
latch and that latch's EN rising. Its datapath time runs from the launch to its crossing at
the receiving latch's D, plus the receiving latch's setup time. The setup time comes from
the project's setup bench at the same corner and supply, because the kit's Liberty has no
0.5 V corner. The bench measures the rising and the falling D edge apart, at the D and EN
slews seen in the block, and each bit uses the setup of its own edge. The datapath time of the hop is the longest of these over the bits that
switch in the token.

The request time runs from the sender's RIN rising to the receiving latch's EN falling, so
it holds both controllers and the matched delay. The margin is the request time over the
datapath time, less one. The capture slack of a bit is the receiving latch's EN falling
less that bit's own arrival and the setup time.

A point fails when any hop at any token has a margin below 10 %, a capture slack of zero or
less, a datapath time of zero or less, or a missing crossing. A crossing is missing when
the token values call for an edge on a bit, or on a RIN or EN of the hop, and none is found.

Timing the last arrival from the last D crossing of any bit would mix the bits. The case
below is one hop with transparent latches and the request rising at 0 ps.

+-----+----------------------+------------------------+---------------------------------+
| bit | D crossing at sender | arrival at receiving D | datapath time with 100 ps setup |
+=====+======================+========================+=================================+
| 7   | 0 ps                 | 210 ps                 | 310 ps                          |
+-----+----------------------+------------------------+---------------------------------+
| 0   | 20 ps                | 210 ps                 | 290 ps                          |
+-----+----------------------+------------------------+---------------------------------+

Both bits arrive at 210 ps. With a request time of 330 ps, bit 7 gives a margin of 6.5 %
and the point fails. The last arrival less the last D crossing gives 290 ps and a passing
13.8 %. The capture slack is +20 ps in both readings, so it cannot stand in for the margin.

------------
3  Entry Hop
------------

The first stage has no sending latch and no sender RIN, because its data and request come
from the clients through the arbiter. Its row is timed from the client request as it leaves
the arbiter, which is the mutex2 grant that both the data select and the request path
follow. A bit's launch moves to the client's data crossing where that comes later. The
datapath time runs through the data select to the first latch's D, plus the setup time,
and the request time runs through dlym4 and hbctl to the first latch's EN falling. Both
start at the grant, because a request timed from the client's input would count the
mutex2 delay as margin. The limits and failure rules of section 2 apply unchanged.

The budget below, from the plan's figures, shows the entry path before this row was added.

+--------------------------------------------------+-----------+
| path part, timed from the input of dlym4 rising  | tt 1.2 V  |
+==================================================+===========+
| dlym4, 4 stages of 22 ps                         | 0.088 ns  |
+--------------------------------------------------+-----------+
| hbctl RIN to EN falling                          | 0.090 ns  |
+--------------------------------------------------+-----------+
| request time                                     | 0.18 ns   |
+--------------------------------------------------+-----------+
| data select, one kit gate                        | 0.080 ns  |
+--------------------------------------------------+-----------+
| dlhq_1 setup                                     | 0.100 ns  |
+--------------------------------------------------+-----------+
| datapath time                                    | 0.18 ns   |
+--------------------------------------------------+-----------+

A data select that switches as the input of dlym4 rises leaves about zero margin where
10 % is required. dlym4 is therefore sized from this row.

The data select follows the four-phase grant, which falls between every two tokens, so the
first latch's D returns to the select's idle value between tokens. The block's netlist
states that idle value. The edges that the entry row expects at the first latch's D run
from the idle value to the token's value, and only those edges are timed and captured
there. A bit whose token value equals the idle value has no edge on the entry hop and is
not a missing crossing.

----------------------------
4  Stimulus and Supply Sweep
----------------------------

The routed block is extracted by signoff and simulated in ngspice from 1.2 V down to 0.5 V
in steps of 0.1 V at the corners below. The 0.5 V point is first checked against the
project's threshold bench (hoshake Architecture, section 5.4).

+------------------+---------+-------------+------------------------------------------------+
| corner           | process | temperature | reason                                         |
+==================+=========+=============+================================================+
| tt_25C           | tt      | 25 C        | nominal                                        |
+------------------+---------+-------------+------------------------------------------------+
| ss_125C          | ss      | 125 C       | the kit's slow corner                          |
+------------------+---------+-------------+------------------------------------------------+
| ss_m40C          | ss      | -40 C       | slowest near threshold, 0.5 V below threshold  |
+------------------+---------+-------------+------------------------------------------------+
| ff_m40C          | ff      | -40 C       | fastest at 1.2 V                               |
+------------------+---------+-------------+------------------------------------------------+
| sf_m40C, fs_m40C | sf, fs  | -40 C       | N and P drift apart and tracking moves most    |
+------------------+---------+-------------+------------------------------------------------+
| sf_125C, fs_125C | sf, fs  | 125 C       | the same at the hot end                        |
+------------------+---------+-------------+------------------------------------------------+

Each point is one transient whose step and stop time scale with the expected stage delay
of the point. The data input is held at 0x00 during reset, and four tokens follow with the
receiver stalled on the third.

+-------+-------+------------+------------+----------------------------------------+
| token | value | bits       | bits       | note                                   |
|       |       | rising     | falling    |                                        |
+=======+=======+============+============+========================================+
| reset | 0x00  |            |            | input held during reset                |
+-------+-------+------------+------------+----------------------------------------+
| 1     | 0xFF  | 0 to 7     | none       | transparent launch into an empty FIFO  |
+-------+-------+------------+------------+----------------------------------------+
| 2     | 0x00  | none       | 0 to 7     |                                        |
+-------+-------+------------+------------+----------------------------------------+
| 3     | 0x55  | 0, 2, 4, 6 | none       | receiver stalls on this token          |
+-------+-------+------------+------------+----------------------------------------+
| 4     | 0xAA  | 1, 3, 5, 7 | 0, 2, 4, 6 | waits behind the stall                 |
+-------+-------+------------+------------+----------------------------------------+

The client raises its next request only after the second stage's AIN falls, so its pacing
follows events and not a fixed time. A row is marked as waited where either controller of
the hop fired on AOUT falling rather than on RIN rising, because its request time then
holds a wait on a later stage. For every hop, bit and edge direction at least one row must
be unwaited, or the point fails. The order is meant to give every bit a rising and a
falling edge on every hop before the stall, but that is taken from the marked rows and not
assumed. The earlier order of hoshake Architecture,
section 5.4 (0x00, 0xFF, 0x55, 0xAA) left bits 0, 2, 4 and 6 to fall only in the fourth
token. On hops 2 to 3 and 3 to 4 that token's request time holds the whole stall, so a
slow falling path with a true margin of 7 % could not show. The order above costs no extra
simulation time.

---------
5  Sizing
---------

The stage delay of dlym8 is set for the least cycle time, with the worst inter-stage point
between 10 % and the catch bound 1.1 / (1 - f/16) - 1, where f is the dlym8's share of the
request time (about 13.6 % at f = 0.53). Above that bound a dlym8 with one stage halved is
not caught. dlym4 is sized from the entry row to at least 10 % at its worst point. Both
follow from a schematic sweep over every corner and supply point before dlym is drawn. If
no static stage places the worst inter-stage point inside the bound, the dlym8 fault stays
a listed miss with those figures, and the design is not changed to catch it.

---------
6  Report
---------

The report gives the figures below for every hop and token at every point.

+-----------------------------+--------------------------------------------------+------------------------+
| figure                      | definition                                       | limit                  |
+=============================+==================================================+========================+
| datapath time               | longest time over the bits from each bit's       | above zero             |
|                             | launch to its arrival plus setup                 |                        |
+-----------------------------+--------------------------------------------------+------------------------+
| request time                | sender's RIN rising (the mutex2 grant at the     | none                   |
|                             | entry) to the receiving EN falling               |                        |
+-----------------------------+--------------------------------------------------+------------------------+
| margin                      | request time over datapath time, less one        | at least 10 %, the     |
|                             |                                                  | specification's limit  |
+-----------------------------+--------------------------------------------------+------------------------+
| capture slack               | receiving EN falling less each bit's arrival     | above zero             |
|                             | less setup, least over the bits                  |                        |
+-----------------------------+--------------------------------------------------+------------------------+
| request-to-acknowledge skew | between neighbouring stages                      | reported only          |
+-----------------------------+--------------------------------------------------+------------------------+

Points that miss are printed as a list, each with its corner, supply, hop, token and
failing figure. Each kind of figure is compared once with a second method, as listed below.

+-----------------------------+-------------------------------------------------------+
| figure                      | second method, once at tt 1.2 V                       |
+=============================+=======================================================+
| bundling margin             | OpenSTA max and min delay from the same launch points |
+-----------------------------+-------------------------------------------------------+
| request-to-acknowledge skew | sum of Liberty arcs                                   |
+-----------------------------+-------------------------------------------------------+
| dlhq_1 setup time           | the kit's Liberty setup                               |
+-----------------------------+-------------------------------------------------------+

The margin report has unit cases: the example of section 2 with its bits in both orders,
margins just above and just below 10 %, capture slack just above and just below zero, a
datapath time of zero, a missing crossing, a missing entry row, and a missing or garbled
waveform file, an entry row whose select returns to its idle value between tokens, and a
hop whose only falling edges lie in waited rows. Every case but the two just inside a limit
and the idle-return case must fail.
