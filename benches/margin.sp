* margin.sp    FIFO-plus-arbiter bundling margin at one point
*
* Five tokens pass the block after a reset at 0x00: 0xFF, 0x00, 0x55, 0xAA,
* 0x55 from clients 1, 2, 1, 2, 1. The clients and the receiver are
* behavioural and paced by events of the block, so the run keeps its order of
* events at every supply and corner. Their edges take tedge, the D-to-Q delay
* of the kit latch, which the setup search measures first.

* Set again by the control block below
.param tedge = 1n
.param twait = {10 * tedge}

* Conditions are exactly 0 below 40 % and 1 above 60 % of the supply
.func hi(x) {max(0, min(1, (x - 0.4 * vdd) / (0.2 * vdd)))}
.func lo(x) {1 - hi(x)}
.func frac(x) {x / vdd}

* ===========================================================================
* Block, client stage and supply
* ===========================================================================
Vsupply vdd 0 {vdd}
Vreset  reset_b 0 PWL(0 0 {twait} 0 {twait + tedge} {vdd})

Xfifo reset_b r1 r2
+     c1_d7 c1_d6 c1_d5 c1_d4 c1_d3 c1_d2 c1_d1 c1_d0
+     c2_d7 c2_d6 c2_d5 c2_d4 c2_d3 c2_d2 c2_d1 c2_d0
+     ain5 a1 a2 rin5
+     d5_7 d5_6 d5_5 d5_4 d5_3 d5_2 d5_1 d5_0
+     vdd 0 hoshake_fifo

* Client stage of the exit hop: one more stage of the FIFO's own kind
Xclient rin5 ack5 reset_b rout5 ain5 en5 vdd 0 hoshake_hbctl_1
Xcl0 cq0 d5_0 en5 vdd 0 sg13g2_dlhq_1
Xcl1 cq1 d5_1 en5 vdd 0 sg13g2_dlhq_1
Xcl2 cq2 d5_2 en5 vdd 0 sg13g2_dlhq_1
Xcl3 cq3 d5_3 en5 vdd 0 sg13g2_dlhq_1
Xcl4 cq4 d5_4 en5 vdd 0 sg13g2_dlhq_1
Xcl5 cq5 d5_5 en5 vdd 0 sg13g2_dlhq_1
Xcl6 cq6 d5_6 en5 vdd 0 sg13g2_dlhq_1
Xcl7 cq7 d5_7 en5 vdd 0 sg13g2_dlhq_1

* ===========================================================================
* Events
* ===========================================================================
* An event is a node that ramps once from 0 to vdd in tedge (span tedges)
* after its condition holds, and never returns.
.subckt hold e
Chold e 0 1f
Rhold e 0 1e12
.ends hold

.func grow(cond, x, span) {1f * vdd / (span * tedge) * cond * max(0, min(1, (vdd - x) / (0.02 * vdd)))}

* Clients start ten tedge after reset
Bstart 0 ev_start I = grow(hi(v(reset_b)), v(ev_start), 10)
Xstart ev_start hold

* Tokens through stage 2, counted on its AIN
Bain2_r1 0 ain2_r1 I = grow(hi(v(xfifo.ain2)) * hi(v(ev_start)), v(ain2_r1), 1)
Bain2_f1 0 ain2_f1 I = grow(lo(v(xfifo.ain2)) * hi(v(ain2_r1)), v(ain2_f1), 1)
Bain2_r2 0 ain2_r2 I = grow(hi(v(xfifo.ain2)) * hi(v(ain2_f1)), v(ain2_r2), 1)
Bain2_f2 0 ain2_f2 I = grow(lo(v(xfifo.ain2)) * hi(v(ain2_r2)), v(ain2_f2), 1)
Bain2_r3 0 ain2_r3 I = grow(hi(v(xfifo.ain2)) * hi(v(ain2_f2)), v(ain2_r3), 1)
Bain2_f3 0 ain2_f3 I = grow(lo(v(xfifo.ain2)) * hi(v(ain2_r3)), v(ain2_f3), 1)
Bain2_r4 0 ain2_r4 I = grow(hi(v(xfifo.ain2)) * hi(v(ain2_f3)), v(ain2_r4), 1)
Bain2_f4 0 ain2_f4 I = grow(lo(v(xfifo.ain2)) * hi(v(ain2_r4)), v(ain2_f4), 1)
Xain2_r1 ain2_r1 hold
Xain2_f1 ain2_f1 hold
Xain2_r2 ain2_r2 hold
Xain2_f2 ain2_f2 hold
Xain2_r3 ain2_r3 hold
Xain2_f3 ain2_f3 hold
Xain2_r4 ain2_r4 hold
Xain2_f4 ain2_f4 hold

* Client data of the next token, set while that client is neither granted
* nor acknowledged, so the select never passes the change
Bset3 0 set3 I = grow(hi(v(ack_k1)) * lo(v(a1)) * lo(v(xfifo.g1)), v(set3), 1)
Bset4 0 set4 I = grow(hi(v(ack_k2)) * lo(v(a2)) * lo(v(xfifo.g2)), v(set4), 1)
Bset5 0 set5 I = grow(hi(v(ack_k3)) * lo(v(a1)) * lo(v(xfifo.g1)), v(set5), 1)
Xset3 set3 hold
Xset4 set4 hold
Xset5 set5 hold

* Token k is requested once token k-1 has left stage 2 and its data are set
Bissue1 0 issue1 I = grow(hi(v(ev_start)), v(issue1), 1)
Bissue2 0 issue2 I = grow(hi(v(ain2_f1)), v(issue2), 1)
Bissue3 0 issue3 I = grow(hi(v(ain2_f2)) * hi(v(set3)), v(issue3), 1)
Bissue4 0 issue4 I = grow(hi(v(ain2_f3)) * hi(v(set4)), v(issue4), 1)
Bissue5 0 issue5 I = grow(hi(v(ain2_f4)) * hi(v(set5)), v(issue5), 1)
Xissue1 issue1 hold
Xissue2 issue2 hold
Xissue3 issue3 hold
Xissue4 issue4 hold
Xissue5 issue5 hold

* Each request falls once its acknowledge has risen
Back_k1 0 ack_k1 I = grow(hi(v(issue1)) * hi(v(a1)), v(ack_k1), 1)
Back_k2 0 ack_k2 I = grow(hi(v(issue2)) * hi(v(a2)), v(ack_k2), 1)
Back_k3 0 ack_k3 I = grow(hi(v(issue3)) * hi(v(a1)), v(ack_k3), 1)
Back_k4 0 ack_k4 I = grow(hi(v(issue4)) * hi(v(a2)), v(ack_k4), 1)
Back_k5 0 ack_k5 I = grow(hi(v(issue5)) * hi(v(a1)), v(ack_k5), 1)
Xack_k1 ack_k1 hold
Xack_k2 ack_k2 hold
Xack_k3 ack_k3 hold
Xack_k4 ack_k4 hold
Xack_k5 ack_k5 hold

* ===========================================================================
* Clients
* ===========================================================================
Br1 r1 0 V = vdd * (frac(v(issue1)) * (1 - frac(v(ack_k1))) + frac(v(issue3)) * (1 - frac(v(ack_k3)))
+                 + frac(v(issue5)) * (1 - frac(v(ack_k5))))
Br2 r2 0 V = vdd * (frac(v(issue2)) * (1 - frac(v(ack_k2))) + frac(v(issue4)) * (1 - frac(v(ack_k4))))

* Client 1 holds 0xFF, then 0x55 for tokens 3 and 5; client 2 holds 0x00,
* then 0xAA for token 4
Bc1_d0 c1_d0 0 V = vdd
Bc1_d1 c1_d1 0 V = vdd * (1 - frac(v(set3)))
Bc1_d2 c1_d2 0 V = vdd
Bc1_d3 c1_d3 0 V = vdd * (1 - frac(v(set3)))
Bc1_d4 c1_d4 0 V = vdd
Bc1_d5 c1_d5 0 V = vdd * (1 - frac(v(set3)))
Bc1_d6 c1_d6 0 V = vdd
Bc1_d7 c1_d7 0 V = vdd * (1 - frac(v(set3)))
Bc2_d0 c2_d0 0 V = 0
Bc2_d1 c2_d1 0 V = v(set4)
Bc2_d2 c2_d2 0 V = 0
Bc2_d3 c2_d3 0 V = v(set4)
Bc2_d4 c2_d4 0 V = 0
Bc2_d5 c2_d5 0 V = v(set4)
Bc2_d6 c2_d6 0 V = 0
Bc2_d7 c2_d7 0 V = v(set4)

* ===========================================================================
* Receiver
* ===========================================================================
* The acknowledge follows the client stage's ROUT, but for the third token
* it is withheld until the fifth token is in stage 1, so that the fourth
* waits in stage 3 with the fifth at its D.
Brout5_r1 0 rout5_r1 I = grow(hi(v(rout5)) * hi(v(ev_start)), v(rout5_r1), 1)
Brout5_f1 0 rout5_f1 I = grow(lo(v(rout5)) * hi(v(rout5_r1)), v(rout5_f1), 1)
Brout5_r2 0 rout5_r2 I = grow(hi(v(rout5)) * hi(v(rout5_f1)), v(rout5_r2), 1)
Brout5_f2 0 rout5_f2 I = grow(lo(v(rout5)) * hi(v(rout5_r2)), v(rout5_f2), 1)
Brout5_r3 0 rout5_r3 I = grow(hi(v(rout5)) * hi(v(rout5_f2)), v(rout5_r3), 1)
Brout5_f3 0 rout5_f3 I = grow(lo(v(rout5)) * hi(v(rout5_r3)), v(rout5_f3), 1)
Brout5_r4 0 rout5_r4 I = grow(hi(v(rout5)) * hi(v(rout5_f3)), v(rout5_r4), 1)
Brout5_f4 0 rout5_f4 I = grow(lo(v(rout5)) * hi(v(rout5_r4)), v(rout5_f4), 1)
Brout5_r5 0 rout5_r5 I = grow(hi(v(rout5)) * hi(v(rout5_f4)), v(rout5_r5), 1)
Xrout5_r1 rout5_r1 hold
Xrout5_f1 rout5_f1 hold
Xrout5_r2 rout5_r2 hold
Xrout5_f2 rout5_f2 hold
Xrout5_r3 rout5_r3 hold
Xrout5_f3 rout5_f3 hold
Xrout5_r4 rout5_r4 hold
Xrout5_f4 rout5_f4 hold
Xrout5_r5 rout5_r5 hold

Brelease 0 release I = grow(hi(v(ack_k5)), v(release), 10)
Xrelease release hold

Backnow ack5_now 0 V = vdd * hi(v(rout5)) * (1 - frac(v(rout5_f2)) * (1 - frac(v(release))))
Rack5 ack5_now ack5 1k
Cack5 ack5 0 {tedge / 1k}

* End of the run, some gate delays after the fifth token enters the client stage
Bdone 0 done I = grow(hi(v(rout5_r5)), v(done), 10)
Xdone done hold

.control
* Scale of the point from the setup search: the latch's D-to-Q delay
let tedge = $setup_dq
let tstep = $setup_dq / 20
let tmax  = $setup_dq / 5
let tstop = 2000 * $setup_dq
set tstep = $&tstep
set tmax = $&tmax
alterparam tedge = $&tedge
reset

echo margin_plan tokens 0xff 0x00 0x55 0xaa 0x55 clients 1 2 1 2 1 idle 0x00 stall 3 file margin_wave.txt

* Waveforms of the report only
save v(ack5) v(ain5) v(c1_d0) v(c1_d1) v(c1_d2) v(c1_d3) v(c1_d4) v(c1_d5)
save v(c1_d6) v(c1_d7) v(c2_d0) v(c2_d1) v(c2_d2) v(c2_d3) v(c2_d4) v(c2_d5)
save v(c2_d6) v(c2_d7) v(d5_0) v(d5_1) v(d5_2) v(d5_3) v(d5_4) v(d5_5) v(d5_6)
save v(d5_7) v(en5) v(rin5) v(rout5) v(xfifo.ain2) v(xfifo.ain3) v(xfifo.ain4)
save v(xfifo.en1) v(xfifo.en2) v(xfifo.en3) v(xfifo.en4) v(xfifo.g1)
save v(xfifo.g2) v(xfifo.rin1) v(xfifo.rin2) v(xfifo.rin3) v(xfifo.rin4)
save v(xfifo.rout1) v(xfifo.rout2) v(xfifo.rout3) v(xfifo.rout4) v(xfifo.s1_0)
save v(xfifo.s1_1) v(xfifo.s1_2) v(xfifo.s1_3) v(xfifo.s1_4) v(xfifo.s1_5)
save v(xfifo.s1_6) v(xfifo.s1_7) v(xfifo.s2_0) v(xfifo.s2_1) v(xfifo.s2_2)
save v(xfifo.s2_3) v(xfifo.s2_4) v(xfifo.s2_5) v(xfifo.s2_6) v(xfifo.s2_7)
save v(xfifo.s3_0) v(xfifo.s3_1) v(xfifo.s3_2) v(xfifo.s3_3) v(xfifo.s3_4)
save v(xfifo.s3_5) v(xfifo.s3_6) v(xfifo.s3_7) v(xfifo.sel_0) v(xfifo.sel_1)
save v(xfifo.sel_2) v(xfifo.sel_3) v(xfifo.sel_4) v(xfifo.sel_5) v(xfifo.sel_6)
save v(xfifo.sel_7) v(done) v(vdd)

* done ramps to the supply, at least 0.5 V
stop when v(done) > 0.4
tran $tstep $&tstop 0 $tmax

let supply = v(vdd)[0]
echo supply = $&supply
let points = length(time)
let last = time[points - 1]
echo margin_run time_points $&points stop $&last

* Columns under the names that the report reads
let g1 = v(xfifo.g1)
let g2 = v(xfifo.g2)
let c1_d0 = v(c1_d0)
let c1_d1 = v(c1_d1)
let c1_d2 = v(c1_d2)
let c1_d3 = v(c1_d3)
let c1_d4 = v(c1_d4)
let c1_d5 = v(c1_d5)
let c1_d6 = v(c1_d6)
let c1_d7 = v(c1_d7)
let c2_d0 = v(c2_d0)
let c2_d1 = v(c2_d1)
let c2_d2 = v(c2_d2)
let c2_d3 = v(c2_d3)
let c2_d4 = v(c2_d4)
let c2_d5 = v(c2_d5)
let c2_d6 = v(c2_d6)
let c2_d7 = v(c2_d7)
let rin1 = v(xfifo.rin1)
let rin2 = v(xfifo.rin2)
let rin3 = v(xfifo.rin3)
let rin4 = v(xfifo.rin4)
let rin5 = v(rin5)
let rout1 = v(xfifo.rout1)
let rout2 = v(xfifo.rout2)
let rout3 = v(xfifo.rout3)
let rout4 = v(xfifo.rout4)
let rout5 = v(rout5)
let aout1 = v(xfifo.ain2)
let aout2 = v(xfifo.ain3)
let aout3 = v(xfifo.ain4)
let aout4 = v(ain5)
let aout5 = v(ack5)
let en1 = v(xfifo.en1)
let en2 = v(xfifo.en2)
let en3 = v(xfifo.en3)
let en4 = v(xfifo.en4)
let en5 = v(en5)
let d1_0 = v(xfifo.sel_0)
let d1_1 = v(xfifo.sel_1)
let d1_2 = v(xfifo.sel_2)
let d1_3 = v(xfifo.sel_3)
let d1_4 = v(xfifo.sel_4)
let d1_5 = v(xfifo.sel_5)
let d1_6 = v(xfifo.sel_6)
let d1_7 = v(xfifo.sel_7)
let d2_0 = v(xfifo.s1_0)
let d2_1 = v(xfifo.s1_1)
let d2_2 = v(xfifo.s1_2)
let d2_3 = v(xfifo.s1_3)
let d2_4 = v(xfifo.s1_4)
let d2_5 = v(xfifo.s1_5)
let d2_6 = v(xfifo.s1_6)
let d2_7 = v(xfifo.s1_7)
let d3_0 = v(xfifo.s2_0)
let d3_1 = v(xfifo.s2_1)
let d3_2 = v(xfifo.s2_2)
let d3_3 = v(xfifo.s2_3)
let d3_4 = v(xfifo.s2_4)
let d3_5 = v(xfifo.s2_5)
let d3_6 = v(xfifo.s2_6)
let d3_7 = v(xfifo.s2_7)
let d4_0 = v(xfifo.s3_0)
let d4_1 = v(xfifo.s3_1)
let d4_2 = v(xfifo.s3_2)
let d4_3 = v(xfifo.s3_3)
let d4_4 = v(xfifo.s3_4)
let d4_5 = v(xfifo.s3_5)
let d4_6 = v(xfifo.s3_6)
let d4_7 = v(xfifo.s3_7)
let d5_0 = v(d5_0)
let d5_1 = v(d5_1)
let d5_2 = v(d5_2)
let d5_3 = v(d5_3)
let d5_4 = v(d5_4)
let d5_5 = v(d5_5)
let d5_6 = v(d5_6)
let d5_7 = v(d5_7)
set wr_singlescale
set wr_vecnames
wrdata margin_wave.txt g1 g2 c1_d0 c1_d1 c1_d2 c1_d3 c1_d4 c1_d5 c1_d6 c1_d7
+ c2_d0 c2_d1 c2_d2 c2_d3 c2_d4 c2_d5 c2_d6 c2_d7 rin1 rin2 rin3 rin4 rin5
+ rout1 rout2 rout3 rout4 rout5 aout1 aout2 aout3 aout4 aout5 en1 en2 en3 en4
+ en5 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5
+ d2_6 d2_7 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 d4_0 d4_1 d4_2 d4_3 d4_4
+ d4_5 d4_6 d4_7 d5_0 d5_1 d5_2 d5_3 d5_4 d5_5 d5_6 d5_7
.endc

.end
