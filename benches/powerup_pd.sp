* powerup_pd bench, pd held or released on a supply ramp
* ----------------------------------------------------------------------------
* powerup_pd.sp   power-up with pd high, and pd released mid-ramp
* ----------------------------------------------------------------------------

.include powered.inc

* ----------------------------------------------------------------------------
* Ramp, drives and copies
* ----------------------------------------------------------------------------

* The supply ramps from 0 to vdd in 10 us. pd follows the ramp on both
* copies, so it never rises above vdd. On the released copy it falls at 5 us,
* halfway up the ramp.
Vramp      ramp_source  0             PWL(0 0 10u {vdd})
Rramp      ramp_source  rail          1
Vrelease   release      0             PWL(0 1 5u 1 5.001u 0)
Bheld      held_drive   0             V = v(rail)
Breleased  freed_drive  0             V = v(rail) * v(release)

Xheld      rail  0  held_drive   powered_bias
Xreleased  rail  0  freed_drive  powered_bias

* crossing of 3.0 V, computed from the ramp itself
Vcrossing  crossing  0  {10u * 3.0 / vdd}

.csparam supply_level={vdd}
.option gmin=1e-11
.tran 10n 40u 0 0.1u

.control
set num_threads=1
option klu
run
let stop = time[length(time) - 1]
let crossing_at = v(crossing)

* held copy: supply and output currents through the ramp and after it
let supply = i(v.xheld.vip)
let value = vecmax(supply) * 1e9
echo "held_peak_na = $&value"
meas tran held_idle avg i(v.xheld.vip) from=35u to=40u
let value = held_idle * 1e9
echo "held_idle_na = $&value"
let largest = 0
foreach k 0 1 2 3 4 5 6 7
  let current = abs(i(v.xheld.vmeter$k))
  if vecmax(current) gt largest
    let largest = vecmax(current)
  end
end
let value = largest * 1e9
echo "held_out_na = $&value"

* released copy: start-up time from the 3.0 V crossing, as in the startup
* bench, held to its own final currents
let supply = i(v.xreleased.vip)
if supply[length(supply) - 1] lt 25e-6
  echo "released: core not running at the end, no figure"
  quit 1
end
let last = 0
foreach k 0 1 2 3 4 5 6 7
  let current = i(v.xreleased.vmeter$k)
  let final = current[length(current) - 1]
  if final lt 5e-6
    echo "released: out$k below 5 uA at the end, no figure"
    quit 1
  end
  let outside = abs(current / final - 1) gt 0.1
  let moment = vecmax(time * outside)
  if moment gt last
    let last = moment
  end
end
let value = (last - crossing_at[0]) * 1e6
if value lt 0
  let value = 0
end
echo "released_t90_us = $&value"
.endc

.end
