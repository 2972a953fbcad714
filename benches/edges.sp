* ============================================================================
* edges.sp            window edges in residue units
* ============================================================================

.param vref  = 0.9
.param ibias = 5u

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
xwin   vin 0 vref vctrl ibias_win up dn vbn vbp unit_mirror low_mirror window
xcout  vout 0 cap_cmim w=25.8u l=25.8u m=100

* next-stage loads: controller inputs and the delay-cell bias line
xcup   up 0 cparasitic C=10f
xcdn   dn 0 cparasitic C=10f
xcvbn  vbn 0 cparasitic C=40f

* unit replica at the regulated level
vunitd udrain 0 {vref}
xunit  udrain 0 vin vin sg13_lv_pmos w=20u l=0.13u ng=4

* load triangle in units, swept by point number
* Steps of 0.01 unit lead the residue up from its no-load current, because a first step of 0.05 unit failed Newton
* at ff. Jumps of 0.05 unit cross the loads where no edge can lie, and steps of 0.0025 unit cross the bands where
* the dn edge (0.1 to 0.4) and the up edge (1.3 to 1.8) can.
vpoint point 0 0
vload  vout load 0
bload  load 0 i = abs(i(vunitd)) * pwl(v(point),
+                   0,   0,
+                  10,   0.1,
+                 130,   0.4,
+                 148,   1.3,
+                 348,   1.8,
+                 548,   1.3,
+                 566,   0.4,
+                 686,   0.1)

.save i(vunitd) i(vload) v(vin) v(up) v(dn)

.control
* Each point starts from the last, so the comparators keep their state through the hysteresis. Newton fails at
* about one decision in eight, most often a release, and ngspice then solves that point afresh by gmin stepping
* at the cost of 400 to 700 points.
dc vpoint 0 686 1
let unit = abs(i(vunitd)[0])
let unit_ma = 1000 * unit
echo "unit_ma = $&unit_ma"
let half = 0.5 * v(vin)[0]
let load_units = i(vload) / unit

* trips
* A trip outside its fine band leaves its measure failed and the run void.
meas dc dn_release find load_units when v(dn)=$&half fall=1 from=10  to=130
meas dc up_assert  find load_units when v(up)=$&half rise=1 from=148 to=348
meas dc up_release find load_units when v(up)=$&half fall=1 from=348 to=548
meas dc dn_assert  find load_units when v(dn)=$&half rise=1 from=566 to=686

* The residue also carries the OTA's 10 uA minimum-load sink, under 0.01 unit, which the edges leave out.
let edge_dn_units = 0.5 * (dn_release + dn_assert)
let edge_up_units = 0.5 * (up_assert + up_release)
let edge_width_units = edge_up_units - edge_dn_units
echo "edge_dn_units = $&edge_dn_units"
echo "edge_up_units = $&edge_up_units"
echo "edge_width_units = $&edge_width_units"
.endc

.end
