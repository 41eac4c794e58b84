=====================================================
Failure: the model's output lagged along dc sweeps
=====================================================

In the first comparison the model's current along a forced sweep of the
output voltage rose 4e-5 less between 2.0 and 3.2 V than the same model
evaluated at each point (tt, full rate). The compliance spread of the model
came out 0.467 % against 0.471 % of the transistors, and its supply change
with loads 0.043 % against 0.045 %.

Cause. ngspice accepts a point of a dc sweep while the last Newton step
still carries up to reltol of linearisation error. With the project's
reltol of 1e-4 the steep impact-ionisation part of the output current is
taken from the previous point's slope. An operating point at 3.2 V gives
9.876786 uA and the sweep 9.876431 uA. With reltol at 1e-7 the sweep gives
9.876786 uA too.

Fix. Every deck of the model bench, block runs, whole circuit and model
alike, sets reltol to 1e-6. The bench takes about 45 s a corner, as before.
The compliance bench of the specification keeps the project's reltol of
1e-4, so its figures read about 1 % of their value low: 0.4713 % against
0.4757 % at tt with the tighter setting (model bench, transistors).
