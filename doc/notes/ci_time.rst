=====================================
Failure: CI over its 30 minutes
=====================================

The CI run of commit 07d03cc (a clean clone, empty HOME, the machine to
itself) passed in 36 min 28 s, over the 30 minutes that the power-down issue
and design review finding L5 set. The whole circuit's configuration took
2144 s of it: 1738 s for the rows and 404 s for the planted faults.

Cause. Every whole-circuit run evaluates about 850 transistors for each copy
of the IP (336 in each extracted sb_bank), so the time of a run follows the
number of Newton iterations. Runs of this configuration, each alone on one
thread unless said:

- powerdown, tt (3 copies): 2923 iterations, 689 time points, 86 s;
- wakeup, tt, 125 C (5 copies): 8366 iterations, 1782 time points of which
  431 rejected, 394 s; every copy woke in its own stretch of the run, four
  at 10 us and the ramped one at 30 us;
- startup, 1 ms ramp, six corner and temperature runs side by side: 587 s
  with steps of at most 0.1 us, 133 s with steps of at most 1 us;
- startup, 10 us ramp, ff, -40 C: 844 s on a loaded machine; at that corner
  the direct, gmin-stepping and source-stepping operating points all fail
  before the transient operating point converges;
- model, tt: 142 s; the planted fault on the model reruns it at three
  corners one after the other, and so does the planted power-down fault with
  the powerdown bench.

Fix. Two changes to the benches, no change to the circuit or to a limit:

- The 1 ms start-up runs take steps of at most 1 us. The 0.1 us step was
  chosen for the core's turn-on near 1 V of supply on the slow ramp (design
  note on the operating points that did not converge); the supply hold now
  keeps the core off until its trip, 2.28 V at tt and 27 C and 1.59 to
  2.71 V over the corners. The coarse step reads the ringing
  high and changes no other figure of these runs (start-up time 0 us from the
  3.0 V crossing and start-up current to the last digit, every corner).
  Ringing at -40 C, in %, steps of at most 1 us / 0.1 us (``signoff sim
  signoff/spindle_bias.toml startup --corner tt,slow_cold,fast_hot --at
  ramp=1e-3``, drawn blocks extracted): tt 1.50 / 1.28, slow_cold 0.82 /
  0.73, fast_hot 2.05 / 1.64; at 125 C 0.07 / 0.07 at every corner. At
  fast_hot and -40 C a step of at most 0.03 us gives 1.57 %, so the finer
  steps converge downwards and the 1 us step judges the 5 % row on the safe
  side. The datasheet quotes the 0.1 us figures.
- The wake-up bench lowers pd on every copy at 30 us, when the ramped copy is
  released, so the short steps of the wake-ups are taken once. At tt and
  125 C the run took 347 s in place of 405 s (each beside two other runs),
  with the twake figures within 0.07 us of the old ones.

The wake-up change also mended a slip of the bench: the edge of pd was the
first time after 9 us at which pd was below vdd/2, which for the pulsed copy
(pd high from 9.5 to 10 us) was 9 us, before its pulse, so its twake read
1 us long (4.68 us in place of 3.67 us at tt and 125 C). The edge is now the
last time pd was above vdd/2. The row's worst figure came from the other
copies and did not change.

Second CI run. With these two changes the CI run of commit 7965605 (clean
clone, empty HOME, the machine to itself) passed in 32 min 34 s: rows
1412 s, planted faults 496 s, whole circuit 1908 s. The run folders' times
showed three runs whose operating point fell back to ngspice's transient
operating point after gmin and source stepping had failed:

- powerdown at slow_cold, 339 s, the last run of the rows to end. Run alone
  with time stamps: the failed stepping took 100 s and the transient
  operating point 132 s of 290 s. Without the copy with lp open, dynamic
  gmin stepping converged in 21 s; a nodeset of that copy's lp at 0 V did
  not help.
- model at slow_cold: the first sweep of the loaded deck, 168 s against
  24 s at tt. The planted faults on the model and on the power-down rerun
  their bench at the three corners one after the other (model 140, 248 and
  107 s; powerdown 113, 278 and 100 s), so these two runs set the 496 s of
  the faults. Nodesets of the eight pins let an op converge by gmin stepping
  in 15 s, but ngspice's dc sweep does not use nodesets and its first point
  still fell back.
- startup at fast_hot, 10 us ramp, -40 C: 1008 s against 400 to 530 s for
  the other 10 us runs. The copies held in the zero state cause it: without
  them the direct operating point converged in 7.5 s. Nodesets of their
  pins at 3.2 V, and of vr, iref_a, iref_b, vcn and icas, did not help.
  This run is left as it is.

Fix, again in the benches only:

- The powerdown bench holds the lp of the open copy at vss with a switch
  through the operating point and lets go at 1.5 ns, as the start-up bench
  does with pg and pc of its held copies. At slow_cold dynamic gmin stepping
  then converges and the run took 158 s beside other runs. The running
  state before pd rises is the same to 10 ppm, the off currents within 3 %,
  the off time 0.630 us in place of 0.640 us, and the supply current in
  power-down 2.30 nA in place of 3.93 nA: at ss and -40 C that current has
  not settled 35 us after pd rises and keeps a trace of the state before.
  The row's worst value, 5.4 nA at fast_hot, comes from a corner whose
  operating point converged by gmin stepping before and after.
- The model bench runs the loaded deck of each range and the forced deck
  as three ngspice runs side by side, one thread each. At slow_cold the
  bench took 162 s alone, and printed the same figures to the last digit as
  in the CI run; the loaded deck at full rate took 138 s of it, the one at
  low power 26 s and the forced deck 51 s.

Third CI run. With these changes the CI run of commit 2693d4b (clean clone,
empty HOME, the machine to itself) passed in 30 min 24 s: rows 1333 s,
planted faults 441 s. The planted power-down fault set the faults' time:
with the sense node's hold device taken out, the operating point of the
powerdown bench at slow_cold fell back again (277 s of the fault's 440 s),
clamp or no clamp. Each of its copies alone converged, and so did all three
with gmin falling by a factor of 3 a step in place of ngspice's 10 in
dynamic gmin stepping (``.option gminfactor=3``, 24 s). The operating point
at that corner is a matter of the solver's path, not of the circuit: of the
factors 2 to 8, tried on op runs at slow_cold, the unfaulted circuit (with
the clamp) converged with 4, 6 and 10 and fell back with 2, 3, 5, 7 and 8,
and the faulted one converged with 2, 3, 5, 6 and 7 and fell back with 4, 8
and 10. The powerdown bench takes 6. The option changes the way to the
operating point, not the point. The factor of 3 let every loaded sweep of
the model bench at slow_cold converge by gmin stepping: the deck took 43 s
in place of about 170 s, and its output currents moved by at most 10 ppm,
on the first point of the full-rate supply sweep, which the transient
operating point had left 10 ppm short of settled; the other sweeps agreed
within 1e-10. The model bench at slow_cold then printed the same figures
except the transistors' line change with loads, 0.04113 % in place of
0.04133 %, which moves the model_line figure there from -0.00099 % to
-0.00079 %. Every deck of the model bench carries the factor of 3.

Tried and dropped: a step of at most 1 us in the powerdown bench moved the
off time at fast_hot from 0.947 to 0.848 us, because the figure is the last
time point above 1 %; and a transient operating point of 10 us given in
that bench's control section moved the off time at tt by 0.008 us though
its operating point had converged by gmin stepping. The startup run at
fast_hot, 10 us ramp and -40 C still falls back with the factor of 3.

Result. The CI run of commit 1bf2d27 (clean clone, empty HOME, the machine
to itself, load average 1.50 before and 1.77 after) passed in 28 min 57 s,
every configuration SIGNOFF PASS: whole circuit 1689 s (rows 1304 s,
planted faults 385 s), the drawn blocks 41 to 78 s beside it. The longest
run of the rows is still the startup run at fast_hot, 10 us ramp and
-40 C, 1017 s, whose held copies make ngspice fall back to its transient
operating point. The last CI run, on commit 037e9f1 with the same circuits and benches
(a comment and a refactor of the model bench's range loop), took 30 min
31 s under the same conditions (load 1.59 before, 1.63 after): rows 1379 s,
planted faults 401 s, every figure as on 1bf2d27. The run time varies by
about a minute about the 30-minute line, so the aim is not met; ci_time
stands in the pending list. The startup run at fast_hot, 10 us ramp and
-40 C is the first place to look.

Summed run time. The wake-up and decode landing set a second aim beside the
30 minutes: the sum of the run times of the whole circuit's configuration,
rows and planted faults, as the run folders record them (from the command
file that starts each run to the last file it writes), falls by a quarter
against commit e5d9bb6, measured on one machine. Both sums below come from
this session's machine. The sum of e5d9bb6 is 6928 s (rows
5874 s, planted faults 1054 s), from ``signoff run -j 6`` on a
clone while other simulations shared the machine (load 0.7 before, 7.2
after, 7 to 10 during the run). The sum of commit 00713e0 is 9225 s (rows 6566 s,
planted faults 2660 s), from the clean-clone CI run below, which had
the machine to itself. The ratio is 1.33, so the aim is not met. A second
clean-clone CI run, of commit 7dfcfe0 with the same circuits and benches
(load 0.46 before, 2.35 after), summed 8330 s (rows 5927 s, planted faults
2403 s), a ratio of 1.20, and passed in 20 min 13 s. A third, of commit
a3c86ab (a layout variable renamed, geometry unchanged; load 1.08 before,
1.89 after), summed 8191 s (rows 5697 s, planted faults 2494 s), a ratio
of 1.18, and passed in 20 min 18 s.

Changes to the benches, none to a limit or a copy:

- The 10 us start-up runs use KLU in place of Sparse, which took about a
  quarter less time for the same Newton iterations; the 1 ms runs keep
  Sparse, where KLU took four times the iterations (21,803 against 5,053 at
  tt and -40 C). Both ramps run 30 us past their end in place of 60 us.
- Every copy of the wakeup bench wakes at 20 us in place of 30 us, and the
  run ends 12 us after the edge in place of 15 us; the bench uses KLU (about
  a fifth less time). At slow_cold and -40 C the figures moved by 0.02 us.
- The benches whose operating point is found once (iout, mismatch, iq,
  toggle, powerdown, pd_slow, wakeup) take it as a power-up: ngspice's
  transient operating point with its sources ramped, 40 us with a 10 us
  ramp, or 15 us with a 5 us ramp where the run settles the IP before its
  first edge. The other benches keep gmin and source stepping, because with
  the power-up as the only method every point of a dc sweep was solved as a
  transient, and with the direct iteration left on the first point of the
  low-power supply sweep converged into the zero-current state.

Cause of the miss. The Schmitt trigger on pd and the hysteresis of the
supply hold are folds for gmin and source stepping, which follow a
continuous path and stop where it turns back. With the decode of this
landing, gmin and source stepping fail on most operating points of the whole
circuit. In a run of the configuration before the power-up above, every
iout and tc run, two of the three line runs, the compliance run and 17 of
the first 22 mismatch samples fell back to the transient operating point of
100 us, against 2 of 40 samples on commit e5d9bb6. sb_power alone converges at every corner, so the fold comes
from the decode together with the switches it drives. A trigger with only
one of its two feedback pairs let gmin stepping converge on 6 of 10 scratch
operating points; this was not pursued, because it did not make the
convergence dependable. The power-up takes 15 to 20 s a mismatch sample
against about 10 s for a converged gmin stepping and 40 s for the fallback.
The model bench and its two planted faults keep gmin stepping and its
fallback, and take 1630 s of the sum, against 851 s before. A power-up as
the fallback of the dc sweeps was tried on the model bench's deck with held
outputs at tt: after a transient operating point with ramped sources, the
dc sweeps that followed it in the same run gave every current and voltage as
zero, so a ramped power-up is kept away from every bench with a dc sweep.

The largest shares of the sum, before and after:

.. list-table::
   :header-rows: 1

   * - Share
     - e5d9bb6 (s)
     - 00713e0 (s)
   * - startup bench
     - 2244
     - 1615
   * - wakeup bench
     - 1915
     - 1697
   * - mismatch bench, 40 samples
     - 469
     - 702
   * - model bench
     - 365
     - 583
   * - powerdown bench
     - 247
     - 446
   * - pd_slow bench
     - 0
     - 383
   * - line, tc, iout, compliance and iq benches
     - 479
     - 980
   * - model faults (model_vgs1_drift_dropped, rhigh_drawn_as_rppd_model)
     - 486
     - 1047
   * - power-down faults (sense_not_held_in_power_down before, power_down_cut_gate_on_vss after)
     - 388
     - 609
   * - schmitt_feedback_left_out
     - 0
     - 653

The CI run of commit 00713e0 (clean clone, empty HOME, 8 cores, the machine
to itself but for a few seconds of single-block runs, load 1.99 before and
2.52 after) passed in 22 min 12 s, every configuration SIGNOFF
PASS: whole circuit 1282 s (rows 844 s, planted faults 437 s).

Second attempt. The wake-up and decode landing's changes above are the
first attempt at the cut. The second, with the model's pd pin, tried the
operating points and the solver of the longest runs, each change at one
corner, before and after side by side on the same machine:

- KLU in the pd_slow, powerdown and toggle benches, at tt: 82 s in place of
  109 s, 84 s in place of 107 s and 35 s in place of 37 s of analysis time,
  with the same time points and every figure to the last printed digit, on
  the drawn blocks. Adopted in commit 7f077c7 and taken back, because on the
  schematic the powerdown runs at tt and slow_cold and the pd_slow run at
  tt had not finished after 30 minutes (``signoff sim ... --schematic`` on
  7f077c7), where the extracted runs take a few minutes. The model bench's
  wake-up run showed the same on the schematic at slow_cold: KLU took 17,929
  Newton iterations for the 0.9 us before pd fell, against 40 with Sparse.
- KLU in the model bench's loaded decks, at the three corners, both ranges:
  gmin stepping failed on 4 of their 12 sweeps in place of 5 of 12 with
  Sparse, not the same ones. The first points of these sweeps at -40 C
  converge or fall back depending on the solver's path, as the gmin factors
  did before. Not adopted.
- The model bench's temperature sweeps run from 125 C down to -40 C:
  5 of 6 converged by gmin stepping, and the one left (fast_hot, full rate)
  fell back. Starting the sweeps at 25 C fell back at tt. Not adopted.
- Nodesets of pd_n, pd_buf, down, down_n and hold at their running levels
  in the loaded deck at tt did not keep the temperature sweep's first point
  from falling back. With either the hold's hysteresis device or the
  trigger's feedback pairs taken out of a scratch copy, gmin stepping
  converged there in 7 s, so the fold comes from the two loops together;
  the circuit was not changed for the simulator's sake.
- A transient operating point of 20 us in place of 100 us for the model
  bench's fallback: 58 s in place of 52 s at tt, because the time goes into
  the first microseconds after the sources step; with source stepping left
  out it stopped with a time step too small. Not adopted.
- The wakeup bench with every copy held in power-down at the start and the
  pulsed copy released at 1 us, so that gmin stepping finds the operating
  point (it did, in 42 s against 90 s for the power-up): 233 s in place of
  223 s at tt and -40 C, because the pulsed copy's first wake-up adds 580
  time points, and the copy with lp open woke 0.57 us sooner from the
  operating point's lp than from the power-up's. Not adopted.
- A power-up of 20 us with a 5 us ramp in place of 40 us with a 10 us ramp
  for the iout bench at slow_cold: 53 s in place of 61 s, with the full-rate
  current 37 ppm lower (9.12333 against 9.12367 uA). The final Newton step
  stops within reltol, so the figure depends on how settled the power-up
  left the circuit. Not adopted, because it moves a signed-off figure for
  13 % of a short run.

The model bench of this landing adds a transistor wake-up run at each
corner, about 45 s of one core at tt, and starts its transistor decks at
once beside the block runs, at most three at a time. Back to back at tt
and under the same load (load average 6.4 to 7.3), the bench took 122 s on
commit 7f077c7 and 102 s with the wake-up run. Its temperature sweeps now
start at the end nearer the corner's temperature, which mended the
schematic run at fast_hot (design note on the model bench on the schematic
at ff and -40 C).

The CI run of commit 32c1756, which holds these changes with KLU still in
the three benches, passed with every
configuration SIGNOFF PASS in 46 min 4 s, but it shared the machine with
five other ngspice runs (the crossing record on four cores and a schematic
run on one; load average 5.00 before, 6.94 after and 12 to 15 during the
run). Its run folders sum to 20,421 s (rows 15,001 s, planted faults
5,695 s, whole circuit 2717 s of wall time), 2.5 times the sum of a3c86ab,
so the load and not the benches sets that figure, and it says nothing of the
cut. No run of the whole configuration with the machine to itself was made
on this landing. With KLU taken back out of the pd_slow, powerdown and
toggle benches, the second attempt adopts nothing that cuts the sum, while
the model bench's wake-up run adds about 45 s of one core to each of its
seven runs (rows and the two model faults). The model bench's decks now
overlap, so its wall time fell all the same.

Third attempt. The third attempt began with a run of the whole circuit's
configuration on commit 5fa7415, alone on this session's machine
(``signoff run -j 8``, load average 0.75 before and 1.83 after, 9 to 12
during the run). It passed in 1801 s of wall time and its run folders sum
to 12,927 s: rows 9134 s, planted faults 3793 s. The largest shares were the
startup bench (2369 s), the wakeup bench (2118 s), the mismatch bench
(1308 s) and the faults model_vgs1_drift_dropped (1022 s),
schmitt_feedback_left_out (915 s) and power_down_cut_gate_on_vss (851 s).
The runs were then taken apart with ngspice's ``rusage`` on copies of their
decks, each alone on one thread:

- The wakeup run at tt and 125 C took 234 s of analysis, 196 s of it in
  loading the matrix, that is in evaluating the PSP models of five copies of
  about 850 transistors each. The power-up took 2627 of its 7008 Newton
  iterations and the transient 4381, over 964 accepted and 453 rejected
  time points, 620 of them in the 3 us after the pulsed copy's pulse and the
  common edge. A power-up of 8 us with a 3 us ramp in place of 15 us with
  5 us took 2455 iterations and 221 s, and moved every twake by 0.007 us.
  Not adopted, because it saves under 1 % of the sum.
- The startup run at tt, 10 us ramp and -40 C took 186 s, 1218 iterations
  in gmin stepping and 4396 in the transient, over 991 accepted and 281
  rejected time points. The held copies' start from the zero state took
  about 340 time points in the first 4 us and the ramped copies' start about
  300 around the end of the ramp. Releasing the held copies at 8 us, so that
  both starts share their short steps, saved 3 % of the transient's
  iterations, and the copy held at low power then drew more than a tenth of
  its final current before its release, which the bench refuses as a start
  from the zero state. Not adopted.
- The startup run at fast_hot, 10 us ramp and -40 C took 456 s, 7517 of its
  11,834 iterations in the operating point: dynamic gmin, true gmin and
  source stepping all failed before the 100 us transient operating point
  converged. Gmin factors of 2, 4, 5, 6 and 8 all failed as well. With
  source stepping left out and a power-up of 15 us with a 5 us ramp as the
  fallback (``optran 1 1 0 100n 15u 5u``), the run took 341 s, with the
  operating point in 4367 iterations; every t90 within 0.06 us and the
  start-up current within 0.2 % of the old run (0.27154 against 0.27122 uA).
  Source stepping left out with the 100 us transient operating point of no
  ramp stopped with a time step too small. Adopted for the 10 us ramps: at
  the five other corner and temperature runs gmin stepping converges and
  nothing changes.

The sum is set by the number of Newton iterations times the devices of the
copies that each bench needs, and the shares that are left are the copies
that section 7 of the architecture and the rows need (five in the wakeup
bench, five on the 10 us start-up ramp, three in the powerdown bench), the
40 mismatch samples and the planted faults, each of which reruns its row's
bench at every corner of the row. The one change adopted saves about 115 s
of one core, about 1 % of the sum. A cut of a quarter against e5d9bb6 would
need about 40 % of today's sum, which no change of a bench's schedule,
operating point or solver that was tried comes near. Cutting copies or
faults would drop what a row or a mode of section 7 needs, and coarser
steps or looser tolerances would move signed-off figures.

The landing that drew the macro ran its CI on commit bcba410 (clean clone,
empty HOME, the machine to itself, load average 1.60 before and 2.37 after)
in 43 min 40 s, every configuration SIGNOFF PASS. The whole circuit took
2476 s of wall time, and its run folders sum to 15,695 s: rows 10,955 s,
planted faults 4,739 s. Against the 12,927 s of commit 5fa7415 on the same
machine the ratio is 1.21, but that run had the machine alone, while the CI
run shared it with six other configurations, and sb_cascode and sb_power
are now extracted too. The macro's configuration took 7 min 49 s beside it,
411 s of that in its rows.

A second CI run, on commit fb65de7 with the same GDS and expanded decks,
took 56 min 6 s and summed 20,312 s with the machine to itself, 1.29 times
the run of bcba410, so the machine's speed alone moves these figures by
about a quarter from one hour to the next.

Status. Open after three attempts. The last CI run with the machine to
itself (a3c86ab) summed 8191 s, 1.18 times that of e5d9bb6. This
session's machine gave 12,927 s for commit 5fa7415 under like conditions,
and absolute times differ between machines, so the ratio of a3c86ab stays
the best recorded. The cut is out of reach by changes to the benches alone.

History of the CI runs
======================

Each run below is a CI run of ``.ci/run`` on the machine of its session, with
the whole circuit's configuration given the machine's cores and the drawn
blocks' configurations one core each beside it. The times are wall times.

.. list-table::
   :header-rows: 1

   * - Run
     - Whole circuit
     - sb_core
     - sb_startup
     - sb_bank
     - Whole CI run
   * - Last run before the layout: schematic only, one configuration
     - 
     - 
     - 
     - 
     - 27 min 17 s
   * - First layout key (sb_core and sb_startup extracted), whole circuit
       alone on 4 cores, planted faults not caught then
     - 11 min 0 s
     - 
     - 
     - 
     - not run
   * - CI run on commit bb52329: all three drawn, clean clone with an empty
       HOME, 8 cores
     - 14 min 42 s (6 cores)
     - 19 s
     - 25 s
     - 33 s
     - 14 min 58 s
   * - CI run on commit fdc4eff: the same, with the locked limits beside the
       clone
     - 17 min 40 s (6 cores)
     - 15 s
     - 21 s
     - 29 s
     - 17 min 52 s, SIGNOFF OPEN; drawn blocks SIGNOFF PASS
   * - CI run on commit 4f83939: the model bench at three corners, its six
       rows and two more faults added; for its first six minutes two other
       ngspice runs shared the machine
     - 25 min 16 s (6 cores)
     - 29 s
     - 40 s
     - 53 s
     - 25 min 54 s, every configuration SIGNOFF PASS
   * - CI run on commit cbccf88: the same; other work shared the machine. A
       clean clone with an empty HOME and the machine to itself took 15 min
       25 s, whole circuit 893 s (Power-down pin with a defined wake-up time,
       a monotonic power-up, and range changes that settle, section 0)
     - 23 min 57 s (6 cores)
     - 20 s
     - 27 s
     - 36 s
     - 24 min 30 s, every configuration SIGNOFF PASS
   * - CI run on commit 07d03cc: the power-down pin, the supply hold, the
       powerdown, wakeup and toggle benches and a fifth planted fault; clean
       clone, empty HOME, the machine to itself (load average 0.93 before,
       1.89 after)
     - 35 min 44 s (8 cores)
     - 33 s
     - 45 s
     - 69 s
     - 36 min 28 s, every configuration SIGNOFF PASS
   * - CI run on commit 7965605: 1 ms start-up runs with steps of at most 1
       us, every wake-up copy waking at 30 us; the same conditions (load 1.05
       before, 1.94 after)
     - 31 min 48 s
     - 39 s
     - 54 s
     - 73 s
     - 32 min 34 s, every configuration SIGNOFF PASS
   * - CI run on commit 2693d4b: the open copy of the powerdown bench clamped
       through the operating point, the model bench's decks side by side; the
       same conditions (load 0.69 before, 1.14 after)
     - 29 min 35 s
     - 42 s
     - 59 s
     - 79 s
     - 30 min 24 s, every configuration SIGNOFF PASS
   * - CI run on commit 1bf2d27: dynamic gmin stepping by a factor of 6 in
       the powerdown bench and of 3 in the model bench; the same conditions
       (load 1.50 before, 1.77 after); rows 1304 s, planted faults 385 s, 161
       unit tests
     - 28 min 9 s
     - 41 s
     - 57 s
     - 78 s
     - 28 min 57 s, every configuration SIGNOFF PASS
   * - CI run on commit 037e9f1: the same benches and circuits, a
       comment and a refactor of the model bench's range loop; the same
       conditions (load 1.59 before, 1.63 after); rows 1379 s, planted faults
       401 s; every figure as on 1bf2d27
     - 29 min 40 s
     - 44 s
     - 57 s
     - 81 s
     - 30 min 31 s, every configuration SIGNOFF PASS, over the 30 minutes:
       ``ci_time`` stands in ``signoff/pending``
   * - CI run of the landing of commit e5d9bb6 (the same circuits and benches
       as 037e9f1)
     - not recorded
     - not recorded
     - not recorded
     - not recorded
     - 29 min 32 s
   * - CI run on commit 00713e0: the start-up's cut at the bottom of its
       chain and shorter injectors, the pd trigger and the hold's
       hysteresis, the pd_slow bench and its fault, KLU and shorter windows
       in the start-up and wake-up benches, power-up operating points;
       clean clone, empty HOME, the machine to itself but for a few
       seconds of single-block runs (load 1.99 before, 2.52 after); rows
       844 s, planted faults 437 s, 164 unit tests
     - 21 min 22 s
     - 32 s
     - 47 s
     - 57 s
     - 22 min 12 s, every configuration SIGNOFF PASS
   * - CI run on commit 7dfcfe0: the circuits and benches of 00713e0;
       clean clone, empty HOME, the machine to itself (load 0.46 before,
       2.35 after); rows 763 s, planted faults 412 s, 164 unit tests
     - 19 min 36 s
     - 22 s
     - 35 s
     - 40 s
     - 20 min 13 s, every configuration SIGNOFF PASS
   * - CI run on commit a3c86ab: the circuits and benches of 00713e0, a
       layout variable renamed with the geometry unchanged; clean clone,
       empty HOME, the machine to itself (load 1.08 before, 1.89 after);
       rows 735 s, planted faults 446 s, 164 unit tests
     - 19 min 42 s
     - 19 s
     - 28 s
     - 39 s
     - 20 min 18 s, every configuration SIGNOFF PASS
   * - CI run on commit 32c1756: the model with pd and its wake-up run,
       KLU in the pd_slow, powerdown and toggle benches, the powerup_pd and
       powerdown_lp datasheet benches; clean clone, empty HOME, beside five
       other ngspice runs (load 5.00 before, 6.94 after, 12 to 15 during);
       rows 1866 s, planted faults 850 s, 191 unit tests
     - 45 min 17 s
     - 47 s
     - 67 s
     - 91 s
     - 46 min 4 s, every configuration SIGNOFF PASS
   * - CI run on commit d98edb4: the pd_slow, powerdown and toggle benches
       back on Sparse; clean clone, empty HOME, beside six crossing reruns
       and, for its first 18 minutes, three stalled crossing runs (load 5.84
       before, 6.51 after, up to 13 during); rows 1365 s, planted faults
       510 s, summed run time 14,172 s, not comparable; 191 unit tests
     - 31 min 16 s
     - 37 s
     - 55 s
     - 79 s
     - 32 min 2 s, every configuration SIGNOFF PASS
   * - CI run on commit bcba410: every block and the macro drawn, the
       startup bench's fallback operating point a power-up on the 10 us
       ramp, wire loads in a bench-only top netlist; clean clone, empty
       HOME, the machine to itself (load 1.60 before, 2.37 after); rows
       1556 s of the spec check, summed run time 15,695 s, 210 unit tests;
       sb_cascode 37 s, sb_power 98 s, macro 7 min 49 s
     - 41 min 16 s
     - 47 s
     - 113 s
     - 141 s
     - 43 min 40 s, every configuration SIGNOFF PASS
   * - CI run on commit fb65de7: the circuits, benches, GDS and expanded
       decks of bcba410; clean clone, empty HOME, the machine to itself
       (load 1.10 before, 1.84 after); summed run time 20,312 s (rows
       13,626 s, planted faults 6,686 s), every figure as on bcba410, 210
       unit tests; sb_cascode 44 s, sb_power 89 s, macro 8 min 35 s
     - 53 min 32 s
     - 43 s
     - 113 s
     - 130 s
     - 56 min 6 s, every configuration SIGNOFF PASS
   * - CI run on commit 1a9171e: a shield on each output of both banks,
       the model bench with two more output sweeps and a temperature sweep
       of the bank; clean clone, empty HOME, the machine to itself (load
       0.44 before, 0.07 after); summed run time 14,527 s (rows 9862 s,
       planted faults 4665 s), 226 unit tests; sb_cascode 29 s, sb_power
       74 s, macro 6 min 39 s
     - 40 min 31 s
     - 42 s
     - 104 s
     - 112 s
     - 43 min 1 s, every configuration SIGNOFF PASS
