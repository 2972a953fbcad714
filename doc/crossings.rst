=================
lovtrak crossings
=================

1 Runs
======

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges, with the drawn
core extracted and the rest as schematics. The corners are defined in ``benches/crossings.toml`` and the runs are
made by ``make crossings``. The figures below come from the run of 2026-12-21 on the working tree just before
commit 3029208, whose circuits and benches it used. ota_floor and edges ran two mismatch samples at each corner and VREF, and the register
benches ran once per corner.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VIN (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.08
     - 125
     - wcs
   * - ff_cold
     - ff
     - 1.32
     - -40
     - bcs
   * - ff_low
     - ff
     - 1.08
     - 125
     - bcs
   * - ss_passive_fast
     - ss
     - 1.08
     - -40
     - bcs
   * - ff_passive_slow
     - ff
     - 1.32
     - 125
     - wcs

2 Results
=========

The table gives each crossing's figures against the rows that hold them at the three sign-off corners. Edges are
the range over the two samples.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Residue floor, 0.6 / 0.9 V (units, row 2.3 at ss)
     - dn edge, 0.6 / 0.9 V (units, row 0.15 to 0.3)
     - up edge, 0.6 / 0.9 V (units, row 1.5 to 1.6)
     - Stage delay (ns, row 6)
     - Lockout (ns, row 15 to 30)
   * - ss_hot
     - 2.240 / 2.457
     - 0.243 to 0.259 / 0.188 to 0.208
     - 1.555 to 1.560 / 1.471 to 1.504
     - stop at 430 ns
     - stop at 430 ns
   * - ff_cold
     - 2.674 / 2.757
     - 0.270 to 0.275 / 0.242 to 0.248
     - 1.651 to 1.652 / 1.557 to 1.568
     - stop at 697 ns
     - stop at 697 ns
   * - ff_low
     - 2.273 / 2.351
     - 0.239 to 0.252 / 0.183 to 0.200
     - 1.538 to 1.552 / 1.522 to 1.564
     - 4.35
     - 18.96
   * - ss_passive_fast
     - 2.530 / 2.693
     - 0.259 to 0.271 / 0.207 to 0.224
     - 1.573 to 1.575 / 1.457 to 1.484
     - 5.87
     - 24.13
   * - ff_passive_slow
     - 2.394 / 2.528
     - 0.259 to 0.268 / 0.228 to 0.239
     - 1.610 to 1.611 / 1.509 to 1.520
     - 4.85
     - 21.83

3 Misses
========

The residue floor falls under 2.3 units at ss_hot (2.240 at VREF 0.6 V) and ff_low (2.273 at VREF 0.6 V), because
the unit grows faster than the residue's reach when hot at the lowest input. The up edge leaves its band at five of
the ten crossing points, which is the miss that the edge_up row already shows at the sign-off corners. The register
bench stopped in ngspice with a time step too small at ss_hot and ff_cold, at the lockout decision, as described in
the design notes (3.6); section 5 gives the rerun in which it runs through. Each remaining miss stands in
signoff/pending under the crossings key.

4 Edges after the comparator rework
===================================

The window's comparators were reworked after the run above (design notes 4.8), so the edges bench alone was run
again at the crossings: ``signoff sim benches/crossings.toml edges`` with two mismatch samples at each crossing and
VREF, on the circuits of commit 7611011 (2026-12-21), drawn core extracted. The residue floor, stage delay and
lockout come from benches that do not contain the comparators and were not repeated.

.. list-table::
   :header-rows: 1

   * - Crossing
     - dn edge, 0.6 / 0.9 V (units, row 0.15 to 0.3)
     - up edge, 0.6 / 0.9 V (units, row 1.5 to 1.6)
   * - ss_hot
     - 0.233 to 0.241 / 0.178 to 0.187
     - 1.493 to 1.563 / 1.374 to 1.504
   * - ff_cold
     - 0.249 to 0.266 / 0.221 to 0.236
     - 1.573 to 1.683 / 1.483 to 1.589
   * - ff_low
     - 0.225 to 0.239 / 0.170 to 0.183
     - 1.443 to 1.557 / 1.400 to 1.572
   * - ss_passive_fast
     - 0.247 to 0.259 / 0.197 to 0.206
     - 1.502 to 1.581 / 1.371 to 1.476
   * - ff_passive_slow
     - 0.241 to 0.258 / 0.211 to 0.226
     - 1.523 to 1.635 / 1.424 to 1.537

The dn edge stays inside its band at every crossing. The up edge leaves 1.5 to 1.6 at nine of the ten points
(1.371 to 1.683), against five of ten before the rework; the spread between the two samples of one point grew to
as much as 0.17 unit, as at the sign-off corners, where edge_up now spans 1.371 to 1.684 units.

5 Register after the bias decoupling change
===========================================

The register and stage delay benches now hold vbn on 0.6 pF, the value of the window's MIM, in place of 100 fF
(design notes 3.10). Both were run again at the five crossings with ``signoff sim benches/crossings.toml
stage_delay register`` on the working tree of 2026-12-21 after commit 3cb3790, shift stages and controller as
schematics. The register bench runs through at every crossing, including ss_hot and ff_cold where it stopped
before.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Stage delay, register (ns, row 6)
     - Stage delay, code 10 in the stage delay bench (ns)
     - Lockout (ns, row 15 to 30)
   * - ss_hot
     - 4.97
     - 4.97
     - 20.81
   * - ff_cold
     - 5.02
     - 4.96
     - 23.76
   * - ff_low
     - 4.37
     - 4.32
     - 18.98
   * - ss_passive_fast
     - 5.87
     - 5.87
     - 24.14
   * - ff_passive_slow
     - 4.86
     - 4.80
     - 19.86

At every crossing the register fills to 16 units and drains to 0, with no thermometer-order violation, no move
while frozen and no unit on during power-up.


6 Residue OTA and register after the change for 1.08 V and 125 C
================================================================

The residue OTA's adaptive bias, sense clamp and top cascode changed after the runs above (design notes 1.20), so
``make crossings`` was run again on the circuits of commit 277b5d0 (2026-12-23), drawn core extracted, shift
stages and controller as schematics. The table gives the figures, with the edges as the range over the two
samples.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Residue floor, 0.6 / 0.9 V (units, row 2.3 at ss)
     - dn edge, 0.6 / 0.9 V (units, row 0.15 to 0.3)
     - up edge, 0.6 / 0.9 V (units, row 1.5 to 1.6)
     - Stage delay, register (ns, row 6)
     - Lockout (ns, row 15 to 30)
   * - ss_hot
     - 2.480 / 2.643
     - 0.253 to 0.254 / 0.191 to 0.196
     - 1.526 to 1.566 / 1.377 to 1.470
     - 4.99
     - 22.98
   * - ff_cold
     - 2.775 / 2.840
     - 0.267 to 0.268 / 0.237 to 0.238
     - 1.636 to 1.691 / 1.525 to 1.595
     - stop at 432 ns
     - stop at 432 ns
   * - ff_low
     - 2.540 / 2.671
     - 0.241 to 0.244 / 0.183 to 0.188
     - 1.502 to 1.550 / 1.413 to 1.520
     - 4.36
     - 20.37
   * - ss_passive_fast
     - 2.672 / 2.798
     - 0.273 to 0.274 / 0.216 to 0.220
     - 1.550 to 1.613 / 1.383 to 1.495
     - 5.89
     - 25.14
   * - ff_passive_slow
     - 2.628 / 2.718
     - 0.257 to 0.259 / 0.224 to 0.227
     - 1.586 to 1.628 / 1.470 to 1.525
     - 4.85
     - 23.09

The 10 uA sense clamp lifts the residue floor over 2.3 units at every crossing (2.480 at ss_hot and 2.540 at
ff_low, against 2.240 and 2.273). The dn edge stays in its band, and the up edge leaves 1.5 to 1.6 at ten of the
twenty samples, the miss of edge_up. At the four crossings that run through, the register fills to 16 units and
drains to 0 with no thermometer-order violation and no move while frozen. At ff_cold the register bench stops in
ngspice at 432.3 ns with a time step too small at node vbn. The same bench stops at the same time on commit
65ada51, before this change, so the stop predates the OTA change (design notes 3.12); it stands in
signoff/pending under the crossings key.
