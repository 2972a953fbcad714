* ============================================================================
* regulator.inc       supply, bias and delay code of the regulator benches
* ============================================================================

* supply ramp through the feed's resistance and local decoupling
* A 1 nH feed was dropped because ngspice stopped at the first unit handover in five of six reg runs.
vsup   supply 0     pwl(0 0 {ramp} {vdd})
rsup   supply vin   0.2
cdec   vin    decap 1n
rdec   decap  0     0.1

* bench bias currents
* Each source needs about 100 mV of headroom, as a mirror at VIN would.
bota   vin ibias_ota i = {ibias}*(1 - exp(-max(v(vin) - v(ibias_ota), 0)/0.05))
bwin   vin ibias_win i = {ibias}*(1 - exp(-max(v(vin) - v(ibias_win), 0)/0.05))

* delay code 10
rdly1  vin dly1 10k
rdly0  dly0 0 10k
