* threshold.sp    Threshold of sg13_lv_nmos by two fixed definitions
*
* The drawn test structure hoshake_vthn, one sg13_lv_nmos of W/L 1/0.13 um in
* a single finger, with source and bulk at 0, drain at Vds = 50 mV and
* Vgs swept from 0 to 1.2 V in 1 mV steps. The window and step do not follow
* the supply, so every corner is read on the same grid. The sweep is saved for
* threshold.py, which computes both thresholds again with numpy.

* ===========================================================================
* Device
* ===========================================================================
* Set again by the control block below
.param vds = 50m

Vd  d   0 {vds}
Vg  g   0 0
Xdut d g 0 hoshake_vthn

.control
* Plan. Width and length name the cell's own device and set only the
* criterion current and the plan line.
set width  = 1e-6
set length = 0.13e-6
set vds    = 0.05
set start  = 0
set stop   = 1.2
set step   = 1e-3
set sweep  = threshold_sweep.txt
alterparam vds = $vds
reset
echo threshold_plan width $width length $length vds $vds start $start stop $stop step $step file $sweep

* Id-Vgs, drain current as it enters the drain
dc vg $start $stop $step
let id = -i(vd)

* Fifteen digits in the file and the prints, so that the agreement rows
* compare the two computations and not their rounding
set numdgt = 15
set wr_singlescale
set wr_vecnames
wrdata $sweep id

* Maximum transconductance, tangent taken to Id = 0, less Vds/2. A meas
* result keeps only seven digits, so gm and Id at the peak are read from the
* vectors at its sample.
let gm = deriv(id)
meas dc vgs_peak_v max_at gm
let index = floor((vgs_peak_v - $start) / $step + 0.5)
let gm_peak_s = vecmax(gm)
let id_peak_a = id[index]
if gm[index] < gm_peak_s
  echo threshold_error the peak sample of meas is not the largest gm
end
let vth_gm_v = vgs_peak_v - id_peak_a / gm_peak_s - $vds / 2

* Constant current, 100 nA x W/L, interpolated again at full precision
* between the two samples around the crossing that meas finds
let current = 100e-9 * $width / $length
meas dc vgs_cc_v when id=current rise=1
let vgs = v(g)
let upper = floor((vgs_cc_v - $start) / $step) + 1
let lower = upper - 1
let vth_cc_v = vgs[lower] + (current - id[lower]) / (id[upper] - id[lower]) * $step

print vth_gm_v
print vth_cc_v
.endc

.end
