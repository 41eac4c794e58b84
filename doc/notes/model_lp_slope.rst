======================================================
Failure: one output slope did not serve both ranges
======================================================

The first model used the output characteristic of the full-rate range for
both ranges. At fast_hot its compliance spread in the 1 uA range was
0.0065 % below the transistors' 0.808 %.

Cause. In the low-power range the output's slope above the knee is higher
by about 2.4e-5 /V at fast_hot, and the bank alone shows the same. At tt the
two ranges differ by less than 1e-6.

Fix. The model takes a second slope (out_slope_low) fitted from the bank's
low-power sweep, with the knee and impact ionisation of the full-rate
sweep, and blends the two slopes with the same lp decode as the gains. The
difference of the spreads is now at most 0.0007 % at every corner.
