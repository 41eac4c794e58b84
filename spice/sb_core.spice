* ----------------------------------------------------------------------------
* sb_core.spice   threshold-referenced self-biased current core
* ----------------------------------------------------------------------------

.subckt sb_core vdd vss vr pg pc iref_a iref_b icas icas_sw down down_n

* ----------------------------------------------------------------------------
* Threshold reference
* ----------------------------------------------------------------------------

* MN1 sits near its zero-TC bias (W/L 1, Vgs about 1.05 V), which gives the
* smallest spread of Vgs/R over the process and resistor crossings.
Xmn1   g2   vr   vss  vss  sg13_hv_nmos w=4u  l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; W/L 1 for least corner spread
Xmn2   pg   g2   vr   vss  sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.7u pd=80.7u ; near weak inversion, keeps g2 low

* R = Vgs1 / 10 uA, rhigh share 11 % of the resistance, set from the drift of Vgs1
Xrp1   vr   r1   vss  rppd w=1u l=45.55u ; rppd, +170 ppm/C
Xrp2   r1   r2   vss  rppd w=1u l=45.55u
Xrp3   r2   r3   vss  rppd w=1u l=45.55u
Xrp4   r3   r4   vss  rppd w=1u l=45.55u
Xrp5   r4   r5   vss  rppd w=1u l=45.55u
Xrp6   r5   r6   vss  rppd w=1u l=45.55u
Xrp7   r6   r7   vss  rppd w=1u l=45.55u
Xrp8   r7   r8   vss  rppd w=1u l=45.55u
Xrh1   r8   r9   vss  rhigh w=1u l=4.0u  ; rhigh, -2300 ppm/C
Xrh2   r9   vss  vss  rhigh w=1u l=4.0u

* dominant pole of the local MN1-MN2 loop
Xcc    g2   vss  cap_cmim w=20u l=20u

* ----------------------------------------------------------------------------
* Cascoded pMOS mirror
* ----------------------------------------------------------------------------

* diode leg from MN2
Xmpd   xd   pg   vdd  vdd  sg13_hv_pmos w=60u l=10u as=20.4p ad=20.4p ps=120.7u pd=120.7u ; 600 um2 per 10 uA leg for matching
Xmpdc  pg   pc   xd   vdd  sg13_hv_pmos w=30u l=1u  as=10.2p ad=10.2p ps=60.7u pd=60.7u   ; low Vov cascode, g2 headroom

* return to MN1
Xmp1   x1   pg   vdd  vdd  sg13_hv_pmos w=60u l=10u as=20.4p ad=20.4p ps=120.7u pd=120.7u
Xmp1c  g2   pc   x1   vdd  sg13_hv_pmos w=30u l=1u  as=10.2p ad=10.2p ps=60.7u pd=60.7u

* bank references, 10 uA each
Xmpa   xa   pg   vdd  vdd  sg13_hv_pmos w=60u l=10u as=20.4p ad=20.4p ps=120.7u pd=120.7u
Xmpac  iref_a pc xa   vdd  sg13_hv_pmos w=30u l=1u  as=10.2p ad=10.2p ps=60.7u pd=60.7u
Xmpb   xb   pg   vdd  vdd  sg13_hv_pmos w=60u l=10u as=20.4p ad=20.4p ps=120.7u pd=120.7u
Xmpbc  iref_b pc xb   vdd  sg13_hv_pmos w=30u l=1u  as=10.2p ad=10.2p ps=60.7u pd=60.7u

* nMOS cascode bias, 5 uA each
Xmpc   xc   pg   vdd  vdd  sg13_hv_pmos w=30u l=10u as=10.2p ad=10.2p ps=60.7u pd=60.7u   ; half leg
Xmpcc  icas pc   xc   vdd  sg13_hv_pmos w=15u l=1u  as=5.1p  ad=5.1p  ps=30.7u pd=30.7u
Xmps   xs   pg   vdd  vdd  sg13_hv_pmos w=30u l=10u as=10.2p ad=10.2p ps=60.7u pd=60.7u
Xmpsc  icas_sw pc xs  vdd  sg13_hv_pmos w=15u l=1u  as=5.1p  ad=5.1p  ps=30.7u pd=30.7u

* ----------------------------------------------------------------------------
* Cascode gate
* ----------------------------------------------------------------------------

* MN3 copies a quarter of MN1's current, so this branch is dead in the zero state
Xmn3   pc   vr   vss  vss  sg13_hv_nmos w=1u  l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; W/L a quarter of MN1, 2.5 uA
Xmpcb  pc   pc   vdd  vdd  sg13_hv_pmos w=3u  l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; sets about 0.45 V across the mirror

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

* pg to vdd turns every mirror leg off. g2 must go low too, or MN2 would
* carry the switch's current into the resistor.
Xoff_pg  pg   down_n  vdd  vdd  sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; only gate charge to move
Xoff_g2  g2   down    vss  vss  sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; L 2 for low leakage on g2 when hot

.ends sb_core
