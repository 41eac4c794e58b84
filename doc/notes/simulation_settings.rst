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
