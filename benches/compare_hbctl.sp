* compare_hbctl.sp    hoshake_hbctl_1 against its kit composite
*
* The composite takes AOUT through an sg13g2_inv_1 into the c2r composite of
* four sg13g2_nand3_1 (n1 = (RIN, AN, RESET_B), n2 = (RIN, Q, RESET_B),
* n3 = (AN, Q, RESET_B), Q = (n1, n2, n3)). ROUT and AIN are each an
* sg13g2_buf_1 on Q, and EN an sg13g2_inv_2 on Q. Each output carries 23.4 fF,
* and each side has its own supply.

.param cload = 23.4f
.include $ROOT/benches/kit_inverter.inc

* ===========================================================================
* Stimulus
* ===========================================================================
* Events every tev from reset: R+, RIN+ (Q+), AOUT+, RIN- (Q-), RIN+, AOUT-
* (Q+), RIN-, AOUT+ (Q-), AOUT-, RIN+ (Q+), R- (Q-), R+ (Q+), RIN-
Vrin rin 0 PWL(0 0
+ {2*tev}  0     {2*tev+ramp}  {vdd}
+ {4*tev}  {vdd} {4*tev+ramp}  0
+ {5*tev}  0     {5*tev+ramp}  {vdd}
+ {7*tev}  {vdd} {7*tev+ramp}  0
+ {10*tev} 0     {10*tev+ramp} {vdd}
+ {13*tev} {vdd} {13*tev+ramp} 0)
Vaout aout 0 PWL(0 0
+ {3*tev}  0     {3*tev+ramp}  {vdd}
+ {6*tev}  {vdd} {6*tev+ramp}  0
+ {8*tev}  0     {8*tev+ramp}  {vdd}
+ {9*tev}  {vdd} {9*tev+ramp}  0)
Vr rb 0 PWL(0 0
+ {1*tev}  0     {1*tev+ramp}  {vdd}
+ {11*tev} {vdd} {11*tev+ramp} 0
+ {12*tev} 0     {12*tev+ramp} {vdd})

* ===========================================================================
* Cell and composite
* ===========================================================================
Vcell vcell 0 {vdd}
Xcell rin aout rb routc ainc enc vcell 0 hoshake_hbctl_1
Croutc routc 0 {cload}
Cainc  ainc  0 {cload}
Cenc   enc   0 {cload}

Vkit vkit 0 {vdd}
Xan an   aout vkit 0 sg13g2_inv_1
Xn1 n1k  rin  an   rb  vkit 0 sg13g2_nand3_1
Xn2 n2k  rin  qk   rb  vkit 0 sg13g2_nand3_1
Xn3 n3k  an   qk   rb  vkit 0 sg13g2_nand3_1
Xq  qk   n1k  n2k  n3k vkit 0 sg13g2_nand3_1
Xro routk qk  vkit 0 sg13g2_buf_1
Xai aink  qk  vkit 0 sg13g2_buf_1
Xen enk   qk  vkit 0 sg13g2_inv_2
Croutk routk 0 {cload}
Caink  aink  0 {cload}
Cenk   enk   0 {cload}

.control
* Handshake sequence
let tstop = 14 * $tev
tran $tstep $&tstop
let half = v(vcell)[0] / 2
let v20 = 0.4 * half
let v80 = 1.6 * half
let t1 = 1 * $tev
let t2 = 2 * $tev
let t4 = 4 * $tev
let t6 = 6 * $tev
let t8 = 8 * $tev
let t11 = 11 * $tev
let t12 = 12 * $tev
let tfrom = 1.5 * $tev
let tto = 9.5 * $tev
meas tran supply find v(vcell) at=$&t1
meas tran ramp_time trig v(rin) val=$&v20 td=$&t2 rise=1 targ v(rin) val=$&v80 td=$&t2 rise=1

* Arcs, each output of each input arriving last
meas tran cell_rin_rise_rout  trig v(rin) val=$&half td=$&t2 rise=1 targ v(routc) val=$&half td=$&t2 rise=1
meas tran kit_rin_rise_rout   trig v(rin) val=$&half td=$&t2 rise=1 targ v(routk) val=$&half td=$&t2 rise=1
meas tran cell_rin_rise_ain   trig v(rin) val=$&half td=$&t2 rise=1 targ v(ainc) val=$&half td=$&t2 rise=1
meas tran kit_rin_rise_ain    trig v(rin) val=$&half td=$&t2 rise=1 targ v(aink) val=$&half td=$&t2 rise=1
meas tran cell_rin_rise_en    trig v(rin) val=$&half td=$&t2 rise=1 targ v(enc) val=$&half td=$&t2 fall=1
meas tran kit_rin_rise_en     trig v(rin) val=$&half td=$&t2 rise=1 targ v(enk) val=$&half td=$&t2 fall=1

meas tran cell_rin_fall_rout  trig v(rin) val=$&half td=$&t4 fall=1 targ v(routc) val=$&half td=$&t4 fall=1
meas tran kit_rin_fall_rout   trig v(rin) val=$&half td=$&t4 fall=1 targ v(routk) val=$&half td=$&t4 fall=1
meas tran cell_rin_fall_ain   trig v(rin) val=$&half td=$&t4 fall=1 targ v(ainc) val=$&half td=$&t4 fall=1
meas tran kit_rin_fall_ain    trig v(rin) val=$&half td=$&t4 fall=1 targ v(aink) val=$&half td=$&t4 fall=1
meas tran cell_rin_fall_en    trig v(rin) val=$&half td=$&t4 fall=1 targ v(enc) val=$&half td=$&t4 rise=1
meas tran kit_rin_fall_en     trig v(rin) val=$&half td=$&t4 fall=1 targ v(enk) val=$&half td=$&t4 rise=1

meas tran cell_aout_fall_rout trig v(aout) val=$&half td=$&t6 fall=1 targ v(routc) val=$&half td=$&t6 rise=1
meas tran kit_aout_fall_rout  trig v(aout) val=$&half td=$&t6 fall=1 targ v(routk) val=$&half td=$&t6 rise=1
meas tran cell_aout_fall_ain  trig v(aout) val=$&half td=$&t6 fall=1 targ v(ainc) val=$&half td=$&t6 rise=1
meas tran kit_aout_fall_ain   trig v(aout) val=$&half td=$&t6 fall=1 targ v(aink) val=$&half td=$&t6 rise=1
meas tran cell_aout_fall_en   trig v(aout) val=$&half td=$&t6 fall=1 targ v(enc) val=$&half td=$&t6 fall=1
meas tran kit_aout_fall_en    trig v(aout) val=$&half td=$&t6 fall=1 targ v(enk) val=$&half td=$&t6 fall=1

meas tran cell_aout_rise_rout trig v(aout) val=$&half td=$&t8 rise=1 targ v(routc) val=$&half td=$&t8 fall=1
meas tran kit_aout_rise_rout  trig v(aout) val=$&half td=$&t8 rise=1 targ v(routk) val=$&half td=$&t8 fall=1
meas tran cell_aout_rise_ain  trig v(aout) val=$&half td=$&t8 rise=1 targ v(ainc) val=$&half td=$&t8 fall=1
meas tran kit_aout_rise_ain   trig v(aout) val=$&half td=$&t8 rise=1 targ v(aink) val=$&half td=$&t8 fall=1
meas tran cell_aout_rise_en   trig v(aout) val=$&half td=$&t8 rise=1 targ v(enc) val=$&half td=$&t8 rise=1
meas tran kit_aout_rise_en    trig v(aout) val=$&half td=$&t8 rise=1 targ v(enk) val=$&half td=$&t8 rise=1

meas tran cell_reset_rout     trig v(rb) val=$&half td=$&t11 fall=1 targ v(routc) val=$&half td=$&t11 fall=1
meas tran kit_reset_rout      trig v(rb) val=$&half td=$&t11 fall=1 targ v(routk) val=$&half td=$&t11 fall=1
meas tran cell_reset_ain      trig v(rb) val=$&half td=$&t11 fall=1 targ v(ainc) val=$&half td=$&t11 fall=1
meas tran kit_reset_ain       trig v(rb) val=$&half td=$&t11 fall=1 targ v(aink) val=$&half td=$&t11 fall=1
meas tran cell_reset_en       trig v(rb) val=$&half td=$&t11 fall=1 targ v(enc) val=$&half td=$&t11 rise=1
meas tran kit_reset_en        trig v(rb) val=$&half td=$&t11 fall=1 targ v(enk) val=$&half td=$&t11 rise=1

meas tran cell_release_rout   trig v(rb) val=$&half td=$&t12 rise=1 targ v(routc) val=$&half td=$&t12 rise=1
meas tran kit_release_rout    trig v(rb) val=$&half td=$&t12 rise=1 targ v(routk) val=$&half td=$&t12 rise=1
meas tran cell_release_ain    trig v(rb) val=$&half td=$&t12 rise=1 targ v(ainc) val=$&half td=$&t12 rise=1
meas tran kit_release_ain     trig v(rb) val=$&half td=$&t12 rise=1 targ v(aink) val=$&half td=$&t12 rise=1
meas tran cell_release_en     trig v(rb) val=$&half td=$&t12 rise=1 targ v(enc) val=$&half td=$&t12 fall=1
meas tran kit_release_en      trig v(rb) val=$&half td=$&t12 rise=1 targ v(enk) val=$&half td=$&t12 fall=1
* Supply charge over two handshakes, two cycles of Q
meas tran cell_charge integ i(vcell) from=$&tfrom to=$&tto
meas tran kit_charge  integ i(vkit)  from=$&tfrom to=$&tto
.endc

.end
