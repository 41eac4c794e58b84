==================================================
Failure: g2 cascode in triode after the MN1 change
==================================================

After MN1 went from W/L 2 to W/L 1, the cascode-gate branch MN3 (W/L 0.5)
carried half of the core current instead of a quarter. pc fell to 0.84 V at
slow transistors, low-resistance passives, 3.0 V and 125 C, the mirror took
0.75 V, and the cascode feeding g2 kept only 0.06 V of drain-source voltage.

Cause. MN3 copies MN1, so its ratio moved with MN1's size.

Fix. MN3 is W/L 0.25 of MN1 again (1 um by 4 um) and the pc diode is 3 um by
10 um, which leaves at least 0.30 V on the g2 cascode over the corners and
crossings in scratch operating-point runs, and 0.43 V at the locked slow
corner.
