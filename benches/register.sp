* ==========================================================================
* register.sp   shift register and controller testbench
* ==========================================================================

.include $ROOT/spice/shift_register.spice

.param vdd=1.2

* ----------------------------------------
* supply and bias
* ----------------------------------------
* 200 ns ramp for the request run; the power-up run alters it to 2 us
Vin  vin  0  pwl(0 0 200n {vdd})
* vbn as the window holds it, 2 uA into a 1u/1u diode with the 0.6 pF of its MIM
Ibn  vin  vbn  2u
Cbn  vbn  0    600f
XMbn vbn  vbn  0  0  sg13_lv_nmos w=1u l=1u ng=1 m=1
* reference and servo state as the window holds them once its thresholds are
* valid: VREF through 1 kOhm, vbp at 2 uA into its 4u/4u diode, each servo
* mirror at half of its 0.5 uA tail
Vrefin refin 0   0.6
Rrefin refin vref 1k
Ibp  vbp  0    2u
XMbp vbp  vbp  vin  vin  sg13_lv_pmos w=4u l=4u ng=1 m=1
Ium  vin  unit_mirror  0.25u
XMum unit_mirror unit_mirror 0 0 sg13_lv_nmos w=0.5u l=8u ng=1 m=1
Ilm  vin  low_mirror   0.25u
XMlm low_mirror  low_mirror  0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

* code 10 through 10 kOhm
Rd1  vin  d1   10k
Rd0  d0   0    10k

* ----------------------------------------
* comparator outputs
* ----------------------------------------
* an up pulse at 240 ns releases clr, then from 270 ns: three short up pulses,
* a steady up of 40 ns that stops short of full even at ff, a down request inside
* the lockout, a steady up to full, up then both (freeze), then a steady down to empty
Vup  upsrc 0  pwl(0 0 240n 0 240.2n {vdd} 242n {vdd} 242.2n 0 270n 0 270.2n {vdd} 272n {vdd} 272.2n 0 300n 0 300.2n {vdd} 302n {vdd} 302.2n 0 330n 0 330.2n {vdd} 332n {vdd} 332.2n 0 370n 0 370.2n {vdd} 410n {vdd} 410.2n 0 485n 0 485.2n {vdd} 575n {vdd} 575.2n 0 580n 0 580.2n {vdd} 620n {vdd} 620.2n 0)
Vdn  dnsrc 0  pwl(0 0 413n 0 413.2n {vdd} 460n {vdd} 460.2n 0 600n 0 600.2n {vdd} 760n {vdd} 760.2n 0)
Rup  upsrc up  1k
Rdn  dnsrc dn  1k

* ----------------------------------------
* design under test
* ----------------------------------------
Xctl vin 0 up dn vbn vbp vref unit_mirror low_mirror g0 g15 en dir clr controller
Xreg vin 0 en dir clr d1 d0 vbn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 shift_register

* pass unit gates
Cg0  g0  0 40f
Cg1  g1  0 40f
Cg2  g2  0 40f
Cg3  g3  0 40f
Cg4  g4  0 40f
Cg5  g5  0 40f
Cg6  g6  0 40f
Cg7  g7  0 40f
Cg8  g8  0 40f
Cg9  g9  0 40f
Cg10 g10 0 40f
Cg11 g11 0 40f
Cg12 g12 0 40f
Cg13 g13 0 40f
Cg14 g14 0 40f
Cg15 g15 0 40f

.control
save v(vin) v(up) v(dn) v(en) v(dir) v(clr) v(xctl.vok) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10) v(g11) v(g12) v(g13) v(g14) v(g15)

* ----------------------------------------
* request sequence
* ----------------------------------------
tran 100p 780n 0 2n

* unit count and thermometer order
let half = v(vin)/2
let units = (v(g0) lt half) + (v(g1) lt half) + (v(g2) lt half) + (v(g3) lt half) + (v(g4) lt half) + (v(g5) lt half) + (v(g6) lt half) + (v(g7) lt half) + (v(g8) lt half) + (v(g9) lt half) + (v(g10) lt half) + (v(g11) lt half) + (v(g12) lt half) + (v(g13) lt half) + (v(g14) lt half) + (v(g15) lt half)
let wrong = (v(g1) lt half)*(v(g0) ge half) + (v(g2) lt half)*(v(g1) ge half) + (v(g3) lt half)*(v(g2) ge half) + (v(g4) lt half)*(v(g3) ge half) + (v(g5) lt half)*(v(g4) ge half) + (v(g6) lt half)*(v(g5) ge half) + (v(g7) lt half)*(v(g6) ge half) + (v(g8) lt half)*(v(g7) ge half) + (v(g9) lt half)*(v(g8) ge half) + (v(g10) lt half)*(v(g9) ge half) + (v(g11) lt half)*(v(g10) ge half) + (v(g12) lt half)*(v(g11) ge half) + (v(g13) lt half)*(v(g12) ge half) + (v(g14) lt half)*(v(g13) ge half) + (v(g15) lt half)*(v(g14) ge half)
* order is judged once the supply has settled; power-up is the powerup bench's
let bad = (wrong gt 0.5)*(time gt 200n)
let n = length(bad)
let starts = bad[1,n-1] gt bad[0,n-2]
let violations = mean(starts)*(n-1)

* Event times are the first sample at which a condition holds, and 1 s where it never
* holds, so a missing event gives a failing figure instead of a failed measure.
let never = 1

* release by the first fall of up
let upfall_s = vecmin(time + never*(1 - (v(clr) lt half)*(time gt 200n)))
let upfall_ns = (upfall_s - 242n)*1e9

* unit counts
meas tran units_before_requests find units at=265n
meas tran units_after_pulses find units at=365n
meas tran units_after_fill find units at=578n
meas tran units_freeze_start find units at=603n
meas tran units_freeze_end find units at=618n
meas tran units_after_drain find units at=775n

* stage delay while en stays high
let fill_a  = vecmin(time + never*(1 - (v(g4) lt half)*(time gt 370n)))
let fill_b  = vecmin(time + never*(1 - (v(g9) lt half)*(time gt 370n)))
let stage_delay = (fill_b - fill_a)/5*1e9 + 1e9*((fill_a gt 0.5) + (fill_b gt 0.5))
let drain_a = vecmin(time + never*(1 - (v(g6) gt half)*(time gt 620n)))
let drain_b = vecmin(time + never*(1 - (v(g1) gt half)*(time gt 620n)))
let drain_delay = (drain_b - drain_a)/5*1e9 + 1e9*((drain_a gt 0.5) + (drain_b gt 0.5))

* lockout: dn is raised 3 ns after the up request ends
let step_end = vecmin(time + never*(1 - (v(en) lt half)*(time gt 409n)))
let dn_taken = vecmin(time + never*(1 - (v(dir) lt half)*(time gt 409n)))
let lockout = (dn_taken - step_end)*1e9 + 1e9*((step_end gt 0.5) + (dn_taken gt 0.5))
meas tran en_frozen max v(en) from=601n to=619n
let freeze_moves = abs(units_freeze_end - units_freeze_start)

echo "units_before_requests = $&units_before_requests"
echo "clr_release_upfall_ns = $&upfall_ns"
echo "units_after_pulses = $&units_after_pulses"
echo "units_after_fill = $&units_after_fill"
echo "stage_delay_ns = $&stage_delay"
echo "stage_delay_drain_ns = $&drain_delay"
echo "lockout_ns = $&lockout"
echo "freeze_moves = $&freeze_moves"
echo "freeze_en_max_v = $&en_frozen"
echo "units_after_drain = $&units_after_drain"
echo "thermometer_violations = $&violations"

* ----------------------------------------
* power-up: 2 us ramp, up and dn low
* ----------------------------------------
let vfull = v(vin)[length(v(vin))-1]
alter @vin[pwl] = [ 0 0 2u $&vfull ]
alter @vup[pwl] = [ 0 0 1u 0 ]
alter @vdn[pwl] = [ 0 0 1u 0 ]

tran 1n 5u 0 5n

let half = v(vin)/2
let ramp = v(vin) gt 0.6
let powerup = 0
if vecmin(v(g0) - half + 10*(1 - ramp)) lt 0
  let powerup = powerup + 1
end
if vecmin(v(g1) - half + 10*(1 - ramp)) lt 0
  let powerup = powerup + 1
end
if vecmin(v(g2) - half + 10*(1 - ramp)) lt 0
  let powerup = powerup + 1
end
if vecmin(v(g3) - half + 10*(1 - ramp)) lt 0
  let powerup = powerup + 1
end
if vecmin(v(g4) - half + 10*(1 - ramp)) lt 0
  let powerup = powerup + 1
end
if vecmin(v(g5) - half + 10*(1 - ramp)) lt 0
  let powerup = powerup + 1
end
if vecmin(v(g6) - half + 10*(1 - ramp)) lt 0
  let powerup = powerup + 1
end
if vecmin(v(g7) - half + 10*(1 - ramp)) lt 0
  let powerup = powerup + 1
end
if vecmin(v(g8) - half + 10*(1 - ramp)) lt 0
  let powerup = powerup + 1
end
if vecmin(v(g9) - half + 10*(1 - ramp)) lt 0
  let powerup = powerup + 1
end
if vecmin(v(g10) - half + 10*(1 - ramp)) lt 0
  let powerup = powerup + 1
end
if vecmin(v(g11) - half + 10*(1 - ramp)) lt 0
  let powerup = powerup + 1
end
if vecmin(v(g12) - half + 10*(1 - ramp)) lt 0
  let powerup = powerup + 1
end
if vecmin(v(g13) - half + 10*(1 - ramp)) lt 0
  let powerup = powerup + 1
end
if vecmin(v(g14) - half + 10*(1 - ramp)) lt 0
  let powerup = powerup + 1
end
if vecmin(v(g15) - half + 10*(1 - ramp)) lt 0
  let powerup = powerup + 1
end
* highest VIN read as low by the detector (0 where it never reads low above 0.3 V)
let reads_low = (v(xctl.vok) lt half)*(v(vin) gt 0.3)
let trip_vin = vecmax(v(vin)*reads_low)
let never = 1
let release_s = vecmin(time + never*(1 - (v(clr) lt half)*(v(vin) gt 0.6)))
let release_vin = vecmax(v(vin)*(time le release_s))
let release_us = release_s*1e6

echo "units_on_powerup = $&powerup"
echo "detector_trip_vin = $&trip_vin"
echo "clr_release_vin = $&release_vin"
echo "clr_release_us = $&release_us"
.endc

.end
