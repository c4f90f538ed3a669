.. ---------------------------------------------------------------------------
.. characterisation.rst    Liberty and Verilog of the hoshake cells
.. ---------------------------------------------------------------------------

=============================
hoshake Cell Characterisation
=============================

1  Method
=========

The characteriser (char/) simulates the netlist that `signoff extract` writes for each
cell (build/extracted/CELL.spice) with the kit's sg13_lv models of the corner and the
kit's .spiceinit, and writes one Liberty file for each cell and corner. Each file has its
own library name (hoshake_c2r_1_typ_1p20V_25C), so OpenSTA reads several side by side
with the kit's library, and it keeps the kit's units, thresholds and 7 x 7 index. The
corners are those of the specification's limits file.

+-----------------+---------+--------+-------------+
| corner          | process | supply | temperature |
+=================+=========+========+=============+
| typ_1p20V_25C   | tt      | 1.20 V | 25 C        |
+-----------------+---------+--------+-------------+
| slow_1p08V_125C | ss      | 1.08 V | 125 C       |
+-----------------+---------+--------+-------------+

The units and thresholds of every file are listed below. They are those of
sg13g2_stdcell.

+---------------------+---------------------------------------------------+
| quantity            | value                                             |
+=====================+===================================================+
| time                | 1 ns                                              |
+---------------------+---------------------------------------------------+
| capacitance         | 1 pF                                              |
+---------------------+---------------------------------------------------+
| energy              | 1 pJ (capacitance unit times voltage unit squared)|
+---------------------+---------------------------------------------------+
| leakage             | 1 pW                                              |
+---------------------+---------------------------------------------------+
| delay threshold     | 50 % of the supply, input and output              |
+---------------------+---------------------------------------------------+
| transition          | 20 % to 80 % of the supply                        |
+---------------------+---------------------------------------------------+
| input transition    | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263,     |
|                     | 2.5074 ns                                         |
+---------------------+---------------------------------------------------+
| output load         | 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 pF |
+---------------------+---------------------------------------------------+

Each cell's function is written by hand as a statetable in char/cells/CELL.toml. Each
output follows one internal node or its inverse, and the same table goes into the Liberty
file and, through char/verilog.py, into the cell's Verilog primitives. The cells and
their nodes are listed below.

+------------------+-----------------+----------------------------------------------------+
| cell             | internal nodes  | outputs                                            |
+==================+=================+====================================================+
| hoshake_c2r_1    | IQ              | Q = IQ                                             |
+------------------+-----------------+----------------------------------------------------+
| hoshake_ac2p_1   | IQ              | Q = IQ                                             |
+------------------+-----------------+----------------------------------------------------+
| hoshake_mutex2_1 | IQ1, IQ2        | G1 = IQ1, G2 = IQ2                                 |
+------------------+-----------------+----------------------------------------------------+
| hoshake_hbctl_1  | IQ              | ROUT = IQ, AIN = IQ, EN = !IQ                      |
+------------------+-----------------+----------------------------------------------------+

The mutex holds the grant it gave while both requests are high. When both requests rise
together from no grant either grant may follow, and the statetable gives both nodes as
unknown (X). The contention bench measures that case (hoshake_mutex2_1 Contention
Bench).

2  Arcs and Side States
=======================

From the statetable the characteriser finds every stable state that the cell can reach
from power-up, by a breadth-first walk over single input changes from the first input
vector that sets every node whatever its old value (all inputs low for c2r, ac2p and the
mutex, RESET_B low for hbctl). An arc is an
input edge from a stable state that moves an output. Arcs of one input, input edge,
output and output edge form one timing group. Its `when` is the smallest sum of
products of the other inputs that holds exactly on the side states of the group, and its
tables hold, at every point, the side state with the greatest delay, with that state's
transition and energy. The timing groups of both cells are listed below.

+----------------+---------+-------------+------------------+-------------+
| cell           | input   | Q edge      | when             | side states |
+================+=========+=============+==================+=============+
| hoshake_c2r_1  | A       | rise        | B&RESET_B        | 1           |
|                +---------+-------------+------------------+-------------+
|                | A       | fall        | !B&RESET_B       | 1           |
|                +---------+-------------+------------------+-------------+
|                | B       | rise        | A&RESET_B        | 1           |
|                +---------+-------------+------------------+-------------+
|                | B       | fall        | !A&RESET_B       | 1           |
|                +---------+-------------+------------------+-------------+
|                | RESET_B | fall        | A | B            | 3           |
|                +---------+-------------+------------------+-------------+
|                | RESET_B | rise        | A&B              | 1           |
+----------------+---------+-------------+------------------+-------------+
| hoshake_ac2p_1 | A       | rise        | P                | 1           |
|                +---------+-------------+------------------+-------------+
|                | A       | fall        | (none)           | 2           |
|                +---------+-------------+------------------+-------------+
|                | P       | rise        | A                | 1           |
+----------------+---------+-------------+------------------+-------------+

Each input edge from a side state runs as one ngspice process, which loops over the 49
points of the index with `alterparam` and writes each point's waveforms, with every
output that the edge moves, for the measurement in Python. The inputs are held at the
side state, and a nodeset on each output and on the internal nets that the cell's file
names (the latch nodes n1 and n2 of the mutex, X and Q of hbctl) puts the cell in its
held state, so a run starts at the stable state and needs no setup sequence. The latch
nodes of the mutex must be set, because with both requests high an operating point from
the grants alone can settle at the balanced point of the latch. The measured
input is a straight ramp, rail to rail in the index transition divided by 0.6. A run
stops 0.3 ns plus 25 ns per pF of load after the ramp ends, and its largest time step is
a fifth of a rough output transition (15 ps plus 2.5 ns per pF), between 2 ps and 20 ps.
With these steps the delay, transition and energy of hoshake_c2r_1 (A rising, tt 1.2 V)
lie within 0.6 % of a run with steps four times finer.

A point fails, and with it the whole build, when the output or the input does not start
at its rail, when an input or output crossing is missing from the run, when the output
ends more than 2 % of the supply from its rail, and when ngspice exits with an error or
prints a line that starts with "Error" or holds "failed". No point is left out or set to
zero.

3  Power, Capacitance and Leakage
=================================

The internal energy of an input edge is the supply energy over the run, less the leakage
drawn before the edge and less the charge that the supply put on each load (C V times the
output's swing). It is shared equally among the outputs that the edge moves and written
as their rise_power or fall_power, with the `when` of each timing group, so the sum over
the outputs is the energy of the edge.

Input edges that move no output are simulated from every stable state at the seven
index transitions and 23.4 fF, and a run fails where any output moves by more than 10 %
of the supply. Their mean supply energy is the input pin's passive
internal power, and the charge that the input source delivers at 96.6 ps, over the supply,
gives the rise and fall capacitance. The pin capacitance is the mean of the two.

Leakage is the operating point of each stable state, with every source counted (the
inputs' gate leakage included). Each state is a leakage_power group whose `when` names
the inputs and, for each internal node, the first output that follows it (Q, G1 and G2,
ROUT), and cell_leakage_power is their mean.

4  Verilog Models
=================

char/verilog.py writes cells/CELL/CELL.v from the typical Liberty. Each internal node of
the statetable becomes a sequential user-defined primitive that covers every combination
of 0, 1 and x of the inputs, the other nodes and its own state. The specify block gives one
delay for each input and output, the greatest cell_rise and cell_fall of its timing
groups at 96.6 ps and 23.4 fF. A path with one output edge (P of hoshake_ac2p_1, R2 to G1
of the mutex) has a single delay. In the mutex model both requests rising in the same time
step leave both grants at x.

5  Build
========

`make liberty` extracts the cells with `signoff extract`, characterises them into
build/lib/CORNER/CELL.lib and writes the models to build/cells/. The pool has one process
for each core that the run may use, and every run is single-threaded in its own folder
(build/char/CORNER/CELL/ARC), so a rebuild gives the same files. `make liberty-update`
copies the Liberty files into lib/ and writes the committed models from them. Two
[[rebuilt]] entries of signoff/central.toml hold the committed files to the rebuilt ones.
A fault's build remakes only GDS and LEF and keeps the committed Liberty and Verilog.

6  Results
==========

signoff's arcs check simulates each table again at one grid point and at any sharp bend.
The largest departures that it reported in `signoff run signoff/central.toml` on commit
210bcc1 (8 cores) are listed below. Its limit is 5 % or 2 ps. The c2r and hbctl Liberty
files were characterised again on commit 096eb8d, after their pins were redrawn with Via1
landings, and the arcs check of that run passed all 216 items.

+------------------+-----------------+----------------------------------------+----------+----------+-----------+
| cell             | corner          | arc and point                          | table    | ngspice  | departure |
+==================+=================+========================================+==========+==========+===========+
| hoshake_c2r_1    | slow_1p08V_125C | A rise to Q rise, 640.8 ps, 23.4 fF    | 413.9 ps | 411.4 ps | +0.61 %   |
+------------------+-----------------+----------------------------------------+----------+----------+-----------+
| hoshake_ac2p_1   | typ_1p20V_25C   | P rise to Q rise, 96.6 ps, 108 fF      | 247.9 ps | 245.7 ps | +0.90 %   |
+------------------+-----------------+----------------------------------------+----------+----------+-----------+
| hoshake_mutex2_1 | slow_1p08V_125C | R2 fall to G1 rise, 329.4 ps, 23.4 fF  | 525.0 ps | 523.1 ps | +0.36 %   |
+------------------+-----------------+----------------------------------------+----------+----------+-----------+
| hoshake_hbctl_1  | typ_1p20V_25C   | AOUT rise to EN rise (transition),     | 59.35 ps | 58.04 ps | +2.26 %   |
|                  |                 | 18.6 ps, 23.4 fF                       |          |          |           |
+------------------+-----------------+----------------------------------------+----------+----------+-----------+

The comparison benches (doc/comparison.rst) measure each cell's delays with their own
decks. At tt 1.2 V, 96.6 ps and 23.4 fF tests/test_char.py holds them to the cell's
Liberty table within 5 %, and the figures of its run on the committed Liberty files of
commit f64d63d are listed below. Where a timing group holds several side states the
table gives the slowest one. The bench's reset edge (A and B high) is that state, and of
the two A fall edges of hoshake_ac2p_1 the one with P low is.

+----------------+-------------+----------+----------+-----------+
| cell           | bench arc   | bench    | Liberty  | departure |
+================+=============+==========+==========+===========+
| hoshake_c2r_1  | a_rise      | 175.4 ps | 176.5 ps | 0.6 %     |
|                +-------------+----------+----------+-----------+
|                | a_fall      | 213.3 ps | 213.3 ps | 0.0 %     |
|                +-------------+----------+----------+-----------+
|                | b_rise      | 171.0 ps | 171.0 ps | 0.0 %     |
|                +-------------+----------+----------+-----------+
|                | b_fall      | 226.5 ps | 227.7 ps | 0.5 %     |
|                +-------------+----------+----------+-----------+
|                | reset       | 230.5 ps | 230.5 ps | 0.0 %     |
|                +-------------+----------+----------+-----------+
|                | release     | 173.7 ps | 178.4 ps | 2.7 %     |
+----------------+-------------+----------+----------+-----------+
| hoshake_ac2p_1 | a_rise      | 111.1 ps | 111.2 ps | 0.0 %     |
|                +-------------+----------+----------+-----------+
|                | a_fall_p1   | 106.5 ps | 107.3 ps | 0.8 %     |
|                +-------------+----------+----------+-----------+
|                | a_fall_p0   | 107.3 ps | 107.3 ps | 0.0 %     |
|                +-------------+----------+----------+-----------+
|                | p_rise      | 114.4 ps | 116.0 ps | 1.4 %     |
+----------------+-------------+----------+----------+-----------+

The hbctl bench measures each edge on ROUT, AIN and EN. Its figures from `signoff run` on
commit 210bcc1, against the committed Liberty files of that commit as tests/test_char.py
compares them, are listed below in the order ROUT / AIN / EN. The release edge reads 2.6 % to 2.7 % slow in the table, as c2r's does.

+-----------+-------------------------+-------------------------+-----------------+
| bench arc | bench, ps               | Liberty, ps             | departure, %    |
+===========+=========================+=========================+=================+
| rin_rise  | 201.9 / 200.8 / 212.3   | 202.1 / 200.9 / 212.7   | 0.1 / 0.1 / 0.2 |
+-----------+-------------------------+-------------------------+-----------------+
| rin_fall  | 262.1 / 261.0 / 274.4   | 262.0 / 260.9 / 274.8   | 0.1 / 0.1 / 0.1 |
+-----------+-------------------------+-------------------------+-----------------+
| aout_fall | 245.0 / 243.8 / 255.6   | 246.5 / 245.3 / 257.3   | 0.6 / 0.6 / 0.7 |
+-----------+-------------------------+-------------------------+-----------------+
| aout_rise | 294.6 / 293.5 / 306.9   | 295.5 / 294.4 / 308.2   | 0.3 / 0.3 / 0.4 |
+-----------+-------------------------+-------------------------+-----------------+
| reset     | 236.2 / 235.0 / 248.7   | 234.0 / 232.9 / 248.4   | 0.9 / 0.9 / 0.1 |
+-----------+-------------------------+-------------------------+-----------------+
| release   | 203.5 / 202.4 / 214.1   | 209.0 / 207.8 / 219.8   | 2.7 / 2.7 / 2.6 |
+-----------+-------------------------+-------------------------+-----------------+

A bench that read a rise as a fall would be caught on every arc of hoshake_c2r_1, whose
rise and fall tables differ by 17 % to 33 % at this point. On A of hoshake_ac2p_1 they
differ by only 3.5 % to 4.4 %, so the 5 % comparison cannot see such a swap there. P has
no falling arc, so a swap finds no table. On hoshake_hbctl_1 a swap is caught on all 18
arcs.

7  Run Time
===========

One characterisation of the four cells at both corners is 220 ngspice runs: 52 edge decks
of 49 points, 108 decks of input edges that move no output (7 points each) and 60 leakage
points, about 940 s of ngspice in all, of which hbctl takes about 470 s. One edge deck
serves every output that its edge moves, so hbctl's 18 timing groups need 8 edge decks
and not 24, but its runs are longer and its quiet decks watch three outputs. The wall
times are listed below. In both runs the rebuilt Liberty and Verilog of all four cells
equalled the committed files byte for byte (signoff's rebuilt check).

+-------+----------------------------------------------+-----------+
| cores | run                                          | wall time |
+=======+==============================================+===========+
| 8     | characterisation stage of .ci/run, ffa47fb   | 194 s     |
+-------+----------------------------------------------+-----------+
| 2     | characterisation stage of .ci/run under      | 308 s     |
|       | taskset, e0f0bc3                             |           |
+-------+----------------------------------------------+-----------+

The stage includes the extraction and the Verilog models. With two cells it took 43 s on
8 cores and 155 s on 2 (commits 60084e5 and a5cf28f).
