==============================================================
Failure: operating points and slow ramps that did not converge
==============================================================

Two kinds of run stopped without a figure in the first whole sign-off run.
The operating points of the iout, line and compliance benches at ss, 3.0 V
and -40 C stalled in true gmin stepping for more than ten minutes. The 1 ms
startup runs at tt and at fast_hot, both at -40 C, ended with a time step too
small on the supply node when the core turned on near 1 V of supply.

Cause. Nodes that only gates and off devices touch are held by leakage alone
at -40 C, which leaves the operating-point matrix nearly singular. On the
slow ramp the maximum step of 1.1 us was too long for the regenerative
turn-on of the loop. Trapezoidal integration and tighter abstol and vntol
were tried on the failing runs and did not help.

Fix. Every simulation has rshunt=1e12 (a 1 TOhm shunt on each node, 3 pA at
3.3 V), and the startup bench limits its step to 0.1 us on both ramps.

Operating points with the power-down decode. Once sb_power drove the
power-down switches, the operating point of the whole circuit at tt with lp
low failed: dynamic and true gmin stepping and source stepping gave up, and
the transient operating point ended in a time step too small with NaN on
every node. Removing any one of the core's new devices, or driving down and
down_n from ideal sources, let it converge, and a transient power-up from
zero ran cleanly, so the circuit has its operating point and the solver lost
its way. Nodesets on the top-level nets and pivrel=1e-5 helped at one corner
and not at the next. A 1 fF capacitor on every node (cshunt=1e-15) carries
the transient operating point through at every corner; the figures of the
iout bench did not move in their fourth digit. Every configuration that
simulates the top cell carries it.

A transient operating point too short to settle. The first CI run with the
power-down pin (commit e4f6ed9) missed one row: the model's supply change
from the transistors at slow_cold differed by -0.0388 % (limit 0.005 %).
The point at 3.0 V of the transistors' supply sweep gave 9.1306 uA where the
iout bench gives 9.1236 uA. Cause: at that corner the direct and gmin
stepping operating points fail, and ngspice's transient operating point,
10 us long by default, ended before the core had settled; the dc sweep then
started from that state. Fix: every simulation of the top cell runs the
transient operating point for 100 us (``optran 1 1 1 100n 100u 0``: the
direct, gmin and source stepping tries stay first, with a 100 ns step). The
model bench at slow_cold (``signoff sim signoff/spindle_bias.toml model
--corner slow_cold``, drawn blocks extracted) then gives a line difference
of -0.00099 % and the iout bench 9.1236 uA, as before.
