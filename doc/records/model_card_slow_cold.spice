* fitted at slow_cold by benches/model.py
.model sb_model spindle_bias
+ down_current  = 1.785324759e-09
+ gain_full     = 1.000032803
+ gain_low      = 0.1000035717
+ ion_field     = 16.46897865
+ ion_gain      = 1.517451388
+ ion_onset     = 0.78
+ knee_n        = 1.2
+ knee_v        = 0.1128295225
+ lp_pull       = 0.02564761967
+ lp_pull_v     = 0.2054569334
+ lp_trip       = 0.4845833333
+ lp_width      = 0.0005
+ mirror        = 1.000013687
+ out_ref       = 1.5
+ out_slope     = 7.69991157e-05
+ out_slope_low = 7.773573238e-05
+ quiescent     = 5.258681671
+ rhigh         = 15102.9555
+ rhigh_tc1     = -0.002299999621
+ rhigh_tc2     = 2.099998869e-06
+ rppd          = 103542.6971
+ rppd_tc1      = 0.0001639424551
+ rppd_tc2      = 3.978362602e-07
+ supply_coeff  = 3.628936668e-05
+ tnom          = 27
+ vdd_nom       = 3.3
+ vgs1          = 1.085886573
+ vgs1_tc1      = -0.0001071816368
+ vgs1_tc2      = 2.885142015e-07
+ vgs1_tc3      = -3.425992046e-09
+ wake_onset    = 0.75
+ wake_tau_full = 1.064445436e-06
+ wake_tau_low  = 5.979169556e-07
