* latch_setup.sp    Setup bench of sg13g2_dlhq_1 on its own, tt 1.2 V 25 C
*
* Run from a folder that holds the kit's .spiceinit, with $ROOT replaced by
* the project's root. The second control block stands in for a deck's own
* run, and shows what the include leaves behind.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd = 1.2
.temp 25

.include $ROOT/benches/latch_setup.inc

.control
* What the next block sees
echo after_setup rise $setup_rise fall $setup_fall
setplot

* A run of the parked circuit, which must stay still
reset
tran 10p 2n
let swing = vecmax(v(setup_gate)) - vecmin(v(setup_gate)) + vecmax(v(setup_r_d)) - vecmin(v(setup_r_d))
let swing = swing + vecmax(v(setup_f_d)) - vecmin(v(setup_f_d)) + vecmax(v(setup_r_q)) - vecmin(v(setup_r_q))
let swing = swing + vecmax(v(setup_f_q)) - vecmin(v(setup_f_q))
let swing_mv = swing * 1e3
echo after_parked swing_mv $&swing_mv
.endc

.end
