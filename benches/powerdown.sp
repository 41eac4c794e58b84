* powerdown bench, pd raised on a running IP
* ----------------------------------------------------------------------------
* powerdown.sp   power-down current, off current and off time
* ----------------------------------------------------------------------------

.include powered.inc

* ----------------------------------------------------------------------------
* Supply, pd drive and copies
* ----------------------------------------------------------------------------

* pd rises at 5 us with a 1 ns edge
Vsupply   rail_source  0     {vdd}
Rsupply   rail_source  rail  1
Vcontrol  control      0     PWL(0 0 5u 0 5.001u 1)
Bpd       pd_drive     0     V = v(rail) * v(control)

Xfull     rail  0     pd_drive  powered_bias
Xlow      rail  rail  pd_drive  powered_bias
Xopen     rail  0     pd_drive  powered_bias rlp=1e12

* The open copy's lp is held only by the pull-down inside the IP, which is
* biased from the core. A switch holds that lp at vss through the operating
* point and lets go at 1.5 ns, the level at which the pull-down keeps it once
* the core runs.
Vrelease  release   0  PWL(0 1 1n 1 2n 0)
Sopen_lp  xopen.lp  0  release  0  lp_open_clamp
.model lp_open_clamp sw vt=0.5 vh=0 ron=1 roff=1e15

.csparam supply_level={vdd}
.tran 10n 45u 0 0.1u

.control
set num_threads=1

* operating point as a power-up of 40 us (design note on the CI time)
optran 0 0 0 100n 40u 10u
run
let half = supply_level / 2

* A failed meas keeps the value its vector had, so each one starts from a
* value that fails its row.
foreach copy full low open
  let running = 0
  meas tran running avg i(v.x{$copy}.vip) from=3u to=5u
  if running lt 25e-6
    echo "{$copy}: core not running before pd rises, no figures"
    quit 1
  end
  let pin = v(x{$copy}.pd)
  let edge = vecmin(time + 1 * (pin lt half))
  if edge gt 1
    echo "{$copy}: pd never rose, no figures"
    quit 1
  end

* last time any output is above 1 % of its running value
  let last = 0
  foreach k 0 1 2 3 4 5 6 7
    let current = i(v.x{$copy}.vmeter$k)
    let before = 0
    meas tran before avg i(v.x{$copy}.vmeter$k) from=3u to=5u
    let above = (current gt 0.01 * before) * (time gt edge)
    let moment = vecmax(time * above)
    if moment gt last
      let last = moment
    end
    let off = 1
    meas tran off avg i(v.x{$copy}.vmeter$k) from=40u to=45u
    let value = abs(off) * 1e9
    echo "ioff_na = $&value"
  end
  let value = (last - edge) * 1e6
  if value lt 0
    let value = 0
  end
  echo "toff_us = $&value"

  let down = 1
  meas tran down avg i(v.x{$copy}.vip) from=40u to=45u
  let value = down * 1e6
  echo "ipd_ua = $&value"
end
.endc

.end
