* startup_held bench, start-up from the held zero state
* ----------------------------------------------------------------------------
* startup_held.sp   core and start-up alone from the zero state
* ----------------------------------------------------------------------------

.include ../spice/sb_core.spice

* ----------------------------------------------------------------------------
* Core and start-up with diode loads
* ----------------------------------------------------------------------------

Vheld      source   0        {vdd}
Rheld      source   rail     1
Vip        rail     vdd_ip   0

Xcore      vdd_ip 0 vr pg pc iref_a iref_b icas icas_sw 0 vdd_ip  sb_core
Xstartup   vdd_ip startup_ground vr pg pc 0              sb_startup
Vstartup   startup_ground 0 0

* Each leg sources into a diode-connected nMOS through a 0 V ammeter, as it
* would into a bank reference or the cascode bias.
Vmeter_a   iref_a   load_a   0
Vmeter_b   iref_b   load_b   0
Vmeter_c   icas     load_c   0
Vmeter_s   icas_sw  load_s   0
Xload_a    load_a   load_a   0  0  sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.7u pd=20.7u
Xload_b    load_b   load_b   0  0  sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.7u pd=20.7u
Xload_c    load_c   load_c   0  0  sg13_hv_nmos w=5u  l=4u as=1.7p ad=1.7p ps=10.7u pd=10.7u
Xload_s    load_s   load_s   0  0  sg13_hv_nmos w=5u  l=4u as=1.7p ad=1.7p ps=10.7u pd=10.7u

* wire loads of the core, which stays a schematic here
Xw_iref_a  iref_a   0  cparasitic c=60f
Xw_iref_b  iref_b   0  cparasitic c=60f
Xw_icas    icas     0  cparasitic c=20f
Xw_icas_sw icas_sw  0  cparasitic c=20f

* ----------------------------------------------------------------------------
* Held zero state
* ----------------------------------------------------------------------------

* pg and pc at vdd is the zero-current state at full supply. The operating
* point holds it and the transient releases it.
.ic v(source)={vdd} v(rail)={vdd} v(vdd_ip)={vdd} v(pg)={vdd} v(pc)={vdd}

.tran 10n 40u 0 0.1u

.control
set num_threads=1
run
let stop = time[length(time) - 1]
let settled_from = stop - 5u

* A dead core would sit inside a band taken from its own final value, so
* every leg must first end above half its nominal current. A dead copy
* prints the run length, which fails the row.
let running = 1
let last = 0
foreach leg a b c s
  let current = i(vmeter_$leg)
  let final = current[length(current) - 1]
  strcmp short $leg c
  strcmp switched $leg s
  if $short = 0 or $switched = 0
    let nominal = 5e-6
  else
    let nominal = 10e-6
  end
  if final lt 0.5 * nominal
    let running = 0
    echo "leg $leg: $&final A at the end, not running"
  end
  let outside = abs(current / final - 1) gt 0.1
  let edge = vecmax(time * outside)
  if edge gt last
    let last = edge
  end
end

if running
  let t90 = last * 1e6
else
  let t90 = stop * 1e6
end
echo "t90_us = $&t90"

meas tran idle avg i(vstartup) from=$&settled_from to=$&stop
let value = idle * 1e6
echo "isu_ua = $&value"
.endc

.end
