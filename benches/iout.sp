* iout bench, output currents and range ratio
* ----------------------------------------------------------------------------
* iout.sp   output currents in both ranges, operating point
* ----------------------------------------------------------------------------

.include fixture.inc

.control
set num_threads=1

* operating point as a power-up of 40 us (design note on the CI time)
optran 0 0 0 100n 40u 10u
let running = 25e-6

* full rate, lp driven low
op
let full = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let full[$k] = i(vmeter$k)
end
let supply_full = i(vip)

* low power, lp driven high
alter vlp dc = 3.3
op
let low = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let low[$k] = i(vmeter$k)
end
let supply_low = i(vip)

* lp left open, the pull-down must select full rate
alter vlp dc = 0
alter rlp 1e12
op
let open = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let open[$k] = i(vmeter$k)
end
let supply_open = i(vip)

* a core in the zero-current state gives no figure
if (op1.supply_full < running) | (op2.supply_low < running) | (supply_open < running)
  echo "core not running: no figures"
  quit 1
end

let full = op1.full
let low = op2.low
foreach k 0 1 2 3 4 5 6 7
  let value = full[$k] * 1e6
  echo "iout_fr_ua = $&value"
  let value = open[$k] * 1e6
  echo "iout_fr_ua = $&value"
  let value = low[$k] * 1e6
  echo "iout_lp_ua = $&value"
  let value = low[$k] / full[$k]
  echo "ratio = $&value"
end
let value = op1.supply_full * 1e6
echo "supply_fr_ua = $&value"
let value = op2.supply_low * 1e6
echo "supply_lp_ua = $&value"
.endc

.end
