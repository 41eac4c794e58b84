=====================================================
Failure: the model did not follow the output shield
=====================================================

Commit e82162c puts a shield nMOS, gate on vdd, between each output and its
ten cascodes. The model kept its slope and impact ionisation on the output
voltage, fitted from the bank's output sweep at the corner's supply alone.
Run on the schematic (``signoff sim signoff/spindle_bias.toml model
--corner CORNER --schematic -j 3``, one corner a run), it missed model_line
at tt and slow_cold, model_knee at tt and fast_hot, and model_tc and
model_line at fast_hot.

Cause. Three terms.

- Above the shield's pinch-off the top of the stack holds at vdd less the
  shield's gate-source voltage, so the stack terms follow the supply and no
  longer the output: 1.64 V at 3.0 V and 2.14 V at 3.6 V, full rate,
  slow_cold, bank alone. The sweep at 3.0 V saw no ionisation and a slope
  flattened by the clamp, and the loaded outputs at 3.6 V sit where the
  stack is clamped higher.
- The shield's triode drop scales with the current, 12 mV at 0.2 V full
  rate against 1.2 mV at low power (slow_cold), so the knees of the two
  ranges no longer match (0.930 and 0.949 of the current at vdd/2 at 0.2 V,
  tt).
- In the low-power range the nine switched cascodes are off and leak 0.50 nA
  an output at fast_hot and 125 C, 0.04 nA at 80 C (ammeters on their drains
  in a scratch copy of the bank). The fit at 125 C put the leakage into
  gain_low at every temperature. Before the shield the larger ionisation at
  -40 C also lifted the cold end of the transistors' curve, and the two ends
  nearly cancelled in the box TC.

Fix. The slope and the ionisation follow the top of the stack, the square
law of the shield at a fixed current (datasheet section 12.1), with its
threshold, body term and the overdrive of each range fitted from the stack
voltage in the bank's sweeps at the corner's supply and at 3.0 and 3.6 V.
The slopes and the ionisation are fitted against that voltage at every
supply. The low-power range has a knee of its own, and the off current,
with an exponential temperature law, is fitted from both ranges of the bank
over temperature with iref held.

The table gives the worst value of each row at each corner, before (commit
e82162c) and after the fix, from the same command.

.. list-table::
   :header-rows: 1

   * - Row, limit
     - tt before / after
     - slow_cold before / after
     - fast_hot before / after
   * - model_agreement, 2 %
     - 0.0217 / 0.0044
     - 0.0107 / 0.0038
     - 0.0424 / 0.0075
   * - model_tc, 2 ppm/C
     - 1.320 / 0.095
     - 0.211 / 0.201
     - 2.592 / -0.040
   * - model_supply, 0.001 %
     - -0.00048 / -0.00017
     - -0.00031 / -0.00011
     - -0.00066 / -0.00027
   * - model_line, 0.005 %
     - -0.00781 / -0.00078
     - -0.00778 / -0.00041
     - -0.00533 / -0.00063
   * - model_compliance, 0.005 %
     - -0.00078 / -0.00049
     - -0.00127 / -0.00038
     - 0.00401 / 0.00039
   * - model_knee, 2 %
     - 2.88 / 1.29
     - 1.69 / 1.02
     - 3.97 / 1.41

model_wake_up is unchanged by the fix and still missed on the schematic at
full rate, -22.25 % at tt, -22.26 % at slow_cold and 22.25 % at fast_hot
(signoff/pending).
