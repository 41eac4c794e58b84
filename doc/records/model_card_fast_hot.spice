* fitted at fast_hot by benches/model.py
.model sb_model spindle_bias
+ gain_full     = 1.000043126
+ gain_low      = 0.1000495528
+ ion_field     = 20.73321573
+ ion_gain      = 3.461735951
+ ion_onset     = 0.7
+ knee_n        = 1.1
+ knee_v        = 0.1465565983
+ lp_pull       = 0.027418032
+ lp_pull_v     = 0.2980742841
+ lp_trip       = 0.4849305548
+ lp_width      = 0.0005
+ mirror        = 1.000024621
+ out_ref       = 1.8
+ out_slope     = 4.439231285e-05
+ out_slope_low = 6.800836463e-05
+ quiescent     = 5.255856874
+ rhigh         = 9189.736117
+ rhigh_tc1     = -0.002299999769
+ rhigh_tc2     = 2.099999312e-06
+ rppd          = 84818.57077
+ rppd_tc1      = 0.0001626052799
+ rppd_tc2      = 3.973587577e-07
+ supply_coeff  = 5.805737017e-05
+ tnom          = 27
+ vdd_nom       = 3.3
+ vgs1          = 1.006638538
+ vgs1_tc1      = -6.967466291e-05
+ vgs1_tc2      = 3.522486296e-07
+ vgs1_tc3      = -3.765621378e-09
