=====================
lovtrak design review
=====================

1 Result
========

The architecture was reviewed by reading and hand calculation against the specification before any circuit was
drawn, and a second reading of the plan raised two more cases. The waveforms of the first whole-regulator sign-off
runs were then read at ss and ff, which raised the cases W1 to W5, the waveforms of every node of reg at tt,
VREF 0.6 V on the extracted core raised W6, and runs at 1.08 V and 125 C raised W7. Each case below was worked through at its worst corner. The table
gives the failing case, its severity, the fix that the design now carries, and the bench or row that covers it. A
row named here is a row of the sign-off configuration or of the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the pre-driver behind the delay cell, a unit switched as its neighbour's open latch captured it, so
       every request moved two units or more (ss, -40 C, 5 mA)
     - fatal
     - The pre-driver is driven from the latch node and the delay cell feeds only the neighbours. The loop latency
       must stay below one stage delay
     - step (``step_units``, ``step_reverse``), ``limit_cycle``
   * - R2
     - Threshold replicas drained into vout (14 to 67 uA against a 10 uA sink), and minimum-size replicas spread
       0.2 unit per edge at 3 sigma
     - fatal
     - Replica drains are held at the voltage of vout by their own servo, so no threshold current enters vout.
       Sensing devices have area, and the thresholds are budgeted at 15 uA
     - edges (``edge_dn``, ``edge_up``), ``noload_error``, ``cmp_hi_offset``, ``cmp_lo_offset``
   * - R3
     - One 5.6 mA unit handed over at 40 V/us at ff, 125 C, VREF 0.6 V left the residue under the dn edge for
       10 ns, so the code cycled on the 15 mA plateau
     - fatal
     - vctrl slews at 100 V/us or more, and the controller ignores the opposite comparator for a lockout time
       after every step
     - step at ff, ``ripple_15ma``, ``limit_cycle_15ma``
   * - R4
     - At no load the residue carries only the sink, gm_R falls to 0.2 to 0.4 mS and the residue loop keeps about
       20 degrees
     - serious
     - The OTA's bias follows the residue current through a sense copy, with the bench current as its floor
     - loop (``pm_noload``), ``noload_error``
   * - R5
     - The residue overshoots a one-unit handover by about 25 % and dipped under a 0.3 unit dn edge, and 6 ns of
       trigger latency needed 0.75 unit above the up edge
     - serious
     - Edges at 0.15 to 0.3 and 1.5 to 1.6 units after spread, the lockout of R3, and vctrl reaching 0.1 V
     - edges, step, ``droop`` at ss
   * - R6
     - At ss, -40 C, 1.08 V, VREF 0.6 V two units need vctrl near 0.11 V, below the reach of a plain folded
       cascode, so up never fired
     - fatal
     - vctrl swings from 0.1 V to VIN - 0.1 V with class-AB control of the output pair
     - ota_floor (``residue_floor``), ``vout_error`` and ``droop`` at ss
   * - R7
     - At ff, 125 C, 1.32 V with vctrl only up to VIN - 0.2 V the residue leaked 20 to 40 uA at no load and VOUT
       parked up to 45 mV high
     - serious
     - vctrl reaches VIN - 0.1 V, and the sink exceeds three times the array's and the residue's off current
     - ``noload_error``, ``iq``
   * - R8
     - A start-up time taken as "inside 2 % for good" spanned the load steps of the same run
     - serious
     - Start-up is the last entry into the band before the load starts, and fails if VOUT leaves again or never
       enters
     - ``startup`` (reg), with known-answer tests of the measurement
   * - R9
     - A VIN detector centred near 0.9 V trips at 1.08 to 1.22 V at ss, -40 C, so the clear could hold the array
       off at the lowest input
     - serious
     - The detector trips at 0.95 V or less at ss, -40 C, and the clear releases when up first falls or after
       about 2 us
     - powerup_slow (``powerup_slow_off``, ``powerup_slow_load``)
   * - R10
     - A 100 us power-up ramp at a 1 ns step took the whole CI budget
     - serious
     - Mismatch samples run a 2 us ramp, the slow ramp runs 20 us at a 20 ns step, and longer ramps are make
       targets
     - CI wall time printed by ``.ci/run``
   * - R11
     - The current table came to about 135 uA at tt against 90 uA planned
     - serious
     - Adaptive bias runs the OTA at its floor at no load, threshold generation stays within 15 uA, and the table
       is budgeted at 86 uA
     - ``iq``, ``iq_stretch``
   * - R12
     - A crossover set at the cold corner falls to 15 to 17 MHz at ff, 125 C with a fixed bias
     - serious
     - Crossover at least 20 MHz at ff, 125 C and at least 50 degrees at ss, -40 C. The droop estimate uses the
       ramp error S C_vctrl / (gm1 gm_R)
     - loop at every corner, ``droop``
   * - S1
     - No row measured the OTA's offset, the largest term of the 2 % budget at VREF 0.6 V, so a 6 mV sigma pair
       would pass every row and the model's yield
     - serious
     - A closed-loop mismatch bench of residue_ota prints VOUT - VREF, held to 3 sigma of 6 mV at every corner.
       The model takes this offset into its yield draws when it is built
     - ota_offset (``ota_offset``); the model is pending
   * - S2
     - The delay cells were to be starved from the window's bias, but no port carried it, so a stage delay set by
       VIN and process could fall below the loop latency at ff
     - serious
     - The window exports ``vbn``, a 2 uA NMOS gate bias, and the controller and every shift stage take it as a
       port
     - register (stage delay per corner), step
   * - W1
     - Simulator stops at ss and ff fell where a slow input crossed a high-gain stage: vth_lo creeping across a
       parked vctrl in reg at ss, VREF 0.6 V, and the lockout node crawling through an inverter in the register
       bench at ss
     - serious
     - Schmitt triggers on the detector, the release timer and the lockout, hysteresis in both comparators, an
       estimated route on every inner logic net, the idle code loads parked at vin, and one simulator setting
       for every bench. The stops after the load steps were an oscillation of the switched loop (W6; design notes 3.6, 4.5, 4.8).
       The stops left at clean decisions came from time steps taken into a regenerative edge; the one setting
       is now gear, reltol 1e-4, rshunt 1e10 and trtol 1, with the tt figures compared against the old setting
       in design notes 4.10
     - register at every corner, reg, step
   * - W2
     - VOUT overshot by 49 % at tt, VREF 0.6 V during the input ramp, because the residue turned fully on before
       the OTA's bias was up
     - serious
     - A start-up hold keeps vctrl at vin until the NMOS cascode bias is up
     - ``startup_overshoot`` (at most 5 % at every corner and VREF)
   * - W3
     - Droop at ff, VREF 0.9 V was 126.9 mV, because vctrl rested 0.17 V under VIN at no load and the OTA woke the
       residue at about 40 V/us
     - serious
     - The Ahuja capacitor into the top cascode's source is 5.4 pF
     - ``droop`` at every corner, droop printed at both VREF
   * - W4
     - The up edge spread from 1.41 to 1.76 units over 60 samples against 1.5 to 1.6, and the lockout read
       -31.8 ns at ff because the register bench filled before its dn request
     - serious
     - The register bench's first request stops short of full at every corner. The up edge needs another
       threshold generator and stays pending
     - ``edge_up``, ``lockout``
   * - W5
     - The loop bench loaded vctrl with 50 fF and built its own output capacitor
     - moderate
     - vctrl is loaded by the window cell and the output by the top level's 100 pF of cap_cmim
     - ``phase_margin``, ``pm_noload``
   * - W6
     - The reg stops after the 0 to 15 mA step were the end of an oscillation of the switched loop: on the
       extracted window the comparators took 8.6 to 14.0 ns (2.4 to 3.2 ns on the schematic), so up stood for
       14 ns after a unit switched, en stayed high and the register added units at each stage delay; VOUT swung
       from 0.32 to 0.85 V at tt, VREF 0.6 V
     - fatal
     - The up comparator's NMOS lie under its PMOS, the preamp runs at 16 uA and the second stage at 18 uA with a
       stronger inverter: 4.6 to 7.0 ns extracted, and reg at tt settles at both VREF. Each comparator was then
       resized on its own and its fast nets drawn on Metal5 lanes: the release at 30 mV is 1.75 to 2.44 ns
       extracted, the loop latency at tt is 3.0 ns against a 4.96 ns stage delay, and reg settles at tt, ss and
       ff with one unit per request (design notes 4.8, 2.16)
     - ``regulates_tt``, ``iq``, ``vout_error``, ``droop``, ``limit_cycle_15ma``, ``ripple_15ma``,
       ``cmp_release_up``, ``cmp_release_dn``, ``step_units``
   * - W7
     - At 1.08 V and 125 C the adaptive bias left 32 degrees, the window top 2.29 % and droop 142 mV
     - serious
     - Filtered adaptive bias, 10 uA clamp, smaller top cascode (design notes 1.20)
     - ``pm_hot``, ``window_error_hot``, ``droop_hot``

2 First-step hold-off, reviewed and not built
=============================================

On the extracted core the switched loop's latency at tt, VREF 0.9 V is 7.6 ns from a unit switching to en falling
(about 3 ns for vctrl to climb back across the lower threshold, about 4 ns for the up comparator to release and
0.6 ns in the controller), against a stage delay of 4.6 ns in the regulator, so one request moves two units (design
notes 4.9). A change of the controller was proposed: en rises with the request for a capture pulse of about 1.5 ns,
stays low for a hold-off of about 10 ns at tt from two starved timers on vbn, and then stands while the request
stands. The change was reviewed against the specification and the plan by reading and hand estimates alone, with
no simulation. The table gives each case with its estimate.

.. list-table::
   :header-rows: 1
   :widths: 5 45 12 38

   * - Case
     - Failing case
     - Severity
     - Amendment it would need
   * - H1
     - The hold-off counts from the request and the latency from the unit, so the margin is under 20 % at tt
       (8.3 ns against 10 ns) and about 10.7 ns against 12 ns at ss. The vctrl part of the latency follows the OTA
       bias, not vbn
     - breaks ``step_units``
     - Latency measured at every corner, VREF and bias setting, and a row for a hold-off 25 % longer
   * - H2
     - The lockout starts at the end of the capture pulse instead of one latency later, so dn is unmasked 16 ns
       after a handover, before the residue's overshoot peaks near 23 ns
     - breaks ``step_reverse``
     - Lockout started when the request falls
   * - H3
     - A dn request arriving during the hold-off would be masked by the lockout and the register would move with
       both comparators asserted
     - does not apply
     - The freeze already reads the raw comparator outputs, ahead of the lockout
   * - H4
     - At ss, 1.08 V, VREF 0.9 V the residue is saturated during the ramp and the second unit arrives about 6 ns
       late, one unit of lag that a 5.92 ns stage delay wins back only slowly. Estimated 25 to 50 mV of extra droop
       against the 120 mV limit (107 to 118 mV today)
     - breaks ``droop``
     - None within the change; a shorter stage delay conflicts with the latency
   * - H5
     - A request that falls inside the capture pulse leaves a runt en pulse and a latch near mid-rail
     - breaks ``register_order``
     - Every capture pulse lasts its full width once started
   * - H6
     - A request that drops and returns within a nanosecond meets half-reset timers, and the timers start in an
       arbitrary state after power-up
     - breaks ``step_units``
     - Timers held in reset while the request is low or the clear is asserted
   * - H7
     - A standing request still ends one latency after the residue crosses back, so every run of two or more units
       moves one too many
     - risk
     - A row for one corrective move per load edge

H4 decides the matter: the hold-off that makes one request move one unit at tt and ff costs the droop limit at ss,
where the register must step at its full rate while the residue is saturated. The change was not built. A prototype
of the controller with the hold-off was run on the register bench only: three 2 ns requests moved one unit each at
tt, ss and ff, and the steady request of 40 ns no longer reached the ninth unit at ss, so the bench's stage delay
figure read 26.7 ns there. The open case stays with the loop latency itself (design notes 4.9).

3 Settle hold on the clear, reviewed and not built
==================================================

A start-up under a 1.1-unit load cycled unit 0 at ss, VREF 0.6 V, because the window's thresholds were still
settling after VOUT arrived when the clear released (design notes 4.12). A change of the controller was proposed:
the clear releases about 1.7 us after up first falls, from a second starved timer on vbn, or on the release timer
lengthened from about 2 to 3.5 us. It was reviewed against the specification and the plan by reading and hand
estimates alone. The table gives each case.

.. list-table::
   :header-rows: 1
   :widths: 5 45 12 38

   * - Case
     - Failing case
     - Severity
     - Amendment it would need
   * - C1
     - ss, VREF 0.9 V, 5 mA applied at 3.3 us, just after VOUT arrives: the hold keeps the register cleared to
       4.75 us, the residue alone carries about 3 mA and VOUT sags about 200 mV for 1.45 us. With 15 mA VOUT
       collapses
     - serious
     - End the hold once up stands for about 0.5 us, and a bench that loads VOUT right after it arrives
   * - C2
     - A start-up load above the up edge keeps up asserted, so only the backstop releases the clear, up to 5.9 us
       after power-up against 3.5 to 3.8 us before. The powerup bench with VREF at 0 would need to run to 7 us
     - moderate
     - The hold path serves loads under 1.5 units only, and the powerup run grows with the backstop
   * - C3
     - On the 20 us ramp at ss the fall of up can come before the detector trips, and the backstop then releases
       at or after the end of the ramp
     - moderate
     - The first fall taken as a level, and the slow ramp's load placed at the end of the ramp
   * - C4
     - The threshold servos are underdamped (about 18 degrees implied by 60 % overshoot), and the hold only hides
       that at start-up. Every droop and handover moves VOUT and rings the thresholds
     - serious
     - Servos compensated to 45 degrees or more, or made independent of VOUT
   * - C5
     - A 1.7 us hold leaves at most about 7 mV (0.05 unit) of threshold error at ss; ff was not estimated
     - does not apply
     - None at ss
   * - C6
     - At hot corners the detector leaks and the backstop runs from power-up
     - does not apply
     - None; the change neither causes nor cures it

C1 and C4 decide the matter: the hold trades the start-up cycle for a register that cannot answer a load, and
leaves the thresholds moving with VOUT in operation. It was not built. The design instead references the window's
replicas to VREF (section 4).

4 Window replicas referenced to VREF
====================================

The window's sense pin is tied to VREF instead of VOUT, so the replica drains are servoed to a voltage that is
present from the start and stays still during droops and handovers (design notes 4.12). The review also covered
larger Miller capacitors for both servos. The cases were worked by reading and hand estimates; each was then
checked against the extracted core where a bench covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - ss, VREF 0.9 V: the replicas can hold their drains at VREF only once VIN passes VREF (1.67 us), which
       leaves 0.33 us of ramp, so the edges might not be ready when the clear releases
     - serious
     - At ss it does not occur: VOUT arrives at 3.6 us, no unit switches before the step and VOUT stays within
       1.90 % of VREF once in band. At ff it does: the first fall of up releases the clear at 1.37 us, before the
       thresholds settle at about 3.1 us, and VOUT moves by 10.96 % (step, extracted core). Open (section 6)
     - ``start_excursion``, ``start_turn_offs`` (pending at ff, VREF 0.9 V)
   * - V2
     - Miller capacitors four times larger slew the servos four times slower, and the servos move mainly at
       start-up
     - serious
     - The capacitors were not enlarged (design notes 4.12). The servos' phase margin stays 12 to 56 degrees
     - pending ``servo_stability``
   * - V3
     - The powerup bench runs with VREF at 0 and never sees a start with the replicas at 0.6 or 0.9 V
     - moderate
     - The step bench starts at VREF 0.6 and 0.9 V under 1.1 units at every corner, and reg starts at no load
     - ``start_excursion``, ``start_turn_offs``, ``startup``, ``startup_overshoot``
   * - V4
     - The replicas see VIN - VREF where the pass devices see VIN - VOUT, a 5.6 mV difference at most at ss,
       VREF 0.9 V, which moves each edge by about 0.006 unit
     - does not apply
     - The edges bench lets the OTA set VOUT, so its offset stays in the spread
     - ``edge_dn``, ``edge_up``
   * - V5
     - Droop and handovers: the pin is static, so the servos get no kick
     - does not apply
     - None
     - ``droop``, ``ripple_15ma``, ``limit_cycle_15ma``

5 Sign-off time and start-up rows
=================================

The figures of the sign-off itself were read again. Each finding below is covered by a row or a test, all run in
CI on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Case
     - Finding
     - Fix
     - Covered by
   * - T1
     - A start-up under 1.1 units at ss, VREF 0.6 V cycled unit 0 from 3.61 to 4.26 us with VOUT between 0.558
       and 0.866 V, and no row judged the start
     - Window replicas referenced to VREF (section 4), the clear held until both threshold servos are in
       regulation (section 7), and rows for the start under load at every corner and VREF. Met at all six points
       in the CI run of commit 1869c76 (1.34 to 1.98 %, no unit switched off)
     - ``start_excursion`` (within 5 % of VREF once in the 2 % band), ``start_turn_offs`` (no unit off again
       before the step)
   * - T2
     - powerup_slow_off counted the units that the loop turns on in dropout after the clear releases under VREF,
       so it judged the dropout, not the register's power-up state, and at ff the release at VIN 0.51 V was not
       found (the measurement looked above 0.6 V only) and printed 0 V and 999 us
     - The row counts units on while the clear holds. A release that is not found fails the run. VOUT and the
       load are judged after the release
     - ``powerup_slow_off``, ``powerup_slow_overshoot``, ``powerup_slow_served``
   * - T3
     - Extremes and crossings were read from a linearize grid, which missed the droop's minimum by 0.66 mV at ff,
       VREF 0.9 V
     - The decks write the simulator's own points
     - ``droop``, and a test with a dip between grid points
   * - T4
     - On the simulator's points the droop at ff, VREF 0.9 V was 119.94 mV against 120, with the OTA on its top
       rail at no load
     - Minimum-load sink of 12 uA (design notes 4.15)
     - ``droop``, ``iq``
   * - T5
     - The sign-off used about 16,200 s of ngspice CPU against a 7,200 s ceiling for the whole of CI
     - Benches that simulate less: DC sweeps for the offsets and edges, shorter runs and the OTA's parallel
       fingers merged (design notes, section 6). The CI run of commit 1869c76 took 8,571 s, so the ceiling is not
       met yet. Larger time steps stopped ngspice in three attempts (design notes 6.8)
     - CPU time printed by ``.ci/run``, pending ``ci_time``

6 Clear released by the timer alone, reviewed and not built
===========================================================

With the window referenced to VREF the start under 1.1 units is clean at tt, at ss and at ff with VREF 0.6 V, but at
ff with VREF 0.9 V up rose while VOUT charged and fell as VOUT arrived at 1.37 us, so the first-fall path released
the clear 1.7 us before the thresholds had settled (vth_lo 0.567 V at 2.3 us against its final 0.409 V). Unit 0
then switched on and off four times and VOUT moved by up to 10.96 % of VREF (step bench on the extracted core). The
replicas can only servo once VIN exceeds VREF by about 0.1 V, which at VREF 0.9 V comes late in a 2 us ramp. A
change was proposed that removes the first-fall path, so the clear releases on the timer alone. It was reviewed by
reading and hand estimates. The table gives each case.

.. list-table::
   :header-rows: 1
   :widths: 5 45 12 38

   * - Case
     - Failing case
     - Severity
     - Amendment it would need
   * - K1
     - ff, VREF 0.9 V, 1.1 units, a 4 us ramp: the thresholds are invalid from about 3.0 to 4.0 us, and the timer,
       which runs from power-up at hot corners because the detector leaks, expires at 3.1 to 3.9 us, inside that
       time. On a 20 us ramp it expires before the replicas can servo at all
     - serious
     - Start the release from a signal that the thresholds are valid (VIN above VREF by a margin, or the replica
       servo in regulation), and mend the detector's leak at hot corners
   * - K2
     - No bench of the plan loads VOUT during a start at ff with VREF 0.9 V and a slower ramp
     - serious
     - Start-up rows under load for 2 and 4 us ramps at ff, and at ff with 1.08 V
   * - K3
     - ss, VREF 0.9 V: VOUT is in band at about 2 us but the clear holds to 3.7 us, so a 15 mA step at 3 us finds
       only the residue
     - moderate
     - A release-time figure and a row on it, and the datasheet's start-up condition
   * - K4
     - The register bench releases the clear with an up pulse after a 200 ns ramp and would see no release
       before 2 to 3 us
     - moderate
     - The bench waits for the clear and fails without it
   * - K5
     - The measured case itself (ff, VREF 0.9 V, 2 us ramp) releases at 3.1 us, 0.6 us after the thresholds are
       valid
     - does not apply
     - None
   * - K6
     - ff at 1.08 V leaves about 0.3 us of margin between valid thresholds and the timer
     - does not apply
     - Covered by K1's amendment

K1 decides the matter: the timer alone does not tie the release to valid thresholds, so the change was not built.
The start rows at ff, VREF 0.9 V stay in the pending list until the release waits for a window that reports its
thresholds valid.

7 Clear qualified by the servo state
====================================

A release qualified by a comparator of 0.9 VIN against VREF, with the first-fall path removed, was reviewed by
reading and by operating points of the kit's models, and was not built. The ratio trips below the 0.1 V that the
replicas need at VREF 0.6 V, and its Vt detector gives no reset at 125 C. The design now starts the release from
the servos' own state (design notes 4.16). The table gives the cases of that review with what the design does
about each.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Q1
     - The ratio leaves 67 mV over VREF at 0.6 V, under the replicas' 0.1 V, so on a 100 us ramp the timer expires
       before the servos work at ss. No timer length or ratio fits both ends
     - serious
     - valid is taken from the current in the left half of each servo pair, which must lie between 15 and 90 % of
       the tail, with the 90 % source starved as the servo tails are. The timer covers only the ringing left after
       that (0.75 to 0.88 us). On a 100 us ramp at ff, VREF 0.6 V valid waits until VIN is 0.76 V
     - ``start_excursion``, ``start_turn_offs`` at every corner and VREF. On the 100 us ramp under 1.1 units at
       ss VOUT rises 24 % over VREF as the loop leaves dropout, and at ff ngspice stops at the timer's expiry
       (pending ``start_rows``)
   * - Q2
     - At 125 C the Vt detector leaks and reads VIN up, so nothing resets the timer or the latches
     - serious
     - A low valid precharges the timer to VIN through a PMOS switch, holds both latches reset and forces the
       clear. Every gate from the detector nodes to valid is skewed toward not valid. The Vt detector is kept only
       as an extra condition
     - powerup at 125 C (ff), powerup_slow at ff. Window and controller alone on a 100 us ramp at ff and ss,
       125 C (design notes 4.16)
   * - Q3
     - VREF that ramps with VIN or arrives after it
     - moderate
     - A servo-state start follows the reference that the servos see, but no run has VREF ramped with VIN yet
     - pending ``start_rows``
   * - Q4
     - No bench starts under load on the 20 and 100 us ramps at VREF 0.6 and 0.9 V
     - moderate
     - The step bench covers the 2 us ramp under 1.1 units at every corner and VREF
     - pending ``start_rows``
   * - Q5
     - A timer that runs short by its spread (about 13 % at 3 sigma) releases into the settling
     - moderate
     - The timer starts once the tails are shared, with vth_lo 16 mV (ff, VREF 0.9 V) and 37 mV (ss, VREF 0.6 V)
       from its final value. From the release on it stays within 0.1 and 8 mV, and within 0.2 and 14 mV for a
       timer 13 % short, against about 70 mV between vctrl and vth_lo under 1.1 units at ss (window and
       controller alone). A short timer releases into ringing, not into a slewing servo
     - ``start_excursion``, ``start_turn_offs``. Timer mismatch is not run
   * - Q6
     - If a falling qualifier does not re-arm the clear, a re-ramp at 125 C keeps the old code
     - moderate
     - Every fall of valid asserts the clear at once and restarts the timer. A dip from 1.08 to 0.95 V at ss,
       VREF 0.9 V restarts the regulator, with the release 1.18 us after VIN returns
     - Window and controller alone (design notes 4.16). No dip row yet (pending ``start_rows``)
   * - Q7
     - The plan's operation section still describes release on the first fall of up or after 2 us
     - minor
     - The design notes and this review describe the new release. The plan is kept outside the project
     - None

8 Second gain stage in the residue OTA, reviewed and not built
==============================================================

The residue loop's gain falls from 71 dB at 0.5 unit to 35 dB at 1.6 units, because the OTA's pull-down stack
(MNO, MKO, MKT) leaves saturation as vctrl nears vth_lo, and the unit handovers move VOUT by 8 to 17 % of VREF
while vctrl slews at about 21 mV/ns. A second stage was proposed: the folded cascode ending at a new node x1, a
class-AB common-source pair on vctrl with a floating control pair at about 4 uA, the Ahuja capacitors kept on the
first stage's cascode sources, and a 0.2 pF Miller capacitor from vctrl to x1. It was reviewed by reading, a
linear model of the loop and operating points of single kit devices, and was not built. The table gives each
case.

.. list-table::
   :header-rows: 1
   :widths: 5 45 12 38

   * - Case
     - Failing case
     - Severity
     - Amendment it would need
   * - A1
     - The added stage inverts the path to vctrl while vfb stays on MIF, so the loop turns positive at DC, with a
       right-half-plane pole at 78 MHz (15 mA) and 8 MHz (no load)
     - serious
     - Swap the input gates, and keep the common-centroid wiring and the LVS fault consistent with it
   * - A2
     - Current into nkt or fold_out now raises x1 when VOUT rises, and two inversions follow, so the loop through
       CC and CCP is positive: right-half-plane pairs at 41 ± 41j MHz (15 mA) and 2 ± 6j MHz (no load)
     - serious
     - Move CC and CCP to the mirror-side cascode sources (MKM, MCM) and model the mirror pole
   * - A3
     - With A1 and A2 mended, the Ahuja inner loop crosses near 410 MHz at 15 mA, and a 4 uA second stage has a
       pole near 61 MHz and a right-half-plane zero near 140 MHz inside it. No Miller capacitor from 0.05 to
       2.6 pF removes the right-half-plane pairs, and 45 degrees needs 16 to 110 uA in the output pair
     - serious
     - None within 160 uA. Keep vctrl as the one high-impedance node
   * - A4
     - At ss, 1.08 V, -40 C the output pair needs 1.006 V of gate drive at 4 uA, which leaves 74 mV across the
       floating pair
     - moderate
     - Wider output devices, shown in saturation at ss and at the ss, 125 C crossing
   * - A5
     - At ff, 125 C the second stage's NMOS gate sits at 0.27 to 0.32 V, under the 0.343 V where the stack
       leaves saturation today, so the fault moves to x1
     - moderate
     - A two-device NMOS stack with the Ahuja current at MKO's source
   * - A6
     - A floating pair fed from the adaptive 2·Ia lets the quiescent current fall about 7 times as Ia rises to
       its clamp, with real right-half-plane poles at 92 and 23 MHz at 15 mA
     - moderate
     - Feed the floating pair from a fixed current
   * - A7
     - Slew is set by 2·Ia over the Miller capacitor, 40 to 50 mV/ns at no load, and less once current is cut
       from the Ia floor to pay for the stage
     - moderate
     - Take the current from the window, not from the Ia floor
   * - A8
     - The handover peak scales with 1/slew: 50 mV/ns leaves 37 to 42 mV at ff, VREF 0.6 V against 30 mV (5 %)
     - moderate
     - Aim at the plan's 100 mV/ns in both directions at every Ia
   * - A9
     - At power-up the second stage's gates are undefined, and with the NMOS gate at VIN it sinks about 2.9 mA,
       more than the hold on vctrl can hold
     - moderate
     - Hold both output gates and release after the floating bias has settled, shown in powerup and
       powerup_slow at ss
   * - A10
     - With short output devices the quiescent current follows vctrl, 5.4 uA at tt and no load, against 1.6 uA of
       margin in the 160 uA row
     - moderate
     - Channels of 0.5 um or more for the pair and its replicas
   * - A11
     - 46 dB over 0.78 V of vctrl allows 3.9 mV of error against the plan's 2 mV share for finite gain
     - minor
     - 52 dB, or 46 dB over the 0.4 V that the 2 % rows use
   * - A12
     - The plan's ramp-error and pole formulas and the model's two-pole OTA assume one high-impedance node
     - minor
     - Revise them, the layout and the Ahuja fault with the circuit
   * - A13
     - Reference diodes, second-stage offset and the sense copy's load on vctrl
     - does not apply
     - None

A1 to A3 decide the matter: any inverting stage between the Ahuja node and the residue PMOS puts a pole and a zero
inside an inner loop that runs near 0.4 GHz at full load. The review suggests instead keeping vctrl as the single
high-impedance node, a two-device NMOS stack with the Ahuja capacitor at MKO's source and cascode bias that tracks
the stack's saturation voltage, 100 mV/ns of slew paid for from the window's current, and a 52 dB gain floor. That
alternative has not been reviewed or simulated yet.
