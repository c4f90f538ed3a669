.. ---------------------------------------------------------------------------
.. mutex.rst    Mutex contention and resolution
.. ---------------------------------------------------------------------------

=================================
hoshake_mutex2_1 Contention Bench
=================================

1  Design
=========

hoshake_mutex2_1 is a cross-coupled NAND2 latch (nodes n1 and n2) followed by a Seitz
filter. G1 is driven by an inverter on n1 whose PMOS source is n2, and G2 by an inverter on
n2 whose PMOS source is n1, so a grant can rise only once the latch nodes are apart by
more than a PMOS threshold. The devices are listed below. In each NAND2 the request is the
stack device next to the output. At ss 0.5 V -40 C a skew of one gate delay then resolved
in 11 gate delays on the schematic, against 25 with the cross-coupled device on top.

+--------------------------+---------------------+---------+----------+
| device                   | gate                | NMOS    | PMOS     |
+==========================+=====================+=========+==========+
| latch NAND2, each side   | request, other node | 0.74 um | 1.12 um  |
|                          |                     | stacked | parallel |
+--------------------------+---------------------+---------+----------+
| filter inverter, each    | own latch node      | 0.74 um | 1.12 um  |
| grant                    |                     |         |          |
+--------------------------+---------------------+---------+----------+

Every device has the lv minimum length of 0.13 um, and the cell is 9 sites wide
(16.33 um2).

2  Bench
========

benches/mutex.sp runs on the extracted cell with 23.4 fF on each grant. It first
measures the expected gate delay of the point, the fanout-3 delay of sg13g2_inv_1 (the
mean of its rise and fall) in the same run (benches/kit_inverter.inc), and both requests
rise on that file's ramp (96.6 ps from 20 % to 80 % at tt 1.2 V 25 C, scaled with the
gate delay elsewhere). The skew is the time between the two requests' 50 % crossings,
positive when R1 is first, and it is set in steps of 1/4096 gate delay.

The runs of one point are listed below. Each bisection step keeps the half of the bracket
in which the winner changes, judged by which grant reaches 90 % of the supply first, or,
in a run that does not resolve within its window, by the sign of n2 - n1 at its end.

+-----------+------------------------------------+------------------------------------------+
| runs      | skew                               | length                                   |
+===========+====================================+==========================================+
| 6 sweep   | +4, +2, +1, -1, -2, -4 gate delays | 24 gate delays after the later request   |
+-----------+------------------------------------+------------------------------------------+
| 12        | bisection from -1 to +1 gate delay | until a grant reaches 90 %, at most 100  |
| bisection |                                    | gate delays after the later request      |
+-----------+------------------------------------+------------------------------------------+

benches/mutex.py reads every run's waveforms and prints the figures below. The first three
are the locked rows of the specification at every supply from 1.2 V to 0.5 V in 0.1 V steps
and at -40, 25 and 125 C, on the tt and ss processes.

+-----------------------+---------------------------------------------------------+---------+
| figure                | definition                                              | limit   |
+=======================+=========================================================+=========+
| losing_peak_pct       | greatest level of the losing grant in any run, until    | 10 %    |
|                       | the first grant reaches 90 % (over the whole window in  | at most |
|                       | a run that does not resolve), share of the supply       |         |
+-----------------------+---------------------------------------------------------+---------+
| winning_level_pct     | least level of the winning grant 20 gate delays after   | 90 %    |
|                       | the later request, over the runs whose skew is one gate | at least|
|                       | delay or more, share of the supply                      |         |
+-----------------------+---------------------------------------------------------+---------+
| both_granted_count    | runs in which both grants are above half the supply at  | 0       |
|                       | the same time                                           |         |
+-----------------------+---------------------------------------------------------+---------+
| tau_gate_delays,      | resolution time constant, least-squares slope of the    | stretch |
| tau_ps                | resolution time (later request at 50 % to winner at     | row,    |
|                       | 90 %) against ln of the distance from balance, over the | no limit|
|                       | resolved bisection runs between 1/8 gate delay and four |         |
|                       | final half-brackets from balance, at least three        |         |
+-----------------------+---------------------------------------------------------+---------+

In a sweep run the winner is the earlier request's grant, and near balance it is the
grant that reaches 90 % first. A missing or unreadable file, an ngspice error line, a run
count or skew other than the plan's, a run shorter than its window or a log that disagrees
with the waveforms fails the point. Where fewer than three bisection runs resolve, the time
constant is not printed and the point's stretch row reads as not measured.

3  Second Methods
=================

Both comparisons run at tt 25 C on the schematic in tests/test_mutex.py, the time constant
at 1.2 V and again at 0.5 V. Each passes within a factor of 1.5, so a factor of 2 fails.

The time constant of a symmetric latch at its balanced point is tau = C / (Gm - go), where
Gm is the transconductance that one node drives into the other, go the output conductance
of the node and C its capacitance less the coupling to the other node. With both requests
high and n1 = n2 = 0.609 V, the device figures of the operating point give C = 10.91 fF,
Gm = 254.7 uS and go = 9.75 uS, so tau = 44.5 ps. The bench's fit on the schematic gives
52.3 ps, 1.17 times that. The hand C leaves out the charge that reaches the node through
G1, G2 and the stack nodes, which a linearised admittance of the same point (13.67 fF,
55.8 ps) includes. At 0.5 V the balanced point is 0.268 V, Gm falls to 0.376 uS and the
estimate is 27.4 ns by hand and 32.8 ns from the admittance, against 29.7 ns fitted on the
schematic (30.4 ns on the extracted cell).

The filter passes a grant once the latch nodes are a PMOS threshold apart. With n1 and n2
driven apart by sources about the balanced level, G1 reaches 10 % of the supply at
n2 - n1 = 0.406 V. The threshold of sg13_lv_pmos by constant current (100 nA times W/L at
50 mV) is 0.450 V, so the two are 0.90 apart. The body effect of the filter PMOS, whose
source sits below VDD, is left out of the hand figure.

4  Results
==========

The figures below come from `signoff run signoff/central.toml` on commit 210bcc1, on the
extracted cell. The tau column gives the time constant in gate delays and the number of
bisection runs that the fit used. Every row holds at every point. The worst points are a
losing peak of 0.227 % at tt 1.2 V -40 C, a winning level of 99.959 % at tt 1.2 V 125 C
and no run with both grants above half the supply.

+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| process | supply | temp   | gate delay | losing peak | winning level | both | tau                  |
+=========+========+========+============+=============+===============+======+======================+
| tt      | 1.2 V  | -40 C  | 49.8 ps    | 0.227 %     | 99.982 %      | 0    | 1.16 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 1.2 V  | 25 C   | 50.7 ps    | 0.220 %     | 99.972 %      | 0    | 0.991 (7 runs)       |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 1.2 V  | 125 C  | 52.3 ps    | 0.210 %     | 99.959 %      | 0    | 0.839 (7 runs)       |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 1.1 V  | -40 C  | 61.4 ps    | 0.213 %     | 99.989 %      | 0    | 1.51 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 1.1 V  | 25 C   | 61.3 ps    | 0.213 %     | 99.981 %      | 0    | 1.19 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 1.1 V  | 125 C  | 61.4 ps    | 0.226 %     | 99.970 %      | 0    | 0.924 (7 runs)       |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 1.0 V  | -40 C  | 79.9 ps    | 0.203 %     | 99.993 %      | 0    | 2.23 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 1.0 V  | 25 C   | 77.6 ps    | 0.198 %     | 99.988 %      | 0    | 1.54 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 1.0 V  | 125 C  | 74.7 ps    | 0.201 %     | 99.979 %      | 0    | 1.06 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 0.9 V  | -40 C  | 112.2 ps   | 0.203 %     | 99.995 %      | 0    | 4.12 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 0.9 V  | 25 C   | 104.7 ps   | 0.190 %     | 99.992 %      | 0    | 2.22 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 0.9 V  | 125 C  | 95.4 ps    | 0.194 %     | 99.985 %      | 0    | 1.27 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 0.8 V  | -40 C  | 176.2 ps   | 0.203 %     | 99.996 %      | 0    | 9.98 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 0.8 V  | 25 C   | 155.0 ps   | 0.193 %     | 99.994 %      | 0    | 3.77 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 0.8 V  | 125 C  | 130.1 ps   | 0.209 %     | 99.989 %      | 0    | 1.6 (7 runs)         |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 0.7 V  | -40 C  | 331.6 ps   | 0.165 %     | 99.996 %      | 0    | 24.2 (6 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 0.7 V  | 25 C   | 264.9 ps   | 0.200 %     | 99.995 %      | 0    | 6.93 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 0.7 V  | 125 C  | 195.5 ps   | 0.181 %     | 99.990 %      | 0    | 2.05 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 0.6 V  | -40 C  | 860.5 ps   | 0.118 %     | 99.997 %      | 0    | 30.5 (3 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 0.6 V  | 25 C   | 572.8 ps   | 0.159 %     | 99.995 %      | 0    | 12.5 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 0.6 V  | 125 C  | 339.7 ps   | 0.174 %     | 99.990 %      | 0    | 2.89 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 0.5 V  | -40 C  | 4.33 ns    | 0.091 %     | 99.998 %      | 0    | 36.8 (3 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 0.5 V  | 25 C   | 1.9 ns     | 0.139 %     | 99.996 %      | 0    | 16 (7 runs)          |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| tt      | 0.5 V  | 125 C  | 743.8 ps   | 0.162 %     | 99.989 %      | 0    | 3.59 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 1.2 V  | -40 C  | 60.6 ps    | 0.205 %     | 99.986 %      | 0    | 1.64 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 1.2 V  | 25 C   | 62.3 ps    | 0.205 %     | 99.979 %      | 0    | 1.28 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 1.2 V  | 125 C  | 64.3 ps    | 0.210 %     | 99.969 %      | 0    | 0.961 (7 runs)       |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 1.1 V  | -40 C  | 76.7 ps    | 0.194 %     | 99.992 %      | 0    | 2.64 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 1.1 V  | 25 C   | 77.1 ps    | 0.186 %     | 99.986 %      | 0    | 1.74 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 1.1 V  | 125 C  | 77.0 ps    | 0.189 %     | 99.978 %      | 0    | 1.14 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 1.0 V  | -40 C  | 103.8 ps   | 0.191 %     | 99.995 %      | 0    | 5.7 (7 runs)         |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 1.0 V  | 25 C   | 101.1 ps   | 0.177 %     | 99.991 %      | 0    | 2.77 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 1.0 V  | 125 C  | 96.5 ps    | 0.179 %     | 99.985 %      | 0    | 1.43 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 0.9 V  | -40 C  | 154.8 ps   | 0.181 %     | 99.996 %      | 0    | 16.7 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 0.9 V  | 25 C   | 143.9 ps   | 0.173 %     | 99.994 %      | 0    | 5.48 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 0.9 V  | 125 C  | 128.4 ps   | 0.182 %     | 99.990 %      | 0    | 1.94 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 0.8 V  | -40 C  | 268.8 ps   | 0.158 %     | 99.997 %      | 0    | 32.2 (4 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 0.8 V  | 25 C   | 232.2 ps   | 0.168 %     | 99.995 %      | 0    | 12.6 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 0.8 V  | 125 C  | 186.6 ps   | 0.199 %     | 99.992 %      | 0    | 2.77 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 0.7 V  | -40 C  | 606.4 ps   | 0.127 %     | 99.997 %      | 0    | 45.9 (3 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 0.7 V  | 25 C   | 458.5 ps   | 0.133 %     | 99.996 %      | 0    | 21.6 (4 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 0.7 V  | 125 C  | 309.5 ps   | 0.160 %     | 99.993 %      | 0    | 4.47 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 0.6 V  | -40 C  | 2.32 ns    | 0.079 %     | 99.998 %      | 0    | not fitted (2 runs)  |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 0.6 V  | 25 C   | 1.3 ns     | 0.103 %     | 99.997 %      | 0    | 27.4 (3 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 0.6 V  | 125 C  | 632.4 ps   | 0.151 %     | 99.994 %      | 0    | 6.74 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 0.5 V  | -40 C  | 27.6 ns    | 0.053 %     | 99.998 %      | 0    | not fitted (2 runs)  |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 0.5 V  | 25 C   | 7.38 ns    | 0.084 %     | 99.997 %      | 0    | 27.8 (3 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+
| ss      | 0.5 V  | 125 C  | 1.83 ns    | 0.147 %     | 99.994 %      | 0    | 7.52 (7 runs)        |
+---------+--------+--------+------------+-------------+---------------+------+----------------------+

The time constant grows far faster than the gate delay as the supply falls, from about one
gate delay at 1.2 V to 16 at tt 0.5 V 25 C (30.4 ns) and 37 at tt 0.5 V -40 C (160 ns). At
ss 0.6 V and 0.5 V -40 C fewer than three bisection runs resolve within 100 gate delays, so
no time constant is fitted there. Where only three or four runs resolve, the fit draws on
runs close to 1/8 gate delay from balance, where the resolution time is not yet
proportional to the logarithm of the skew, and it reads low.

5  Deliberate Faults
====================

Two faults of signoff/central.toml cut the filter node, the source of the G1 filter PMOS,
from n2 and leave it on a net of its own. Cut in the layout recipe alone, it is caught by
lvs. Cut in both views, G1 can never rise, and the winning-level row catches it at every
point of the lock, with G1 at -3.2 % to -2.0 % of the supply 20 gate delays after the later
request. The losing-peak and both-granted rows still pass under that fault.
