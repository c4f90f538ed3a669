* bracket_late.sp    Setup bracket with both ends late, so the early end captures neither edge

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd = 1.2
.temp 25

.control
set setup_early = 0
set setup_late  = -1
.endc

.include $ROOT/benches/latch_setup.inc

.control
echo after_setup rise $setup_rise fall $setup_fall
setplot
.endc

.end
