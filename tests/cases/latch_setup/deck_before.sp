* deck_before.sp    A deck that alters and runs its own circuit before the setup bench

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd = 1.2
.temp 25

.param own_t = 1n
Vown_vdd own_vdd 0 {vdd}
Vown_in  own_in  0 PWL(0 0 {own_t} 0 {own_t+10p} {vdd})
Xown     own_y   own_in own_vdd 0 sg13g2_inv_1
Cown     own_y   0 10f

.control
alterparam own_t = 0.5n
reset
tran 10p 1n
set own_plot = $curplot
.endc

.include $ROOT/benches/latch_setup.inc

.control
echo after_setup rise $setup_rise fall $setup_fall
echo after_plot current $curplot own $own_plot
setplot
reset
tran 10p 1n
meas tran own_fall when v(own_y)=0.6 fall=1 > /dev/null
let own_fall_ps = own_fall * 1e12
echo after_own fall_ps $&own_fall_ps
.endc

.end
