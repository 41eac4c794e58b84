* fitted at tt by benches/model.py
.model sb_model spindle_bias
+ gain_full     = 1.000038467
+ gain_low      = 0.1000041049
+ ion_field     = 19.20141939
+ ion_gain      = 2.676279888
+ ion_onset     = 0.68
+ knee_n        = 1.1
+ knee_v        = 0.1222844545
+ lp_pull       = 0.02638594514
+ lp_pull_v     = 0.238880061
+ lp_trip       = 0.4832575758
+ lp_width      = 0.0005
+ mirror        = 1.000016774
+ out_ref       = 1.65
+ out_slope     = 5.905297894e-05
+ out_slope_low = 5.977215934e-05
+ quiescent     = 5.258035862
+ rhigh         = 12146.33894
+ rhigh_tc1     = -0.002299999695
+ rhigh_tc2     = 2.09999909e-06
+ rppd          = 94180.6337
+ rppd_tc1      = 0.0001633403301
+ rppd_tc2      = 3.976212456e-07
+ supply_coeff  = 3.809892216e-05
+ tnom          = 27
+ vdd_nom       = 3.3
+ vgs1          = 1.046326126
+ vgs1_tc1      = -9.041107706e-05
+ vgs1_tc2      = 3.174677353e-07
+ vgs1_tc3      = -3.581050621e-09
