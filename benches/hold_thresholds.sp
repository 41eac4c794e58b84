* hold_thresholds bench, supply hold swept up and down
* ----------------------------------------------------------------------------
* hold_thresholds.sp   rising and falling thresholds of the supply hold
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Decode loads
* ----------------------------------------------------------------------------

* The wire loads of the top cell and the switch gates of the other blocks
.subckt decode_loads vdd vss down down_n
Xw_down     down      vss  cparasitic c=60f
Xw_down_n   down_n    vss  cparasitic c=20f
Xoff_g2     vss  down    vss  vss  sg13_hv_nmos w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
Xmpu0       vdd  down    vdd  vdd  sg13_hv_pmos w=0.45u l=10u  as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xmnh        vss  down    vss  vss  sg13_hv_nmos w=0.45u l=10u  as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xoff_vcn    vss  down    vss  vss  sg13_hv_nmos w=1u    l=1u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
Xoff_vcn_sw vss  down    vss  vss  sg13_hv_nmos w=1u    l=1u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
Xoff_inv1   vdd  down    vdd  vdd  sg13_hv_pmos w=1.5u  l=1u   as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
Xoff_lp_n   vss  down    vss  vss  sg13_hv_nmos w=0.5u  l=1u   as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
Xoff_pg     vdd  down_n  vdd  vdd  sg13_hv_pmos w=1u    l=1u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
.ends decode_loads

* ----------------------------------------------------------------------------
* Supply sweeps
* ----------------------------------------------------------------------------

* Two dc sweeps, up from 1.2 V to 3.6 V or the corner's supply and back, each
* point starting from the last. Near its trip the hold node settles slowly,
* so a transient reads the lag as hysteresis: a 12 ms triangle gave 53 mV at
* tt and 125 C where these sweeps give 34 mV. Below 1.2 V the decode has no
* defined level.
Vsupply   vdd  0    1.2
Rpd       pd   0    1k
Xpower    vdd  0    pd  down  down_n  sb_power
Xloads    vdd  0    down  down_n  decode_loads

* ngspice's temper picks the top of the ringing band at this temperature
Btemp     temperature  0  V = temper
Rtemp     temperature  0  1k

.csparam top={max(vdd, 3.6)}
.csparam band_cold={band_cold}
.csparam band_typical={band_typical}
.csparam band_hot={band_hot}

.control
set num_threads=1

* Each threshold is the supply at which down crosses half the supply. A
* failed measure keeps its old value, so each starts from one that stops the
* run, and a second edge on a sweep is chatter. Every sweep is a plot of its
* own, so the figures pass between them as variables.
dc vsupply 1.2 $&top 0.5m
let margin = v(down) - v(vdd) / 2
let rising_v = -1
let second_rising = -1
meas dc rising_v when margin=0 fall=1
meas dc second_rising when margin=0 fall=2
let celsius = v(temperature)[0]
set rising = "$&rising_v"
set rising_again = "$&second_rising"
set temperature = "$&celsius"

dc vsupply $&top 1.2 -0.5m
let margin = v(down) - v(vdd) / 2
let falling_v = -1
let second_falling = -1
meas dc falling_v when margin=0 rise=1
meas dc second_falling when margin=0 rise=2
let rising_v = $rising
let celsius = $temperature

if (rising_v lt 0) or (falling_v lt 0)
  echo "no edge of down on one of the sweeps, no figures"
  quit 1
end
if ($rising_again gt 0) or (second_falling gt 0)
  echo "down switched more than once on a sweep, no figures"
  quit 1
end

if celsius lt 0
  let band_top = band_cold
else
  if celsius gt 100
    let band_top = band_hot
  else
    let band_top = band_typical
  end
end

let hysteresis = (rising_v - falling_v) * 1000
let clearance = falling_v - band_top
echo "rising_v = $&rising_v"
echo "falling_v = $&falling_v"
echo "hysteresis_mv = $&hysteresis"
echo "falling_margin_v = $&clearance"
.endc

.end
