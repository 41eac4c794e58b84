* wakeup bench, pd released on a powered-down IP
* ----------------------------------------------------------------------------
* wakeup.sp   wake-up time after pd falls, both ranges and lp open
* ----------------------------------------------------------------------------

.include powered.inc

* ----------------------------------------------------------------------------
* Full supply
* ----------------------------------------------------------------------------

* pd falls at 20 us with a 1 ns edge, when the ramped copy below wakes too:
* every copy wakes in the same stretch of the run, so its short steps are
* taken once for all of them. The pulsed copy runs until pd rises for 0.5 us
* at 19.5 us.
Vsupply   rail_source  0          {vdd}
Rsupply   rail_source  rail       1
Vheld     held         0          PWL(0 1 20u 1 20.001u 0)
Vpulse    pulse        0          PWL(0 0 19.5u 0 19.501u 1 20u 1 20.001u 0)
Bheld     held_drive   0          V = v(rail) * v(held)
Bpulse    pulse_drive  0          V = v(rail) * v(pulse)

Xfull     rail  0     held_drive   powered_bias
Xlow      rail  rail  held_drive   powered_bias
Xopen     rail  0     held_drive   powered_bias rlp=1e12
Xpulsed   rail  0     pulse_drive  powered_bias

* ----------------------------------------------------------------------------
* Ramped supply
* ----------------------------------------------------------------------------

* pd follows the ramp up to vdd and falls 10 us after the ramp ends
Vramp     ramp_source  0          PWL(0 0 10u {vdd})
Rramp     ramp_source  ramp_rail  1
Vramped   ramped       0          PWL(0 1 20u 1 20.001u 0)
Bramped   ramped_drive 0          V = v(ramp_rail) * v(ramped)

Xramped   ramp_rail  0  ramped_drive  powered_bias

.csparam supply_level={vdd}

* Every copy is in its final band within 6 us of the edge at every corner,
* so the run ends 12 us after it.
.tran 10n 32u 0 0.1u

.control
set num_threads=1

* Operating point as a power-up of 15 us. The run itself settles the IP
* before its first edge (design note on the CI time).
optran 0 0 0 100n 15u 5u

* KLU takes about a fifth less time than Sparse here, for the same steps
option klu
run
let stop = time[length(time) - 1]
let half = supply_level / 2

* twake is the last time any output was outside 90 to 110 % of its final
* value, from pd falling through vdd/2. A copy that is not running at the
* end prints the run length after the edge, which fails the row. The copy
* with lp open is held to the final currents of the copy driven low.
foreach copy full low open pulsed ramped
  strcmp open $copy open
  if $open = 0
    set reference = full
  else
    set reference = $copy
  end

* The edge is the last time pd was above vdd/2, so the pulsed copy is timed
* from the end of its pulse and not from before it.
  let pin = v(x{$copy}.pd)
  let edge = vecmax(time * (pin gt half))
  if (edge lt 19u) or (edge gt 21u)
    echo "{$copy}: pd did not fall at 20 us, no figure"
    quit 1
  end

  let range = v(x{$copy}.lp)
  if range[length(range) - 1] gt 1.5
    let least = 0.5e-6
  else
    let least = 5e-6
  end
  let supply = i(v.x{$copy}.vip)
  let running = supply[length(supply) - 1] gt 25e-6
  let last = 0
  foreach k 0 1 2 3 4 5 6 7
    let current = i(v.x{$copy}.vmeter$k)
    let reached = current[length(current) - 1]
    let target = i(v.x{$reference}.vmeter$k)
    let final = target[length(target) - 1]
    if reached lt least
      let running = 0
    end
    let outside = abs(current / final - 1) gt 0.1
    let moment = vecmax(time * outside)
    if moment gt last
      let last = moment
    end
  end

  if running
    let value = (last - edge) * 1e6
    if value lt 0
      let value = 0
    end
  else
    let value = (stop - edge) * 1e6
    echo "{$copy}: core not running at the end, twake_us is a lower bound"
  end
  echo "twake_us = $&value"
end
.endc

.end
