=====================================================================
Failure: the model bench on the schematic stops at ff and -40 C
=====================================================================

The documentation run of every bench on the schematic for the power-down
release (``signoff sim signoff/spindle_bias.toml ... model ... --schematic``
on commit 1bf2d27) gave no model figures at fast_hot. In the loaded deck at
full rate, ``transistors_loaded_fr``, the supply sweep ran, and the first
point of the temperature sweep, ff at -40 C and 3.6 V, found no operating
point: dynamic and true gmin stepping and source stepping failed, and the
transient fallback ended with a time step too small on node load0. The
same run with ngspice's own gmin factor of 10 in place of the bench's 3
failed the same way (``signoff sim ... model --corner fast_hot
--schematic`` on a copy), so the factor is not the cause.

The extracted runs of the same bench, those that sign-off judges, converge
at every corner, and the model rows are met there (CI run of commit
1bf2d27). The schematic run at tt and slow_cold gave 0.013 % and 0.008 %
for the model's error at 0.8 V and above.

Cause. Not traced. The extracted netlists differ from the schematic in
their parasitic capacitances, which a dc sweep does not see, in the bank's
dummy units and in the order of their devices, which changes the solver's
path. Which of these matters was not tried.

Status. Open, outside CI. The README's schematic column says so beside the
model row.
