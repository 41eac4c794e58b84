* ----------------------------------------------------------------------------
* sb_power.spice   power-down pin, supply hold and decode
* ----------------------------------------------------------------------------

.subckt sb_power vdd vss pd down down_n

* ----------------------------------------------------------------------------
* Pull-up
* ----------------------------------------------------------------------------

* An open pin must power the IP down. 24 long devices in series keep the
* current near 0.2 uA while pd is driven low, and it counts in the quiescent
* current. The last drain is p+ in the vdd well, so pd must never rise
* above vdd.
Xpull1      u1        vss       vdd       vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; W 0.45 L 10, 1/24 of the pull-up
Xpull2      u2        vss       u1        vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull3      u3        vss       u2        vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull4      u4        vss       u3        vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull5      u5        vss       u4        vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull6      u6        vss       u5        vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull7      u7        vss       u6        vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull8      u8        vss       u7        vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull9      u9        vss       u8        vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull10     u10       vss       u9        vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull11     u11       vss       u10       vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull12     u12       vss       u11       vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull13     u13       vss       u12       vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull14     u14       vss       u13       vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull15     u15       vss       u14       vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull16     u16       vss       u15       vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull17     u17       vss       u16       vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull18     u18       vss       u17       vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull19     u19       vss       u18       vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull20     u20       vss       u19       vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull21     u21       vss       u20       vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull22     u22       vss       u21       vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull23     u23       vss       u22       vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xpull24     pd        vss       u23       vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u

* ----------------------------------------------------------------------------
* Supply hold
* ----------------------------------------------------------------------------

* Below about 1.9 V the core has no running state of its own and the start-up
* loop rings, so hold keeps the IP powered down until the supply clears a
* pMOS and an nMOS threshold with some overdrive, 1.65 V at fs and 125 C to
* 2.82 V at sf and -40 C. The short last device of the reference raises the
* trip so that the falling threshold stays above 1.58 V at fs and 125 C. Its
* bias is cut while pd is high.
Xhold_cut   hold_top  pd        vdd       vdd  sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; only a switch
Xhold_p     hold_p    hold_p    hold_top  vdd  sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; pMOS threshold of the trip
Xhold_r1    hold_p    vdd       hold_r1   vss  sg13_hv_nmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; W 0.45 L 10, 1/10 of the limiter
Xhold_r2    hold_r1   vdd       hold_r2   vss  sg13_hv_nmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xhold_r3    hold_r2   vdd       hold_r3   vss  sg13_hv_nmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xhold_r4    hold_r3   vdd       hold_r4   vss  sg13_hv_nmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xhold_r5    hold_r4   vdd       hold_r5   vss  sg13_hv_nmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xhold_r6    hold_r5   vdd       hold_r6   vss  sg13_hv_nmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xhold_r7    hold_r6   vdd       hold_r7   vss  sg13_hv_nmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xhold_r8    hold_r7   vdd       hold_r8   vss  sg13_hv_nmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xhold_r9    hold_r8   vdd       hold_r9   vss  sg13_hv_nmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xhold_r10   hold_r9   vdd       hold_n    vss  sg13_hv_nmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xhold_n     hold_n    hold_n    vss       vss  sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; nMOS threshold of the trip
Xhold_m     hold      hold_n    vss       vss  sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; sinks the stack current

* reference current of about 0.1 uA into hold
Xhold_u1    hold_u1   vss       hold_u0   vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; W 0.45 L 10, one of eleven
Xhold_u2    hold_u2   vss       hold_u1   vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xhold_u3    hold_u3   vss       hold_u2   vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xhold_u4    hold_u4   vss       hold_u3   vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xhold_u5    hold_u5   vss       hold_u4   vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xhold_u6    hold_u6   vss       hold_u5   vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xhold_u7    hold_u7   vss       hold_u6   vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xhold_u8    hold_u8   vss       hold_u7   vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xhold_u9    hold_u9   vss       hold_u8   vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xhold_u10   hold_u10  vss       hold_u9   vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xhold_u11   hold_u11  vss       hold_u10  vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xhold_u12   hold      vss       hold_u11  vdd  sg13_hv_pmos w=0.45u l=2u as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; L 2 sets the trip

* Supply hysteresis. While the IP runs, the segment below lengthens the
* reference chain by about 3 %, so the hold lets go 29 to 38 mV of supply
* lower than it trips. Its own output cannot carry this hysteresis, because
* it moves about 13 V per volt of supply at the trip, and 10 % of vdd in the
* supply would reach into the ringing band at ff and 125 C.
Xhold_seg   hold_u0   vss       hold_top  vdd  sg13_hv_pmos w=0.45u l=3.5u as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; L 3.5 beside 112 um of chain sets the hysteresis
Xhold_skip  hold_u0   down_n    hold_top  vdd  sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; shorts the segment while powered down

* ----------------------------------------------------------------------------
* Decode
* ----------------------------------------------------------------------------

* pd enters through a Schmitt trigger, so a slow or noisy pin switches the
* IP once each way. The feedback pairs set 0.32 to 0.39 V of hysteresis over
* the corners, about 10 % of vdd. Every device is long and narrow, so a
* mid-level pd draws a few microamps at most.
Xpd_p1      pd_p      pd        vdd       vdd  sg13_hv_pmos w=0.45u l=3.5u as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; against the p feedback sets the falling threshold
Xpd_p2      pd_n      pd        pd_p      vdd  sg13_hv_pmos w=0.45u l=3.5u as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; L 7 in two keeps a mid-level pd near 3 uA
Xpd_pf1     pd_p      pd_n      pd_pf     vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; L 20 in two, weak enough for 10 % of vdd
Xpd_pf2     pd_pf     pd_n      vss       vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; L 20 in two, weak enough for 10 % of vdd
Xpd_n1      pd_m      pd        vss       vss  sg13_hv_nmos w=0.45u l=8u as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; against the n feedback sets the rising threshold
Xpd_n2      pd_n      pd        pd_m      vss  sg13_hv_nmos w=0.45u l=8u as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; L 16 in two keeps a mid-level pd near 3 uA
Xpd_nf1     pd_m      pd_n      pd_nf     vss  sg13_hv_nmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; L 20 in two, weak enough for 10 % of vdd
Xpd_nf2     pd_nf     pd_n      vdd       vss  sg13_hv_nmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; L 20 in two, weak enough for 10 % of vdd

Xbuf_n      pd_buf    pd_n      vss       vss  sg13_hv_nmos w=0.45u l=8u as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; a few uA at mid-level, 60 fF of NOR gates
Xbuf_p      pd_buf    pd_n      vdd       vdd  sg13_hv_pmos w=0.45u l=4u as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; a few uA at mid-level, 60 fF of NOR gates

* down is high while pd or hold is. The hold follows the supply slowly, so
* the NOR is long as well.
Xnor_pd     nor_p     pd_buf    vdd       vdd  sg13_hv_pmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; trip near mid-supply
Xnor_ph     down_n    hold      nor_p     vdd  sg13_hv_pmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; trip near mid-supply
Xnor_nd     down_n    pd_buf    vss       vss  sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; L 10 limits crowbar
Xnor_nh     down_n    hold      vss       vss  sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; L 10 limits crowbar

Xinv_n      down      down_n    vss       vss  sg13_hv_nmos w=0.45u l=8u as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; a few uA at mid-level, 110 fF of gates and wire in 20 ns
Xinv_p      down      down_n    vdd       vdd  sg13_hv_pmos w=0.45u l=4u as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; a few uA at mid-level, 110 fF of gates and wire in 20 ns

.ends sb_power
