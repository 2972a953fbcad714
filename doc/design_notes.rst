====================
lovtrak design notes
====================

Each note records a design failure met while the blocks were built, with its cause and its fix. Figures come from
schematic simulations of the named bench and corner.

1 Residue OTA
=============

1.1 Adaptive bias latched the output low
----------------------------------------

With vfb above VREF the operating point settled with vctrl at 0.02 V and VOUT at 1.196 V. The sense current
inflated the tail while the PMOS bias chain was out of compliance, so both folding nodes collapsed. The PMOS
sources were given a shorter length, the sense device was cut to 1/400 of the residue, and the sources were set to
0.9 times the tail. The latch has not returned in the loop and ota_floor benches.

1.2 Gain stuck near 30 dB
-------------------------

A plain NMOS mirror load gave about 30 dB (ro of about 145 kOhm at L = 2 um) and the PMOS sources sat in triode.
The mirror was cascoded and the cascode biases were moved, which gives a peak gain of 51 to 66 dB over the corners.

1.3 Residue not turned off at ff
--------------------------------

The PMOS sources carried 2.5 times the tail because of a wrong bias ratio. vctrl stopped at VIN - 0.17 V and the
residue leaked 13 uA at ff, 125 C, above the 10 uA sink. With the sources at 0.9 times the tail, vctrl reaches
VIN - 0.03 V and the residue leaks 0.9 uA.

1.4 Light loads at ff held no unit count
----------------------------------------

At 0.5 and 1 mA with no unit on, the residue at ff is below 0.2 unit, so the loop bench found no operating point
inside the window for those loads. The switched loop cannot remove more units there, so the bench accepts N = 0
below the lower edge, as the switched loop does.

1.5 Phase margin lost at no load
--------------------------------

The first cut kept 50 to 63 degrees from 0.5 to 15 mA but only 6 to 9 degrees at tt and less than zero at ss with
no load (loop bench). At no load the residue carries only the minimum-load sink, gm_R is about 0.3 mS and the
non-dominant pole falls near 2 MHz, under a crossover of 12 to 18 MHz that a fixed 8 uA tail sets. The sense copy
also fed the bias diode, so the sink grew with the residue.

1.6 Adaptive bias with a small floor
------------------------------------

The cure for 1.5 is a bias current of 0.5 uA from the bench current plus 1/200 of the residue from a sense copy,
clamped at 20 uA, with the sink taken from the bench current alone. The loop bench then gives 52 to 68 degrees at
no load over the corners.

1.7 Output cascode in triode at ff
----------------------------------

At no load at ff the OTA holds vctrl at VIN - 0.15 V, where the PMOS output cascode falls into triode. An Ahuja
capacitor on that cascode's source then acts as a plain Miller capacitor and the no-load margin is lost. The
capacitor now goes to the source of the NMOS output cascode.

1.8 Hidden resonance of the inner loop
--------------------------------------

The Ahuja path forms an inner loop whose gain peaks near gm1/gm_cascode, close to 0 dB at 30 to 40 MHz in the
first trials. The cascode branches now carry twice the input current, with the input pair in moderate inversion.
A further 15 dB peak at 45 MHz came from the adaptive path, whose common-mode current became differential through
the mirror, and a 2 pF filter on the adaptive bias node removed it.

1.9 No-load error at ff from the mirror
---------------------------------------

VOUT sat 13 to 16 mV high at ff, 125 C, VREF 0.6 V with no load. It was not leakage. The weak-inversion cascodes
of the NMOS mirror shift about 22 mV in gate voltage between 0.1 V and 1 V of drain voltage at 125 C, and the
folding source lost current at 0.13 V. A replica-biased top cascode and wide weak-inversion sources bring the
error to 4.4 mV.

1.10 Starved cascode branches at ss
-----------------------------------

Width-ratio errors between narrow bias devices left the folding sources barely above the tail at ss, with 12 nA
in a cascode branch and a phase margin of -61 degrees. Every bias ratio now uses equal 2 um fingers and the
sources carry three times the adaptive bias current.

1.11 vctrl too slow for a load step
-----------------------------------

With a single Ahuja capacitor into the NMOS cascode, vctrl fell at only 27 to 45 V/us after a load step from no
load, because the tail at the adaptive floor limits the falling edge. In the whole regulator a 0 to 15 mA step
left VOUT 118 mV low 15 ns into the ramp and the switched loop then cycled. The Ahuja capacitor is now split, with
a second 1.6 pF cap_cmim from vout to the source of the PMOS output cascode, so each edge direction has a path
that the tail does not limit. The adaptive current was doubled to keep the crossover at 20 to 25 MHz. vctrl now
moves at 85 to 124 V/us on a unit handover, and the same step droops 78 mV with one unit added per request.

1.12 Dead-zone booster rang
---------------------------

A dead-zone booster into vctrl, with about 700 uS of gain against 70 uS of input gm and no compensation of its own,
made VOUT ring by 170 mV after a load step. It was dropped in favour of the split Ahuja capacitor.

1.13 Cuts of the third OTA that were dropped
--------------------------------------------

Four trials of the third OTA cut failed and were reverted (loop and ota_offset benches). Dropping the replica-biased
top cascode let the output cascode's drain leave the mirror level and cost 8 dB of mid-swing gain. Doubling the
adaptive current with the 24 um by 6 um mirror gave 0.35 V of saturation voltage at 80 uA, so the loop gain at the
window's lower edge fell to 12 to 25 dB and VOUT was 20 mV low; a 48 um by 3 um mirror instead sat at 0.10 V of gate
voltage at ff, 125 C and left VOUT 8.5 mV high at no load. The mirror is now 32 um by 4 um. Folding sources at 2.5
times the adaptive current raised the floor but dropped the margin to 40 to 44 degrees, and a 48 um replica
cascode shifted the offset to -9 to -11 mV at ff. The sources stay at 3 times and the replica at 24 um.

1.14 Operating points lost at ss
--------------------------------

In the loop bench at ss, VREF 0.6 V, 2 mA with no unit on, the second cut's operating point fell back to a
transient one with vfb at -0.33 V against VOUT at 0.97 V, and the bench skipped the case silently. The fallbacks
follow the sense copy's strength. The third cut converges in every case, and the bench now counts any case whose
vfb and VOUT differ by more than 1 mV as a failed operating point.

1.15 Start-up overshoot from a floating vctrl
--------------------------------------------

In the reg bench VOUT peaked at 0.891 V at tt, VREF 0.6 V (49 %), 1.059 V at tt, VREF 0.9 V (18 %) and 5.2 % at ff,
VREF 0.6 V during the input ramp. The OTA's bias comes up near VIN of 0.85 V at tt, and until then nothing drives
vctrl, which sits near half of VIN, so the residue charged VOUT toward VIN before the OTA could act. A small PMOS
(MHD) now holds vctrl at vin until the NMOS cascode bias vbnc is up, sensed by MHS against a load from the bias
floor and a static inverter. The overshoot is 0.01 % at tt and at most 3.8 % at ff (reg, schematic).

1.16 Hold released too early
----------------------------

A first hold took its release from a PMOS mirror of vbp against one twentieth of the bench current, so it let go
at half the bias floor while vbnc was still charging its 0.5 pF bypass. VOUT still peaked at 0.754 V at tt, VREF
0.6 V. The hold now senses vbnc itself.

1.17 Droop at ff set by the top cascode's headroom
--------------------------------------------------

At no load at ff, 125 C the output branch carries about 2 uA, MKO sits in triode with its source at 0.10 V and
vbnc2 is 0.20 V. A falling VOUT could raise the current of MKT through the 1.6 pF Ahuja capacitor only to about
35 uA before nkt reached ground, so vctrl fell at about 40 V/us and the residue woke up 12 ns late. The Ahuja
capacitor CC is now 5.4 pF and returns to nkt, the source of MKT. Droop at ff, VREF 0.9 V fell from 127.5 to
102.8 mV (reg, schematic).

1.18 Droop trials that were dropped
-----------------------------------

Each trial below was run on a droop testbench at ff, VREF 0.9 V with the units held off, and on the loop bench.
The table gives the first dip and the reason each was dropped.

.. list-table::
   :header-rows: 1

   * - Trial
     - Droop (mV)
     - Reason
   * - CC at 1.6 pF on nkt
     - 121.4
     - not enough
   * - CC and CCP split 2.6 and 0.6 pF, CC on nco
     - 123.9
     - not enough
   * - The same split with CC on nkt
     - 116.7
     - not enough
   * - vbnc2 raised by a wider MPR
     - 106
     - VOUT 7.4 mV high at no load at ff, 41.8 degrees at tt, VREF 0.6 V
   * - Folding sources at four times the adaptive current
     - 97.7
     - VOUT 9 mV low at no load, residue floor 2.23 units at ss
   * - Bias floor doubled
     - 100.8
     - about 10 uA more quiescent current
   * - CC at 7.35 pF
     - 101.6
     - crossover down to 8 to 10 MHz for 2 mV

1.19 Loop bench too slow with the window as load
------------------------------------------------

With the window cell on vctrl, every operating point at ss needed gmin stepping, and the 119 points of the sweep ran
past the bench's time limit. The bench now runs only the unit counts that can hold a load from 0.5 to 15 mA, and
places its states by a DC sweep of the load at each count (6.10). Without the shunt resistance on every node
(rshunt) 13 points still failed at ss, VREF 0.6 V. The window alone needs gmin stepping there, and the shunt was
kept.

1.20 Residue loop at 1.08 V and 125 C
-------------------------------------

At 1.08 V and 125 C the pass units have 0.18 V across them at VREF 0.9 V and sit in triode, so the gain from vctrl
to VOUT falls to -20 to -28 dB with 6 to 13 units on. The sign-off corners never reach that point, because the
low input is cold there (ss, 1.08 V, -40 C) and the hot corner has 1.32 V. On the extracted core three rows failed
at 1.08 V and 125 C: phase margin 31.7 degrees (ss, 13 units, residue 0.22 unit), droop 142.3 mV (ss) and
|VOUT-VREF| 2.29 % with 1.5 units of residue (ff, VREF 0.6 V, one unit on).

Phase margin. With the sense copy's gate held at its operating point the same state kept 88.7 degrees (loop
testbench outside CI, extracted OTA), so the adaptive bias was the cause. The sense current reaches the tail at
once, but the folding sources and the mirror only behind the vbp and mirror poles (about 6 and 8 MHz), so near
1 MHz the adaptive path sinks 5 to 11 uS from vctrl. With the units in triode the residue loop's own
transconductance, gm1 times the output stage's gain, is only about 3.5 uS. At 13 units and 13.48 mA the loop was
positive at DC and crossed unity 6 degrees from -1 (the old loop bench, which added 180 degrees to the phase of its
first falling crossing, could not show this; 6.10). The mirrors of the adaptive bias (MT, MBP, MBQ) now take their
gate from nadf, which MRF, a 0.15 um by 5 um NMOS with its gate at VIN, feeds from the adaptive diode into the 2 pF
of CA, about 0.5 us. Holding the sense at its no-load value moved the droop by 0.3 mV (droop testbench with the
units held off, tt, 1.08 V, 125 C), so the droop does not need a fast adaptive bias. MRS shorts the filter while
the start-up hold is on: without it the bias came up behind the filter and VOUT entered the 2 % band at 5.95 us at
ss, VREF 0.9 V (start-up testbench with the units held off), after the 4.5 us where the no-load error is read.

VOUT error at the window top. At the up edge the residue carries 1.5 units and the sense current sat at its 30 uA
clamp, so the output branch carried 62 uA and the three-device NMOS stack (MKT, MKO, MNO) needed about 0.4 V at
125 C, while vctrl sat at 0.27 to 0.28 V. The clamp is now 10 uA (MSL 40 um), which keeps the stack in saturation
down to the window top.

Droop. From no load vctrl falls from 0.72 to 0.81 V to the lower threshold near 0.26 V before a unit is added, and
over the first 15 ns the pull-down current rises only from 4 to 11 uA: the Ahuja path raises it as e to the drop of
nkt over n times the thermal voltage, 45 mV at 125 C against 26 mV at -40 C, so the droop grows with temperature.
Every 50 fF on vctrl costs about 14 mV there. MKT and its replica MNT are now 8 um by 0.2 um and 6 um by 0.2 um
(the same ratio as 32 by 1 and 24 by 1), which lightens vctrl and takes about 20 mV off the droop, and MKT is drawn
at the end of the first bottom row, under MCO, which shortens vctrl's track from 48 to 32 um and its wiring from
38.2 to 27.1 fF (extraction of the drawn OTA).

The fresh-clone CI run of commit 277b5d0 gives, on the extracted core at 1.08 V and 125 C, a phase margin of 70.5
to 80.4 degrees across the window (70.4 to 81.8 at no load), droop of 109.4, 115.2 and 106.6 mV at tt, ss and ff
(137.9, 142.3 and 133.5 mV before) and a worst parked VOUT error of 1.31 % (ss, VREF 0.6 V). The droop at ss is
4.8 mV inside its 120 mV. At the sign-off corners the droop at VREF 0.9 V fell from 90.0, 96.5 and 115.3 mV to
71.6, 81.2 and 90.5 mV, the phase margin across the window is 67.5 to 81.8 degrees, the no-load error is at most
0.553 % (ff, VREF 0.6 V) and the quiescent current at tt is 158.5 uA, as before. Start-up at ss, VREF 0.9 V takes
4.61 us against 4.49 us, so the no-load error, read from 4.5 us, is 0.392 % there. On the waveforms of that run
every load step of reg at ss and ff, both VREF, moves the units one way only. At ss, VREF 0.6 V the release from 15
to 5 mA takes five units off in five switchings with VOUT from -3.0 to +4.7 % of VREF, where the circuit before the
change (reg outside CI, extracted core) took seven switchings and swung from -15.6 to +10.8 %.

1.21 Trials at 1.08 V and 125 C that were dropped
-------------------------------------------------

Each trial was run on the schematic OTA with the extracted window, on a droop testbench (0 to 15 mA in 100 ns from
no load, units held off, VOUT at the up comparator's decision), on DC operating points with the residue parked up
to the up edge, and at no load, all outside CI. The table gives the figure that decided each one. The design kept
has 106.0 and 105.4 mV (tt and ss, 1.08 V, 125 C), -1.30 % at the window top and +0.55 % at no load at ff on the
same testbenches.

.. list-table::
   :header-rows: 1

   * - Trial
     - Result
     - Reason dropped
   * - Two-device output stack: MKT and its replica removed, MKO's drain on vctrl, CC on nco
     - droop 99.7 and 101.5 mV, window top -1.03 %
     - no-load error +2.27 % at ff, VREF 0.6 V (+2.28 % in reg on its extraction). At the floor current the
       mirror's gate sits at 0.136 V at ff, 125 C, so MKM runs in triode with 27 mV across it while MKO
       saturates, and nco sits 63 mV above ncm
   * - The same with MKO 8 to 24 um wide and 1 or 2 um long, vbnc diode 1 or 2 um (ten trials)
     - no-load error -2.05 to +1.76 %, window top -1.81 to -9.65 %
     - no trial held both within 1 and 1.5 %
   * - The same with a mirror of W/L 2 or 1 instead of 8
     - no-load error +1.62 and +1.83 %
     - window top -4.5 and -8.7 % (the mirror's saturation voltage at the clamp current)
   * - The same with MKT's gate held at 0.6 or 0.75 V
     - no-load error +2.01 and +2.09 %
     - the error comes from MKM in triode, not from MKO's drain voltage
   * - A separate Ahuja current buffer at 0.3 uA into vctrl
     - droop 181 to 198 mV
     - the buffer's small gm conveys little of CC's current
   * - Folding sources at 3.5 Ia, tail at 1.5 Ia, MKT 32 um by 0.5 um
     - droop 108.5 mV
     - window top -3.35 %, 1.9 uA more quiescent current
   * - Minimum-load sink at 24 uA
     - droop 111.8 mV
     - 18 uA more quiescent current
   * - CC at 7.35 pF
     - droop 2 mV lower
     - VOUT enters the 2 % band at 5.02 us at ss, after the no-load window opens
   * - A transmission gate of 0.15 um by 20 um and 0.5 pF filtering the sense gate
     - phase margin 69.7 degrees or more
     - its channel on vctrl adds about 7 mV of droop

2 Window
========

2.1 Replica servo could not reach its target
--------------------------------------------

An NMOS-input five-transistor servo could not pull its output below its own tail node, about one Vgs under vout,
so the unit replica's drain sat 65 mV below vout. Both servo inputs are now level-shifted by NMOS source
followers into a PMOS-pair amplifier.

2.2 Kickback moved the thresholds
---------------------------------

The input pairs' gate capacitance kicked vth_hi up by 14 mV and vth_lo down by 22 mV when a comparator switched.
That halved the overdrive and stretched the delay to 13.5 ns. Each threshold net now carries 0.6 pF of cap_cmim.

2.3 Systematic offset from the first inverter
---------------------------------------------

A first inverter that tripped far from the balanced level of the first stage gave up to 15 mV of systematic offset
at ff. A small skewed inverter (strong NMOS, weak PMOS) now trips near the mirror's gate voltage.

2.4 Replica stack shorted by placement
--------------------------------------

The last row of the upper replica stack landed on the comparator tail's label coordinates, which silently joined
the two nets. It was found by reading the netlist, and the sections were moved apart.

2.5 Unequal fingers in the bias mirror
--------------------------------------

Fingers of 1.6 um against 4 um in the ibias mirror gave only 1.78 uA into vbn at ss. The mirror now uses 1 um
fingers and a longer PMOS (l = 4 um).

2.6 Stacked replicas against a single short device
--------------------------------------------------

The 32-deep replica stacks carry relatively more current than the single short residue device at large dropout.
The lower edge rises by 0.11 to 0.17 unit from VOUT 0.9 V to 0.6 V, and the sink ratio only re-centres it. The
lower threshold's sigma of 3.4 to 4.5 mV comes mostly from the stacks and their sinks.

2.7 Slow comparators
--------------------

The first comparators took 5.6 to 6.5 ns to assert and 4.3 to 7.5 ns to release at 30 mV, because the
rail-to-rail first-stage output carried large devices and only 2 uA a side (window_delay bench). The second cut
has a PMOS preamp with triode NMOS loads (gain about 2, 8 uA), a second PMOS stage with a mirror load and a clamp
from its tail, and a skewed inverter. It takes 2.2 to 2.9 ns at 30 mV and 2.5 to 3.9 ns at 10 mV. It draws 45 to
47 uA at tt against 24 to 26 uA before, and loads vctrl with up to 63 fF near the threshold.

2.8 Long triode loads in the preamp
-----------------------------------

Preamp loads of 0.3 um by 5 um gave a time constant of about 1.7 ns, because their own channel RC grows with the
square of the length. Loads of 0.22 um by 3.2 um keep the resistance at a fraction of the delay. Narrower loads of
0.15 um added about 1 mV of offset from the kit's width mismatch.

2.9 Unit-replica servo rang at ss
---------------------------------

At ss with VOUT 0.6 V the first cut's unit-replica servo broke into a 6 MHz oscillation once a vctrl step kicked
it, and vth_lo swung 29 mV peak to peak. A 20 um by 20 um cap_cmim from the sink gate to the unit drain now holds
vth_lo within 4 mV of its rest value at every corner.

2.10 Offset from small second-stage devices
-------------------------------------------

A faster second cut with a 1 um by 0.5 um second-stage pair and a 0.5 um by 0.5 um weak-inversion mirror reached
1.6 to 2.1 ns at 30 mV, but its offset sigma was 5.3 to 5.9 mV, because a preamp gain of about 2 hardly divides the
second stage's offset (offset bench, 30 samples). The second stage now has a 2 um by 0.5 um pair, a 0.5 um by 2 um
mirror in strong inversion and 8 uA in the preamp, at 2.2 to 2.9 ns.

2.11 Second-stage node resting at ground
----------------------------------------

The second-stage output rested at ground and climbed about 0.45 V to the inverter's trip point on every decision. A
clamp from the second stage's tail holds it one gate voltage below the tail. With its drain on vin the clamp drew
8 uA, so it draws from the tail instead.

2.12 Hysteresis injected into the preamp
---------------------------------------

Hysteresis current injected at the preamp outputs made every offset run at tt stop with a time step too small at a
decision (for example at 242.9 us at VREF 0.6 V). The hysteresis is now a 0.2 uA source steered into the second
stage's output while the comparator is asserted, or into its mirror node while it is released. It gives 2.4 to
3.4 mV at 5 mV/us, about 0.01 to 0.025 unit at the up edge and under 0.011 unit at the dn edge.

2.13 A snap inside one long time step
-------------------------------------

The offset bench ramped vctrl at 1 mV/us with a 0.2 us step limit, and 2 of 6 runs stopped at a hysteretic
decision. With a 20 ns limit 3 of 90 stopped. The ramp is now 50 mV/us with a 2 ns limit, and 90 of 90 runs finish
in about 15 s each. The edges bench moved from a 5 ns to a 2 ns limit for the same reason.

2.14 Servo trials that rang
---------------------------

A 1 uA servo tail made the lower-threshold servo ring at about 5 MHz (vth_lo from 0.160 to 0.182 V at ss, VREF
0.6 V). Servo pairs and followers of 4 um by 4 um cut the lower threshold's sigma from 5.0 to 2.6 mV but added
poles near 2 to 10 MHz at 0.25 uA, and vth_lo swung from 0.135 to 0.207 V. Both were reverted. Only the follower
sinks were lengthened (1 um by 13 um), which gives 4.7 mV. A follower smaller than its partner moved the edge
from 1.468 to 1.617 units, so the three followers stay equal.

2.15 Up edge out of its band
----------------------------

The up edge spreads from 1.412 to 1.668 units over 60 mismatch samples against its band of 1.5 to 1.6 (edges, tt,
ss and ff at VREF 0.6 and 0.9 V). DC sweeps on the corner models show why. Stacked replicas of any depth, width
or count drift 0.09 to 0.16 unit between VOUT 0.6 and 0.9 V and across corners. Single short replicas track the
residue device within 0.03 unit, but only at widths of 0.3 to 1 um, where the unit replica alone draws 46 to
173 uA at tt. Doubling the stacks and sinks left the lower threshold's sigma at 5.0 mV, because most of it comes
from the two servo amplifiers. The row needs another threshold generator and stays pending.

2.16 Comparator release from saturation
---------------------------------------

The loop latency of 4.9 was mostly the up comparator's release: about 4 ns in the loop, and 5.75, 6.95 and 6.0 ns
at tt, ss and ff for a 30 mV step back into the window on the extracted window (window_delay), with the second
stage's inputs coupled to its drain by 7.1 and 7.7 fF of drawn wiring. Each comparator is now sized on its own:

- preamp tails of 20 uA (dn) and 18 uA (up); input pairs of 24 um in 8 fingers at 0.2 um (dn) and 0.25 um (up),
  4.8 and 6 um2 a device for offset, short for a low gate voltage under the tail;
- triode loads of 1.6 um length (0.36 and 0.3 um wide), because the channel charge of the 3.2 um loads slowed the
  preamp;
- second stages on 22 and 20 uA with a 4 um by 0.13 um pair in weak inversion and a 0.75 um by 1 um mirror;
- clamps of 8 and 6 um, so the second stage rests near the inverter's trip instead of a full swing below it;
- inverters of 0.75 um over 2 and 1.5 um, output inverters of 1.5 over 1 um.

The layout takes the placement trial of 4.9 (each source column between its drain and gate columns, each
comparator's devices together with its long tails at the row ends) and runs the fast nets (preamp outputs, second
stage, mirror, inverter and hysteresis nodes) on Metal5 lanes over the inner rows instead of down to the Metal3
channel, with the Metal4 columns beside each fast pin left empty. DRC and LVS are clean.

Extracted window, window_delay at 30 mV, setting before 4.10: assertion 1.87 to 2.12 ns and release 1.75 to 2.44 ns
over tt, ss and ff and both VREF, against 4.6 to 7.0 ns before (release 1.75 to 2.46 ns with trtol 1, CI run of
commit de2b09b). Offset sigma (offset, 30 samples): upper 1.88, 1.79 and 2.21 mV, lower
2.31, 2.03 and 2.55 mV at tt, ss and ff (CI run of commit de2b09b; the same at ss and ff before 4.10). The window draws
100.7 uA at tt against 86.8 uA. Rows cmp_release_up and cmp_release_dn now hold each release at or under 3 ns at
every corner and VREF: half of the 6 ns stage delay row, leaving the rest for vctrl's return and the controller.

In reg (extracted core, the setting before 4.10) five of six runs then settled with one unit per request: droop at
VREF 0.9 V 91.5, 95.3 and 118.4 mV at tt, ss and ff, VOUT error at most 0.064 % at tt and ss and 0.55 % at ff,
iq 152.7 uA at tt, VREF 0.9 V. The sixth, tt at VREF 0.6 V, stopped in ngspice (4.10).

3 Shift register and controller
===============================

3.1 Stage delay too long when cold
----------------------------------

With the first code capacitors, code 10 gave 6.15 ns at ss, -40 C, over the 6 ns that keeps pace with the load
ramp at the smallest unit, because thresholds and logic are slower when cold. The code capacitors were scaled down
by about 10 %, giving 5.67 ns there (register bench).

3.2 Supply detector never low when hot
--------------------------------------

At ss and ff at 125 C, NMOS leakage beats the detector's weak PMOS load at every VIN, so the detector never reads
low. The clear latches are skewed toward reset and the timer capacitor is tied to vin, so the timer cannot expire
during the ramp and the clear then releases on the timer about 2 us after power-up.

3.3 Kickback on the delay bias
------------------------------

Four delay chains sharing one vbn diode ran 8 % faster than the register, because switching kicked the shared
vbn up. The stage delay bench gives each chain its own 2 uA diode and decoupling (3.10). In the regulator, vbn is
decoupled inside the window.

3.4 Time step stopped on vbn
----------------------------

ngspice stopped with a time step too small on vbn at every corner near the end of the lockout. 100 fF on vbn and
tighter gmin and abstol in the register bench cleared it. The root cause was not found.

3.5 Register bench too slow in one run
--------------------------------------

A single 5 us run of the register bench with a 1 ns maximum step took 5 to 9 minutes. It is split into a short
request run at a 2 ns maximum step and a power-up run at a coarser step. A run at reltol 1e-3 shortened the stage
delay by 7 %, so the request run keeps 1e-4.

3.6 Register stops traced to nodes without capacitance
------------------------------------------------------

With the solver knobs removed, the register bench stopped with a time step too small on vbn at ss (508 ns) and at
tt (431 ns), each time where the lockout timer's hold node crossed the threshold of the gate that reads it. The
waveforms saved up to the stop showed the inner nodes of the Schmitt trigger and of the NAND stacks swinging
fastest, two of them pushed 0.17 V below ground by gate coupling, with nothing on them but the devices' own
junctions. Neither trapezoidal integration, a second-order limit, cshunt nor a tenfold vbn capacitor moved the stop
by more than a nanosecond. A copy of the netlists with 0.5 fF on every inner net of the controller and the shift
stage ran through. Every inner net of the logic leaves now carries an estimated 0.5 fF route, which a drawn net of
a few micrometres has anyway. With these three changes the register bench runs through at tt, ss and ff. The stop
was not explained in full, because a resistor in place of the bench's bias current source, trapezoidal
integration or 5 fF on one node each also let the same run finish.

3.7 Slow inputs into plain inverters
------------------------------------

The supply detector, the release timer and the lockout timer each ramp slowly into an inverter. The lockout's hold
node falls at 2 uA, and the first register stop at ss fell where it crawled through the inverter's threshold.
These three inverters are now Schmitt triggers, so each decision snaps. The lockout grew from 21.4 to 27.2 ns at tt
and 29.1 ns at ss with the same gate load, so that load was cut from 3 um to 2.4 um of width.

3.8 Idle code loads floating
----------------------------

The delay cells' code capacitors are MOS gates whose channel is switched to ground by the code bit. With the bit
at 0 the channel node floated. A minimum PMOS now parks it at vin while the bit is 0, so the idle load is a
depleted gate and no node floats.

3.9 Register sequence at ff
---------------------------

At ff the register bench's first steady up request filled all 16 units before its dn request, so the lockout
figure read -31.8 ns. The first steady request is now 40 ns long, which stops at 11 to 12 units at every corner, and
the dn request that follows is 47 ns long so that the lockout after it ends before the second steady request.

3.10 Bench bias lighter than the window's
-----------------------------------------

With the clear inverted (the planted fault of the power-up clear), the power-up run of the register bench at ss
stopped with a time step too small on vbn at 3.46 us, where the release timer expired and all 16 stages switched at
once. The register and stage delay benches decoupled vbn with 100 fF, while the window holds vbn on its own 20 um
MIM (about 0.6 pF). Both benches now load vbn with 0.6 pF. The fault run then ends at every corner with 0 units
after the fill, and the stage delay stays within 0.02 ns (4.96, 5.92 and 4.84 ns at tt, ss and ff). The lockout
moved from 20.2 to 22.5 ns at tt and stayed at 24.2 and 21.7 ns at ss and ff (register bench, schematic leaves).
The kit's MIM model in the bench in place of the plain capacitor gave the same figures at the sign-off corners, but
the register run at the ss_passive_fast crossing then stopped at 128 ns during the supply ramp with no node moving,
so the bench keeps a plain capacitor of the MIM's value.

3.11 Schmitt triggers that snapped inside a long time step
-----------------------------------------------------------

With a 10 ns step limit in the powerup bench, ss sample 7 stopped with a time step too small at 3.53013 us (trial
outside CI, extracted core). Every node saved up to the stop shows the release timer's Schmitt trigger on its way to
trip: expiry rose at 5.5 mV/ns through 0.72 V, and the inner node x5 and the output expiryb, with every device on
them off, had been lifted by gate coupling to 17 and 7 mV above VIN. The step then landed in the snap. itl4 100,
newtrunc and gmin 1e-11 stopped at the same time. 2 fF or 5 fF on the inner nodes and the output in place of the
0.5 fF route let the run finish. With 2 fF the whole sign-off at its own 2 ns limit then stopped in the same
trigger at ff (powerup, sample 2, 3.11632 us) and in the lockout timer's (step, ff, VREF 0.9 V, 2.18057 us), and
both runs finish at 10 fF. The inner nodes and the output of all three Schmitt triggers (supply detector, release
timer and lockout timer) now carry 10 fF, which slows their snap to about a nanosecond. The lockout moved from
22.6 to 24.2 ns at tt (register bench, together with the clear of 4.16). The same loads did not make larger steps safe elsewhere (6.8), so the step
limit stays at 2 ns.

3.12 Register stop at the ff_cold crossing
------------------------------------------

At the ff_cold crossing (ff, 1.32 V, -40 C) the register bench stops in ngspice at 432.3 ns with a time step too
small on vbn, on commit 277b5d0 and on commit 65ada51 alike (make crossings, schematic leaves). The stop falls where
the lockout after the first steady up request ends and the controller takes the dn request that started at 413 ns.
The same deck with every node saved runs through, and over 428 to 436 ns its fastest nodes are the controller's
inner nets x27, x34, x25 and x26 and its outputs gob and enq, switching at up to 41 V/ns. The stop is not mended
and its cause is not found. The register rows at that crossing stand in signoff/pending.

4 Whole regulator
=================

4.1 Two units moved per request after a load release
----------------------------------------------------

In the first reg run (tt, VREF 0.9 V) the 15 to 5 mA release removed two units per request, and the code then
cycled N = 2, 0, 1, 2, 0 with a period of about 70 ns while VOUT swung from 0.73 to 0.98 V, until the simulator
stopped on a time step at 9.78 us. The loop latency, from a unit switching to en falling, was longer than one
stage delay because the first comparators took 4.3 to 7.5 ns to release against a stage delay of about 5 ns.
The comparators of the window's second cut (2.2 to 2.9 ns at 30 mV) and the split Ahuja capacitor of the OTA's
third cut (1.11) cure it: the step bench at tt, VREF 0.9 V moves exactly one unit with no reverse step and a loop
latency of 3.0 ns against a stage delay of 4.8 ns.

4.2 Lockout armed at no load
----------------------------

At no load the residue sits below the dn edge, so dn stands and en stayed high in the backward direction with no
unit to remove. When a load step then raised up, the lockout that en had armed held it off for another 13 ns and
VOUT drooped further. The controller now takes the states of unit 0 and unit 15 (g0 and g15): a dn request with
unit 0 off, or an up request with unit 15 on, neither raises en nor arms the lockout.

4.3 Time-step stops in ngspice
------------------------------

With VIN fed through 0.2 Ohm, ngspice stopped with a time step too small ("trouble with node vin") when the up
comparator fired and the first unit switched, in the reg runs at tt (6.029 us at VREF 0.9 V), and the register
bench stopped the same way on vbn. Raising itl4, limiting the integration order, tighter vntol and abstol, the
trapezoidal method, 1 nF on vin and a 1 ns maximum step each moved the stop or kept it. One cause was found: the
delay cells' switched MOS capacitors leave their drain-source node floating while the code bit is 0, and 1 GOhm
from those four nodes to ground let the register bench finish at tt. The benches now use a shunt of 1e10 Ohm on
every node (ngspice's rshunt, 1e9 Ohm in the register bench) and feed the supply through 1 mOhm, with which the
reg runs at tt finished. Some runs at other corners still stop, and those rows stand in the pending list with the
time of the stop. The supply's own impedance is not covered by a row.

4.4 Register bench sequence after the request qualification
-----------------------------------------------------------

Once the controller stopped raising en for an up request with unit 15 on (4.2), en fell as soon as the register
filled, about 40 ns before the bench's dn request, so the lockout figure read -60 ns. The bench now ends its first
steady up short of full, raises dn 3 ns later, and fills the register in a second steady up. Its thermometer-order
check also starts after the 200 ns supply ramp, because at VIN near 0.6 V on that ramp every pre-driver briefly
read low. Power-up with the specification's 2 us ramp is judged by the powerup bench.
At ff the first steady up still fills all 16 units before the dn request (stage delay 4.76 ns), so the lockout
figure there reads -31.8 ns. The sequence needs a shorter first request at the fast corner.

4.5 Stops at the load steps with a realistic supply
---------------------------------------------------

The regulator benches now share one stimulus with the supply fed through 0.2 Ohm and 1 nF of decoupling. With a
1 nH feed in addition, five of six reg runs stopped with a time step too small between 6.02 and 6.09 us, at the
first unit handover after the 0 to 15 mA step, and ngspice named the node between the resistor and the inductor.
Without the inductor the same runs passed that point, so the feed is resistive. Stops remain at the 15 to 5 mA
release at ss and ff, VREF 0.6 V (9.05 and 9.03 us), and their waveforms show the next item.

4.6 Two units removed per request at the load release
-----------------------------------------------------

At ss, VREF 0.6 V the 15 to 5 mA release raised VOUT by 48 mV, and the controller removed two units 7 ns apart,
because dn still stood when the next stage delay ran out while the OTA was still slewing vctrl back into the
window. VOUT then fell to 34 mV under VREF and the loop rang until the run stopped at 9.05 us (reg, schematic with
the extracted core). The step bench covers the forward direction only, so no row caught it before.

4.7 Simulator settings tried against the stops
----------------------------------------------

Each trial below ran reg and step at tt, ss and ff with both VREF on the same netlists (extracted core), with one
setting changed for every bench. None finished every run, so the setting stays at gear, reltol 1e-4 and a 1e10 Ohm
shunt on every node, which the window's operating points at ss need (1.19).

.. list-table::
   :header-rows: 1

   * - Setting
     - reg runs stopped
     - Note
   * - gear, reltol 1e-4, shunt, 0.2 Ohm and 1 nH feed
     - 5 of 6, at 6.02 to 6.09 us
     - the first unit handover after the 0 to 15 mA step
   * - the same with a resistive feed
     - 4 of 6
     - tt, VREF 0.9 V at 13.05 us, ss and ff at VREF 0.6 V near 9.04 us
   * - KLU
     - 6 of 6, at 6.36 to 6.94 us
     -
   * - chgtol 1e-13
     - 6 of 6
     - it had let one tt run finish
   * - abstol 1e-10
     - tt and ff at VREF 0.6 V near 6.07 us
     - the other runs were ended before they finished
   * - first-order gear (maxord 1)
     - none stopped in 20 minutes, none finished
     - about four times slower than the bench's time limit allows
   * - pre-drivers five times weaker (1 ns gate edges)
     - ss and ff, 3 of 6 by 6.75 us
     - dropped

Every stop fell at a decision of a comparator, a Schmitt trigger or a unit handover, and ngspice named the supply
or the delay bias, the nodes that carry the most device terminals. These trials did not find the cause; note 4.8
gives it. The rows that these runs judge stand in the pending list.

4.8 Comparators slowed by the drawn wiring: the switched loop oscillated
-----------------------------------------------------------------------

The reg stops of 4.5 to 4.7 were the end of an oscillation, not a simulator fault. Waveforms of reg at tt, VREF
0.6 V (every node saved from 5.9 us) show that after the 0 to 15 mA step up stood for 14 ns after the first unit
switched, so en stayed high and the register added three more units at the stage delay (4.7 ns each). VOUT rose to
0.85 V, dn then removed units in the same way, and VOUT swung between 0.32 and 0.85 V with a period near 80 ns
until the run stopped at 6.31 us. The loop latency, from a unit switching to en falling, was 13.6 ns: 2.8 ns for
vctrl to cross the lower threshold, 9 ns in the comparator and 1.3 ns in the controller, against the stage delay of
4.95 ns that it must undercut (architecture, Budgets).

The comparator delay for a 30 mV overdrive step (window_delay bench) was 2.4 to 3.2 ns on the schematic and 8.6 to
14.0 ns on the extracted window. The drawn wiring put 20 to 37 fF on the second-stage output and the inverter
node, with 4.7 fF of coupling between them, which the inverter's gain multiplies, and the second stage ran on 6 uA
with a 0.15 um PMOS in the inverter. The up comparator's NMOS lay in the middle of the lower row while its PMOS lay
at the right end of the upper row.

Fix: the up comparator's NMOS moved under its PMOS at the right end of the lower row (second-stage node 37 to
20 fF), the preamp tail doubled to 16 uA with loads of twice the width (same gain), the second-stage tail tripled
to 18 uA with a mirror of three times the width, and the inverter after the second stage given a 0.5 um PMOS and
a 1 um NMOS. The extracted delay is now 4.6 to 7.0 ns over tt, ss and ff and both VREF. reg at tt then ran
through at both VREF with no switching on the plateaus (figures in the README), and the quiescent current rose
from 97.5 to 138 uA at tt (limit 160 uA). The latency is still longer than the stage delay, so a fast step still
adds units in bursts; at ss, VREF 0.6 V the run settled at 6 units and then stopped in ngspice at 6.27 us with
vctrl 0.162 V, just under the lower threshold, where a slow input meets the comparator (3.6). Every node saved
over the last 57 ns before that stop shows the up comparator in its regenerative edge: its second-stage node rising
from 0.19 to 0.61 V and the inverter node falling from 1.08 to 0.56 V, while the hysteresis switch's drain crossed
its source. With 20 fF added on both hysteresis nodes the run passed that point and stopped at 7.98 us after 19
minutes; with the hysteresis current cut tenfold it had not finished after 20 minutes. Neither is taken.

At ff, VREF 0.6 V (every node saved from 5.95 us) the loop settles into a cycle of about 50 ns: an up request adds
two units because up falls 4.5 ns after the first unit switches, against a stage delay of 4.83 ns; VOUT rises
127 mV, dn waits out the lockout, and then removes two units because vctrl stands at 1.16 V, far above the upper
threshold (0.78 V), and needs 7 ns to return; VOUT then falls 190 mV and the cycle repeats. The loop latency at
ss and ff needs a faster comparator or a shorter path for vctrl back into the window; both remain open.

4.9 Loop latency against the stage delay
----------------------------------------

Every node of reg at tt, VREF 0.9 V was saved from 5.95 us on an extracted core with the window placement trial
below. During the 0 to 15 mA ramp each up request moved two units, the second one stage delay (4.6 ns) after the
first, because the request fell only 7.6 ns after the first unit switched. Of that, vctrl took about 3.5 ns to
climb back across the lower threshold, since VOUT recovered to within a few millivolts of VREF and the residue loop
then moved vctrl at 10 to 30 mV/ns. The up comparator took about 4 ns to release, because its overdrive stayed
under 10 mV and its preamp and second stage sat deep in saturation (preamp outputs 0.43 and 0.09 V, second-stage
node 1.0 V on the 1.2 V supply). The controller took 0.6 ns. At ff, VREF 0.9 V the latency was 4.0 to 4.4 ns
against a stage delay of 4.3 ns in the regulator. The stage delay cannot grow, because the project's stage delay row
holds it at or under 6 ns at ss, where it is 5.92 ns.

The window placement trial placed every MOS's source column between its drain and gate columns and drew each
comparator's pair, second stage and inverters side by side with the long tail devices at the row ends. The
coupling from each input of the up comparator's second stage to its drain fell from 7.1 and 7.7 fF to under
0.8 fF, and the window_delay figures (30 mV overdrive, extracted) fell from 5.75, 6.95 and 6.0 ns to 4.0, 4.7 and
4.3 ns for the up release at tt, ss and ff. DRC and LVS stayed clean and the offset sigma stayed at 1.6 to
2.0 mV. In reg, ff at VREF 0.6 V then settled (droop 118.1 mV, error 0.55 %) and the droop at ss, VREF 0.9 V fell
from 118.4 to 107.1 mV, but tt stopped in ngspice at both VREF (6.13 us at 0.9 V, where the lockout ended while dn
waited, and 13.02 us at 0.6 V), as did ff at 0.9 V (6.30 us) and ss at 0.6 V (6.65 us), each after two-unit steps.
The trial was not taken, because regulates_tt and iq, met at tt with the committed placement, gave no value.

Two other trials did not help. An ideal capacitor of 150 or 300 fF from VOUT to vctrl, added to the extracted
netlist, left the two-unit steps at tt with a latency of 7.1 to 7.6 ns. A first-step hold-off in the controller was
reviewed and not built, because it would cost the droop limit at ss (design review, section 2). Closing the case
needs comparators about twice as fast from saturation together with a faster return of vctrl.
The comparator rework of 2.16 took the release under 2.5 ns, and the step bench at tt now measures a loop latency
of 2.99 and 3.00 ns at VREF 0.6 and 0.9 V against the stage delay of 4.96 ns, with one unit per request.

4.10 Time steps taken into a regenerative edge
----------------------------------------------

With the comparators of 2.16, reg at tt, VREF 0.6 V stopped in ngspice at 9.1014 us. Every node saved from 8.95 us
shows a clean loop: after the 15 to 5 mA release dn removed one unit at 9047 ns and one at 9080 ns, and the stop
fell where the lockout's hold node, falling at 37 mV/ns, entered its Schmitt trigger. The time steps before the stop
were 2 ns (the bench's limit) until the edge began, then 0.2 to 0.8 ns, then the collapse. The offset bench stopped
the same way at tt, sample 7 (2.4037 us), in the dn comparator's release with vctrl ramping at 50 mV/us. With one
change below (2 fF on the Schmitt trigger's nodes) reg stopped instead at 6.0333 us, inside the up comparator's
decision, with 1.7 ns steps while vctrl fell at 24 mV/ns. The outcome moved with any small change, which marks the
step control rather than the circuit:

.. list-table::
   :header-rows: 1

   * - Change (one at a time, same netlists)
     - reg, tt, VREF 0.6 V
     - offset, tt, sample 7
     - powerup, ss, sample 2
   * - none (gear, reltol 1e-4, rshunt 1e10)
     - stop at 9.1014 us
     - stop at 2.4037 us
     - passes
   * - 2 fF instead of 0.5 fF on the Schmitt trigger's inner nodes, or on its output
     - stop at 6.0333 us
     -
     -
   * - 20 fF on both hysteresis source nodes of the window
     - passes
     - passes
     -
   * - 5 fF on both inverter nodes of the window
     -
     - passes
     -
   * - itl4 50
     - stop at 9.1014 us; with the 2 fF change, stop at 6.0333 us
     -
     -
   * - trtol 3
     - passes, also with the 2 fF change; about 1.15 times the run time
     - passes
     - stop at 3.5406 us, where the release timer's node enters its Schmitt trigger
   * - trtol 1
     - passes, also with the 2 fF change; about 1.5 times the run time
     - passes
     - passes

The reg runs of this table ended at 9.2 us, and the offset runs with added capacitance at 2.45 us; the other runs
ran their whole bench. ngspice's default trtol of 7 lets gear take a step seven times longer than its
truncation-error estimate allows, so a 2 ns step can land inside an edge that regenerates in well under a
nanosecond, and Newton's method then fails at every smaller step too. trtol 1 takes the estimate as it is. The
setting for every bench is now gear, reltol 1e-4, rshunt 1e10 and trtol 1, in signoff/lovtrak.toml and
signoff/core.toml alike. The time limits of reg (30 minutes), step and powerup_slow (20 minutes each) grew with the
run time.

On the same netlists (extracted core) every tt figure of the new setting (CI run of commit de2b09b) lies within
0.64 % of the old setting's (runs outside CI on the same netlists): droop at VREF 0.9 V 92.07 against 91.48 mV (0.64 %),
comparator release 1.81 to 1.92 against 1.80 to 1.91 ns (at most 0.45 %), lockout 22.571 against 22.546 ns, stage
delay 4.964 against 4.962 ns, and start-up, iq, VOUT errors, ripple, phase margins, edges, OTA offset, power-up and
the step at VREF 0.9 V within 0.05 %. The runs that stopped with the old setting (reg and step at tt, VREF 0.6 V,
offset at tt, sample 7) have no old figure to compare. With trtol 1 reg at tt gives 0.618 and 0.061 % VOUT error,
88.5 mV droop at VREF 0.6 V and iq 153.2 and 152.7 uA, and the offset sigma at tt is 1.883 and 2.312 mV.

At tt, VREF 0.6 V the 15 mA plateau now holds three units with vctrl at 0.264 V, 19 mV above the lower threshold,
where the residue loop's gain is about 44 dB (0.59 V of vctrl over 3.7 mV), so VOUT sits 3.7 mV under VREF (0.62 %,
against 2 %). The old comparators added units in bursts, which left vctrl higher and VOUT within 0.03 %.

4.11 Left open after the comparator rework
------------------------------------------

Step at ss, VREF 0.6 V (extracted core, every node saved from 3.85 us). The bench's base load of 1.1 units parks
vctrl at 0.2405 V with no unit on. Two microseconds after the 2 us input ramp the lower threshold's servo is still
settling: vth_lo climbs from 0.177 V at 3.85 us to 0.242 V at 3.94 us and crosses vctrl, so the up edge then lies
under the load. up adds unit 0, VOUT rises from 0.599 to 0.695 V, dn takes the unit back at 3.97 us, VOUT falls to
0.564 V and up fires again at 3.985 us. With trtol 3 ngspice stopped at 3.993 us where the lockout's hold node
entered its Schmitt trigger. With trtol 1 (CI run of commit de2b09b, 16 minutes) the run goes on: unit 0 cycles on
and off, twice with a second unit, from 3.61 to 4.26 us with VOUT between 0.558 and 0.866 V, then the loop rests at
0 units, and the half-unit step at 5 us moves 1 unit with no reverse step and a loop latency of 4.0 ns. The step
rows are met at every corner, but no row judges that cycle, which stands in the pending list as settling_cycle. The
cause is the up edge (2.15) together with the servo's settling at ss, not the comparators.

Slow power-up. The project's powerup_slow_off row was judged at ss alone, on the reasoning that the clear detector
is slowest there. Runs of powerup_slow at tt and ff show the opposite case. At tt the clear detector releases at VIN
0.756 V, 12.6 us into the 20 us ramp and under VREF 0.9 V, so the loop is in dropout and turns all 16 units on (run
with the old setting; with trtol 3 the run stops at 12.58 us). At ff no release of the clear is found and 16 units
come on. At ss no unit comes on and the clear releases at VIN 1.015 V. The row is now judged at every corner and
stands in the pending list; powerup_slow_load stays at ss, because it counts units, which are smallest there.

4.12 Start-up under load: window replicas referenced to VREF
------------------------------------------------------------

The cycle of 4.11 was read again in the step bench at ss, VREF 0.6 V with every threshold node saved to 4.6 us
(extracted core). The bench's 1.1-unit load holds VOUT at -0.82 V through the junctions until the OTA's start-up
hold lets vctrl go at 2.8 us, and VOUT reaches 0.6 V at 3.55 us. The window's replica drains were servoed to VOUT,
so both thresholds first settled to that negative VOUT and then had to settle again once VOUT arrived. The two
servos are underdamped. An AC break of each loop on the schematic window gives a phase margin of 28 and 12 degrees
at ss for the unit-replica and lower-threshold servos, 40 and 17 at tt, and 56 and 27 at ff. After a 10 mV step of
the sensed voltage they overshoot by about 60 %. With the clear held asserted (a trial netlist) vth_lo swung from
0.13 to 0.30 V around its final 0.17 V and came within 5 mV only about 1.7 us after VOUT arrived. The clear
released when up first fell, as VOUT arrived, so the up edge lay under the load and unit 0 cycled.

The window's sense pin (now named vref) is tied to VREF at the top level instead of VOUT. VREF is present from the
start, so the replicas settle during the input ramp, and the thresholds no longer move with droops and unit
handovers. At ss, VREF 0.6 V vth_lo is within 12 mV of its final value by 3.2 us (trial run with every threshold
node saved), and in the CI run of commit 6bdea91 the clear releases at 3.61 us, no unit switches before the step,
and VOUT stays within 1.61 % of VREF once it has entered the 2 % band (step bench on the extracted core, design
review section 4). At ff, VREF 0.9 V the start still fails (design review, section 6). The replicas now see VIN - VREF where the pass devices see
VIN - VOUT. The two differ by the regulation error, under 0.62 % (6 mV at most), which moves an edge by under 0.01
unit. The droop printed at ss, VREF 0.6 V (the row is at VREF 0.9 V) moved from 129.5 to 139.0 mV between the
CI runs of commits de2b09b and 6bdea91, which also differ by the sink change of 4.15.

Trials that were not taken:

- Miller capacitors four times larger in both servos (0.6 to 2.4 pF and 0.1 to 0.4 pF) remove the overshoot at
  tt, ss and ff, but slew the servos four times slower. With VOUT still as the reference and the load of the next
  trial, the step bench at ss, VREF 0.6 V released the clear at 3.65 us with vth_lo at 0.26 V and rising, up
  fired, and ngspice stopped with a time step too small at 3.72 us ("trouble with node vin") in the cycle that
  followed. With the bench's own load it stopped the same way at 4.70 us. Both stops fell inside that cycle of
  unit handovers, which the VREF reference removes.
- A load that falls to zero below 50 mV of VOUT keeps VOUT at 0 V instead of -0.82 V before the OTA starts. The
  cycle remained (vth_lo 0.11 to 0.28 V until 4.6 us), so the bench keeps its ideal load.
- A settle hold of about 1.7 us after up first falls, with a longer backstop timer, was reviewed and not built,
  because it holds the register cleared against a load that arrives during the hold (design review, section 3).

The servos' own phase margin is not changed and no row judges it, so it stands in the pending list as
servo_stability.

4.13 Slow power-up judged while the clear holds
-----------------------------------------------

The powerup_slow_off row counted every unit on during the 20 us ramp. Once the clear releases with VIN under VREF
the loop is in dropout and turns every unit on, which is what a regulator must do there, so the row judged the
dropout and not the power-up state (design review, section 5). It now counts units on while the clear holds, with
the gates read as logic levels once VIN is above 0.6 V, and two rows follow the release at every corner: VOUT at
most 5 % over VREF during and after the ramp (powerup_slow_overshoot), and the 5 mA load served within 2 % at the
end (powerup_slow_served). The release is the last fall of the clear below VIN/2 after it has been asserted with
VIN above 0.4 V. A run in which it is not found fails. At ff the detector leaks and the clear releases on its timer
at VIN 0.526 V (7.97 us). No unit is on before that, VOUT peaks 1.15 % over VREF as the loop leaves dropout, and
the load is served within 0.36 % (powerup_slow at ff, extracted core, CI run of commit 6bdea91). At tt and ss the
peaks are 3.85 and 3.48 % and the releases come at VIN 0.755 and 1.016 V.

4.14 Figures read from the simulator's points
---------------------------------------------

The regulator benches wrote their waveforms through ngspice's linearize onto a 1 to 20 ns grid, so an extreme
between grid points was lost. At ff, VREF 0.9 V the simulator's points gave a droop of 119.95 mV where the 1 ns
grid gave 119.29 mV. The reg, step, powerup and powerup_slow decks now write the simulator's own points, and the
measurements take means by the trapezoid rule and extremes and crossings from those points. A test feeds a dip of
0.2 ns between points of a 1 ns grid and checks that the droop reads it.

4.15 Droop at ff with the OTA on its top rail
---------------------------------------------

On the simulator's points the droop at ff, VREF 0.9 V was 119.94 mV, and 120.09 mV once the window was referenced
to VREF (4.12), against the 120 mV limit. The waveforms of the two runs differ by under 0.2 mV, so the design had no
margin. At no load at ff the residue's leakage at the highest vctrl the OTA can reach (VIN - 0.174 V) exceeded the
10 uA minimum-load sink, VOUT sat 1.8 mV over VREF with the OTA against its top rail, and the OTA first had to leave
that rail before vctrl could fall. Extra sink current taken from VOUT (an ideal source in a trial netlist) gave a
droop of 114.4, 111.2 and 99.7 mV for 3, 5 and 15 uA. The minimum-load sink is now 12 uA (12 fingers against 10,
2.4 times ibias), which gives 114.8 mV at ff, VREF 0.9 V and 155.8 uA at tt (reg on the extracted core, CI run of
commit 6bdea91), about 3 uA more than before.

With 13 fingers ngspice stopped at 9.0514 us in the same run, 22 ns after the first unit was removed at the 15 to 5
mA release. Every node saved to the stop shows the lockout timer's hold node falling at 40 mV/ns into its Schmitt
trigger, after time steps of 1 to 1.5 ns, the same event as in 4.10. Runs with 12 and 14 fingers passed that point.
The stop is a time step taken into a regenerative edge and is not explained further.

4.16 Clear held until the thresholds are valid
----------------------------------------------

At ff, VREF 0.9 V the first fall of up released the clear at 1.37 us, as VOUT arrived, while the window's servos
were still slewing (design review, section 6). The clear now waits for the servos themselves. Each servo is a
five-transistor amplifier on a 0.5 uA tail, and it holds its replica drain at VREF only while both halves of its
input pair conduct. While it slews, or while its tail is starved, the left half carries next to nothing. While VIN
is too low for the replica but not for the pair, the left half carries the whole tail.

The window brings out vbp and the gates of both servo mirrors (unit_mirror, low_mirror) as ports, and the
controller reads VREF. In the controller one copy of each mirror device carries the current of the left half. A
PMOS mirror repeats that current into two nodes, where NMOS mirrors sink 15 % and 90 % of the tail, taken from
PMOS sources on vbp. Above 15 % the servo is fed, and under 90 % it is not short. The 90 % source runs through a
copy of the servo pair's reference half, driven by a follower of VREF of its own, so that it loses headroom at the
same VIN as the servo tails. Without that device a starved tail, all of it in the left half, read as shared at ff
from VIN 0.66 to 1.06 V (window and controller alone, schematic, 2 us ramp). On ref_shift itself the copy fed back
into both servos and cost the lower one 4 degrees of phase margin at ss.

The signal valid is asserted when both servos are fed and neither is short, and the supply detector reads VIN up.
Every gate on that path is skewed toward not valid. While valid is low the timer node is precharged to VIN through
a PMOS switch, the two latches of the first-fall path are held reset and the clear is forced, so every loss of
valid re-arms the clear. Once valid is asserted the clear releases on the first fall of up or when the timer
expires. The timer capacitor is 14 by 14 um instead of 20 by 20 um, and the timer runs 0.75 us at ff and 0.84 to
0.88 us at tt and ss from valid. That covers the ringing left once both tails are shared. When valid rises, vth_lo
is still 16 mV (ff, VREF 0.9 V) and 37 mV (ss, VREF 0.6 V) from its final value, and from the release on it stays
within 0.1 and 8 mV (window and controller alone). The supply detector, which still leaks at 125 C, is kept as an
extra condition only. The servo state alone reads not valid while VIN is low, at 125 C too.

Two other detectors were tried. A test of the servo outputs against their rails cannot work, because the outputs
are never at a rail during the ramp. sink_gate is pulled up through its 0.6 pF Miller capacitor by the rising
replica drain (0.13 V at VIN 0.66 V, ff), and vth_lo settles at 0.17 V at ss, VREF 0.6 V. Copies of the mirror
devices at a quarter to a tenth of their area load the mirror nodes less, but they read 0.13 to 1.37 of the left
half over the corners (0.5 V on the drain, schematic window), so no 90 % threshold fits every corner.

The copies load the servo mirror nodes, which set the servos' second pole. The table gives each servo's phase
margin from an AC break of its loop on the schematic window at VREF 0.6 V, alone and with the controller attached.
The lower servo loses up to 1.2 degrees and stays far below 45 degrees, as before (pending servo_stability).

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit-replica servo, alone / with controller (deg)
     - Lower-threshold servo, alone / with controller (deg)
   * - ss
     - 27.5 / 26.7
     - 11.6 / 10.9
   * - tt
     - 40.3 / 40.0
     - 17.3 / 16.4
   * - ff
     - 55.7 / 55.8
     - 27.0 / 25.9

The detector draws about 2 uA at no load: the left-half current of each servo in its copy and in the 15 % branch,
the two tail fractions, and the follower.

The step bench now starts cleanly at every corner and VREF. The table gives its figures on the extracted core (runs
outside CI, one at each point). The row figure includes the point at which VOUT enters the 2 % band, so it lies
near 2 % wherever VOUT enters the band from below. The last column leaves out the first 100 ns after the entry.

.. list-table::
   :header-rows: 1

   * - Corner, VREF
     - Release (us)
     - start_excursion (%)
     - start_turn_offs
     - From 100 ns after entry (%)
   * - tt, 0.6 V
     - 3.586
     - 1.830
     - 0
     - 0.144
   * - tt, 0.9 V
     - 3.463
     - 1.579
     - 0
     - 0.046
   * - ss, 0.6 V
     - 3.526
     - 1.827
     - 0
     - 0.089
   * - ss, 0.9 V
     - 3.449
     - 1.608
     - 0
     - 0.029
   * - ff, 0.6 V
     - 3.817
     - 1.988
     - 0
     - 0.649
   * - ff, 0.9 V
     - 3.686
     - 1.975
     - 0
     - 0.324

Every step run moves one unit with no reverse step after the half-unit step at 5 us. Two mismatch samples each at
ff, VREF 0.9 V and at ss, both VREF, give 1.37 to 1.99 %, releases at 3.38 to 3.69 us and no turn-off. On the
powerup bench (VREF at 0, two samples at each corner) no unit comes on, and the clear releases at 3.60 to 3.68 us
at tt, 3.52 to 3.61 us at ss and 3.76 to 3.83 us at ff. With VREF at 0 both inputs of each servo pair sit at
ground, so the pairs share their tails and the release still comes. On the 20 us ramp the release now waits until VIN exceeds VREF by the
servos' headroom. The table gives the figures of powerup_slow on the extracted core, with the release before the
change in the last column.

.. list-table::
   :header-rows: 1

   * - Corner
     - Units on while cleared
     - Overshoot (%)
     - Error at 5 mA (%)
     - VIN at release (V)
     - VIN at release before (V)
   * - tt
     - 0
     - 3.869
     - 0.062
     - 1.157
     - 0.755
   * - ss
     - 0
     - 3.482
     - 0.004
     - 1.080
     - 1.016
   * - ff
     - 0
     - 1.146
     - 0.362
     - 1.217
     - 0.526

At ss the release comes 0.71 us after the end of the ramp, and the 5 mA load at 22 us still finds 4 units. At tt,
VREF 0.9 V reg gives 158.4 uA of quiescent current (155.8 before) and a droop of 89.54 mV (89.5 before), and the
register bench still meets its rows, with the clear released 0.9 ns after the fall of up.

The whole regulator was also run on a 100 us ramp at VREF 0.6 V under 1.1 units from the start, outside any bench
(extracted core, 20 ns step limit). At ss, -40 C valid rises at VIN 0.917 V and the clear releases at 85.81 us and
VIN 0.926 V, with no unit on before. VOUT then sits at 0.572 V in dropout, so up adds two units, VOUT rises to
0.745 V (24 % over VREF), and five turn-offs follow before VOUT settles at 86.1 us. After the ramp VOUT is within
0.09 % of VREF. The excursion comes from the switched loop leaving dropout, not from the thresholds, which are within
about 20 mV then. At ff, 125 C ngspice stopped at 58.236 us with a time step too small on vin, 0.67 us after valid
rose at VIN 0.759 V, where the release timer expires. The bench's ideal load then holds VOUT at -0.75 V through the
junctions, because the residue cannot carry 1.1 units at that VIN. Without the load the same run passes the expiry
and releases at 58.18 us and VIN 0.768 V. The stop is a time step taken into the timer's Schmitt trigger (4.10,
6.5) with that load on VOUT, and it is not mended yet.

The first powerup_slow run at ff failed its measurement with time not increasing. At 18.0656 us the timer's
expiry node rose into its Schmitt trigger and ngspice took steps of 0.4 ps, which seven digits could not tell
apart. The reg, step, powerup and powerup_slow decks now write ten digits.

Runs of the window and controller alone (schematic, no load) show the cases of the review that no bench covers
yet. On a 100 us ramp at ff, 125 C and VREF 0.6 V, and at ss, 125 C and VREF 0.9 V, the supply detector reads VIN
up from the start, but valid stays low until VIN reaches 0.76 and 1.03 V, and the clear releases 0.69 and 0.94 us
later. A dip of VIN at ss, -40 C, VREF 0.9 V from 1.08 to 0.95 V and back over 1 us drops valid at 1.045 V and
asserts the clear within 1 ns, and the clear releases again 1.18 us after VIN has returned. On the 2 us ramp at
ff, VREF 0.9 V valid pulses for 8 ns at VIN 1.03 V while the unit servo passes from short to slewing, because its
pair goes through balance on the way. The pulse is far shorter than the timer, and its fall precharges the timer
again.

5 Drawn core
============

5.1 Metal1 spacing on narrow single fingers
-------------------------------------------

The first window cut had 16 errors of rule M1.b in the kit's KLayout deck, because the device generator's gate
strap runs over the contact metal only 0.145 to 0.17 um away on fingers of 0.15 and 0.22 um. Single fingers are now
generated without the strap and reach a strap 0.3 um above through a short piece of Metal1.

5.2 MIM top plate left open
---------------------------

LVS of the window found 129 nets against 128, with the top plate of one cap_cmim alone on its net. Its slot had
been widened, and the TopMetal1 tab landed 13 um from the plate. A TopMetal1 strap now runs from the plate's centre
to the tab, and a Metal5 strap runs along the bottom plate's edge.

5.3 TopMetal1 notch between capacitors
--------------------------------------

One TM1.b error appeared between a tab and its plate. The strap now runs flush with the plate's TopMetal1 edge, and
capacitors sit 4 um apart, so neighbouring tabs stay 1.64 um apart.

5.4 Capacitor size clamped by the generator
-------------------------------------------

Magic's cap_cmim generator limits width and length to 30 um and goes on with a warning. The script passes a
75 um limit, which rule MIM.g allows, so the 60 um Ahuja capacitor is drawn at its size.

5.5 Wiring capacitance of the first cut
---------------------------------------

Tracks of 0.3 um on a 0.6 um pitch gave 1102 fF of wiring in the OTA and 931 fF in the window, and the phase
margin at tt, VREF 0.6 V fell from 48.1 degrees on the schematic to 45.3 degrees extracted (earlier OTA cut). Tracks
of 0.2 um on a 0.8 um pitch and the comparator pairs side by side gave 955 and 712 fF and 46.2 degrees. The final
cells carry 1034 and 829 fF.


6 Sign-off time
===============

The first whole sign-off on the extracted core took about 16,200 s of ngspice CPU, and the whole of CI must fit in
7,200 s. The benches below now simulate less and judge the same rows. Each gives its old and new figures side by
side at tt on the same netlists and seeds (extracted core).

6.1 Offsets by DC sweeps
------------------------

The offset bench ramped vctrl at 50 mV/us through each threshold in a 5.9 us transient (about 15 s a run, 270 runs
over lovtrak.toml, core.toml and the planted fault). It now runs one DC sweep of 356 points with vctrl carried on
the threshold node under test: 5.5 mV steps out to 30 mV and 0.2 mV steps within 8 mV of each threshold, up and
back across vth_hi and down and back across vth_lo. Each point starts from the last, so the comparators keep their
state through the hysteresis. A trip outside its fine window is swept again around its coarse trips, and a trip
that is still not found leaves its measure failed and the run void. Newton fails at about one decision in eight at
tt and one in four at ff, and ngspice then solves that point again by gmin stepping, so a run takes 2.6 to 11 s
(mean 4.2 s at tt, 4.3 s at ss, 3.8 s at ff) against 14.2, 15.5 and 12.2 s. In a few runs the fallback goes through
gmin and source stepping to ngspice's transient operating point, and signoff notes that a node may then be
unsettled. The sigmas below agree with the ramp's within 0.2 %, so no trip was read from such a point.

.. list-table::
   :header-rows: 1

   * - Figure at tt, 30 samples
     - Ramp
     - DC sweep
   * - Upper-edge offset sigma (mV)
     - 1.8829
     - 1.8794
   * - Lower-edge offset sigma (mV)
     - 2.3120
     - 2.3105
   * - Sample 1, upper / lower offset (mV)
     - -0.800 / -2.847
     - -0.899 / -2.800

Each offset moves by about 0.07 mV on average, because the ramp read every trip late by the comparator's decision
time (0.23 to 0.51 mV at 50 mV/us) and the rising and falling delays differ. The DC readings also carry 0.1 mV of
step quantization. The hysteresis figures are now static (0.6 to 0.8 mV at tt) where the ramp added both decision
delays to them (1.23 to 1.67 mV).

6.2 Edges by a DC sweep of the load
-----------------------------------

The edges bench drove the residue loop through a 10 us load triangle at a 2 ns maximum step (about 44 s a run, 60
runs). It now sweeps the load by DC with the loop closed: 0.01 unit steps up to 0.1 unit, 0.0025 unit steps through
the bands where the dn edge (0.1 to 0.4 unit) and the up edge (1.3 to 1.8 units) can lie, and 0.05 unit jumps
between them, up and back. The load in units is read at each trip from the current of a 0 V source in series with
it. A trip outside its band leaves its measure failed. A run takes 9 to 12 s (up to 33 s at ss, VREF 0.6 V, where
Newton fails at about half of the releases and ngspice falls back to gmin stepping) against 43 to 45 s. At tt, over
10 samples at each VREF, the edges agree with the triangle's within 0.39 % (dn, one step) and 0.07 % (up), for
example sample 1 at VREF 0.6 V: dn 0.26917 and 0.26998, up 1.63668 and 1.63750 units.

6.3 Shorter step run
--------------------

The step bench applies its half-unit step at 5 us and ran to 8 us. The unit moves within 60 ns of the step and the
lockout and the residue's settling after it take under 0.5 us, so the run now ends at 6.5 us. The start under the
base load is judged before the step (design notes 4.12).

6.4 Loop bench without repeated operating points
------------------------------------------------

In this circuit every operating point starts from scratch and needs gmin stepping (about 1,000 iterations, 2.5 s
at tt), and the loop bench solved each held point twice, once by op and again inside ac. It now runs ac alone at
each visited point and reads the operating point back from the replicas' device state (residue and unit currents,
vctrl, VOUT, and vfb through a third replica). The retry of a failed point is dropped, because ngspice starts a
repeated op from scratch and met the same failure. A gap between vfb and VOUT still counts as a failed point. The
AC grid is unchanged. On the same netlists every margin is identical and every printed figure agrees within
4.2e-4. The six runs took 450 s of CPU against 636 s (tt 56.7 and 60.7 s, ss 96.0 and 126.2 s, ff 47.9 and 62.2 s
at VREF 0.6 and 0.9 V, on a loaded machine).

.. list-table::
   :header-rows: 1

   * - Corner, VREF
     - Phase margin, 0.5 to 15 mA (deg)
     - Crossover (MHz)
     - Phase margin at no load (deg)
   * - tt, 0.6 V
     - 61.41
     - 12.55
     - 81.65
   * - tt, 0.9 V
     - 73.49
     - 9.34
     - 78.21

6.5 Power-up run that follows the release
-----------------------------------------

The powerup bench ran 5 us at a 2 ns maximum step. It now pauses where the clear falls under VIN/2 and ends 1 us
after the release, which is 3.97 to 4.79 us over the 30 runs. If the clear has not stayed released for 1 us before
the 10 us bound, no waveform is written and the run fails. About 90 % of the points sit at the step limit, so the
run is only 8 % cheaper (528 s against 576 s for two samples at each corner). Limits of 5 and 10 ns cut the CPU by a
third and 40 %, but two ss runs stopped at 3.729 and 3.661 us, where the release timer's expiry node rises at about
5 mV/ns into its Schmitt trigger, so the limit stays at 2 ns. Units on, gate margin and release time agree within
0.13 % at tt, ss and ff (tt sample 1: release 3.568 and 3.568 us, margin 0.3005 and 0.3001 V).

6.6 OTA fingers merged
----------------------

Magic writes every drawn finger as its own transistor, so the residue OTA's 40 schematic devices simulated as 349,
each a model evaluation at every Newton iteration, in every bench that holds the OTA. `make extract` now takes
Magic's extraction of the OTA (layout/extract.toml) and layout/merge_fingers.py writes the fingers that share gate,
bulk, size and both diffusion nets back as one device with m, each finger keeping its share of the junctions. The
result has 52 devices and every capacitor of the extraction, and signoff matches it against the schematic. Only
channels of 0.5 um and longer are merged, which leaves the residue PMOS finger by finger. The kit draws one width
and one length deviation for each instance, so a merged device carries the same deviation on all its fingers, as
the schematic's m does; its threshold mismatch scales with m. The window stays as Magic extracts it, because
merging its six groups of long fingers saved little and renumbered every mismatch draw of the comparators.

On the loop bench at tt, VREF 0.9 V (trial outside CI, same netlists otherwise) every held case's phase margin
moved by at most 0.02 degree (minimum 73.495 against 73.501, no load 78.213 against 78.219), and the run took 43 s
against 79 s. Renumbering the instances draws other mismatch samples, so the OTA offset's 3 sigma is a new draw of
the same statistic.

6.7 Shorter load plateaus in reg
--------------------------------

The reg bench held 15 mA, 5 mA and 0.5 mA for 3, 4 and 3 us, and most of those points sat at the 2 ns step limit
with nothing switching. The plateaus now last 2, 2.5 and 1.5 us and the run ends at 12 us instead of 16 us. Each
steady window starts 1 us after its step and each error is the mean of the last 0.5 us. On the waveforms of the
CI run of commit 6bdea91, the windows of the new profile give every plateau error within 0.0003 points of the old
windows at all six points, and no switching in either. The ripple windows now start closer to their step, so at
ss, VREF 0.9 V the 15 mA ripple reads 0.051 mV of settling tail against 0.0016 mV (limit 10 mV).

The table compares the reg figures of that CI run with a whole sign-off outside CI of the new profile on the
merged OTA, with 2 fF on the Schmitt triggers' nodes (3.11). The CI run of commit 1869c76 gives the same figures
within 0.02 mV of droop and 0.001 points of error.

.. list-table::
   :header-rows: 1

   * - Figure (reg)
     - tt, VREF 0.6 V
     - tt, VREF 0.9 V
     - ss, VREF 0.6 V
     - ff, VREF 0.9 V
   * - Droop (mV), old / new
     - 86.52 / 86.92
     - 89.54 / 89.97
     - 138.99 / 138.91
     - 114.80 / 115.27
   * - Worst VOUT error (%), old / new
     - 0.619 / 0.617
     - 0.062 / 0.061
     - 0.027 / 0.027
     - 0.256 / 0.255
   * - Quiescent current (uA), old / new
     - 155.88 / 155.66
     - 155.78 / 155.57
     - 139.86 / 139.86
     - 183.95 / 183.71
   * - Run time (s of wall time on a shared machine), old / new
     - 500 / 267
     - 638 / 332
     - 649 / 340
     - 472 / 262

6.8 Larger time steps tried
---------------------------

Three ways to take fewer time points were tried on the merged OTA and left out:

- A 10 ns step limit in reg and powerup, with 2 fF on the Schmitt triggers' nodes (3.11). reg ran through at tt and ff,
  VREF 0.6 V, but stopped at ss at 1.40088 us (VREF 0.9 V), where the direction latch resolved on the rising
  supply at VIN 0.75 V, and at 3.60224 us (VREF 0.6 V). Two of ten powerup runs at ss stopped near the release,
  at 3.674 and 3.579 us.
- ngspice's default trtol of 7 with the 2 ns limit. powerup at tt, sample 6 stopped at 3.47274 us with the release
  timer's Schmitt trigger half way through its snap.
- A limit that holds 2 ns only while the circuit switches. ngspice has no step limit that changes during a run.
  Breakpoints from a dummy source every 2 ns cost about four time points each (101 corners in 200 ns added 428
  points to a test circuit), and a gated sine source kept the step small after its gate closed.

With 10 fF loads and the clear of 4.16, trtol 7 was tried once more on every transient of lovtrak.toml. All 30
powerup runs finished, but reg stopped at ff at 8.03378 us (VREF 0.6 V) and 8.02784 us (VREF 0.9 V), at the
release from 15 to 5 mA, and step stopped at tt, VREF 0.9 V at 5.07411 us, in the handover after the half-unit
step. A 4 ns limit in powerup, tried before the clear of 4.16, left the clear asserted to the end of one run at ff
(sample 7), where the 2 ns limit releases it. So the setting stays at trtol 1 and the limits at 2 ns.

6.9 Where the time goes now
---------------------------

The fresh-clone `.ci/run` of commit 1869c76 used 8,571 s of CPU and 1355 s of wall time on 8 cores, against
11,857 s and 2074 s for commit 6bdea91. The wall time is under the 30 minutes aimed at, but the CPU is over the
7,200 s budget for the whole of CI, and over the 6,000 s that leaves today's benches beside the model. The table
gives each bench's CPU. The first column is from the first whole sign-off on the extracted core, and the other two
are the sums of each run's wall time in the two CI runs, scaled so that the benches and the fault builds add up to
the measured CPU (by 0.88 and 0.98), because the runs shared eight cores.

.. list-table::
   :header-rows: 1

   * - Bench (configuration)
     - Runs
     - CPU first (s)
     - CPU, 6bdea91 (s)
     - CPU, 1869c76 (s)
   * - offset (lovtrak, core, fault_cmp_length)
     - 270
     - 4517
     - 1337
     - 1403
   * - edges
     - 60
     - 2863
     - 761
     - 347
   * - reg
     - 6
     - 2430
     - 2988
     - 1833
   * - powerup
     - 30
     - 2404
     - 2512
     - 2361
   * - loop (lovtrak and core)
     - 12
     - about 1450
     - 1243
     - 495
   * - step
     - 6
     - 1289
     - 1125
     - 683
   * - powerup_slow
     - 3
     - 845
     - 820
     - 263
   * - register (with fault_clear)
     - 6
     - 917
     - 834
     - 836
   * - window_delay, ota_offset, ota_floor
     - 98
     - 236
     - 236
     - 130
   * - fault builds (extraction and LVS of the copies)
     -
     -
     -
     - 220

The merged OTA (6.6) took most from loop, edges and the regulator benches, and the shorter plateaus (6.7) from
reg. powerup_slow fell to a third because the clear of 4.16 now releases above VREF, so the loop no longer turns
every unit on in dropout and off again. powerup and reg are now half of the total, and most of their points sit at
the 2 ns step limit on stretches where nothing switches. Every attempt at larger steps stopped ngspice in a snap
of a latch, a Schmitt trigger or a comparator (6.8), so the budget is not met and stays on the pending list.

6.10 Loop bench across the window
---------------------------------

The loop bench broke the loop with 1 MH from VOUT to vfb and 1 kF from vfb to the AC source, ran fixed loads of 0
to 15 mA, and took the phase of the first falling 0 dB crossing plus 180 degrees as the margin. Three faults came
out at 1.08 V and 125 C. Fixed loads never parked the residue near an edge of the window. A loop that is positive
at DC has a phase near 180 degrees there, so its margin read over 360 degrees and passed. And on the new
extraction SPARSE's AC solution turned to noise above about 100 kHz at some states (ss, 125 C, three units, 0.22
unit of residue read 0.5 degrees, and 85.8 degrees with KLU); with 1 kH and 1 F it still did at other states.

The AC source now sits in series between VOUT and the OTA's feedback gate. The gate draws no current and VOUT's
impedance is a fraction of an ohm, so the ratio of the two sides is the loop gain, and the operating point is the
closed loop's. At each unit count that 0.5 to 15 mA can reach (every count up to three, then every other one and
always the highest), a DC sweep of the load finds where up rises, and the loop is run at 0.15 unit of residue (the
lowest dn edge the window may have) and just below up. model/post.py reads each state's loop gain and takes the
least distance from -1 over every unity crossing. A state that is below unity or positive at the lowest frequency,
or whose VOUT sits more than 20 mV from VREF, has no margin and sets the row to zero. The park bench sweeps the load
the same way at every count and gives the worst |VOUT-VREF| before up rises.

Run on the circuit of commit f13c279, before the change of 1.20, at 1.08 V and 125 C (outside CI, extracted core),
the bench found every state at 0.15 unit of residue with units on positive at DC at ss, VREF 0.9 V (phase 180
degrees at 10 Hz, 45 to 69 dB), and 2 to 28 dB of loop gain just below up, so pm_hot read 0 at all six points.
The park bench read 2.66, 2.47 and 2.54 % at ss, tt and ff, VREF 0.6 V.

