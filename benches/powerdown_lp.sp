* powerdown_lp bench, lp changed while the IP is powered down
* ----------------------------------------------------------------------------
* powerdown_lp.sp   range change during power-down, taken at wake-up
* ----------------------------------------------------------------------------

.include powered.inc

* ----------------------------------------------------------------------------
* Supply, drives and copies
* ----------------------------------------------------------------------------

* pd rises at 10 us and falls at 40 us, and lp moves at 25 us, halfway
* through the power-down: up on the copy that ran at full rate, down on the
* copy that ran at low power. Every edge takes 1 ns.
Vsupply   rail_source  0           {vdd}
Rsupply   rail_source  rail        1
Vcontrol  control      0           PWL(0 0 10u 0 10.001u 1 40u 1 40.001u 0)
Vrange    range        0           PWL(0 0 25u 0 25.001u 1)
Bpd       pd_drive     0           V = v(rail) * v(control)
Bup       up_drive     0           V = v(rail) * v(range)
Bdown     down_drive   0           V = v(rail) * (1 - v(range))

Xto_low   rail  up_drive    pd_drive  powered_bias
Xto_full  rail  down_drive  pd_drive  powered_bias

.csparam supply_level={vdd}
.tran 10n 52u 0 0.1u

.control
set num_threads=1

* operating point as a power-up of 15 us, settled before pd rises
optran 0 0 0 100n 15u 5u
option klu
run
let half = supply_level / 2
let asleep = (time gt 20u) * (time lt 40u)

* Each copy is held to its own final currents, 12 us after pd falls, and to
* the currents it ran at before pd rose. A failed meas keeps the value its
* vector had, so each one starts from a value that fails.
foreach copy to_low to_full
  let running = 0
  meas tran running avg i(v.x{$copy}.vip) from=8u to=10u
  if running lt 25e-6
    echo "{$copy}: core not running before pd rises, no figures"
    quit 1
  end

* pull-up current through the 1 kOhm of the pd drive, pd low
  let pin_low = 1
  meas tran pin_low avg v(x{$copy}.pd) from=8u to=10u
  let value = pin_low / 1e3 * 1e6
  echo "ipull_ua = $&value"

  let pin = v(x{$copy}.pd)
  let edge = vecmax(time * (pin gt half))
  if (edge lt 39u) or (edge gt 41u)
    echo "{$copy}: pd did not fall at 40 us, no figures"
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
  let lowest = 1e6
  let highest = 0
  let leak = 0
  foreach k 0 1 2 3 4 5 6 7
    let current = i(v.x{$copy}.vmeter$k)
    let final = current[length(current) - 1]
    if final lt least
      let running = 0
    end

    let before = 1e-3
    meas tran before avg i(v.x{$copy}.vmeter$k) from=8u to=10u
    let ratio = final / before
    if ratio lt lowest
      let lowest = ratio
    end
    if ratio gt highest
      let highest = ratio
    end

    let outside = abs(current / final - 1) gt 0.1
    let moment = vecmax(time * outside)
    if moment gt last
      let last = moment
    end

    let peak = vecmax(abs(current) * asleep)
    if peak gt leak
      let leak = peak
    end
  end

  if running
    let value = (last - edge) * 1e6
    if value lt 0
      let value = 0
    end
  else
    let value = (time[length(time) - 1] - edge) * 1e6
    echo "{$copy}: core not running at the end, twake_us is a lower bound"
  end
  echo "twake_us = $&value"
  echo "ratio_least = $&lowest"
  echo "ratio_greatest = $&highest"

* Outputs from 10 us after pd rose, lp edge included, and supply after lp
* moved, while pd is still high
  let value = leak * 1e9
  echo "ioff_peak_na = $&value"
  let down = 1
  meas tran down avg i(v.x{$copy}.vip) from=26u to=40u
  let value = down * 1e6
  echo "ipd_ua = $&value"
end

* waveforms of out0 for the datasheet
let pd           = v(xto_low.pd)
let lp_to_low    = v(xto_low.lp)
let out0_to_low  = i(v.xto_low.vmeter0)
let lp_to_full   = v(xto_full.lp)
let out0_to_full = i(v.xto_full.vmeter0)
set filetype=ascii
write powerdown_lp.raw pd lp_to_low out0_to_low lp_to_full out0_to_full
.endc

.end
