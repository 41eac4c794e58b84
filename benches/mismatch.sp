* mismatch bench, two 1 uA outputs in different banks
* ----------------------------------------------------------------------------
* mismatch.sp   out0 against out7, low-power range, one sample
* ----------------------------------------------------------------------------

.include fixture.inc

.control
set num_threads=1

* operating point as a power-up of 40 us (design note on the CI time)
optran 0 0 0 100n 40u 10u
alter vlp dc = 3.3
op
let pair = 200 * (i(vmeter0) - i(vmeter7)) / (i(vmeter0) + i(vmeter7))
if i(vip) > 25e-6
  echo "pair_pct = $&pair"
else
  echo "core not running: no figure"
end
.endc

.end
