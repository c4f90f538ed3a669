* arbiter_fifo.sp    FIFO arbiter and first stages behind free-running clients
*
* The arbiter, stage 1 and stage 2's controller of the FIFO block, as the
* front netlist holds them. Client 1 holds 0x4D and client 2 0xB2, so every
* bit tells the clients apart, and the receiver acknowledges stage 2's ROUT
* on its AOUT.

Xblock reset_b req1 req2
+      c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+      c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+      a1 a2 aout en2 rout
+      s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7
+      vdd 0 hoshake_fifo_front

* 0x4D
Vc1_7 c1_7 0 0
Vc1_6 c1_6 0 {vdd}
Vc1_5 c1_5 0 0
Vc1_4 c1_4 0 0
Vc1_3 c1_3 0 {vdd}
Vc1_2 c1_2 0 {vdd}
Vc1_1 c1_1 0 0
Vc1_0 c1_0 0 {vdd}

* 0xB2
Vc2_7 c2_7 0 {vdd}
Vc2_6 c2_6 0 0
Vc2_5 c2_5 0 {vdd}
Vc2_4 c2_4 0 {vdd}
Vc2_3 c2_3 0 0
Vc2_2 c2_2 0 0
Vc2_1 c2_1 0 {vdd}
Vc2_0 c2_0 0 0

.control
set block = fifo
set words = ( 77 178 )
set bits = 8
set probes = ( v(req1) v(req2) v(a1) v(a2) v(xblock.m1) v(xblock.m2) v(xblock.g1)
+ v(xblock.g2) v(xblock.en1) v(s1_0) v(s1_1) v(s1_2) v(s1_3) v(s1_4) v(s1_5) v(s1_6)
+ v(s1_7) )
.endc
