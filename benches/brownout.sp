* brownout bench, slow supply fall through the start-up band
* ----------------------------------------------------------------------------
* brownout.sp   supply falling from vdd to 1.2 V in 1 ms
* ----------------------------------------------------------------------------

.include powered.inc

* the supply rises in 10 us, holds until 60 us and falls to 1.2 V at 1.06 ms
Vsupply   rail_source  0      PWL(0 0 10u {vdd} 60u {vdd} 1.06m 1.2)
Rsupply   rail_source  rail   1

Xfull     rail  0     0  powered_bias
Xlow      rail  rail  0  powered_bias

.csparam band_top={band_top}
.option gmin=1e-11
.tran 10n 1.08m 0 0.1u

.control
set num_threads=1
run
let supply = v(rail)

* cut_v is the supply at which every output has fallen below 10 % of its
* running value. Ringing in the band below would lift an output again, and
* rebound_pct is the largest output after the cut, in % of its running value.
foreach copy full low
  let cut = 0
  let rebound = 0
  foreach k 0 1 2 3 4 5 6 7
    let current = i(v.x{$copy}.vmeter$k)
    meas tran running avg i(v.x{$copy}.vmeter$k) from=50u to=60u
    let high = (current gt 0.1 * running) * (time gt 60u)
    let moment = vecmax(time * high)
    if moment gt cut
      let cut = moment
    end
  end
  foreach k 0 1 2 3 4 5 6 7
    let current = i(v.x{$copy}.vmeter$k)
    meas tran running avg i(v.x{$copy}.vmeter$k) from=50u to=60u
    let after = current * (time gt cut + 5u)
    let value = 100 * vecmax(after) / running
    if value gt rebound
      let rebound = value
    end
  end
  let level = vecmax(supply * (time ge cut) * (time le cut + 0.2u))
  echo "cut_v = $&level"
  let margin = level - band_top
  echo "cut_margin_v = $&margin"
  echo "rebound_pct = $&rebound"
end

set filetype=ascii
let full_out0 = i(v.xfull.vmeter0)
let low_out0 = i(v.xlow.vmeter0)
write brownout.raw supply full_out0 low_out0
.endc

.end
