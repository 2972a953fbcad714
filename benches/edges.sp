* ============================================================================
* edges.sp            window edges in residue units
* ============================================================================

.param vref  = 0.9
.param ibias = 5u
.param unit  = 2m

* supply and reference
vsup   vin 0 {vdd}
vrefin refin 0 {vref}
rref   refin vref 1k
cref   vref 0 1p

* bench bias currents
bota   vin ibias_ota i = {ibias}*(1 - exp(-max(v(vin) - v(ibias_ota), 0)/0.05))
bwin   vin ibias_win i = {ibias}*(1 - exp(-max(v(vin) - v(ibias_win), 0)/0.05))

* residue loop and window, no unit on
xota   vin 0 vref vout vout ibias_ota vctrl residue_ota
xwin   vin 0 vout vctrl ibias_win up dn vbn window
xcout  vout 0 cap_cmim w=25.8u l=25.8u m=100

* next-stage loads: controller inputs and the delay-cell bias line
xcup   up 0 cparasitic C=10f
xcdn   dn 0 cparasitic C=10f
xcvbn  vbn 0 cparasitic C=40f

* unit replica at the regulated level
vunitd udrain 0 {vref}
xunit  udrain 0 vin vin sg13_lv_pmos w=20u l=0.13u ng=4

* load triangle, 1.8 units at its top
iload  vout 0 pwl(0 0 5u {1.8*unit} 10u 0)

.save i(vunitd) v(vin) v(vout) v(vctrl) v(up) v(dn)

.control
op
let unit = abs(i(vunitd))
let unit_ma = 1000 * unit
echo "unit_ma = $&unit_ma"
alterparam unit = $&unit
reset

* The comparators snap within about 1 ns, and with gear a snap inside a 5 ns step stopped once in 60 runs.
tran 2n 10u 0 2n
let half = 0.5 * v(vin)[0]
meas tran dn_release when v(dn)=$&half fall=1
meas tran up_assert  when v(up)=$&half rise=1
meas tran up_release when v(up)=$&half fall=1
meas tran dn_assert  when v(dn)=$&half rise=1

* load in units is 1.8 t / 5 us rising and 1.8 (10 us - t) / 5 us falling
* The residue also carries the OTA's 10 uA minimum-load sink, under 0.01 unit, which the edges leave out.
let edge_dn_units = 0.5 * 1.8 * (dn_release + 10u - dn_assert) / 5u
let edge_up_units = 0.5 * 1.8 * (up_assert + 10u - up_release) / 5u
let edge_width_units = edge_up_units - edge_dn_units
echo "edge_dn_units = $&edge_dn_units"
echo "edge_up_units = $&edge_up_units"
echo "edge_width_units = $&edge_width_units"
.endc

.end
