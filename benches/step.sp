* ============================================================================
* step.sp             half-unit load step from inside the window
* ============================================================================

.include $ROOT/spice/shift_register.spice
.include $ROOT/spice/lovtrak.spice
.include $ROOT/benches/regulator.inc

.param vref  = 0.9
.param ibias = 5u
.param ramp  = 2u

.param base  = 1m
.param extra = 0.5m

* reference
vrefin refin 0 {vref}
rref   refin vref 1k
cref   vref 0 1p

xdut   vin 0 vout vref ibias_ota ibias_win dly1 dly0 lovtrak

* unit replica at the regulated level
* One pass unit outside the regulator, its gate at 0 and its drain at VREF, gives the unit current.
vunits usupply 0 {vdd}
vunitd udrain 0 {vref}
xunit  udrain 0 usupply usupply sg13_lv_pmos w=20u l=0.13u ng=4

* load: base keeps the residue inside the window, the step adds half a unit or more
bload  vout 0 i = {base} + {extra}*min(max((time - 5u)/100n, 0), 1)

.save i(vunitd) v(refin) v(vin) v(xdut.clr) v(xdut.en) v(xdut.vctrl) v(vout) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4)
+     v(xdut.g5) v(xdut.g6) v(xdut.g7) v(xdut.g8) v(xdut.g9) v(xdut.g10) v(xdut.g11) v(xdut.g12)
+     v(xdut.g13) v(xdut.g14) v(xdut.g15)

.tran 1n 6.5u 0 2n

.control
set wr_singlescale
set wr_vecnames
* Ten digits keep sub-picosecond steps at a Schmitt trigger's edge apart in the
* written time column, which the measurements require to increase.
option numdgt=10

* unit current at this corner
op
let unit = abs(i(vunitd))
let base = 1.1 * unit
let extra = 0.6 * unit
let unit_ma = 1000 * unit
echo "unit_ma = $&unit_ma"
alterparam base = $&base
alterparam extra = $&extra
reset

tran 1n 6.5u 0 2n
wrdata step.dat v(refin) v(vin) v(xdut.clr) v(vout) v(xdut.en) v(xdut.vctrl) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7) v(xdut.g8) v(xdut.g9) v(xdut.g10) v(xdut.g11) v(xdut.g12) v(xdut.g13) v(xdut.g14) v(xdut.g15)
.endc

.end
