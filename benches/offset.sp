* ============================================================================
* offset.sp      window comparator offsets and threshold tracking
* ============================================================================

.param vref=0.9
.param vlo=0.3
.param vhi=0.6
.param sweep=30m

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------
Vin      vin      0        {vdd}
Vrefsrc  vrefsrc  0        {vref}
Rref     vrefsrc  vout     1k
Cref     vout     0        1p
Ibias    vin      ibias    5u

* ----------------------------------------------------------------------------
* vctrl ramps: up and back across vth_hi, then down and back across vth_lo
* ----------------------------------------------------------------------------
* 60 mV in 1.2 us (50 mV/us). A 3 ns decision moves each trip point by about 0.15 mV, and the rising and
* falling crossings cancel it in the offset.
Vramp  ramp  0  pwl(0 {vhi-sweep}  0.5u {vhi-sweep}  1.7u {vhi+sweep}  2.9u {vhi-sweep}
+                   3.2u {vlo+sweep}  3.5u {vlo+sweep}  4.7u {vlo-sweep}  5.9u {vlo+sweep})
Rramp  ramp  vctrl  1k

* ----------------------------------------------------------------------------
* Block and its loads
* ----------------------------------------------------------------------------
Xwin    vin 0 vout vctrl ibias up dn vbn window
Xupld   up  0 cparasitic C=10f
Xdnld   dn  0 cparasitic C=10f
Vstarve starve 0 {vdd/2}
Xstarve starve vbn 0 0 sg13_lv_nmos w=20u l=1u ng=20
Ediode  copy   0 vbn 0 1
Xcopy   copy   vbn 0 0 sg13_lv_nmos w=1u l=1u

* ----------------------------------------------------------------------------
* Residue units at a gate voltage (bench side only)
* ----------------------------------------------------------------------------
Vsunit  sunit   0  {vdd}
Vsres   sres    0  {vdd}
Vdrain  drain   0  {vref}
Vgres   gres    0  0.5
Xunit   drain 0    sunit sunit sg13_lv_pmos w=20u l=0.13u ng=4
Xres    drain gres sres  sres  sg13_lv_pmos w=60u l=0.13u ng=12

.control
set noaskquit

* thresholds first, so the ramps can be centred on them
op
let vth_lo0 = v(xwin.vth_lo)
let vth_hi0 = v(xwin.vth_hi)
let vbn_ua = -i(vstarve)/20*1e6
let vbn_diode_ua = -i(ediode)*1e6
set vbn_diode_set = $&vbn_diode_ua
set vth_lo_set = $&vth_lo0
set vth_hi_set = $&vth_hi0
set vbn_set = $&vbn_ua
alterparam vlo = $vth_lo_set
alterparam vhi = $vth_hi_set
reset

* threshold voltages in residue units
alter vgres dc = $vth_lo_set
op
let edge_lo_units = i(vsres)/i(vsunit)
set edge_lo_set = $&edge_lo_units
alter vgres dc = $vth_hi_set
op
let edge_hi_units = i(vsres)/i(vsunit)
set edge_hi_set = $&edge_hi_units

* Each decision snaps within about 1 ns. The step limit keeps a snap within a step or two, because with gear a
* snap inside one long step stopped with a time step too small.
tran 5n 5.9u 0 2n
let half = v(vin)/2
meas tran t_dn_rise when v(dn)=half rise=1
meas tran t_dn_fall when v(dn)=half fall=1
meas tran t_up_rise when v(up)=half rise=1
meas tran t_up_fall when v(up)=half fall=1
meas tran iin avg i(vin) from=0.1u to=0.45u

meas tran vc_dn_rise find v(vctrl) at=t_dn_rise
meas tran vc_dn_fall find v(vctrl) at=t_dn_fall
meas tran vt_dn_rise find v(xwin.vth_hi) at=t_dn_rise
meas tran vt_dn_fall find v(xwin.vth_hi) at=t_dn_fall
meas tran vc_up_rise find v(vctrl) at=t_up_rise
meas tran vc_up_fall find v(vctrl) at=t_up_fall
meas tran vt_up_rise find v(xwin.vth_lo) at=t_up_rise
meas tran vt_up_fall find v(xwin.vth_lo) at=t_up_fall

let vctrl_hi_v = (vc_dn_rise + vc_dn_fall)/2
let vctrl_lo_v = (vc_up_rise + vc_up_fall)/2
let vth_hi_v = (vt_dn_rise + vt_dn_fall)/2
let vth_lo_v = (vt_up_rise + vt_up_fall)/2
let hi_offset_mv = (vctrl_hi_v - vth_hi_v)*1000
let lo_offset_mv = (vctrl_lo_v - vth_lo_v)*1000
let hi_hysteresis_mv = (vc_dn_rise - vc_dn_fall)*1000
let lo_hysteresis_mv = (vc_up_fall - vc_up_rise)*1000
let window_ua = -iin*1e6

echo "hi_offset_mv = $&hi_offset_mv"
echo "lo_offset_mv = $&lo_offset_mv"
echo "vctrl_hi_v = $&vctrl_hi_v"
echo "vctrl_lo_v = $&vctrl_lo_v"
echo "vth_hi_v = $&vth_hi_v"
echo "vth_lo_v = $&vth_lo_v"
echo "hi_hysteresis_mv = $&hi_hysteresis_mv"
echo "lo_hysteresis_mv = $&lo_hysteresis_mv"
echo "edge_hi_units = $edge_hi_set"
echo "edge_lo_units = $edge_lo_set"
echo "vbn_ua = $vbn_set"
echo "vbn_diode_ua = $vbn_diode_set"
echo "window_ua = $&window_ua"
.endc
.end
