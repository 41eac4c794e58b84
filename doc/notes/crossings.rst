======================================
Corners at the crossings of the ranges
======================================

The locked corners pair slow transistors with high-resistance passives and
fast transistors with low-resistance ones, which partly cancel in the core
current Vgs1/R. This record runs the shortest benches of the whole circuit
at the crossings that the specification's ranges also allow. It is kept
outside CI, in its own configuration ``crossings/crossings.toml``.

Run
===

``make crossings``, that is ``signoff run crossings/crossings.toml``, here
with ``-j 3``, from commit a8ae7a1, on the schematic of every block with the
kit's wire loads of the top cell. It ended SIGNOFF PASS, 5 of 5 rows, after
2063 s. Where a later commit changed a bench (the start-up bench's junction
conductance, see the note on the extracted start-up step), the record was
not run again.

The corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Resistors, capacitors
   * - ss_lowres
     - ss
     - bcs (low resistance)
   * - ff_highres
     - ff
     - wcs (high resistance)
   * - sf, fs
     - sf, fs
     - typical
   * - tt_lowres, tt_highres
     - tt
     - bcs, wcs

Every row runs at -40 and 125 C. The output current and ratio run at 3.0 V;
the start-up at 3.0 and 3.6 V, on the 10 us and 1 ms ramps; the lp toggle
at 3.0 and 3.6 V.

Output current and ratio
========================

The table gives the full-rate current of every output and the ratio of the
low-power to the full-rate current, from the iout bench at 3.0 V. The limits
are 7.5 to 12.5 uA and 0.098 to 0.102.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current at -40 C (uA)
     - Current at 125 C (uA)
     - Ratio, worst
   * - ss_lowres
     - 12.222
     - 12.414
     - 0.100011
   * - ff_highres
     - 7.979
     - 7.817
     - 0.100074
   * - sf
     - 10.142
     - 10.177
     - 0.100020
   * - fs
     - 9.489
     - 9.423
     - 0.100040
   * - tt_lowres
     - 11.477
     - 11.552
     - 0.100023
   * - tt_highres
     - 8.562
     - 8.488
     - 0.100032

ss_lowres at 125 C is the worst case, 12.414 uA against the limit of
12.5 uA, a margin of 0.7 %. The core alone had been swept there while its
resistor mix was chosen (design note on the resistor mix).

Start-up
========

The table gives the largest start-up time from the 3.0 V crossing to the
last output within 90 to 110 % of its final value, and the largest start-up
current once the core runs, each over both temperature ends and every copy
of the bench (ramped in both ranges, ramped with lp open, and held in the
zero state at full supply on the 10 us ramp). The limits are 20 us and
0.5 uA. On the 1 ms ramp every output was settled before the crossing, so
its time is 0.

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 us ramp, 3.0 V
     - 10 us ramp, 3.6 V
     - Current, 3.0 V
     - Current, 3.6 V
   * - ss_lowres
     - 3.86 us
     - 4.25 us
     - 0.162 uA
     - 0.245 uA
   * - ff_highres
     - 3.77 us
     - 4.35 us
     - 0.191 uA
     - 0.283 uA
   * - sf
     - 3.79 us
     - 4.19 us
     - 0.184 uA
     - 0.274 uA
   * - fs
     - 3.91 us
     - 4.37 us
     - 0.170 uA
     - 0.255 uA
   * - tt_lowres
     - 3.58 us
     - 4.06 us
     - 0.177 uA
     - 0.265 uA
   * - tt_highres
     - 4.05 us
     - 4.50 us
     - 0.177 uA
     - 0.265 uA

No copy failed to start on either ramp; the partial start seen earlier on the
1 ms ramp at 125 C (design note on the start-up sense) did not appear.

lp toggle
=========

The toggle bench switches lp to low power and back. The table gives the
ratio after the toggle, which the row holds to 0.098 to 0.102, and the
overshoot when lp falls and the undershoot below the settled low-power
current when it rises, which have no limit and are datasheet figures.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Ratio, 3.0 / 3.6 V
     - Overshoot, 3.0 / 3.6 V
     - Undershoot, 3.0 / 3.6 V
   * - ss_lowres, -40 C
     - 0.100002 / 0.100041
     - 6.8 / 7.0 %
     - 7.9 / 7.9 %
   * - ss_lowres, 125 C
     - 0.100011 / 0.100059
     - 13.0 / 13.1 %
     - 4.9 / 4.8 %
   * - ff_highres, -40 C
     - 0.100007 / 0.100085
     - 3.5 / 3.7 %
     - 3.8 / 3.9 %
   * - ff_highres, 125 C
     - 0.100074 / 0.100200
     - 7.7 / 8.0 %
     - 0.3 / 0.3 %
   * - sf, -40 C
     - 0.100004 / 0.100064
     - 4.7 / 4.9 %
     - 5.4 / 5.6 %
   * - sf, 125 C
     - 0.100020 / 0.100105
     - 9.8 / 10.0 %
     - 2.4 / 2.4 %
   * - fs, -40 C
     - 0.100004 / 0.100059
     - 4.8 / 5.0 %
     - 5.2 / 5.3 %
   * - fs, 125 C
     - 0.100040 / 0.100122
     - 9.9 / 10.1 %
     - 1.7 / 1.7 %
   * - tt_lowres, -40 C
     - 0.100003 / 0.100055
     - 6.9 / 7.2 %
     - 7.6 / 7.6 %
   * - tt_lowres, 125 C
     - 0.100023 / 0.100091
     - 13.1 / 13.2 %
     - 4.2 / 4.2 %
   * - tt_highres, -40 C
     - 0.100005 / 0.100067
     - 3.3 / 3.5 %
     - 4.0 / 4.0 %
   * - tt_highres, 125 C
     - 0.100032 / 0.100129
     - 7.7 / 7.9 %
     - 0.8 / 0.8 %

The overshoot grows with temperature and with low-resistance passives, up
to 13.2 % at tt_lowres, 125 C and 3.6 V, against 2.9 % at tt and 27 C. It
was not analysed further here. No row of the specification limits it; the datasheet will give it
at these corners.

Power-down rows
===============

The record was run again on the circuit with the pd pin (``signoff run
crossings/crossings.toml -j 4`` from commit 0c15dad, schematic of every
block, 3 h 41 min on a machine shared with other runs), with the wakeup,
powerdown and pd_slow benches added and an lp settling row on the toggle
bench, at every crossing, at -40 and 125 C and at 3.0 and 3.6 V. Three
powerdown runs and three pd_slow runs at -40 C had not finished after 30
minutes. The benches then used KLU, which stalls in power-down on the
schematic, so they went back to Sparse, and these six cases were run again
(``signoff sim crossings/crossings.toml powerdown --corner
fs,tt_highres,tt_lowres --at temp=-40 --at vdd=3.6`` and ``pd_slow
--corner sf,tt_highres --at temp=-40 --at vdd=3.0,3.6``, commit d98edb4).
The iout, start-up and toggle rows of the first sections were not rerun
with the Sparse benches; their benches did not change. The supply hold's
trip at every crossing is in the record of the hold's thresholds (``make
hold-thresholds``), and sb_power has not changed since it was made.

The table gives the worst figure of each row over the crossings.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - iout_crossings
     - 7.5 to 12.5 uA
     - 12.41 uA
     - ss_lowres, 125 C, 3.0 V
   * - wake_up_crossings
     - 10 us
     - 4.07 us
     - tt_highres, -40 C, 3.0 V
   * - lp_settling_crossings
     - 20 us
     - 5.20 us
     - ff_highres, -40 C, 3.6 V
   * - power_down_current_crossings
     - 0.1 uA
     - 0.0019 uA in the rerun cases; the first run gave no value for
       this row because of the six cases above
     - fs, -40 C, 3.6 V
   * - off_time_crossings
     - 5 us
     - 0.15 us in the rerun cases
     - tt_highres, -40 C, 3.6 V
   * - pd_slow_switches_crossings
     - exactly 2
     - 2 in every run
     - every crossing
   * - pd_slow_peak_crossings
     - 80 uA
     - 101.7 uA, missed
     - tt_lowres, -40 C, 3.6 V

Result
======

Every block works at every crossing, and every row but one is met. The
supply peak while a slow, noisy pd rises exceeds the project's 80 uA in 8
of the 24 pd_slow runs, all at -40 C: 101.7 uA at tt_lowres, 97.4 uA at
ss_lowres, 97.1 uA at sf, 95.3 uA at ff_highres, 93.5 uA at fs and 90.9 uA
at tt_highres, each at 3.6 V, and 80.7 and 80.1 uA at ss_lowres and
tt_lowres at 3.0 V. The decode still switches exactly twice in each. The
locked corners give 69.3 uA at most (fast_hot, drawn blocks extracted), so
the peak grows at low temperature with high supply, a case that no locked
corner holds. The cause was not traced. The case stays a row of the crossing
record, which ends SIGNOFF FAIL on it, and the item
``crossings_pd_slow_peak`` stands in the pending list.
