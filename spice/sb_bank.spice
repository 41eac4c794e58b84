* ----------------------------------------------------------------------------
* sb_bank.spice   sink bank, typed out by sb_bank_netlist.py
* ----------------------------------------------------------------------------

.subckt sb_bank vdd vss iref vcn vcn_sw out0 out1 out2 out3

* ----------------------------------------------------------------------------
* Reference diode, ten units
* ----------------------------------------------------------------------------

* The sink gates (line vbn) sit on iref, the drain of the reference
* cascodes, which is the wide-swing connection.

Xref0_cascode     iref          vcn    ref0_drain    vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; W/L 2 for a low knee, 55 pA off at fast_hot
Xref0_top         ref0_drain    iref   ref0_upper    vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 192 um2 a unit for 0.57 % a pair
Xref0_middle      ref0_upper    iref   ref0_lower    vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u ; L 24 um in three, model limit 10 um
Xref0_bottom      ref0_lower    iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u ; W/L 1/3, about 200 mV overdrive at 1 uA

Xref1_cascode     iref          vcn    ref1_drain    vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xref1_top         ref1_drain    iref   ref1_upper    vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xref1_middle      ref1_upper    iref   ref1_lower    vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xref1_bottom      ref1_lower    iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xref2_cascode     iref          vcn    ref2_drain    vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xref2_top         ref2_drain    iref   ref2_upper    vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xref2_middle      ref2_upper    iref   ref2_lower    vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xref2_bottom      ref2_lower    iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xref3_cascode     iref          vcn    ref3_drain    vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xref3_top         ref3_drain    iref   ref3_upper    vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xref3_middle      ref3_upper    iref   ref3_lower    vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xref3_bottom      ref3_lower    iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xref4_cascode     iref          vcn    ref4_drain    vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xref4_top         ref4_drain    iref   ref4_upper    vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xref4_middle      ref4_upper    iref   ref4_lower    vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xref4_bottom      ref4_lower    iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xref5_cascode     iref          vcn    ref5_drain    vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xref5_top         ref5_drain    iref   ref5_upper    vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xref5_middle      ref5_upper    iref   ref5_lower    vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xref5_bottom      ref5_lower    iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xref6_cascode     iref          vcn    ref6_drain    vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xref6_top         ref6_drain    iref   ref6_upper    vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xref6_middle      ref6_upper    iref   ref6_lower    vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xref6_bottom      ref6_lower    iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xref7_cascode     iref          vcn    ref7_drain    vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xref7_top         ref7_drain    iref   ref7_upper    vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xref7_middle      ref7_upper    iref   ref7_lower    vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xref7_bottom      ref7_lower    iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xref8_cascode     iref          vcn    ref8_drain    vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xref8_top         ref8_drain    iref   ref8_upper    vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xref8_middle      ref8_upper    iref   ref8_lower    vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xref8_bottom      ref8_lower    iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xref9_cascode     iref          vcn    ref9_drain    vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xref9_top         ref9_drain    iref   ref9_upper    vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xref9_middle      ref9_upper    iref   ref9_lower    vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xref9_bottom      ref9_lower    iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ----------------------------------------------------------------------------
* Output shields, one an output
* ----------------------------------------------------------------------------

* Each output reaches its ten cascodes through a shield with its gate on
* vdd. The shield holds the top of the stack 1.1 to 1.5 V below vdd and
* takes the rest of the output voltage, so no cascode stands more than
* about 2.2 V drain to source and its impact ionisation stays small.
* Below that the shield is a switch in triode.

Xout0_shield      out0          vdd    out0_stack    vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; the cascode's cell; 20 mV across it at 0.8 V out, slow_cold
Xout1_shield      out1          vdd    out1_stack    vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout2_shield      out2          vdd    out2_stack    vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout3_shield      out3          vdd    out3_stack    vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* ----------------------------------------------------------------------------
* Output 0, one unit on vcn and nine on vcn_sw
* ----------------------------------------------------------------------------

Xout0_0_cascode   out0_stack    vcn    out0_0_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout0_0_top       out0_0_drain  iref   out0_0_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout0_0_middle    out0_0_upper  iref   out0_0_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout0_0_bottom    out0_0_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout0_1_cascode   out0_stack    vcn_sw out0_1_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout0_1_top       out0_1_drain  iref   out0_1_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout0_1_middle    out0_1_upper  iref   out0_1_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout0_1_bottom    out0_1_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout0_2_cascode   out0_stack    vcn_sw out0_2_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout0_2_top       out0_2_drain  iref   out0_2_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout0_2_middle    out0_2_upper  iref   out0_2_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout0_2_bottom    out0_2_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout0_3_cascode   out0_stack    vcn_sw out0_3_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout0_3_top       out0_3_drain  iref   out0_3_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout0_3_middle    out0_3_upper  iref   out0_3_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout0_3_bottom    out0_3_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout0_4_cascode   out0_stack    vcn_sw out0_4_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout0_4_top       out0_4_drain  iref   out0_4_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout0_4_middle    out0_4_upper  iref   out0_4_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout0_4_bottom    out0_4_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout0_5_cascode   out0_stack    vcn_sw out0_5_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout0_5_top       out0_5_drain  iref   out0_5_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout0_5_middle    out0_5_upper  iref   out0_5_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout0_5_bottom    out0_5_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout0_6_cascode   out0_stack    vcn_sw out0_6_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout0_6_top       out0_6_drain  iref   out0_6_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout0_6_middle    out0_6_upper  iref   out0_6_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout0_6_bottom    out0_6_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout0_7_cascode   out0_stack    vcn_sw out0_7_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout0_7_top       out0_7_drain  iref   out0_7_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout0_7_middle    out0_7_upper  iref   out0_7_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout0_7_bottom    out0_7_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout0_8_cascode   out0_stack    vcn_sw out0_8_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout0_8_top       out0_8_drain  iref   out0_8_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout0_8_middle    out0_8_upper  iref   out0_8_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout0_8_bottom    out0_8_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout0_9_cascode   out0_stack    vcn_sw out0_9_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout0_9_top       out0_9_drain  iref   out0_9_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout0_9_middle    out0_9_upper  iref   out0_9_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout0_9_bottom    out0_9_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ----------------------------------------------------------------------------
* Output 1, one unit on vcn and nine on vcn_sw
* ----------------------------------------------------------------------------

Xout1_0_cascode   out1_stack    vcn    out1_0_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout1_0_top       out1_0_drain  iref   out1_0_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout1_0_middle    out1_0_upper  iref   out1_0_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout1_0_bottom    out1_0_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout1_1_cascode   out1_stack    vcn_sw out1_1_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout1_1_top       out1_1_drain  iref   out1_1_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout1_1_middle    out1_1_upper  iref   out1_1_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout1_1_bottom    out1_1_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout1_2_cascode   out1_stack    vcn_sw out1_2_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout1_2_top       out1_2_drain  iref   out1_2_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout1_2_middle    out1_2_upper  iref   out1_2_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout1_2_bottom    out1_2_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout1_3_cascode   out1_stack    vcn_sw out1_3_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout1_3_top       out1_3_drain  iref   out1_3_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout1_3_middle    out1_3_upper  iref   out1_3_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout1_3_bottom    out1_3_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout1_4_cascode   out1_stack    vcn_sw out1_4_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout1_4_top       out1_4_drain  iref   out1_4_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout1_4_middle    out1_4_upper  iref   out1_4_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout1_4_bottom    out1_4_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout1_5_cascode   out1_stack    vcn_sw out1_5_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout1_5_top       out1_5_drain  iref   out1_5_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout1_5_middle    out1_5_upper  iref   out1_5_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout1_5_bottom    out1_5_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout1_6_cascode   out1_stack    vcn_sw out1_6_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout1_6_top       out1_6_drain  iref   out1_6_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout1_6_middle    out1_6_upper  iref   out1_6_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout1_6_bottom    out1_6_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout1_7_cascode   out1_stack    vcn_sw out1_7_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout1_7_top       out1_7_drain  iref   out1_7_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout1_7_middle    out1_7_upper  iref   out1_7_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout1_7_bottom    out1_7_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout1_8_cascode   out1_stack    vcn_sw out1_8_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout1_8_top       out1_8_drain  iref   out1_8_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout1_8_middle    out1_8_upper  iref   out1_8_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout1_8_bottom    out1_8_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout1_9_cascode   out1_stack    vcn_sw out1_9_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout1_9_top       out1_9_drain  iref   out1_9_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout1_9_middle    out1_9_upper  iref   out1_9_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout1_9_bottom    out1_9_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ----------------------------------------------------------------------------
* Output 2, one unit on vcn and nine on vcn_sw
* ----------------------------------------------------------------------------

Xout2_0_cascode   out2_stack    vcn    out2_0_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout2_0_top       out2_0_drain  iref   out2_0_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout2_0_middle    out2_0_upper  iref   out2_0_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout2_0_bottom    out2_0_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout2_1_cascode   out2_stack    vcn_sw out2_1_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout2_1_top       out2_1_drain  iref   out2_1_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout2_1_middle    out2_1_upper  iref   out2_1_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout2_1_bottom    out2_1_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout2_2_cascode   out2_stack    vcn_sw out2_2_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout2_2_top       out2_2_drain  iref   out2_2_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout2_2_middle    out2_2_upper  iref   out2_2_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout2_2_bottom    out2_2_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout2_3_cascode   out2_stack    vcn_sw out2_3_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout2_3_top       out2_3_drain  iref   out2_3_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout2_3_middle    out2_3_upper  iref   out2_3_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout2_3_bottom    out2_3_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout2_4_cascode   out2_stack    vcn_sw out2_4_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout2_4_top       out2_4_drain  iref   out2_4_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout2_4_middle    out2_4_upper  iref   out2_4_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout2_4_bottom    out2_4_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout2_5_cascode   out2_stack    vcn_sw out2_5_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout2_5_top       out2_5_drain  iref   out2_5_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout2_5_middle    out2_5_upper  iref   out2_5_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout2_5_bottom    out2_5_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout2_6_cascode   out2_stack    vcn_sw out2_6_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout2_6_top       out2_6_drain  iref   out2_6_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout2_6_middle    out2_6_upper  iref   out2_6_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout2_6_bottom    out2_6_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout2_7_cascode   out2_stack    vcn_sw out2_7_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout2_7_top       out2_7_drain  iref   out2_7_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout2_7_middle    out2_7_upper  iref   out2_7_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout2_7_bottom    out2_7_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout2_8_cascode   out2_stack    vcn_sw out2_8_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout2_8_top       out2_8_drain  iref   out2_8_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout2_8_middle    out2_8_upper  iref   out2_8_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout2_8_bottom    out2_8_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout2_9_cascode   out2_stack    vcn_sw out2_9_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout2_9_top       out2_9_drain  iref   out2_9_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout2_9_middle    out2_9_upper  iref   out2_9_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout2_9_bottom    out2_9_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ----------------------------------------------------------------------------
* Output 3, one unit on vcn and nine on vcn_sw
* ----------------------------------------------------------------------------

Xout3_0_cascode   out3_stack    vcn    out3_0_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout3_0_top       out3_0_drain  iref   out3_0_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout3_0_middle    out3_0_upper  iref   out3_0_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout3_0_bottom    out3_0_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout3_1_cascode   out3_stack    vcn_sw out3_1_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout3_1_top       out3_1_drain  iref   out3_1_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout3_1_middle    out3_1_upper  iref   out3_1_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout3_1_bottom    out3_1_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout3_2_cascode   out3_stack    vcn_sw out3_2_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout3_2_top       out3_2_drain  iref   out3_2_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout3_2_middle    out3_2_upper  iref   out3_2_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout3_2_bottom    out3_2_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout3_3_cascode   out3_stack    vcn_sw out3_3_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout3_3_top       out3_3_drain  iref   out3_3_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout3_3_middle    out3_3_upper  iref   out3_3_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout3_3_bottom    out3_3_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout3_4_cascode   out3_stack    vcn_sw out3_4_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout3_4_top       out3_4_drain  iref   out3_4_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout3_4_middle    out3_4_upper  iref   out3_4_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout3_4_bottom    out3_4_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout3_5_cascode   out3_stack    vcn_sw out3_5_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout3_5_top       out3_5_drain  iref   out3_5_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout3_5_middle    out3_5_upper  iref   out3_5_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout3_5_bottom    out3_5_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout3_6_cascode   out3_stack    vcn_sw out3_6_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout3_6_top       out3_6_drain  iref   out3_6_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout3_6_middle    out3_6_upper  iref   out3_6_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout3_6_bottom    out3_6_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout3_7_cascode   out3_stack    vcn_sw out3_7_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout3_7_top       out3_7_drain  iref   out3_7_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout3_7_middle    out3_7_upper  iref   out3_7_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout3_7_bottom    out3_7_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout3_8_cascode   out3_stack    vcn_sw out3_8_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout3_8_top       out3_8_drain  iref   out3_8_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout3_8_middle    out3_8_upper  iref   out3_8_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout3_8_bottom    out3_8_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

Xout3_9_cascode   out3_stack    vcn_sw out3_9_drain  vss sg13_hv_nmos w=4u l=2u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Xout3_9_top       out3_9_drain  iref   out3_9_upper  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout3_9_middle    out3_9_upper  iref   out3_9_lower  vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xout3_9_bottom    out3_9_lower  iref   vss           vss sg13_hv_nmos w=8u l=8u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends sb_bank
