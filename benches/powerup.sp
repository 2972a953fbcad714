* ============================================================================
* powerup.sp          input ramp with the loop idle, units must stay off
* ============================================================================

.include $ROOT/spice/shift_register.spice
.include $ROOT/spice/lovtrak.spice
.include $ROOT/benches/regulator.inc

.param vref  = 0.9
.param ibias = 5u
.param ramp  = 2u

* reference held at zero
vrefin refin 0 0
rref   refin vref 1k
cref   vref 0 1p

* half of VIN, for the pauses below
ehalf  half 0 vin 0 0.5

xdut   vin 0 vout vref ibias_ota ibias_win dly1 dly0 lovtrak

.save v(vin) v(half) v(vout) v(xdut.clr) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5)
+     v(xdut.g6) v(xdut.g7) v(xdut.g8) v(xdut.g9) v(xdut.g10) v(xdut.g11) v(xdut.g12) v(xdut.g13)
+     v(xdut.g14) v(xdut.g15)

* The end time is a bound only: the run stops 1 us after the clear releases.
* The 2 ns step limit stays, because at 5 and 10 ns some ss runs stopped
* where the timer's expiry node enters its Schmitt trigger.
.param run_limit = 10u
.csparam run_limit = {run_limit}
.tran 2n {run_limit} 0 2n

.control
set wr_singlescale
set wr_vecnames
* Ten digits keep sub-picosecond steps at a Schmitt trigger's edge apart in the
* written time column, which the measurements require to increase.
option numdgt=10

* Pause where the clear falls under VIN/2 and again 1 us later, so the run
* follows the release wherever the controller puts it. The clear counts as
* released, as post.py reads it, once it has been high with VIN above 0.4 V
* and is low at the last point. A clear that rises again moves the end on.
stop when v(xdut.clr) lt v(half) when v(vin) gt 0.6
run

* pause kinds: 1 clear falls, 2 clear rises, 3 end time
set waiting = 1
set covered = 0
let goal = 0
repeat 10
  let last = length(time) - 1
  let ended = time[last]
  let high = v(xdut.clr) ge v(half)

  * A simulator stop leaves the pause condition false at the last point and
  * must not be resumed, because resume would start the run again from zero.
  let paused = ended gt goal
  if $waiting = 1
    let paused = (high[last] eq 0) & (v(vin)[last] gt 0.6)
  end
  if $waiting = 2
    let paused = high[last]
  end
  if (ended ge run_limit - 1n) | (paused eq 0)
    break
  end

  let asserted = vecmax(high*(v(vin) gt 0.4))
  delete all
  if asserted & (high[last] eq 0)
    let last_high = vecmax(high*time)
    let after = time gt last_high
    let release = vecmin(after*time + (1 - after)*ended)

    * 1 ns over the microsecond covers the rounding of the stop time
    let goal = release + 1.001u
    if goal le ended
      set covered = 1
      break
    end
    set goal_text = "$&goal"
    let goal = $goal_text
    stop when time gt $goal_text
    set waiting = 3
  else
    if high[last] eq 1
      stop when v(xdut.clr) lt v(half) when v(vin) gt 0.6
      set waiting = 1
    else
      stop when v(xdut.clr) ge v(half)
      set waiting = 2
    end
  end
  resume
end

* A run that ends without 1 us after the release writes no waveforms, so
* post.py fails it.
if $covered = 0
  echo "clear not released for 1 us before the run ended"
else
  wrdata powerup.dat v(vin) v(vout) v(xdut.clr) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7) v(xdut.g8) v(xdut.g9) v(xdut.g10) v(xdut.g11) v(xdut.g12) v(xdut.g13) v(xdut.g14) v(xdut.g15)
end
.endc

.end
