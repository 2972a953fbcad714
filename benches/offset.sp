* ============================================================================
* offset.sp      window comparator offsets and threshold tracking
* ============================================================================

.param vref=0.9

* ----------------------------------------------------------------------------
* Sweep grid
* ----------------------------------------------------------------------------
* A pass steps coarsely to within fine of the threshold, finely across it and
* coarsely on to span.
.param fine_step     = 0.2m
.param fine_points   = 80
.param coarse_step   = 5.5m
.param coarse_points = 4
.param move_points   = 3
.param fine          = {fine_points*fine_step/2}
.param span          = {fine + coarse_points*coarse_step}
.param pass          = {fine_points + 2*coarse_points}

* sweep points: up and back across vth_hi, move, down and back across vth_lo
.param hi_up_from    = {coarse_points}
.param hi_up_to      = {hi_up_from + fine_points}
.param hi_dn_from    = {pass + coarse_points}
.param hi_dn_to      = {hi_dn_from + fine_points}
.param hi_end        = {2*pass}
.param lo_start      = {hi_end + move_points}
.param lo_dn_from    = {lo_start + coarse_points}
.param lo_dn_to      = {lo_dn_from + fine_points}
.param lo_turn       = {lo_start + pass}
.param lo_up_from    = {lo_turn + coarse_points}
.param lo_up_to      = {lo_up_from + fine_points}
.param lo_end        = {lo_start + 2*pass}

.csparam hi_up_from={hi_up_from} hi_up_to={hi_up_to} hi_dn_from={hi_dn_from} hi_dn_to={hi_dn_to}
.csparam lo_dn_from={lo_dn_from} lo_dn_to={lo_dn_to} lo_up_from={lo_up_from} lo_up_to={lo_up_to}
.csparam hi_end={hi_end} lo_start={lo_start} lo_end={lo_end}

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------
Vin      vin      0        {vdd}
Vrefsrc  vrefsrc  0        {vref}
Rref     vrefsrc  vref     1k
Cref     vref     0        1p
Ibias    vin      ibias    5u

* ----------------------------------------------------------------------------
* vctrl sweep on the threshold under test
* ----------------------------------------------------------------------------
* vctrl rides on the threshold node, so a single DC sweep reaches both edges
* without knowing the thresholds beforehand. Each point starts from the one
* before, so the comparators keep their state and the sweep follows the
* hysteresis. Newton fails at some snaps (one in eight at tt, one in four at
* ff), and ngspice then solves that point afresh, at one to eight seconds each.
Vsweep    sweep     0  0
Vshift_hi shift_hi  0  0
Vshift_lo shift_lo  0  0
Bweight   weight    0  V = pwl(v(sweep), 0,0, {hi_end},0, {lo_start},1, {lo_end},1)
Bvth      vth       0  V = v(xwin.vth_hi) + (v(xwin.vth_lo) - v(xwin.vth_hi))*v(weight)
Bramp     ramp      0  V = v(vth) + v(shift_hi) + (v(shift_lo) - v(shift_hi))*v(weight) + pwl(v(sweep),
+                          0,{-span}, {hi_up_from},{-fine}, {hi_up_to},{fine}, {pass},{span},
+                          {hi_dn_from},{fine}, {hi_dn_to},{-fine}, {hi_end},{-span},
+                          {lo_start},{span}, {lo_dn_from},{fine}, {lo_dn_to},{-fine}, {lo_turn},{-span},
+                          {lo_up_from},{-fine}, {lo_up_to},{fine}, {lo_end},{span})
Rramp     ramp      vctrl  1k

* ----------------------------------------------------------------------------
* Block and its loads
* ----------------------------------------------------------------------------
Xwin    vin 0 vref vctrl ibias up dn vbn vbp unit_mirror low_mirror window
Xupld   up  0 cparasitic C=10f
Xdnld   dn  0 cparasitic C=10f
Vstarve starve 0 {vdd/2}
Xstarve starve vbn 0 0 sg13_lv_nmos w=20u l=1u ng=20
Ediode  copy   0 vbn 0 1
Xcopy   copy   vbn 0 0 sg13_lv_nmos w=1u l=1u

* ----------------------------------------------------------------------------
* Residue units at the threshold under test (bench side only)
* ----------------------------------------------------------------------------
Vsunit  sunit   0  {vdd}
Vsres   sres    0  {vdd}
Vdrain  drain   0  {vref}
Xunit   drain 0    sunit sunit sg13_lv_pmos w=20u l=0.13u ng=4
Xres    drain vth  sres  sres  sg13_lv_pmos w=60u l=0.13u ng=12

.control
set noaskquit

* both edges in one sweep
dc vsweep 0 $&lo_end 1
set hi_plot = $curplot
set lo_plot = $curplot
let half = v(vin)/2

* bias, residue units and supply current
let edge_hi_units = i(vsres)[0]/i(vsunit)[0]
let edge_lo_units = i(vsres)[$&lo_end]/i(vsunit)[$&lo_end]
let vbn_ua = -i(vstarve)[0]/20*1e6
let vbn_diode_ua = -i(ediode)[0]*1e6
meas dc iin find i(vin) at=0
let window_ua = -iin*1e6
echo "edge_hi_units = $&edge_hi_units"
echo "edge_lo_units = $&edge_lo_units"
echo "vbn_ua = $&vbn_ua"
echo "vbn_diode_ua = $&vbn_diode_ua"
echo "window_ua = $&window_ua"

* coarse trips
meas dc hi_rise when v(dn)=half rise=1 from=0
meas dc hi_fall when v(dn)=half fall=1 from=0
meas dc lo_fall when v(up)=half rise=1 from=0
meas dc lo_rise when v(up)=half fall=1 from=0
let drive = v(vctrl) - v(vth)
let hi_fine = hi_rise ge hi_up_from and hi_rise le hi_up_to and hi_fall ge hi_dn_from and hi_fall le hi_dn_to
let lo_fine = lo_fall ge lo_dn_from and lo_fall le lo_dn_to and lo_rise ge lo_up_from and lo_rise le lo_up_to
let hi_shift = (drive[hi_rise] + drive[hi_fall])/2
let lo_shift = (drive[lo_rise] + drive[lo_fall])/2
set hi_fine = $&hi_fine
set lo_fine = $&lo_fine
set hi_shift = $&hi_shift
set lo_shift = $&lo_shift

* An edge with a trip outside its fine window is swept again, centred on its
* coarse trips.
if $hi_fine eq 0
  alter vshift_hi dc = $hi_shift
  dc vsweep 0 $&hi_end 1
  set hi_plot = $curplot
  let half = v(vin)/2
end
if $lo_fine eq 0
  alter vshift_lo dc = $lo_shift
  dc vsweep $&lo_start $&lo_end 1
  set lo_plot = $curplot
  let half = v(vin)/2
end

* Trips are static, so the hysteresis has none of the decision delay that a
* ramp adds to it.

* upper edge
setplot $hi_plot
meas dc s_dn_rise when v(dn)=half rise=1 from=$&hi_up_from to=$&hi_up_to
meas dc s_dn_fall when v(dn)=half fall=1 from=$&hi_dn_from to=$&hi_dn_to
meas dc vc_dn_rise find v(vctrl) at=s_dn_rise
meas dc vc_dn_fall find v(vctrl) at=s_dn_fall
meas dc vt_dn_rise find v(xwin.vth_hi) at=s_dn_rise
meas dc vt_dn_fall find v(xwin.vth_hi) at=s_dn_fall
let vctrl_hi_v = (vc_dn_rise + vc_dn_fall)/2
let vth_hi_v = (vt_dn_rise + vt_dn_fall)/2
let hi_offset_mv = (vctrl_hi_v - vth_hi_v)*1000
let hi_hysteresis_mv = (vc_dn_rise - vc_dn_fall)*1000
echo "hi_offset_mv = $&hi_offset_mv"
echo "vctrl_hi_v = $&vctrl_hi_v"
echo "vth_hi_v = $&vth_hi_v"
echo "hi_hysteresis_mv = $&hi_hysteresis_mv"

* lower edge
setplot $lo_plot
meas dc s_up_rise when v(up)=half rise=1 from=$&lo_dn_from to=$&lo_dn_to
meas dc s_up_fall when v(up)=half fall=1 from=$&lo_up_from to=$&lo_up_to
meas dc vc_up_rise find v(vctrl) at=s_up_rise
meas dc vc_up_fall find v(vctrl) at=s_up_fall
meas dc vt_up_rise find v(xwin.vth_lo) at=s_up_rise
meas dc vt_up_fall find v(xwin.vth_lo) at=s_up_fall
let vctrl_lo_v = (vc_up_rise + vc_up_fall)/2
let vth_lo_v = (vt_up_rise + vt_up_fall)/2
let lo_offset_mv = (vctrl_lo_v - vth_lo_v)*1000
let lo_hysteresis_mv = (vc_up_fall - vc_up_rise)*1000
echo "lo_offset_mv = $&lo_offset_mv"
echo "vctrl_lo_v = $&vctrl_lo_v"
echo "vth_lo_v = $&vth_lo_v"
echo "lo_hysteresis_mv = $&lo_hysteresis_mv"
.endc
.end
