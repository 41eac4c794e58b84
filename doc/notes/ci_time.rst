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
  keeps the core off until about 1.9 V. The coarse step reads the ringing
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
  with the twake figures within
  0.07 us of the old ones.

The wake-up change also mended a slip of the bench: the edge of pd was the
first time after 9 us at which pd was below vdd/2, which for the pulsed copy
(pd high from 9.5 to 10 us) was 9 us, before its pulse, so its twake read
1 us long (4.68 us in place of 3.67 us at tt and 125 C). The edge is now the
last time pd was above vdd/2. The row's worst figure came from the other
copies and did not change.
