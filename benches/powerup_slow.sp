* ============================================================================
* powerup_slow.sp     slow input ramp, then a load that needs units
* ============================================================================

.include $ROOT/spice/shift_register.spice
.include $ROOT/spice/lovtrak.spice
.include $ROOT/benches/regulator.inc

.param vref  = 0.9
.param ibias = 5u
.param ramp  = 20u

* reference
vrefin refin 0 {vref}
rref   refin vref 1k
cref   vref 0 1p

xdut   vin 0 vout vref ibias_ota ibias_win dly1 dly0 lovtrak

* load after the ramp
iload  vout 0 pwl(0 0 22u 0 22.1u 5m)

.save v(vin) v(vout) v(refin) v(xdut.clr) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4)
+     v(xdut.g5) v(xdut.g6) v(xdut.g7) v(xdut.g8) v(xdut.g9) v(xdut.g10) v(xdut.g11) v(xdut.g12)
+     v(xdut.g13) v(xdut.g14) v(xdut.g15)

.tran 20n 26u 0 20n

.control
set wr_singlescale
set wr_vecnames
* Ten digits keep sub-picosecond steps at a Schmitt trigger's edge apart in the
* written time column, which the measurements require to increase.
option numdgt=10
run
wrdata powerup_slow.dat v(vin) v(vout) v(refin) v(xdut.clr) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7) v(xdut.g8) v(xdut.g9) v(xdut.g10) v(xdut.g11) v(xdut.g12) v(xdut.g13) v(xdut.g14) v(xdut.g15)
.endc

.end
