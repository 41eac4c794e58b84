==================================================
Failure: held zero state that was not held
==================================================

The first start-up bench held pg and pc at vdd with .ic and let ngspice find
the operating point. With the clamp, gmin and source stepping both failed,
and ngspice fell back to a transient operating point that released the clamp
and returned the running state. The second version started the transient
with uic from the .ic values and zero elsewhere. That state is not a dc
solution: pg fell from 3.3 V to 0.6 V within 1 ns and started the core even
with the start-up's sense device tied high (scratch run at tt, 125 C), so
the case could not fail.

Cause. Without a shunt on every node, nodes touched only by gates and off
devices leave the clamped operating point nearly singular. uic replaces the
operating point by an inconsistent state whose displacement currents do the
start-up's work.

Fix. With rshunt=1e12 in every simulation the clamped operating point
converges, and the transient starts from it without uic. In scratch runs at
tt, 125 C and a 10 us ramp, the held copies then start in 2.7 and 2.9 us
with the start-up as drawn, stay dead with the sense device tied high, and
stay dead with the pc injector removed, the case S3 of the design review.

A copy that is not running at the end first gave no figure and voided the
run. signoff counts a run with no value as an error, not as a failed row, so
the planted fault that leaves the held copies dead was reported as not
caught. Such a copy now prints the run length after the crossing as its
t90_us, a lower bound that fails the 20 us row.

The held state lost again at ff and -40 C
=========================================

In the first CI run with the power-down pin and the supply hold (commit
07d03cc), the held copies of the 10 us run at fast_hot and -40 C gave a t90
of 0 and passed the row: they were running at the first time point. The
direct, gmin and source stepping operating points had failed on that run,
and ngspice's transient operating point, which does not keep initial
conditions, had let the clamped copies start. Every other corner and
temperature end had converged by gmin stepping, and its held copies started
from the zero state.

Cause. The .ic clamp holds only while a stepped operating point converges.
With the power-down decode and its switches in the circuit, that no longer
holds at every corner, and a held copy that is already running meets the
row without testing the start-up.

Fix. The clamp is now part of the bench circuit: in each held copy a switch
of 1 Ohm ties pg and pc to vdd while a release source is high, and the source
falls at 1 to 2 ns. Whatever way ngspice finds the operating point, the
sources hold their values at time zero, so the clamped state is the one the
transient starts from. The ramped copies tie the release input to vss, which
leaves 1e15 Ohm on pg and pc. The bench now also checks the state it starts
from: a held copy with any output above 10 % of its final value at the first
time point prints the run length as its t90_us, which fails the row.

With the fix, ``signoff sim signoff/spindle_bias.toml startup --corner
fast_hot --at ramp=1e-05 --at temp=-40`` (drawn blocks extracted) again
fell back to the transient operating point, and the held copies started
from the zero state in 2.59 us at full rate and 2.15 us in low-power mode.
The same run at tt and -40 C, where gmin stepping converges, gives 3.57 and
2.59 us for the held copies (3.57 and 2.57 us with the .ic clamp), and the
ramped copies move by at most 0.07 us. The start-state check was not run on
a copy that starts running; it stands beside the clamp as a guard.
