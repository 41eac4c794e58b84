* fitted at slow_cold by benches/model.py
.model sb_model spindle_bias
+ gain_full     = 1.000032803
+ gain_low      = 0.1000035716
+ ion_field     = 16.46897865
+ ion_gain      = 1.517451375
+ ion_onset     = 0.78
+ knee_n        = 1.2
+ knee_v        = 0.1128295225
+ lp_pull       = 0.02564761968
+ lp_pull_v     = 0.2054569335
+ lp_trip       = 0.4859166667
+ lp_width      = 0.0005
+ mirror        = 1.000013778
+ out_ref       = 1.5
+ out_slope     = 7.699911445e-05
+ out_slope_low = 7.773573646e-05
+ quiescent     = 5.259388569
+ rhigh         = 15102.9555
+ rhigh_tc1     = -0.002299999621
+ rhigh_tc2     = 2.099998869e-06
+ rppd          = 103542.6971
+ rppd_tc1      = 0.0001639424551
+ rppd_tc2      = 3.978362602e-07
+ supply_coeff  = 3.628936341e-05
+ tnom          = 27
+ vdd_nom       = 3.3
+ vgs1          = 1.085886566
+ vgs1_tc1      = -0.0001071825625
+ vgs1_tc2      = 2.885210712e-07
+ vgs1_tc3      = -3.425645304e-09
