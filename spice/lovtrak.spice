* ============================================================================
* lovtrak.spice        lovtrak regulator top level
* ============================================================================

.subckt lovtrak vin gnd vout vref ibias_ota ibias_win dly1 dly0

* residue loop
xota   vin gnd vref vout vout ibias_ota vctrl residue_ota

* switched loop
* The window's replicas are servoed to VREF, not VOUT, so its edges settle during the input ramp and stay
* still through droops and unit handovers.
xwin   vin gnd vref vctrl ibias_win up dn vbn vbp unit_mirror low_mirror window
xctl   vin gnd up dn vbn vbp vref unit_mirror low_mirror g0 g15 en dir clr controller
xreg   vin gnd en dir clr dly1 dly0 vbn
+      g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 shift_register
xarray vin vout
+      g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 pass_array

* output capacitor
* 100 cells of 25.8 um square give 100 pF at the typical corner
xcout  vout gnd cap_cmim w=25.8u l=25.8u m=100

.ends lovtrak
