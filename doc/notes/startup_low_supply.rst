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

Status. Not fixed. The leak is the candidate, but it changes the drawn
core and needs the crossing at ss with low-resistance passives rechecked,
with the extracted core, the rows and the crossings run again. The item
stands on the pending list, and the datasheet gives the band.
