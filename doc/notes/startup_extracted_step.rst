=====================================================================
Failure: start-up run on the extracted blocks stopped at ss and -40 C
=====================================================================

The first sign-off run with all three drawn blocks extracted
(``signoff run signoff/spindle_bias.toml``) gave no start-up figure at
slow_cold, 10 us ramp, -40 C. ngspice stopped at 10.90 us, 0.9 us after the
3.0 V crossing, with a time step too small on the ramped supply, while the
ramped copies' cores were still turning on. The same run on the schematic
and the run with only the core and the start-up extracted had passed.

Cause. A numerical one: the run stops at the same time with ngspice's
Newton limit raised from 100 to 200 iterations (itl4), so more iterations do
not help. The held copies of the same run, which start from the zero state
at full supply, settled normally (2.98 and 4.65 us).

Fix. Two changes were each tried on a copy of the failing run:

- the maximum step of the 10 us ramp cut from 0.1 to 0.02 us: passes, the
  ramped copies settle in 2.60 to 4.96 us, and the run takes 6 min 49 s;
- ngspice's junction conductance gmin raised from 1 pS to 10 pS: passes,
  the ramped copies settle in 2.58 to 4.88 us, and the run takes 3 min 54 s.

Both give the same times within the 0.1 us step, and the held copies' figures
are unchanged in the fourth digit. The start-up bench sets gmin to 10 pS,
33 pA at 3.3 V across each junction, far below the 0.1 uA scale of the
start-up current row, and keeps the shorter run.
