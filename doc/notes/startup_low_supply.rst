=====================================================
Failure: start-up rings at low supply on a slow ramp
=====================================================

On the 1 ms supply ramp at tt and 27 C the outputs swing between about 40
and 90 % of their final current at 3 to 9 us a cycle while the supply passes
1.60 to 1.73 V (``signoff sim signoff/spindle_bias.toml startup --corner tt
--at ramp=1e-3 --at temp=27``, extracted and schematic alike). The ringing
ends well before the supply reaches 3.0 V, so every start-up row is met,
but a load sees it during power-up. The 10 us ramp passes the band too fast
to show it.

Cause. Below about 1.72 V at tt the core has no running state of its own:
g2 sits at the rail, MN2 is in triode and pc stays near vdd less 0.8 V, so
the mirror cascodes throttle the current. The start-up then works as a
linear regulator around vr (sense device, sense node, pc injector, cascoded
mirror), and its gain rises steeply with the supply. Its phase margin, taken
by Tian's method on scratch copies at a fixed supply, falls from 91 deg at
1.55 V to 0.6 deg at 1.58 V and below zero from 1.59 V, and the loop runs
into a limit cycle in which the injectors switch fully. The cycle ends where
the core's own running state appears, at 1.72 to 1.73 V. Timesteps down to
5 ns, reltol of 1e-6 and trapezoidal integration change the swing by less
than 2 %, so it is not numerical. The core loop at g2 is not closed below
about 2.1 V, so its phase margin of 89 deg does not apply in this band.

The schematic on 1 ms ramps rings at these supplies:

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Supply
     - out0
   * - tt
     - 27 C
     - 1.60 to 1.73 V
     - 3.88 to 8.93 uA
   * - slow_cold
     - -40 C
     - 1.82 to 1.91 V
     - 4.60 to 8.99 uA
   * - slow_cold
     - 125 C
     - 1.53 to 1.58 V
     - 2.85 to 6.59 uA
   * - fast_hot
     - -40 C
     - 1.60 to 1.73 V
     - 4.93 to 10.06 uA
   * - fast_hot
     - 125 C
     - 1.37 to 1.44 V
     - 3.15 to 7.00 uA

Fixes tried on scratch copies of the schematic:

- Compensation at g2 does nothing, because that loop is open in the band.
- 10 pF from the sense node to vdd damps the start-up loop but lets the
  MN3 and pc loop wander, raises the 10 us start-up time to 13 to 17 us and
  needs about 6,700 um2 of MIM.
- A sense device of four in series removes the ringing, but the start-up
  draws 2.90 uA at fast_hot and -40 C against the 0.5 uA row.
- A hysteretic sense node left cores dead on the 10 us ramp.
- A permanent leak on pc, twelve 0.45 um by 10 um hv nMOS in series with
  their gates at vdd, gives the core a running state down to about 1.58 V.
  Every schematic run from 1.50 to 1.75 V at a fixed supply was steady, no
  1 ms ramp at the corners and temperature ends rang, the start-up rows and
  the core's phase margin moved by less than 0.1 us and 0.1 deg, and the
  output current moved in the fourth decimal. It costs 1.17 uA of quiescent
  current at tt (2.17 uA at ff, -40 C, 3.6 V), and at ss with low-resistance
  passives, 3.0 V and 125 C it lowers the g2 cascode's Vds from 0.298 to
  0.231 V, below the 0.30 V that the cascode gate note keeps.

Monotonic power-up row. The start-up bench now prints ring_pct, the largest
fall of any output after it first reached half its final value, in % of that
final value, and the row holds it to 5 % on the 1 ms ramps. On the circuit of
the last landing (commit 68eda03, schematic, ``signoff sim
signoff/spindle_bias.toml startup --corner tt --schematic --at ramp=1e-3 --at
temp=-40,27,125`` with the figure added to the bench) it was 36.8 to 42.2 %
at -40 C, 39.3 to 45.0 % at 27 C and 33.3 to 38.0 % at 125 C.

The leak, applied. With its gates on down_n and the pc diode widened to
W 4 um to keep 0.33 V on the g2 cascode, the same run gave 14.6 to 14.8 % at
-40 C, 7.2 to 7.3 % at 27 C and 0.01 % at 125 C. The ringing was gone, but
the power-up was not monotonic: out0 rose to 7.80 uA at 1.64 V under the
start-up's control, fell to 6.57 uA at 1.72 V where the start-up let go and
the core's own state took over, and then rose with the supply. Scratch 1 ms
ramps at tt and -40 C with other leaks and diodes gave 12.8 % (twelve
devices, W 3 um), 11.6 % (six devices, W 4 um), 12.4 % (six, W 5 um), 11.7 %
(four, W 6 um) and 14.8 % (twelve, W 4 um). The dip stays because the core's
own current at that supply lies below what the start-up drives.

Fix. The leak is dropped, and an undervoltage hold in sb_power keeps the IP
powered down until the supply has cleared the band. It is a pMOS diode, a
limiter of ten long nMOS with their gates on vdd and an nMOS diode in series,
mirrored against a reference current of about 0.1 uA, so it trips at a pMOS
and an nMOS threshold plus some overdrive and follows the band over process
and temperature. Its bias is cut while pd is high. DC sweeps of the hold
alone put the trip at 2.28 V at tt and 27 C, 2.71 V at ss and -40 C, 2.01 V
at ss and 125 C, 2.33 V at ff and -40 C and 1.59 V at ff and 125 C: above
the band at each corner and below 3.0 V. It has no hysteresis, so the
falling threshold is the rising one. When the hold lets go, the IP wakes as
it does from pd. Scratch 1 ms ramps of the schematic gave ring_pct of 3.66 %
at tt and -40 C, 3.00 % at ss and -40 C (3.0 V), 2.61 % at ff and -40 C,
1.56 % at tt and 27 C and 0.005 % at ff and 125 C. What remains is the
overshoot of the wake-up itself (out7 peaks at 10.18 uA and settles at
9.82 uA at tt and -40 C). The hold costs about 0.9 uA of quiescent current
at tt, less than the leak, and the pc diode is back at W 3 um.

Status. Fixed. The start-up bench's 1 ms runs at every corner and both
temperature ends carry the ringing row in CI. A slow fall of the supply
through the band at slow_cold and fast_hot is kept outside CI (``make
brownout``, records in ``doc/records/brownout_slow_cold.md`` and ``brownout_fast_hot.md``).
