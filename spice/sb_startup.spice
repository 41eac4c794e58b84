* ----------------------------------------------------------------------------
* sb_startup.spice   zero-state sense and kick for sb_core
* ----------------------------------------------------------------------------

.subckt sb_startup vdd vss vr pg pc down

* ----------------------------------------------------------------------------
* Weak pull-up
* ----------------------------------------------------------------------------

* 24 long devices in series hold the idle current near 0.2 uA, 0.28 uA at
* ff and -40 C, where one short device would draw several microamps.
Xmpu0  u0     vss  vdd    vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; W 0.45 L 10, 1/24 of the pull-up
Xmpu1  u1     vss  u0     vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu2  u2     vss  u1     vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu3  u3     vss  u2     vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu4  u4     vss  u3     vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu5  u5     vss  u4     vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu6  u6     vss  u5     vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu7  u7     vss  u6     vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu8  u8     vss  u7     vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu9  u9     vss  u8     vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu10 u10    vss  u9     vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu11 u11    vss  u10    vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu12 u12    vss  u11    vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu13 u13    vss  u12    vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu14 u14    vss  u13    vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu15 u15    vss  u14    vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu16 u16    vss  u15    vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu17 u17    vss  u16    vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu18 u18    vss  u17    vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu19 u19    vss  u18    vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu20 u20    vss  u19    vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu21 u21    vss  u20    vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu22 u22    vss  u21    vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmpu23 u23    vss  u22    vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u

* The power-down cut sits at the bottom of the chain, so the chain stays
* charged to vdd in power-down and a wake-up charges only the sense node.
Xmpu24 sense  down u23    vdd  sg13_hv_pmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; as a chain device, 4 % less idle current

* ----------------------------------------------------------------------------
* Sense and injectors
* ----------------------------------------------------------------------------

Xmns   sense  vr     vss  vss  sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; W/L 0.1, trips about 0.25 V below the working vr

* pg alone is not enough, because pc sits near vdd in the zero state and the
* cascodes would block the injected current. A strong injector holds pg down
* near vr, so MN2 has no drain voltage and vr cannot reach the sense level.
Xmni1  pg     sense  vss  vss  sg13_hv_nmos w=0.45u l=3u  as=0.153p ad=0.153p ps=1.58u pd=1.58u ; L 3 for a quick kick after pd falls
Xmni2  pc     sense  vss  vss  sg13_hv_nmos w=0.45u l=3u  as=0.153p ad=0.153p ps=1.58u pd=1.58u ; pulls the cascode gates

* In power-down the sense node is held low, or the injectors would fight the
* pg switch of the core with a few microamps.
Xmnh   sense  down   vss  vss  sg13_hv_nmos w=0.45u l=10u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; as an injector, sinks tens of uA

.ends sb_startup
