* mutex.sp    hoshake_mutex2_1 under contention at swept request skew
*
* Time is counted in expected gate delays, the fanout-3 delay of sg13g2_inv_1
* that kit_inverter.inc measures first in the same run, and both requests rise
* on that file's scaled ramp. A skew is an integer count of 1/unit gate delays,
* positive when R1 rises first, so the bisection stays exact at any delay.

.param cload = 23.4f
.include $ROOT/benches/kit_inverter.inc

* ===========================================================================
* Requests, cell and loads
* ===========================================================================
* Set again by the control block below
.param gate  = 50p
.param skewn = 0
.param unit  = 4096

.param skew  = {skewn / unit * gate}
.param tr1   = {2 * gate + max(0, -skew)}
.param tr2   = {2 * gate + max(0, skew)}

Vr1 req1 0 PWL(0 0 {tr1} 0 {tr1+ramp} {vdd})
Vr2 req2 0 PWL(0 0 {tr2} 0 {tr2+ramp} {vdd})

Vmx vmx 0 {vdd}
Xdut req1 req2 gnt1 gnt2 vmx 0 hoshake_mutex2_1
Cg1 gnt1 0 {cload}
Cg2 gnt2 0 {cload}

.control
* Plan, windows in gate delays after the later request
set unit             = 4096
set sweep            = ( 16384 8192 4096 -4096 -8192 -16384 )
set steps            = 12
set sweep_window     = 24
set bisection_window = 100

* Kept as variables, because each run starts a new plot. Steps of at most a
* fifth of a gate delay keep the resolution time within 0.03 gate delays of
* steps of a twentieth, with a quarter of the time points.
set ramp = $&ramp
let tmax = $tinv / 5
set tmax = $&tmax
alterparam gate = $tinv
alterparam unit = $unit
set wr_singlescale
set wr_vecnames
echo mutex_plan unit $unit sweep $sweep steps $steps sweep_window $sweep_window bisection_window $bisection_window
echo mutex_point gate_delay $tinv ramp $ramp

* Both orders at whole gate delays
set run = 0
foreach skew $sweep
  let run = $run + 1
  set run = $&run
  alterparam skewn = $skew
  reset
  let tstop = $tinv * (2 + abs($skew) / $unit + $sweep_window) + $ramp / 2
  tran $tstep $&tstop 0 $tmax
  if $run = 1
    let supply = v(vmx)[0]
    set supply = $&supply
    echo supply = $supply
  end
  let last = length(time) - 1
  let lead = v(xdut.n2)[last] - v(xdut.n1)[last]
  echo mutex_run $run sweep skew $skew lead $&lead file mutex_run{$run}.txt
  wrdata mutex_run{$run}.txt v(req1) v(req2) v(gnt1) v(gnt2) v(xdut.n1) v(xdut.n2)
end

* Bisection towards the balance point, from the least skew of each order.
* A run stops once either grant reaches 90 %. One that never does is judged
* by the latch nodes at the end of its window, and a tie counts for R2.
set low  = -$unit
set high = $unit
let v90  = 0.9 * $supply
set v90  = $&v90
repeat $steps
  let run = $run + 1
  set run = $&run
  let middle = ($low + $high) / 2
  set middle = $&middle
  alterparam skewn = $middle
  reset
  delete all
  stop when v(gnt1) > $v90
  stop when v(gnt2) > $v90
  let tstop = $tinv * (2 + abs($middle) / $unit + $bisection_window) + $ramp / 2
  tran $tstep $&tstop 0 $tmax
  let last = length(time) - 1
  let lead = v(xdut.n2)[last] - v(xdut.n1)[last]
  echo mutex_run $run bisection skew $middle lead $&lead file mutex_run{$run}.txt
  wrdata mutex_run{$run}.txt v(req1) v(req2) v(gnt1) v(gnt2) v(xdut.n1) v(xdut.n2)
  if lead > 0
    set high = $middle
  else
    set low = $middle
  end
end
delete all
echo mutex_balance low $low high $high
.endc

.end
