==================================================
Failure: output overshoot when lp changes
==================================================

When lp fell, the full-rate outputs overshot by 47 % at tt, and when lp rose
the always-on units dipped by 28 % (scratch transients of the bank and
cascode bias with ideal reference currents).

Cause. The 36 switched sinks of each bank give up gate charge onto vbn as
they leave triode and take it back as they enter it, while vcn_sw moved in
0.4 us.

Fix. An rhigh filter of about 1.6 MOhm joins icas_sw to vcn_sw, and the range
switch sits on icas_sw. The overshoot is 8 % or less at the locked corners,
at the cost of vcn_sw settling in 4.9 us at slow_cold. The later crossing
record found up to 13.2 % at tt with low-resistance passives, 125 C and
3.6 V (design note on the crossings).
