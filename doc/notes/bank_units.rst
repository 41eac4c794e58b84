====================================================
Failure: unit sinks too close to the matching budget
====================================================

Units of two 8 um by 10 um devices in series (160 um2) gave 0.64 % sigma for
a pair of 1 uA units in a 40-sample scratch Monte Carlo at tt, about 6 % above
the estimate from gm/I and area and at the 0.65 % share of the mismatch
budget.

Fix. A unit is three 8 um by 8 um devices in series (192 um2, W/L 1/3), which
gives 0.57 % for a pair of units and 0.54 % between out0 of one bank and out3
of the other (scratch runs, 40 and 200 samples, pMOS legs not included).
