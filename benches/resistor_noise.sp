* resistor noise bench, kit poly resistors against 4kTR
* ----------------------------------------------------------------------------
* resistor_noise.sp   thermal noise of rppd and rhigh
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Resistors under test
* ----------------------------------------------------------------------------

* One segment of each kind at the core resistor's sizes, each fed by a 1 A ac
* current source so that its node voltage is its impedance. No dc current
* flows, so the node carries thermal noise alone.
Iprobe_rppd   0  node_rppd   dc 0 ac 1
Xrppd         node_rppd   0  0  rppd   w=1u l=45.55u

Iprobe_rhigh  0  node_rhigh  dc 0 ac 1
Xrhigh        node_rhigh  0  0  rhigh  w=1u l=4.0u

* ideal resistor, a check of the bench itself
Iprobe_ideal  0  node_ideal  dc 0 ac 1
Rideal        node_ideal  0  10k

* ngspice 45 aborts .noise under KLU. Sparse is this build's default, but it is
* named here so that a .spiceinit selecting KLU cannot void the run.
.options sparse

.control
set num_threads=1
* ngspice's kelvin constant is absolute zero in Celsius (-273.15), so it is
* subtracted.
let kelvin_temp = $temp - kelvin

* ----------------------------------------------------------------------------
* Resistance at 1 kHz
* ----------------------------------------------------------------------------

ac lin 1 1k 1k
let value = real(v(node_rppd))
set r_rppd = "$&value"
let value = real(v(node_rhigh))
set r_rhigh = "$&value"
let value = real(v(node_ideal))
set r_ideal = "$&value"

* ----------------------------------------------------------------------------
* Noise against 4kTR
* ----------------------------------------------------------------------------

* Each run starts from the const plot with value cleared, so a failed run
* prints 0 and never a figure left from an earlier one.
setplot const
let value = 0
noise v(node_rppd) iprobe_rppd lin 1 1k 1k
let expected = sqrt(4 * boltz * kelvin_temp * $r_rppd)
let value = (onoise_spectrum / expected) ^ 2
echo "rppd_ohm = $r_rppd"
echo "rppd_noise_ratio = $&value"

setplot const
let value = 0
noise v(node_rhigh) iprobe_rhigh lin 1 1k 1k
let expected = sqrt(4 * boltz * kelvin_temp * $r_rhigh)
let value = (onoise_spectrum / expected) ^ 2
echo "rhigh_ohm = $r_rhigh"
echo "rhigh_noise_ratio = $&value"

setplot const
let value = 0
noise v(node_ideal) iprobe_ideal lin 1 1k 1k
let expected = sqrt(4 * boltz * kelvin_temp * $r_ideal)
let value = (onoise_spectrum / expected) ^ 2
echo "ideal_ohm = $r_ideal"
echo "ideal_noise_ratio = $&value"
.endc

.end
