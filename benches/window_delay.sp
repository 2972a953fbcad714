* ============================================================================
* window_delay.sp      comparator delay for a 30 mV overdrive step
* ============================================================================

.param vref=0.9
.param vlo=0.3
.param vhi=0.6
.param overdrive=30m

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------
Vin      vin      0        {vdd}
Vrefsrc  vrefsrc  0        {vref}
Rref     vrefsrc  vref     1k
Cref     vref     0        1p
Ibias    vin      ibias    5u

* ----------------------------------------------------------------------------
* vctrl steps: across vth_hi and back, then across vth_lo and back
* ----------------------------------------------------------------------------
* Each step goes from 30 mV inside the window to 30 mV outside it, with a
* 200 ps edge through 1 kOhm.
Vstep  step  0  pwl(0 {vhi-overdrive}  1u {vhi-overdrive}  1.0002u {vhi+overdrive}
+                   2u {vhi+overdrive}  2.0002u {vhi-overdrive}
+                   3u {vlo+overdrive}  4u {vlo+overdrive}  4.0002u {vlo-overdrive}
+                   5u {vlo-overdrive}  5.0002u {vlo+overdrive})
Rstep  step  vctrl  1k

* ----------------------------------------------------------------------------
* Block and its loads
* ----------------------------------------------------------------------------
Xwin    vin 0 vref vctrl ibias up dn vbn vbp unit_mirror low_mirror window
Xupld   up  0 cparasitic C=10f
Xdnld   dn  0 cparasitic C=10f
Vstarve starve 0 {vdd/2}
Xstarve starve vbn 0 0 sg13_lv_nmos w=20u l=1u ng=20

.control
set noaskquit

* thresholds first, so the steps can be centred on them
op
let vth_lo0 = v(xwin.vth_lo)
let vth_hi0 = v(xwin.vth_hi)
set vth_lo_set = $&vth_lo0
set vth_hi_set = $&vth_hi0
let half0 = v(vin)/2
set half = $&half0
alterparam vlo = $vth_lo_set
alterparam vhi = $vth_hi_set
reset

tran 10p 6u 0 2n
meas tran dn_assert  trig v(step) val=$vth_hi_set rise=1 targ v(dn) val=$half rise=1
meas tran dn_release trig v(step) val=$vth_hi_set fall=1 targ v(dn) val=$half fall=1
meas tran up_assert  trig v(step) val=$vth_lo_set fall=1 targ v(up) val=$half rise=1
meas tran up_release trig v(step) val=$vth_lo_set rise=1 targ v(up) val=$half fall=1

let dn_delay_ns = dn_assert*1e9
let up_delay_ns = up_assert*1e9
let dn_release_ns = dn_release*1e9
let up_release_ns = up_release*1e9
echo "dn_delay_ns = $&dn_delay_ns"
echo "up_delay_ns = $&up_delay_ns"
echo "dn_release_ns = $&dn_release_ns"
echo "up_release_ns = $&up_release_ns"
.endc
.end
