.. ---------------------------------------------------------------------------
.. bundling.rst    Bundling margin method of the FIFO block
.. ---------------------------------------------------------------------------

==============================
hoshake Bundling Margin Method
==============================

The FIFO-plus-arbiter block is written as structural Verilog (block/fifo/hoshake_fifo.v). Until
it is placed and routed, it is simulated from a SPICE netlist that scripts/block_spice.py writes
from that Verilog, so the block that is routed later is the one that was simulated. This
method is the rule that the margin bench (benches/margin.sp, run by benches/margin_run.py) and
its report (benches/margin.py) follow. It restates hoshake Architecture, sections 5.3 and 5.4,
and amends them with the cases of hoshake Design Review Findings, sections 2, 3 and 5.

-----------------
1  Block and Hops
-----------------

The block is the two-client arbiter (hoshake_mutex2_1 and hoshake_ac2p_1) with its data select
in front of a four-stage FIFO with an 8-bit sg13g2_dlhq_1 datapath. Each stage has a
hoshake_hbctl_1 whose EN drives the eight latch gates. A latch is transparent while its EN is
high, so a stage passes data while it is empty and closes when it takes a token. A dlym4 sits
on the arbiter's entry request, a dlym8 on every request between stages and a dlym8 on the
output request. The ports of the block are listed below.

+---------------+-----------+---------------------------------------------------------------+
| port          | direction | function                                                      |
+===============+===========+===============================================================+
| reset_b       | input     | reset of every controller, active low                         |
+---------------+-----------+---------------------------------------------------------------+
| r1, r2        | input     | four-phase requests of clients 1 and 2                        |
+---------------+-----------+---------------------------------------------------------------+
| d1[7:0],      | input     | client data, bundled with the request                         |
| d2[7:0]       |           |                                                               |
+---------------+-----------+---------------------------------------------------------------+
| a1, a2        | output    | acknowledges of the clients                                   |
+---------------+-----------+---------------------------------------------------------------+
| rout          | output    | output request, stage 4's ROUT through dlym8                  |
+---------------+-----------+---------------------------------------------------------------+
| q[7:0]        | output    | output data, stage 4's latches                                |
+---------------+-----------+---------------------------------------------------------------+
| aout          | input     | acknowledge of the receiving client                           |
+---------------+-----------+---------------------------------------------------------------+

Each client's mutex request is its own request or stage 1's AIN under its own grant
(sg13g2_a21o_1), and each acknowledge is an ac2p with the grant on A and stage 1's AIN on P.
The acknowledge rises once stage 1 has taken the token. The mutex request falls once the
client has lowered its request and stage 1 has returned to zero, and the acknowledge falls
only after the grant. A client that raises its next request as soon as its acknowledge
falls therefore meets a mutex whose request has returned to zero and whose grant has
fallen, and the select and request gates see a grant only once the mutex has resolved
(section 10). The clients must hold their requests low during reset, because a request
held high keeps its grant, and its acknowledge then keeps the level that it powered up with.

The netlist writer takes the drawn hoshake cells from their extracted netlists, dlym4 and
dlym8 from their hand schematics, and the kit cells as signoff extracts them from the kit's
layout. signoff gives a deck bench that names a kit cell that extracted copy, and ngspice keeps
the first definition of a subcircuit, so in such a bench a netlist holding the kit's schematic
SPICE would run its latches extracted and its gates not. With the extracted kit cells in the
netlist, the block is the same circuit in every bench.

The block has five hops, listed below. Each hop has a margin row at every corner and supply
point. The exit hop is timed against a client stated in the bench: one more stage of the
block's kind, an hbctl with eight sg13g2_dlhq_1 (stage 5).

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
| exit   | stage 4 latch            | stage 4 RIN         | stage 5, in the | dlym8         |
|        |                          |                     | bench           |               |
+--------+--------------------------+---------------------+-----------------+---------------+

All times are taken for every token, at 50 % of the supply of the point: on the generated
netlist until the block is routed, and post-layout on the extracted block after.

-------------------
2  Inter-stage Hops
-------------------

A token is counted at a stage by that stage's EN falling edges, so token k is captured at
stage s when EN of stage s falls for the k-th time. Each bit is timed from its own launch,
which is the later of its last D crossing at the sending latch before that latch closes on
the token and the EN rising that opened the latch for it. A launch by the EN rising is a
stalled launch, and one by the D crossing a transparent launch.

The edge that a hop expects on a bit comes from the value at the receiving latch's D just
before the launch. Where it differs from the token's value, the bit must cross the receiving
D in that direction after the launch, and its arrival is that crossing. Where it equals the
token's value, the bit has no row unless the receiving D still moves after the launch. The
datapath time of the bit runs from its launch to its arrival, plus the receiving latch's
setup time for that edge. The setup time comes from the project's setup search at the same
corner and supply (section 7), because the kit's Liberty has no 0.5 V corner.

The request time runs from the sender's RIN rising to the receiving latch's EN falling, so
it holds both controllers and the matched delay. The margin of a bit is the request time
over its datapath time, less one, and the margin of a hop and token is the least over its
bits. The capture slack of a bit is the receiving latch's EN falling less that bit's own
arrival and its setup time.

A row is marked as waited where either controller of the hop fired on its AOUT falling
rather than on its RIN rising, because its request time then holds a wait on a later stage.
For every hop, bit and edge direction that has a row at least one row must be unwaited. The
report lists, for each hop, the edge directions that never reach it under a request.

A point fails when any hop at any token has a margin below 10 %, a capture slack below zero,
a datapath or request time of zero or less, or a missing crossing. A crossing is missing when
an expected edge is not found, or when a stage shows fewer EN, RIN, ROUT or AOUT edges or a
client fewer grants than the tokens call for. More edges than the tokens call for also fail
the point. It also fails when no hop and token has a stalled, unwaited launch that switches
bits in both directions, because only a direct switch from one token's value to the next
shows the falling edges and the neighbours switching in opposite directions under a request.
With the idle value 0x00, no launch from the idle value or back to it can switch bits both
ways.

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
follow. A bit's launch moves to the client's data crossing where that comes later and moves
the bit to the token's value. A client may drop its data once it is acknowledged, before the
first latch closes, and that change is not the token's launch. The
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

The data select follows the grant, which falls between every two tokens because the mutex
request of a client returns to zero before its acknowledge falls (section 1), so the first
latch's D returns to the select's idle value between tokens. Besides the select and the
request gate, the grant drives its acknowledge's A input and its hold's A2 input, and the
entry row times them all from the grant's own 50 % crossing. The block's netlist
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

Each point is one transient whose step and stop time scale with the D-to-Q delay of the
kit latch that the setup search measures first at the same point (tedge): steps of at most
tedge/5, and a run that stops once the fifth token is in stage 5, or at 2,000 tedge. The
clients and the receiver are behavioural sources in the bench whose edges take tedge. Every
step of the stimulus waits for an event of the block, so the run keeps its order of events
at every corner and supply. The data input is held at 0x00 during reset, and five tokens
follow from the two clients in turn.

+-------+-------+--------+------------+------------+------------------------------------------+
| token | value | client | bits       | bits       | note                                     |
|       |       |        | rising     | falling    |                                          |
+=======+=======+========+============+============+==========================================+
| reset | 0x00  |        |            |            | input held during reset                  |
+-------+-------+--------+------------+------------+------------------------------------------+
| 1     | 0xFF  | 1      | 0 to 7     | none       | transparent launch into an empty FIFO    |
+-------+-------+--------+------------+------------+------------------------------------------+
| 2     | 0x00  | 2      | none       | 0 to 7     |                                          |
+-------+-------+--------+------------+------------+------------------------------------------+
| 3     | 0x55  | 1      | 0, 2, 4, 6 | none       | the receiver withholds its acknowledge   |
+-------+-------+--------+------------+------------+------------------------------------------+
| 4     | 0xAA  | 2      | 1, 3, 5, 7 | 0, 2, 4, 6 | waits in stage 3                         |
+-------+-------+--------+------------+------------+------------------------------------------+
| 5     | 0x55  | 1      | 0, 2, 4, 6 | 1, 3, 5, 7 | waits in stage 1, and is the stalled     |
|       |       |        |            |            | launch at hop 3 to 4                     |
+-------+-------+--------+------------+------------+------------------------------------------+

A client raises the request of the next token only after the previous token has left stage
2 (stage 2's AIN has fallen), so the entry and hop 1 to 2 never hold a wait on a later stage.
A client sets its next data only while it is neither granted nor acknowledged, so the select
never passes the change. The request of a client falls once its acknowledge has risen.

The receiver acknowledges stage 5's ROUT, except that it withholds the acknowledge of the
third token until client 1 is acknowledged for the fifth token and ten tedge more have
passed. While it waits, stage 5 stays full, so stage 4 cannot take the fourth token. That
token waits in stage 3, stage 4's open latch passes 0xAA, and the fifth token waits in stage
1 with 0x55 at stage 3's D through the open stage 2. At the release, hop 3 to 4 launches the
fifth token by stage 3's EN rising, and stage 4's D switches from 0xAA to 0x55 under a
request, with falling edges and neighbours switching in opposite directions. The exit hop
repeats the switch at stage 5's D. Whether that launch is unwaited depends on a race
between the fifth token's request and the reset of stage 5. At tt 1.2 V 25 C the request
comes 39 ps after stage 3's AOUT falls and 74 ps after stage 4's, and it comes later at
every point of the run of section 8. A point where the order flips fails on the rule of
section 2.

The earlier order of hoshake Architecture, section 5.4 (0x00, 0xFF, 0x55, 0xAA) left bits 0,
2, 4 and 6 to fall only in the fourth token. On hops 2 to 3 and 3 to 4 that token's request
time held the whole stall, so a slow falling path with a true margin of 7 % could not show.

---------
5  Sizing
---------

The stage delay of dlym8 is set for the least cycle time, with the worst inter-stage point
between 10 % and the catch bound 1.1 / (1 - f/16) - 1, where f is the dlym8's share of the
request time (13.8 % at f = 0.53). Above that bound a dlym8 with one stage halved is
not caught. dlym4 is sized from the entry row to at least 10 % at its worst point. Both
follow from a schematic sweep over every corner and supply point before dlym is drawn. If
no static stage places the worst inter-stage point inside the bound, the dlym8 fault stays
a listed miss with those figures, and the design is not changed to catch it.

The first sizes below are hand schematics (cells/hoshake_dlym4_1 and cells/hoshake_dlym8_1),
with no layout yet. Each tap is a NAND2 whose NMOS stack carries the rising A, or a NOR2
whose PMOS stack carries it, so every tap of the forward edge switches through a stack of
two. The devices on the tap's input from the other side and the devices that reset it are
0.15 um wide, so that they load the chain as little as possible. An inverter of 0.74/1.12 um
gives the NOR taps the inverse of A.

+---------------------------+----------+---------------------------------------------+
| device                    | width    | role                                        |
+===========================+==========+=============================================+
| NAND2 NMOS, both          | 1.00 um  | stack that carries the rising A             |
+---------------------------+----------+---------------------------------------------+
| NAND2 PMOS, both          | 0.15 um  | set by A low, and by the tap's input        |
+---------------------------+----------+---------------------------------------------+
| NOR2 PMOS, both           | 2.00 um  | stack that carries the rising A             |
+---------------------------+----------+---------------------------------------------+
| NOR2 NMOS, both           | 0.15 um  | cleared by the inverse of A, and by the     |
|                           |          | tap's input                                 |
+---------------------------+----------+---------------------------------------------+
| inverse of A              | 0.74 um, | one inverter that drives every NOR tap      |
|                           | 1.12 um  |                                             |
+---------------------------+----------+---------------------------------------------+

The budget's 22 ps a tap was not reached with this form of tap. In a scratch ngspice sweep
of a chain of these taps alone (not committed), at tt 1.2 V 25 C a tap took 25 to 35 ps for
the widths tried (NAND2 NMOS 0.74 to 2.0 um, NOR2 PMOS 1.5 to 4.0 um), and wider devices
gained little because each tap also loads its neighbour. In the block, at tt 1.2 V 25 C, a
dlym8 takes 295 to 311 ps from ROUT rising to the next RIN rising and 193 to 196 ps falling,
which is 37 to 39 ps a tap. The controllers are slower than the budget's targets too: where
it fires on RIN, hbctl takes 143 to 149 ps from RIN to ROUT and 190 to 197 ps from RIN to EN
falling, against 0.07 ns and 0.09 ns. These figures come from the margin bench's tt_25C
1.2 V point of `signoff run signoff/fifo.toml` on commit ba8e44f. The sizing of the next
step starts from them.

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

The report's unit cases (tests/test_margin.py, on waveforms that tests/cases/margin/make_cases.py
writes from an event model of the block and the bench) hold the figures of hoshake Design
Review Findings R1, R14, R15 and B1 to B7: the example of section 2 with its bits in both
orders, margins just above and just below 10 %, capture slack on both sides of zero, a
datapath time of zero, a missing crossing, a missing entry row, an entry row whose select
returns to its idle value between tokens, a hop whose only falling edges lie in waited rows,
a stall on the fourth token, which gives no direct switch, and missing or garbled waveforms
and log lines.

--------------------------
7  Setup Time of the Latch
--------------------------

The setup search (benches/latch_setup.inc) runs first at every point, in the same ngspice
process as the block's transient but as a circuit of its own, so that its runs do not also
simulate the block. It measures sg13g2_dlhq_1 for a rising and for a falling D apart, each D
driven by a transparent dlhq_1 whose Q carries one D pin, and GATE driven as hbctl drives EN
(an inverter of 0.74/1.12 um in front of a two-finger EN inverter) with eight real latch
GATE pins on it.

A D edge counts as captured when Q stands at least 90 % of the way to its new level two
D-to-Q delays after GATE crosses 50 % falling. The setup time is GATE's 50 % crossing less
D's 50 % crossing in the latest captured run of a bisection of eight halvings over a bracket
from two D-to-Q delays ahead of GATE to one after it, so it errs by at most one step on the
safe side. The D-to-Q delay is the transparent latch's own, measured first at the same point,
and it also sets the scale of the block's transient. A bracket that does not hold the setup
point prints an error and no figure, which fails the point.

At tt 1.2 V 25 C the search is compared with the kit's Liberty setup of dlhq_1 at the index
point nearest its slews (D and GATE 18.6 ps), 102.7 ps for a rising and 46.5 ps for a falling
D, within 25 %. Swapped edges miss by +92 % and -76 %. The rising edge agrees (89.4 ps, -13 %).
The falling edge reads 24.9 ps, 47 % below the kit's figure, and stays a listed miss
(tests/test_latch_setup.py). A scratch sweep of the D-to-Q push-out, with capacitors in place of
the idle latches and not committed, put the kit's figures near the onset of push-out. These
figures come from ngspice on the standalone deck benches/latch_setup.sp of commit ac3b4c7,
with the kit's schematic cells.
In the margin bench at tt_25C 1.2 V, with the cells as signoff extracts them, the search
gives 91.3 ps and 19.9 ps.

-------------
8  First Runs
-------------

The figures of this section come from `signoff run signoff/fifo.toml` on commit 659b74c, on the
generated netlist with the first dlym sizes of section 5, on 8 cores. Every one of the 64 points
met the margin rows, the capture slack and every rule of section 2, with the direct switch of
section 4 at hop 3 to 4 and at the exit. The least figures of each corner over its eight supply
points are listed below.

+---------+-----------------------+-----------------------------+-----------------------+
| corner  | least margin, entry   | least margin, other hops    | least capture slack   |
+=========+=======================+=============================+=======================+
| tt_25C  | 97.8 % at 0.8 V       | 119.5 % at 1.2 V, 1 to 2    | 275 ps at 1.2 V       |
+---------+-----------------------+-----------------------------+-----------------------+
| ss_125C | 97.2 % at 0.7 V       | 118.3 % at 1.2 V, 1 to 2    | 347 ps at 1.2 V       |
+---------+-----------------------+-----------------------------+-----------------------+
| ss_m40C | 81.6 % at 0.6 V       | 116.8 % at 1.2 V, 1 to 2    | 316 ps at 1.2 V       |
+---------+-----------------------+-----------------------------+-----------------------+
| ff_m40C | 101.3 % at 0.7 V      | 133.6 % at 1.2 V, 1 to 2    | 226 ps at 1.2 V       |
+---------+-----------------------+-----------------------------+-----------------------+
| sf_m40C | 103.2 % at 1.1 V      | 131.6 % at 1.2 V, 1 to 2    | 277 ps at 1.2 V       |
+---------+-----------------------+-----------------------------+-----------------------+
| fs_m40C | 59.3 % at 0.5 V       | 80.7 % at 0.5 V, 1 to 2     | 268 ps at 1.2 V       |
+---------+-----------------------+-----------------------------+-----------------------+
| sf_125C | 109.6 % at 1.0 V      | 133.9 % at 1.2 V, 1 to 2    | 291 ps at 1.2 V       |
+---------+-----------------------+-----------------------------+-----------------------+
| fs_125C | 90.7 % at 0.5 V       | 115.4 % at 0.5 V, 1 to 2    | 287 ps at 1.2 V       |
+---------+-----------------------+-----------------------------+-----------------------+

The entry is the worst hop at every point, and every margin lies far above the catch bound
of section 5, so the dlym stages are too slow for the least cycle time and for the dlym8
fault. The worst row of each hop at tt_25C 1.2 V and at ss_m40C 0.5 V is listed below. The
setup search gave 91.3 ps for a rising and 19.9 ps for a falling D at the first point, and
51.3 ns and 8.5 ns at the second.

+----------+----------+--------------+------------+------------+-----------+----------------+
| point    | hop      | token, bit,  | request    | datapath   | margin    | capture slack  |
|          |          | edge         |            |            |           |                |
+==========+==========+==============+============+============+===========+================+
| tt_25C   | entry    | 1, 0, rise   | 559 ps     | 276 ps     | 102.8 %   | 283 ps         |
|          +----------+--------------+------------+------------+-----------+----------------+
| 1.2 V    | 1 to 2   | 3, 0, rise   | 644 ps     | 293 ps     | 119.5 %   | 521 ps         |
|          +----------+--------------+------------+------------+-----------+----------------+
|          | 2 to 3   | 1, 0, rise   | 653 ps     | 290 ps     | 125.1 %   | 806 ps         |
|          +----------+--------------+------------+------------+-----------+----------------+
|          | 3 to 4   | 3, 0, rise   | 643 ps     | 288 ps     | 123.4 %   | 1032 ps        |
|          +----------+--------------+------------+------------+-----------+----------------+
|          | exit     | 1, 0, rise   | 655 ps     | 290 ps     | 126.1 %   | 1331 ps        |
+----------+----------+--------------+------------+------------+-----------+----------------+
| ss_m40C  | entry    | 5, 0, rise   | 319.4 ns   | 172.3 ns   | 85.3 %    | 147.0 ns       |
|          +----------+--------------+------------+------------+-----------+----------------+
| 0.5 V    | 1 to 2   | 3, 0, rise   | 396.1 ns   | 152.3 ns   | 160.1 %   | 319.6 ns       |
|          +----------+--------------+------------+------------+-----------+----------------+
|          | 2 to 3   | 3, 0, rise   | 397.3 ns   | 151.4 ns   | 162.3 %   | 491.1 ns       |
|          +----------+--------------+------------+------------+-----------+----------------+
|          | 3 to 4   | 3, 0, rise   | 397.3 ns   | 152.9 ns   | 159.8 %   | 661.3 ns       |
|          +----------+--------------+------------+------------+-----------+----------------+
|          | exit     | 5, 0, rise   | 419.0 ns   | 158.9 ns   | 163.7 %   | 512.8 ns       |
+----------+----------+--------------+------------+------------+-----------+----------------+

The capture slack grows along the FIFO because the data ripple through the open latches of
an empty FIFO ahead of the requests, so they reach the later stages long before those
stages close.

One point costs the figures below. The block holds 970 MOSFETs and 2,509 capacitors, the bench
adds stage 5 (169 MOSFETs) and the receiver and clients as behavioural sources, and the setup
search's circuit holds 190 MOSFETs of its own.

+------------------------------------------+-------------------------------------------+
| figure                                   | value                                     |
+==========================================+===========================================+
| time points of the block's transient     | 472 to 570                                |
+------------------------------------------+-------------------------------------------+
| whole FIFO sign-off, with the arbiter    | 1241 s on 8 cores (the FIFO sign-off      |
| bench of section 10                      | stage of .ci/run)                         |
+------------------------------------------+-------------------------------------------+

A first trial that ran the setup search in the block's own circuit took 3 min 55 s for the
tt_25C 1.2 V point, because every run of the search also simulated the block, against 64 s
with the two circuits apart.

--------------------------------
9  Threshold of the 0.5 V Point
--------------------------------

The threshold bench (benches/threshold.sp with benches/threshold.py) sweeps Id against Vgs of
one sg13_lv_nmos, W/L 1.00/0.13 um in a single finger, at Vds 50 mV and every corner of the
sweep. The device is the test structure hoshake_vthn, drawn with the kit's own device PCells by
scripts/test_structure.py, so that signoff checks its layout and simulates its extracted
netlist. Both definitions are fixed: the maximum-transconductance threshold is the tangent at
the peak of gm taken to Id = 0, less Vds/2, and the constant-current threshold is Vgs at
100 nA x W/L. Each is computed by the deck and again by numpy on the saved sweep. The
figures below come from `signoff run signoff/fifo.toml` on commit ba8e44f. Both computations
agreed within 1e-10 mV at every corner.

+---------+---------------+---------------+-----------+------------------------------+
| corner  | gm threshold  | cc threshold  | gm - cc   | 0.5 V                        |
+=========+===============+===============+===========+==============================+
| tt_25C  | 0.548 V       | 0.453 V       | 94.4 mV   | 0.048 V below gm, 0.047 V    |
|         |               |               |           | above cc                     |
+---------+---------------+---------------+-----------+------------------------------+
| ss_125C | 0.536 V       | 0.447 V       | 88.4 mV   | between                      |
+---------+---------------+---------------+-----------+------------------------------+
| ss_m40C | 0.648 V       | 0.550 V       | 97.2 mV   | below both                   |
+---------+---------------+---------------+-----------+------------------------------+
| ff_m40C | 0.526 V       | 0.434 V       | 92.0 mV   | between                      |
+---------+---------------+---------------+-----------+------------------------------+
| sf_m40C | 0.621 V       | 0.522 V       | 98.9 mV   | below both                   |
+---------+---------------+---------------+-----------+------------------------------+
| fs_m40C | 0.560 V       | 0.464 V       | 96.0 mV   | between                      |
+---------+---------------+---------------+-----------+------------------------------+
| sf_125C | 0.506 V       | 0.415 V       | 91.0 mV   | between                      |
+---------+---------------+---------------+-----------+------------------------------+
| fs_125C | 0.441 V       | 0.351 V       | 90.6 mV   | above both                   |
+---------+---------------+---------------+-----------+------------------------------+

At tt 25 C, 0.5 V lies within 0.15 V of both thresholds, so it is a near-threshold point.
It lies below both at ss_m40C and sf_m40C.


---------------------------
10  Arbiter Response Sweep
---------------------------

The arbiter bench (benches/arbiter.inc, with benches/arbiter_fifo.sp and
benches/arbiter_test.sp for the two blocks, run by benches/arbiter_run.py and reported by
benches/arbiter.py) puts the arbiter of each block behind two free-running clients. Each
client raises its request a fixed response after its acknowledge falls and lowers it the
same response after the acknowledge rises, so while one client holds the arbiter the other
waits with its request high. Client 1 holds 0x4D and client 2 0xB2 (0xD and 0x2 in the test
block), so every bit tells the clients apart. The receiver acknowledges the request that
leaves the circuit 1.5 gate delays after it, each acknowledge carries 5 fF, and client 2
starts two gate delays after client 1.

At each point one ngspice process measures the kit inverter's delay at fanout 3 (the gate
delay, as in the mutex bench) and then runs 41 transients of 140 gate delays, one for each
response from 1.5 to 3.5 gate delays in steps of 0.05, with steps of at most half a gate
delay. The clients and the receiver are timers in the bench that count gate delays, so a
response is measured from the acknowledge's 50 % crossing to the request's. A transient
that ngspice stops with a time step too small is run once more with steps of at most an
eighth of a gate delay, and the report names it.

The FIFO block is simulated from a netlist of its arbiter, stage 1, and stage 2's matched
delay and controller, which scripts/block_spice.py writes from the block's Verilog
(`make fifo-netlist`), because the 41 runs of a point take three times as long on the
whole block. Stage 2's AOUT is the receiver there. The test block is simulated from its
whole generated netlist (`make test-netlist`). A run fails on any of the conditions below.

+----------------------------------------------+---------------------------------------------+
| condition                                    | read at                                     |
+==============================================+=============================================+
| the word that stage 1 holds is not the word  | stage 1's Q at its EN's next rise, after    |
| of the client whose acknowledge follows, or  | each EN fall                                |
| a bit lies more than 10 % of the supply from |                                             |
| its rail                                     |                                             |
+----------------------------------------------+---------------------------------------------+
| an acknowledge rises with no token taken     | every acknowledge                           |
| since the last one, or a token that is not   |                                             |
| the window's last is never acknowledged      |                                             |
+----------------------------------------------+---------------------------------------------+
| a client's grant stays above half the supply | between two acknowledges of one client      |
| while the other client requests              |                                             |
+----------------------------------------------+---------------------------------------------+
| both grants are above half the supply        | every time point                            |
+----------------------------------------------+---------------------------------------------+
| fewer than three tokens are acknowledged, or | the whole window                            |
| a client has none                            |                                             |
+----------------------------------------------+---------------------------------------------+

A point gives no figure when a run is missing or incomplete, when a transient stops short
after its second attempt, or when a response lies more than 0.5 gate delays from its plan.
Because the simulator steps over the acknowledge's edge in up to half a gate delay, the
responses as simulated lie up to 0.313 gate delays from their plan, which is a pending row.

The rows arbiter_fifo and arbiter_test (tt_25C 1.2 V), arbiter_fifo_slow and
arbiter_test_slow (ss_125C 1.08 V) and arbiter_fifo_0p5V and arbiter_test_0p5V (0.5 V at
every corner) of signoff/fifo.toml hold the number of failing responses at zero. The
results of `signoff run signoff/fifo.toml` on commit 659b74c are listed below, with the
least token count of a run and the greatest distance of a simulated response from its plan,
in gate delays, and with the number of runs made again with shorter steps.

+----------------+------------+---------------------------------------------+---------------------------------------------------+
| point          | gate delay | FIFO: failing, least tokens, response error | test block: failing, least tokens, response error |
+================+============+=============================================+===================================================+
| tt_25C 1.2 V   | 50.7 ps    | 0, 4, 0.30                                  | 0, 4, 0.29                                        |
+----------------+------------+---------------------------------------------+---------------------------------------------------+
| ss_125C 1.08 V | 80.3 ps    | 0, 4, 0.27                                  | 0, 4, 0.29                                        |
+----------------+------------+---------------------------------------------+---------------------------------------------------+
| tt_25C 0.5 V   | 1.90 ns    | 0, 4, 0.30                                  | 0, 4, 0.30                                        |
+----------------+------------+---------------------------------------------+---------------------------------------------------+
| ss_125C 0.5 V  | 1.83 ns    | 0, 4, 0.31                                  | 0, 4, 0.30                                        |
+----------------+------------+---------------------------------------------+---------------------------------------------------+
| ss_m40C 0.5 V  | 27.60 ns   | 0, 3, 0.29, 1 again                         | 0, 4, 0.30                                        |
+----------------+------------+---------------------------------------------+---------------------------------------------------+
| ff_m40C 0.5 V  | 1.29 ns    | 0, 4, 0.30                                  | 0, 4, 0.28                                        |
+----------------+------------+---------------------------------------------+---------------------------------------------------+
| sf_m40C 0.5 V  | 6.23 ns    | 0, 4, 0.29                                  | 0, 4, 0.24                                        |
+----------------+------------+---------------------------------------------+---------------------------------------------------+
| fs_m40C 0.5 V  | 5.28 ns    | 0, 3, 0.30                                  | 0, 4, 0.31                                        |
+----------------+------------+---------------------------------------------+---------------------------------------------------+
| sf_125C 0.5 V  | 831.9 ps   | 0, 4, 0.26                                  | 0, 4, 0.24                                        |
+----------------+------------+---------------------------------------------+---------------------------------------------------+
| fs_125C 0.5 V  | 774.7 ps   | 0, 4, 0.31                                  | 0, 4, 0.29                                        |
+----------------+------------+---------------------------------------------+---------------------------------------------------+

The FIFO sign-off's fault arbiter_hold_by_acknowledge puts back a hold by the acknowledge,
with the acknowledge falling on AIN, in the FIFO block, and the row arbiter_fifo must fail
on it. In the same run it failed 20 of the 41 responses at tt_25C 1.2 V. From 1.50 to 2.05
gate delays client 1 took all five tokens and client 2 none. From 2.10 to 2.45 gate delays
stage 1 captured 14 wrong words (13 times the idle 0x00, once client 1's 0x4D on client 2's
acknowledge), and at four of these responses a grant also stayed up between tokens. From
2.50 gate delays on, the clients alternated correctly.
