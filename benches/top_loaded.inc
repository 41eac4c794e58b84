* ----------------------------------------------------------------------------
* top_loaded.inc   top cell with its wire loads, for benches
* ----------------------------------------------------------------------------

.include wires.inc

.subckt spindle_bias_loaded vdd vss lp pd out0 out1 out2 out3 out4 out5 out6 out7
Xpower    vdd vss pd down down_n                           sb_power
Xcore     vdd vss vr pg pc iref_a iref_b icas icas_sw down down_n  sb_core
Xstartup  vdd vss vr pg pc down                            sb_startup
Xcascode  vdd vss lp icas icas_sw vcn vcn_sw down          sb_cascode
Xbank_a   vdd vss iref_a vcn vcn_sw out0 out1 out2 out3    sb_bank
Xbank_b   vdd vss iref_b vcn vcn_sw out4 out5 out6 out7    sb_bank
Xwires    vdd vss lp pd vr pg pc iref_a iref_b icas icas_sw vcn vcn_sw down down_n
+         out0 out1 out2 out3 out4 out5 out6 out7          top_wires
.ends spindle_bias_loaded
