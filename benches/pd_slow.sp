* pd_slow bench, slow and noisy pd on a running IP
* ----------------------------------------------------------------------------
* pd_slow.sp   decode switching once each way on a slow noisy pd
* ----------------------------------------------------------------------------

.include powered.inc

* ----------------------------------------------------------------------------
* Supply, pd drive and copy
* ----------------------------------------------------------------------------

* pd stays low until 20 us, rises over 100 us, stays high for 20 us, falls
* over 100 us and stays low while the IP wakes. A 1 MHz sine of 100 mV peak
* to peak rides on it, and the drive is clipped to the copy's rail, so pd
* never rises above vdd.
Vsupply   rail_source  0         {vdd}
Rsupply   rail_source  rail      1
Vcontrol  control      0         PWL(0 0 20u 0 120u 1 140u 1 240u 0)
Bpd       pd_drive     0         V = min(max(v(rail) * v(control) + 0.05 * sin(2 * pi * 1e6 * time), 0), v(rail))

Xdriven   rail  0  pd_drive  powered_bias

.csparam supply_level={vdd}

* 50 ns steps give 20 points a period of the sine
.tran 10n 260u 0 50n

.control
set num_threads=1

* Operating point as a power-up of 15 us. The run itself settles the IP
* before its first edge (design note on the CI time).
optran 0 0 0 100n 15u 5u
run
let half = supply_level / 2

* the core must run before pd rises
let running = 0
meas tran running avg i(v.xdriven.vip) from=10u to=20u
if running lt 25e-6
  echo "core not running before pd rises, no figures"
  quit 1
end

* Crossings of down through vdd/2, counted over the whole run. down must be
* low before pd rises, high while it is high and low at the end, or the
* count means nothing.
let state = v(xdriven.xip.down) gt half
let last = length(state) - 1
let before_last = last - 1
let later = state[1,$&last]
let earlier = state[0,$&before_last]
let changes = abs(later - earlier)
let switches = mean(changes) * length(changes)
let level_before = 1
let level_high = 0
let level_after = 1
meas tran level_before find v(xdriven.xip.down) at=19u
meas tran level_high find v(xdriven.xip.down) at=130u
meas tran level_after find v(xdriven.xip.down) at=259u
if (level_before gt half) or (level_high lt half) or (level_after gt half)
  echo "down not low, high and low again around the pd pulse, no figures"
  quit 1
end
echo "switches = $&switches"

* largest supply current while pd rises and down settles high
let peak = 1
meas tran peak max i(v.xdriven.vip) from=20u to=130u
let value = peak * 1e6
echo "ipeak_ua = $&value"
.endc

.end
