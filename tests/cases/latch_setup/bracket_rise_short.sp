* bracket_rise_short.sp    Setup bracket with early end short of the rising setup and past the falling one

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd = 1.2
.temp 25

.control
set setup_early = 0.35
set setup_late  = -1
.endc

.include $ROOT/benches/latch_setup.inc

.control
echo after_setup rise $setup_rise fall $setup_fall
setplot
.endc

.end
