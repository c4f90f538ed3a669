* arbiter_test.sp    Release 1 test block behind free-running clients
*
* Client 1 holds 0xD and client 2 0x2, so every bit tells the clients apart,
* and the receiver acknowledges the block's rout on its aout.

Xblock reset_b req1 req2
+      c1_3 c1_2 c1_1 c1_0
+      c2_3 c2_2 c2_1 c2_0
+      aout a1 a2 rout q_3 q_2 q_1 q_0
+      vdd 0 hoshake_test

* 0xD
Vc1_3 c1_3 0 {vdd}
Vc1_2 c1_2 0 {vdd}
Vc1_1 c1_1 0 0
Vc1_0 c1_0 0 {vdd}

* 0x2
Vc2_3 c2_3 0 0
Vc2_2 c2_2 0 0
Vc2_1 c2_1 0 {vdd}
Vc2_0 c2_0 0 0

.control
set block = test
set words = ( 13 2 )
set bits = 4
set probes = ( v(req1) v(req2) v(a1) v(a2) v(xblock.m1) v(xblock.m2) v(xblock.g1)
+ v(xblock.g2) v(xblock.en1) v(xblock.s1_0) v(xblock.s1_1) v(xblock.s1_2) v(xblock.s1_3) )
.endc
