======================================================
Failure: compliance lost at 3.6 V to impact ionisation
======================================================

At the slow corner, -40 C and vdd = 3.6 V, every output spread by 1.33 %
from 0.8 V to vdd against the 1 % limit. At 3.0 V the same sweep gave
0.22 %. out0 at full rate on the flat extraction of the macro was 9.1230 uA
at 0.8 V, 9.1237 uA at 1.8 V and 9.2446 uA at 3.6 V, with the rise starting
near 2.2 V and growing exponentially. The compliance bench at slow_cold
gave 1.3265 % at 3.6 V on the extracted blocks (``signoff sim
signoff/spindle_bias.toml compliance --corner slow_cold`` on commit
85d9bc3).

Cause. Each output's ten cascodes (sg13_hv_nmos, W/L 4/2) stood about 3.3 V
drain to source with the output at 3.6 V, and the kit's model gives them an
impact-ionisation current from drain to bulk that adds to the output. On
the schematic the bulk current of out0's cascodes was 18.7 nA at 3.0 V of
output and 120.0 nA at 3.6 V, equal to the rise of out0 from 1.8 to 3.6 V.
A longer cascode barely helped (1.26 % at W/L 8/4, 1.23 % at 16/8), since
the current follows the drain-source voltage. The locked row had bound only
slow_cold at its own 3.0 V supply, so the benches never swept an output to
3.6 V at -40 C.

Fix. Each output now reaches its ten cascodes through one shield, an
sg13_hv_nmos of the cascode's own size with its gate on vdd. The shield
holds the top of the stack 1.1 to 1.5 V below vdd, so no cascode sees more
than about 2.2 V, and below that it is a switch in triode with 20 mV across
it at 0.8 V. The sinks, the ratio by unit count, the overdrive and the
wide-swing bias are unchanged. sb_bank gains a vdd port and a column left
of its spines with the four shields, and the macro widens by 7.5 um. The
first draw of each shield's drain pad left 0.09 um2 of Metal2 under its
vias, below the kit's minimum area of 0.144 um2, and the pad is now 0.3 by
0.5 um.

Scratch sweeps of out0 on the schematic at slow_cold, with the top cell
around one shielded bank, gave these spreads for shields of several sizes.

.. list-table::
   :header-rows: 1

   * - Shield W/L
     - 3.0 V
     - 3.6 V
   * - none
     - 0.217 %
     - 1.325 %
   * - 2/1
     - 0.0075 %
     - 0.0132 %
   * - 4/1
     - 0.0077 %
     - 0.0145 %
   * - 4/2
     - 0.0072 %
     - 0.0119 %
   * - 10/1
     - 0.0080 %
     - 0.0170 %

W/L 4/2 was kept because it is the cascode's drawn cell. On the extracted
blocks the compliance bench then gave 0.0086 % at 3.0 V and 0.0187 % at
3.6 V (the same command on commit f4e9995).

The shield moved the largest fall of the monotonic power-up row from 2.59 %
at fast_hot to 3.48 % at slow_cold, -40 C, on the 1 ms ramp, against the
project's 5 %. The fall is a dip of about 0.1 us on the rising edge of out1,
out2, out5 and out6 in the low-power copy, right after each crosses half
its final value when the supply hold releases the IP (ring_ramp_low.raw of
that run in the CI run of commit 1a9171e). The other outputs dip by 0.15 %.
Its cause inside the stack was not traced further.
