* ============================================================================
* reg.sp              whole regulator: start-up, load steps, ripple
* ============================================================================

.include $ROOT/spice/shift_register.spice
.include $ROOT/spice/lovtrak.spice
.include $ROOT/benches/regulator.inc

.param vref  = 0.9
.param ibias = 5u
.param ramp  = 2u

* reference
vrefin refin 0 {vref}
rref   refin vref 1k
cref   vref 0 1p

xdut   vin 0 vout vref ibias_ota ibias_win dly1 dly0 lovtrak

* load profile
iload  vout 0 pwl(0 0 6u 0 6.1u 15m 8u 15m 8.1u 5m 10.5u 5m 10.6u 0.5m 12u 0.5m)

.save v(vout) v(vin) i(vsup) v(refin) v(xdut.vctrl)
+     v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7)
+     v(xdut.g8) v(xdut.g9) v(xdut.g10) v(xdut.g11) v(xdut.g12) v(xdut.g13) v(xdut.g14) v(xdut.g15)

.tran 1n 12u 0 2n

.control
set wr_singlescale
set wr_vecnames
* Ten digits keep sub-picosecond steps at a Schmitt trigger's edge apart in the
* written time column, which the measurements require to increase.
option numdgt=10
run
wrdata reg.dat v(vout) v(vin) i(vsup) v(refin) v(xdut.vctrl) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7) v(xdut.g8) v(xdut.g9) v(xdut.g10) v(xdut.g11) v(xdut.g12) v(xdut.g13) v(xdut.g14) v(xdut.g15)
.endc

.end
