* ============================================================================
* ota_floor.sp       residue OTA swing, drive and open-loop gain
* ============================================================================

.param vref=0.9

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
Vin      vin      0      {vdd}
Ibias    vin      ibias  5u
Vrefsrc  vrefsrc  0      {vref}
Rref     vrefsrc  vref   1k
Vfbsrc   vfbsrc   0      {vref-0.1}
Rfb      vfbsrc   vfb    1k

* vout is held at VREF, so the loop is open
Vhold    vout     0      {vref}

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------
Xota vin 0 vref vfb vout ibias vctrl residue_ota
Xcmp vctrl 0 cparasitic C=50f

* ----------------------------------------------------------------------------
* Replicas of the residue and of one unit
* ----------------------------------------------------------------------------
Egate  rgate 0 vctrl 0 1
Vres   vin_res  0 {vdd}
Vunit  vin_unit 0 {vdd}
Xres   vout rgate vin_res vin_res sg13_lv_pmos w=60u l=0.13u ng=12 m=1
Xunit  vout 0 vin_unit vin_unit sg13_lv_pmos w=20u l=0.13u ng=4 m=1

.control
set noaskquit

* driven low
op
let vctrl_min = v(vctrl)
let units = i(Vres)/i(Vunit)
let vin_now = v(vin)
let vref_now = v(vref)
echo "vctrl_min_v = $&vctrl_min"
echo "residue_max_units = $&units"
set vin_now = "$&vin_now"
set vref_now = "$&vref_now"

* driven high
alter Vfbsrc dc = $vref_now + 0.1
op
let vctrl_max = v(vctrl)
let residue_off = -i(Vres)*1e6
echo "vctrl_max_v = $&vctrl_max"
echo "residue_off_ua = $&residue_off"

* gain across the swing
let start = $vref_now - 0.06
let stop = $vref_now + 0.06
dc Vfbsrc $&start $&stop 20u
let gain = deriv(v(vctrl))/deriv(v(vfb))
let gain_db = db(gain)
let low_edge = 0.15
let high_edge = $vin_now - 0.25
let inside = (v(vctrl) >= low_edge) & (v(vctrl) <= high_edge)
let gain_inside = gain_db*inside + 200*(1 - inside)
let gain_min = vecmin(gain_inside)
let gain_peak = vecmax(gain_db)
echo "gain_min_db = $&gain_min"
echo "gain_peak_db = $&gain_peak"

* gain profile
let level_mid = $vin_now/2
let level_top = $vin_now - 0.35
meas dc gain_at_0v15_db find gain_db when v(vctrl)=0.15
meas dc gain_at_0v30_db find gain_db when v(vctrl)=0.3
meas dc gain_at_mid_db find gain_db when v(vctrl)=level_mid
meas dc gain_at_vin_less_0v35_db find gain_db when v(vctrl)=level_top
.endc

.end
