* fitted at fast_hot by benches/model.py
.model sb_model spindle_bias
+ down_current  = 5.122071132e-09
+ gain_full     = 1.000043015
+ gain_low      = 0.1000495515
+ ion_field     = 20.73321573
+ ion_gain      = 3.461872994
+ ion_onset     = 0.7
+ knee_n        = 1.1
+ knee_v        = 0.1465565983
+ lp_pull       = 0.02741792538
+ lp_pull_v     = 0.2980734052
+ lp_trip       = 0.4827151136
+ lp_width      = 0.0005
+ mirror        = 1.000024352
+ out_ref       = 1.8
+ out_slope     = 4.44029224e-05
+ out_slope_low = 6.795879556e-05
+ quiescent     = 5.255201265
+ rhigh         = 9189.736117
+ rhigh_tc1     = -0.002299999769
+ rhigh_tc2     = 2.099999312e-06
+ rppd          = 84818.57076
+ rppd_tc1      = 0.0001626052799
+ rppd_tc2      = 3.973587577e-07
+ supply_coeff  = 5.841659996e-05
+ tnom          = 27
+ vdd_nom       = 3.3
+ vgs1          = 1.006638561
+ vgs1_tc1      = -6.967178319e-05
+ vgs1_tc2      = 3.522203033e-07
+ vgs1_tc3      = -3.766804029e-09
+ wake_onset    = 0.75
+ wake_tau_full = 4.36564605e-07
+ wake_tau_low  = 5.247809614e-07
