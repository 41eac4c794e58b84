* startup bench, power-up and zero-state start
* ----------------------------------------------------------------------------
* startup.sp   supply ramp and held zero state, both ranges
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Device with its start-up ground metered
* ----------------------------------------------------------------------------

.include wires.inc

* Wired as the top cell with its wire loads, and with a 0 V ammeter in the
* start-up's ground, because its injectors return their current there and
* not through vdd.
* The clamps hold pg and pc at vdd while hold is high, for the copies that
* start from the zero state; the ramped copies tie hold to vss.
.subckt metered_bias vdd vss lp pd hold out0 out1 out2 out3 out4 out5 out6 out7
Sclamp_pg pg vdd hold vss zero_state_clamp
Sclamp_pc pc vdd hold vss zero_state_clamp
Xpower    vdd vss pd down down_n                           sb_power
Xcore     vdd vss vr pg pc iref_a iref_b icas icas_sw down down_n  sb_core
Xstartup  vdd startup_ground vr pg pc down                 sb_startup
Xcascode  vdd vss lp icas icas_sw vcn vcn_sw down          sb_cascode
Xbank_a   vdd vss iref_a vcn vcn_sw out0 out1 out2 out3    sb_bank
Xbank_b   vdd vss iref_b vcn vcn_sw out4 out5 out6 out7    sb_bank
Vstartup  startup_ground vss 0

Xwires    vdd vss lp pd vr pg pc iref_a iref_b icas icas_sw vcn vcn_sw down down_n
+         out0 out1 out2 out3 out4 out5 out6 out7          top_wires
.ends metered_bias

* one device with its loads; lp through rlp from lp_drive, pd driven low
.subckt loaded_bias rail lp_drive hold rlp=1k
.include loads.inc
Vip     rail     vdd_ip       0
Vshift  rail     load_supply  0
Rlp     lp_drive lp           {rlp}
Rpd     pd       0            1k
Xip     vdd_ip 0 lp pd hold pin0 pin1 pin2 pin3 pin4 pin5 pin6 pin7 metered_bias
.ends loaded_bias

* 1 Ohm on, 1e15 Ohm off: a bench fixture, not part of the IP
.model zero_state_clamp sw vt=0.5 vh=0 ron=1 roff=1e15

* ----------------------------------------------------------------------------
* Ramped supply and held zero state
* ----------------------------------------------------------------------------

* Low-power copies take lp from their own supply, as a driving gate would.
Vramp       ramp_source  0          PWL(0 0 {ramp} {vdd})
Rramp       ramp_source  ramp_rail  1
Xramp_full  ramp_rail    0          0        loaded_bias
Xramp_low   ramp_rail    ramp_rail  0        loaded_bias

* The held copies and the copy with lp open do not depend on the ramp
* length, so they ride the 10 us ramp only and keep the 1 ms run short.
.if (ramp < 1e-4)
Xramp_open  ramp_rail    0          0        loaded_bias rlp=1e12

* The clamps hold pg and pc of the held copies at vdd, the zero-current state
* at full supply, through the operating point and let go at 1.5 ns. An
* initial condition did the same only while the direct or stepped operating
* point converged: at ff and -40 C ngspice fell back to its transient
* operating point, which does not keep initial conditions, and the held
* copies started the run already running (design note on the start-up
* bench).
Vheld       held_source  0          {vdd}
Rheld       held_source  held_rail  1
Vrelease    release      0          PWL(0 1 1n 1 2n 0)
Xheld_full  held_rail    0          release  loaded_bias
Xheld_low   held_rail    held_rail  release  loaded_bias

.ic v(held_source)={vdd} v(held_rail)={vdd}
+   v(xheld_full.vdd_ip)={vdd} v(xheld_full.load_supply)={vdd}
+   v(xheld_low.vdd_ip)={vdd}  v(xheld_low.load_supply)={vdd}
.endif
.csparam ramp={ramp}

* crossing of 3.0 V, computed from the ramp itself
Vcrossing  crossing  0  {ramp * 3.0 / vdd}

* Steps of at most 0.1 us on the 10 us ramp, and of at most 1 us on the 1 ms
* ramp. Since the supply hold keeps the core off until its trip (2.37 V at tt
* and 27 C, 1.68 to 2.80 V over the corners), the 1 ms ramp no longer turns
* the core on near 1 V, where steps of 0.1 us were once needed, and the 1 us
* step takes about a quarter of the time. It reads the ringing
* high: 2.05 % at ff and -40 C, against 1.64 % at 0.1 us and 1.57 % at
* 0.03 us, so the row is judged on the safe side (design note on the CI
* time). A junction conductance of 10 pS in place of 1 pS carries the
* extracted circuit through the core's turn-on on the 10 us ramp at ss and
* -40 C (33 pA at 3.3 V).
.option gmin=1e-11

* Every copy has settled within 10 us of the 3.0 V crossing, so 30 us after
* the ramp leaves 15 us or more of steady state before the idle current is
* read over the last 5 us.
.tran 10n {ramp + 30u} 0 {max(0.1u, ramp / 1000)}

* KLU takes about a quarter less time than Sparse on the 10 us ramp, for the
* same steps, but four times the Newton iterations on the 1 ms ramp, where
* Sparse stays.
* At ff and -40 C the held copies make gmin and source stepping fail. Source
* stepping is left out on the 10 us ramp, and a power-up of 15 us replaces
* the 100 us transient operating point as the fallback: 341 s in place of
* 456 s for that run, the same figures within 0.06 us and 0.2 % (design note
* on the CI time). Where gmin stepping converges, nothing changes.
.control
set num_threads=1
if ramp < 1e-4
  option klu
  optran 1 1 0 100n 15u 5u
end
run
let stop = time[length(time) - 1]
let settled_from = stop - 5u
let crossing_at = v(crossing)

if ramp < 1e-4
  set copies = ( ramp_full ramp_low ramp_open held_full held_low )
else
  set copies = ( ramp_full ramp_low )
end

* A copy whose core never started would sit inside a band taken from its own
* final value, so the final state must first be a running one. A copy that
* is not running prints the run length after the crossing, a lower bound on
* its start-up time, which fails the row.
* An open lp must settle at full rate, so that copy is held to the final
* currents of the copy driven low.
foreach copy $copies
  strcmp open $copy ramp_open
  if $open = 0
    set reference = ramp_full
  else
    set reference = $copy
  end
  let rail = v(x{$copy}.vdd_ip)
  let range = v(x{$copy}.lp)
  if rail[0] lt 1
    let start = crossing_at[0]
    let held = 0
  else
    let start = 0
    let held = 1
  end
  if range[length(range) - 1] gt 1.5
    let least = 0.5e-6
  else
    let least = 5e-6
  end

  let supply = i(v.x{$copy}.vip)
  let running = supply[length(supply) - 1] gt 25e-6
  let last = 0
  let zero_start = 1
  foreach k 0 1 2 3 4 5 6 7
    let current = i(v.x{$copy}.vmeter$k)
    let reached = current[length(current) - 1]
    let target = i(v.x{$reference}.vmeter$k)
    let final = target[length(target) - 1]
    if reached lt least
      let running = 0
    end
    if held and abs(current[0] / final) gt 0.1
      let zero_start = 0
    end
    let outside = abs(current / final - 1) gt 0.1
    let edge = vecmax(time * outside)
    if edge gt last
      let last = edge
    end
  end

* t90 is the last time any output was outside 90 to 110 % of its final value.
* A held copy with an output above 10 % of its final value at the start did
* not start from the zero state, so it prints the run length, which fails the
* row.
  if zero_start = 0
    let t90 = stop * 1e6
    echo "{$copy}: not in the zero state at the start, t90_us is the run length"
    echo "t90_us = $&t90"
  else
    if running
      let t90 = (last - start) * 1e6
      if t90 lt 0
        let t90 = 0
      end
      echo "t90_us = $&t90"
    else
      let t90 = (stop - start) * 1e6
      echo "{$copy}: core not running at the end, t90_us is a lower bound"
      echo "t90_us = $&t90"
    end
  end

  meas tran idle_{$copy} avg i(v.x{$copy}.xip.vstartup) from=$&settled_from to=$&stop
  let value = idle_{$copy} * 1e6
  echo "isu_ua = $&value"
end

* every output of the ramped copies for the ringing figure
foreach copy ramp_full ramp_low
  foreach k 0 1 2 3 4 5 6 7
    let out$k = i(v.x{$copy}.vmeter$k)
  end
  set filetype=ascii
  write ring_{$copy}.raw out0 out1 out2 out3 out4 out5 out6 out7
end

* waveforms for the datasheet
let ramp_supply = v(ramp_rail)
let full_out0   = i(v.xramp_full.vmeter0)
let full_out7   = i(v.xramp_full.vmeter7)
let low_out0    = i(v.xramp_low.vmeter0)
let low_out7    = i(v.xramp_low.vmeter7)
set filetype=ascii
write startup.raw ramp_supply full_out0 full_out7 low_out0 low_out7
.endc

.end
