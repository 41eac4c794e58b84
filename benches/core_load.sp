* core_load bench, reference currents of the core alone
* ----------------------------------------------------------------------------
* core_load.sp   core and start-up into bank-like diode loads
* ----------------------------------------------------------------------------

.include ../spice/sb_startup.spice

* ----------------------------------------------------------------------------
* Core, start-up and loads
* ----------------------------------------------------------------------------

* The supply ramps from zero, so the operating point is the trivial one and
* the start-up brings the loop up during the transient.
Vsupply  rail_source  0     PWL(0 0 2u {vdd})
Rsupply  rail_source  rail  1

Xcore     rail 0 vr pg pc iref_a iref_b icas icas_sw 0 rail  sb_core
Xstartup  rail 0 vr pg pc 0                           sb_startup

* 0 V ammeters, current positive out of the core
Vmeter_a    iref_a   load_a    0
Vmeter_b    iref_b   load_b    0
Vmeter_c    icas     load_c    0
Vmeter_s    icas_sw  load_s    0

* a bank reference diode at 10 uA and about 200 mV overdrive, half of it at 5 uA
Xload_a  load_a  load_a  0  0  sg13_hv_nmos w=10u l=3u as=3.4p ad=3.4p ps=20.7u pd=20.7u
Xload_b  load_b  load_b  0  0  sg13_hv_nmos w=10u l=3u as=3.4p ad=3.4p ps=20.7u pd=20.7u
Xload_c  load_c  load_c  0  0  sg13_hv_nmos w=5u  l=3u as=1.7p ad=1.7p ps=10.7u pd=10.7u
Xload_s  load_s  load_s  0  0  sg13_hv_nmos w=5u  l=3u as=1.7p ad=1.7p ps=10.7u pd=10.7u

.tran 0.1u 40u 0 0.5u

.control
set num_threads=1
run

* settled currents, averaged over the last 10 us
meas tran iref_a_avg  avg i(vmeter_a) from=30u to=40u
meas tran iref_b_avg  avg i(vmeter_b) from=30u to=40u
meas tran icas_avg    avg i(vmeter_c) from=30u to=40u
meas tran icas_sw_avg avg i(vmeter_s) from=30u to=40u
meas tran vgs_load    avg v(load_a)   from=30u to=40u

let value = iref_a_avg * 1e6
echo "iref_ua = $&value"
let value = iref_b_avg * 1e6
echo "iref_ua = $&value"
let value = icas_avg * 1e6
echo "icas_ua = $&value"
let value = icas_sw_avg * 1e6
echo "icas_ua = $&value"
echo "vgs_load_v = $&vgs_load"
.endc

.end
