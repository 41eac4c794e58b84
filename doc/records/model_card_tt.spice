* fitted at tt by benches/model.py
.model sb_model spindle_bias
+ down_current  = 1.975581848e-09
+ gain_full     = 1.000038466
+ gain_low      = 0.1000041048
+ ion_field     = 19.20141939
+ ion_gain      = 2.676280011
+ ion_onset     = 0.68
+ knee_n        = 1.1
+ knee_v        = 0.1222844545
+ lp_pull       = 0.02638594505
+ lp_pull_v     = 0.2388800604
+ lp_trip       = 0.4814393939
+ lp_width      = 0.0005
+ mirror        = 1.000016624
+ out_ref       = 1.65
+ out_slope     = 5.905298842e-05
+ out_slope_low = 5.977211812e-05
+ quiescent     = 5.257316872
+ rhigh         = 12146.33894
+ rhigh_tc1     = -0.002299999695
+ rhigh_tc2     = 2.09999909e-06
+ rppd          = 94180.6337
+ rppd_tc1      = 0.0001633403301
+ rppd_tc2      = 3.976212456e-07
+ supply_coeff  = 3.809943519e-05
+ tnom          = 27
+ vdd_nom       = 3.3
+ vgs1          = 1.046326139
+ vgs1_tc1      = -9.040951764e-05
+ vgs1_tc2      = 3.174543492e-07
+ vgs1_tc3      = -3.581661437e-09
+ wake_onset    = 0.75
+ wake_tau_full = 6.901378529e-07
+ wake_tau_low  = 5.827141752e-07
