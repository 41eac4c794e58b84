==================================================
Failure: transient stalled on the lp edge
==================================================

At ss with low-resistance passives, a transient with a 1 ns lp edge through
1 kOhm stopped with a time step too small.

Cause. lp was only a few femtofarads of gates behind the source resistance.

Fix. The wire load of the lp line, 20 fF of the kit's cparasitic, is now part
of sb_cascode.

==================================================
Check: open lp at power-up
==================================================

The pull-down on lp has its gate on vcn, so it conducts only once the core
runs. An open lp could therefore rest at a mid level during the supply ramp
and leave the outputs in the wrong range.

The startup bench carries a third ramped copy with lp open through 1 TOhm on
its 10 us ramp, held to the final currents of the copy driven low. Run with
``signoff sim signoff/spindle_bias.toml startup --corner slow_cold,fast_hot
--at temp=-40,125 --at ramp=1e-5`` on the schematic, every output of the open
copy was within 90 to 110 % of its full-rate value 5.54 us (slow_cold, -40 C),
5.20 us (slow_cold, 125 C), 3.15 us (fast_hot, -40 C) and 3.75 us (fast_hot,
125 C) after vdd crossed 3.0 V. The decode was left as it is, and the case
stays in the startup bench at every corner.
