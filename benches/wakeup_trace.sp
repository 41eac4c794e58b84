* wakeup trace bench, event times of one full-rate wake-up
* ----------------------------------------------------------------------------
* wakeup_trace.sp   event times along the wake-up path
* ----------------------------------------------------------------------------

.include powered.inc

* ----------------------------------------------------------------------------
* Supply and copy
* ----------------------------------------------------------------------------

* pd falls at 20 us with a 1 ns edge, as in the wakeup bench
Vsupply   rail_source  0           {vdd}
Rsupply   rail_source  rail        1
Vheld     held         0           PWL(0 1 20u 1 20.001u 0)
Bheld     held_drive   0           V = v(rail) * v(held)

Xfull     rail  0  held_drive  powered_bias

.csparam supply_level={vdd}
.tran 10n 32u 0 0.1u

.control
set num_threads=1
run
let half = supply_level / 2
let supply = v(rail)

* Each figure is the first time after the pd edge at which its event holds.
* An event that never happens prints about 1e6 us.
let pin = v(xfull.pd)
let edge = vecmax(time * (pin gt half))
let after = time gt edge

let event = after * (v(xfull.xip.down) lt half)
let value = (vecmin(time + 1 - event) - edge) * 1e6
echo "tdown_us = $&value"

let event = after * (v(xfull.xip.xstartup.sense) gt half)
let value = (vecmin(time + 1 - event) - edge) * 1e6
echo "tsense_us = $&value"

let event = after * (v(xfull.xip.pg) lt supply - 0.5)
let value = (vecmin(time + 1 - event) - edge) * 1e6
echo "tpg_us = $&value"

let event = after * (v(xfull.xip.pc) lt supply - 0.5)
let value = (vecmin(time + 1 - event) - edge) * 1e6
echo "tpc_us = $&value"

let line = v(xfull.xip.vcn_sw)
let final = line[length(line) - 1]
let event = after * (line gt 0.9 * final)
let value = (vecmin(time + 1 - event) - edge) * 1e6
echo "tvcn_sw_us = $&value"

* out0 is timed as twake is, from the last moment it was outside 90 to 110 %
let current = i(v.xfull.vmeter0)
let final = current[length(current) - 1]
let outside = abs(current / final - 1) gt 0.1
let value = (vecmax(time * outside) - edge) * 1e6
echo "tout0_us = $&value"

* waveforms for the wake-up path plot
let pd     = v(xfull.pd)
let down   = v(xfull.xip.down)
let sense  = v(xfull.xip.xstartup.sense)
let pg     = v(xfull.xip.pg)
let pc     = v(xfull.xip.pc)
let vcn_sw = v(xfull.xip.vcn_sw)
let out0   = i(v.xfull.vmeter0)
set filetype=ascii
write wakeup_trace.raw pd down sense pg pc vcn_sw supply out0
.endc

.end
