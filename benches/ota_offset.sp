* ============================================================================
* ota_offset.sp      closed-loop VOUT error of the residue loop
* ============================================================================

.param vref=0.9

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vin      vin      0      {vdd}
Vrefsrc  vrefsrc  0      {vref}
Rref     vrefsrc  vref   1k
Ibias    vin      ibias  5u

* ----------------------------------------------------------------------------
* Regulator core, loop closed at vfb
* ----------------------------------------------------------------------------
Xota   vin 0 vref vout vout ibias vctrl residue_ota
Xarray vin vout g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 pass_array
Xcout  vout 0 cap_cmim w=25.8u l=25.8u m=100
Xcmp   vctrl 0 cparasitic C=50f

* All units are off and the residue alone carries 1.5 mA, which keeps it
* inside the window (0.28 to 1.3 units) at every corner and VREF.
Iload  vout 0 dc 1.5m
Vg0  vin g0  0
Vg1  vin g1  0
Vg2  vin g2  0
Vg3  vin g3  0
Vg4  vin g4  0
Vg5  vin g5  0
Vg6  vin g6  0
Vg7  vin g7  0
Vg8  vin g8  0
Vg9  vin g9  0
Vg10 vin g10 0
Vg11 vin g11 0
Vg12 vin g12 0
Vg13 vin g13 0
Vg14 vin g14 0
Vg15 vin g15 0

.control
set noaskquit
op
let offset = (v(vout) - v(vref))*1000
let vctrl_v = v(vctrl)
echo "ota_offset_mv = $&offset"
echo "offset_vctrl_v = $&vctrl_v"
.endc

.end
