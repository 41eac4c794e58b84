==========================================================
Spindle-bias: 3.3 V current reference and bias distributor
==========================================================

1 Description
=============

Spindle-bias is a threshold-referenced current reference with eight current
sink outputs for IHP SG13G2. A self-biased loop holds the gate-source
voltage of one nMOS device (Vgs1) across a resistor of rppd and rhigh in
series and so sets a core current of about 10 uA. Two banks of cascoded
nMOS sinks copy it to the outputs, at 10 uA each at full rate or 1 uA each
in low-power mode, chosen by the static pin ``lp``. The resistor mix makes
the drift of the resistor follow that of Vgs1, so the current stays within
30 ppm/C (box method) over -40 to 125 C without trimming, with each output
on a diode-connected pMOS load or held at vdd (section 4). Every MOS device
is a thick-oxide sg13_hv device, and the IP needs no clock or logic supply.

.. code-block:: text

          vdd
           |
    +------+------+ pg, pc +-------------------------------+
    | sb_startup  |------->| sb_core                       |
    | sense, kick |<-vr----| MN1 Vgs across R (rppd+rhigh) |
    +-------------+        | MN2 follower, cascoded pMOS   |
                           | mirror with its output legs   |
                           +---+-----------+-----------+---+
                        iref_a |    iref_b |  icas, icas_sw
                        +------v--+  +-----v---+  +----v-------+
                        | sb_bank |  | sb_bank |<-| sb_cascode |<-- lp
                        | out0..3 |  | out4..7 |  | vcn vcn_sw |
                        +---------+  +---------+  +------------+

    +---------------+
    | sb_power      |  down, down_n
    | pull-up,      |=================> sb_startup, sb_core, sb_cascode
    | supply hold,  |
    | decode        |<-- pd
    +---------------+

The start-up senses the zero-current state at ``vr`` and pulls both mirror
gate lines until the core runs, then leaves only a weak pull-up current.
Each output is ten identical unit sinks. One unit always conducts, and the
other nine have their cascode gates on a line that ``lp`` pulls to vss, so
the ratio of the two ranges is set by unit count with no switch in the
current path. Each output reaches its ten cascodes through a shield device
with its gate on vdd, which holds the top of the cascode stack 1.1 to 1.5 V
below vdd, so the cascodes stay clear of impact ionisation at any output
voltage up to vdd.

sb_power decodes the power-down pin ``pd``, through a Schmitt trigger, into
the lines down and down_n. In power-down the core's mirror gates go to vdd,
the start-up's pull-up is cut at the bottom of its chain, and the cascode
gate lines of both banks go to vss, so the outputs stop within about a
microsecond and the IP draws a few nA. A supply hold in the same block, with
a few tens of millivolts of hysteresis, keeps the IP powered down while the
supply is too low for the core to run on its own. Section 6 gives the
power-up and section 7 the power-down and wake-up. The Verilog-A model of
section 12 has the pd pin and its wake-up lag, but no supply hold.

The figures of sections 4 and 11 come from the transistors with every block
simulated from the C-only extraction of its drawn layout and the top cell's
schematic between them, with a wire load on every top-level net that covers
the macro's extracted wiring (section 11), in the sign-off run of the whole
circuit (``signoff run signoff/spindle_bias.toml``) in the CI run of commit
1a9171e. Such figures are marked *extracted*. Figures marked *macro* come
from the flat extraction of the drawn macro in the same CI run (``signoff
run signoff/spindle_bias_macro.toml``). Unless a figure says otherwise, the
other sections keep the figures of the CI run of commit a3c86ab, before
the output shields, in which sb_core, sb_startup and sb_bank were extracted
and sb_cascode, sb_power and the top cell's wire loads came from the
schematic. They were not all rerun on the present circuit, and section 4
gives the rows as they stand now. Figures
marked *schematic* come from every block's SPICE netlist, and figures marked
*model* from the Verilog-A model of section 12. A figure from any other run
names its command and commit.

2 Pins
======

The IP has twelve pins.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Function
   * - vdd
     - supply
     - 3.3 V supply. It carries only the quiescent current.
   * - vss
     - ground
     - Ground and substrate. The output currents return here.
   * - lp
     - input
     - Range select, a static CMOS level. Low or open gives full rate
       (10 uA), high gives low power (1 uA). A weak pull-down of about
       0.26 uA holds an open pin low once the core runs.
   * - pd
     - input
     - Power-down, a static CMOS level. High or open powers the IP down,
       low runs it (section 7). The pin enters through a Schmitt trigger
       with 0.29 to 0.37 V of hysteresis, so a slow or noisy level switches
       the IP once each way. A pull-up of about 0.2 uA, which flows only
       while the pin is driven low, makes an open pin a power-down. The pin
       must never rise above vdd, because the pull-up ends in a p+ drain in
       the vdd n-well. Drive it from the IP's own supply.
   * - out0 to out7
     - output
     - Current sinks. Each load draws its current from its own supply into
       the pin. out0 to out3 come from one bank, out4 to out7 from the
       other.

3 Operating conditions
======================

The figures of section 4 hold over these conditions.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Output voltage, for the compliance figure
     - 0.8
     -
     - vdd
     - V
   * - lp input level, low
     - 0
     -
     - 0.3 vdd
     - V
   * - lp input level, high
     - 0.7 vdd
     -
     - vdd
     - V
   * - pd input level, low
     - 0
     -
     - 0.3 vdd
     - V
   * - pd input level, high
     - 0.7 vdd
     -
     - vdd
     - V
   * - Supply ramp, 0 V to 3.0 V or more
     - 10 us
     -
     - 1 ms
     -

The lp and pd levels leave margin to the trip points of their decodes. The
lp decode trips at 1.45 V at slow_cold, 1.59 V at tt and 1.74 V at fast_hot
(the bank and cascode blocks in the model bench, extracted sb_bank and
schematic sb_cascode, CI run of commit a3c86ab). Section 7.1 gives the
levels of the pd trigger. Process corners are the locked tt, slow_cold (ss,
resistors and capacitors at their high-value corner, 3.0 V, -40 C) and
fast_hot (ff, low-value corner, 3.6 V, 125 C).

4 Electrical characteristics
============================

The table gives every row of the specification with its limit, its worst
value over the corners where it applies, both ranges and all eight outputs,
and where that value was found, then the rows that the project adds for the
power-down pin, the power-up, the range changes and the drawn macro (own
row). The Source column names the netlist: *extracted* is every drawn block
from its extraction with the bench wire loads between them, *macro* is the
flat extraction of the drawn macro, and *macro GDS* a measure of its layout.
The start-up, loop and model rows run on the extracted blocks with these
loads, because the flat macro joins the start-up's ground to vss and its
own current could not be read there. Every figure comes from the CI run of
commit 1a9171e. The 1 ms start-up runs take steps of at most 1 us, which read
the largest fall high (design note on the CI time).

.. list-table::
   :header-rows: 1
   :widths: 32 16 16 20 16

   * - Row
     - Limit
     - Worst
     - Where
     - Source
   * - Full-rate current, typical
     - 9.7 to 10.3 uA
     - 9.842 uA
     - tt
     - extracted
   * - Full-rate current, every corner, untrimmed
     - 7.5 to 12.5 uA
     - 9.124 to 10.659 uA
     - slow_cold, fast_hot
     - extracted
   * - Ratio of the 1 uA range to the 10 uA range
     - 0.098 to 0.102
     - 0.10000 to 0.10005
     - fast_hot worst
     - extracted
   * - Output current change, 3.0 to 3.6 V, each output on a
       diode-connected pMOS load
     - 2 % (stretch 0.7 %)
     - 0.0131 %
     - fast_hot
     - extracted
   * - Box TC, -40 to 125 C, each output on a diode-connected pMOS load
     - 300 ppm/C (stretch 100)
     - 29.3 ppm/C
     - fast_hot
     - extracted
   * - Compliance, each output from 0.8 V to vdd, vdd 3.0 and 3.6 V
     - 1 %
     - 0.0187 %
     - slow_cold, -40 C, 3.6 V
     - extracted
   * - Mismatch of two 1 uA outputs, sigma
     - 1 %
     - 0.619 %
     - tt, 40 samples
     - extracted
   * - Quiescent current, outputs excluded
     - 80 uA
     - 52.88 uA
     - tt, 3.3 V, both ranges
     - extracted
   * - Start-up, vdd crossing 3.0 V to 90 %
     - 20 us
     - 5.55 us
     - slow_cold, 10 us ramp, -40 C
     - extracted
   * - Start-up current once the core runs
     - 0.5 uA
     - 0.272 uA
     - fast_hot, 10 us ramp, -40 C
     - extracted
   * - Wake-up, pd falling through vdd/2 to every output within 90 to
       110 %
     - 10 us
     - 5.18 us
     - slow_cold, -40 C
     - extracted
   * - Phase margin of the core loop
     - 60 deg
     - 89.2 deg
     - tt
     - extracted
   * - Model against transistors
     - 2 %
     - 0.0079 %
     - fast_hot
     - model and extracted
   * - Farthest N+ outside an n-well from a substrate tie (LU.b)
     - 20 um
     - 11.47 um
     - drawn macro
     - macro GDS
   * - Least margin of the wide-metal spaces, Metal1 to TopMetal2
     - 0 um
     - 0.36 um
     - drawn macro
     - macro GDS
   * - Supply current with pd high, lp low, high or open (own row)
     - 0.1 uA
     - 0.0050 uA
     - fast_hot
     - extracted
   * - Current of each output with pd high (own row)
     - 10 nA
     - 0.63 nA
     - fast_hot
     - extracted
   * - Off time, pd rising through vdd/2 to every output below 1 % (own
       row)
     - 5 us
     - 0.87 us
     - fast_hot
     - extracted
   * - Largest fall of an output after it first reached half its final
       value, 1 ms ramp (own row)
     - 5 %
     - 3.48 %
     - slow_cold, -40 C
     - extracted
   * - lp settling, each lp edge to every output within 1 % (own row)
     - 20 us
     - 6.38 us
     - slow_cold
     - extracted
   * - Crossings of down through vdd/2 while pd moves slowly with noise on
       it (own row)
     - exactly 2
     - 2
     - every corner
     - extracted
   * - Supply current while that pd rises (own row)
     - 80 uA
     - 68.5 uA
     - fast_hot
     - extracted
   * - Antenna violations in the drawn macro (own row)
     - 0
     - 0
     - drawn macro
     - macro GDS
   * - Full-rate current of the drawn macro, typical (own row)
     - 9.7 to 10.3 uA
     - 9.842 uA
     - tt
     - macro
   * - Full-rate current of the drawn macro, every corner (own row)
     - 7.5 to 12.5 uA
     - 9.124 to 10.659 uA
     - slow_cold, fast_hot
     - macro
   * - Ratio of the drawn macro's ranges (own row)
     - 0.098 to 0.102
     - 0.10000 to 0.10005
     - fast_hot worst
     - macro
   * - Wake-up of the drawn macro, each range (own row)
     - 10 us
     - 2.74 us
     - tt, 27 C
     - macro

The stretch rows (supply change within 0.7 % and TC within 100 ppm/C) are
met with each output on a diode-connected pMOS load, as the line and tc
benches have it. With every output held at vdd in place of its load, the
supply change is 0.0132 % at most and the box TC 29.3 ppm/C at most over
3.0 to 3.6 V, at every locked corner, so both stretch rows hold there too
(copies of the line and tc benches with each output's meter tied to the
supply, run on the extracted blocks of commit 832be19). The drawn macro's
output currents equal those of the extracted blocks to the fifth digit,
because its wiring adds capacitance and no dc path.

The figures at the crossings that the locked corners leave out (ss with
low-resistance passives, ff with high-resistance ones, sf, fs and tt with
each passive corner, at -40 and 125 C and at 3.0 and 3.6 V) come from the
crossing record (design note on the crossings), on the schematic. Every row
is met there but the project's supply peak while a slow, noisy pd rises,
which reaches 101.7 uA at tt_lowres, -40 C and 3.6 V against 80 uA, in 8 of
24 runs, all at -40 C. The decode still switches exactly twice in each.

5 Ranges and the lp pin
=======================

With lp low or open every output carries the full-rate current. With lp
high the nine switched units of each output turn off and the always-on unit
carries one tenth. The decode is two long-channel inverters, so a slowly
moving lp draws little crowbar current. The pull-down on lp has its gate on
the cascode bias line, so it conducts only once the core runs. An open lp
therefore means full rate once the core runs, and the copy of the start-up
bench with lp open through 1 TOhm settled at full rate within 5.52 us of the
3.0 V crossing at every locked corner and temperature end (slow_cold,
-40 C, the slowest copy of the start-up row).

When lp changes, the switched cascode gates move through an rhigh filter of
about 1.6 MOhm, and the full-rate outputs overshoot briefly when lp falls.
In the toggle bench lp rises from 0 V to vdd at 40 us and falls at 100 us,
with 1 ns edges through 1 kOhm. The settling time of an edge runs from the
edge to the last moment at which any output was more than 1 % from the
value it holds at the end of that half of the run. The overshoot, the
undershoot and the ratio are read on out0. The table gives the toggle runs
of the sign-off run at the locked corners (extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio after the toggle
     - Settling after lp rises
     - Undershoot when lp rises
     - Settling after lp falls
     - Overshoot when lp falls
   * - tt
     - 0.10002
     - 3.11 us
     - 0.98 %
     - 5.01 us
     - 2.35 %
   * - slow_cold
     - 0.10000
     - 3.46 us
     - 1.08 %
     - 6.08 us
     - 0.65 %
   * - fast_hot
     - 0.10015
     - 2.60 us
     - 0.24 %
     - 3.57 us
     - 7.25 %

The project's own row holds every output within 1 % of its final value no
later than 20 us after either lp edge at every corner. The overshoot grows
with temperature and with low-resistance passives, and no row limits it or
the undershoot. At the crossings that the locked corners leave out, the
settling takes 5.20 us at most (ff_highres, -40 C, 3.6 V) and the overshoot
reaches 13.3 % (tt_lowres, 125 C, 3.6 V), on the schematic (crossing
record, ``make crossings`` on commit 0c15dad; design note on the
crossings). Figure 1 shows the toggle at tt and 27 C (``signoff sim
signoff/spindle_bias.toml toggle --corner tt`` on commit fc3abec,
extracted, also run by ``make curves``).

.. figure:: toggle.png

   Figure 1. out0 during an lp toggle at tt.

6 Start-up
==========

The core has a stable zero-current state, which the start-up leaves by
pulling both mirror gate lines from one sense node. The specification's row
holds every output within 90 to 110 % of its final value no later than
20 us after vdd crosses 3.0 V, for 10 us and 1 ms ramps at both temperature
ends, and the start-up's own current below 0.5 uA afterwards. The start-up
bench drives pd low through 1 kOhm from the start of the ramp. It runs
full-rate, low-power and open-lp copies on the ramp, and two copies started
from the zero state at full vdd.

The table gives the time from the 3.0 V crossing to the last output within
90 to 110 % of its final value, at tt and 27 C for each copy of the bench
(``signoff sim signoff/spindle_bias.toml startup --corner tt --at
ramp=1e-5 --at temp=27``, and ``--at ramp=1e-3`` for the 1 ms ramp, on
commit fc3abec, extracted, also run by ``make curves``), and the worst over
the locked corners and both temperature ends from the sign-off run
(extracted). A time of 0 means that every output had settled before the
crossing.

.. list-table::
   :header-rows: 1

   * - Copy
     - 10 us ramp, tt
     - 1 ms ramp, tt
     - Worst, every corner
   * - full rate, ramped
     - 2.38 us
     - 0
     - 4.72 us (slow_cold, -40 C, 10 us ramp)
   * - low power, ramped
     - 2.28 us
     - 0
     - 3.51 us (slow_cold, 125 C, 10 us ramp)
   * - lp open through 1 TOhm, ramped
     - 3.18 us
     - not run
     - 5.52 us (slow_cold, -40 C)
   * - full rate, from the zero state at full vdd
     - 2.67 us
     - not run
     - 4.33 us (slow_cold, -40 C)
   * - low power, from the zero state at full vdd
     - 2.10 us
     - not run
     - 2.63 us (slow_cold, 125 C)

The copies started from the zero state and the open-lp copy depend on no
ramp length, so they run with the 10 us ramp only. On the 1 ms ramps every
copy settled before the crossing at every corner. Once the core runs the
start-up draws 0.171 uA at tt and 27 C and 0.098 to 0.272 uA over the
corners (the most at fast_hot and -40 C), against the limit of 0.5 uA.

Below the specified range the core has no running state of its own, and a
start-up that regulated it there would ring. A supply hold in sb_power keeps
the IP powered down until the supply has cleared that band, and then the IP
wakes as it does from pd (section 7). The hold releases the IP at 2.37 V at
tt and 27 C, 2.80 V at slow_cold and -40 C and 1.68 V at fast_hot and
125 C, and powers it down again 30 to 38 mV of supply lower at the locked
corners and both temperature ends (dc sweeps of sb_power with its loads up
and down, schematic, ``signoff sim crossings/hold.toml hold_thresholds
--corner tt`` and ``--corner slow_cold,fast_hot`` on commit fc3abec). Over
the crossings the highest release is 2.82 V (sf, -40 C), and every falling
threshold lies above the top of the ringing band at its corner, by 35 mV at
least (fs, 125 C) (``make hold-thresholds``, schematic, record committed
with commit 4044f52). The hold's bias is cut while pd is high.

The power-up is monotonic: after an output first reaches half its final
value, it never falls by more than 5 % of that value on the 1 ms ramps at
any corner and temperature end (the project's own row). The table gives
the largest fall of any output of the ramped full-rate and low-power copies
in the sign-off run (extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 ms ramp, full rate
     - 1 ms ramp, low power
     - 10 us ramp, full rate
     - 10 us ramp, low power
   * - tt, -40 C
     - 1.62 %
     - 0.58 %
     - 1.40 %
     - 0.01 %
   * - tt, 125 C
     - 0.02 %
     - 0.07 %
     - 0.02 %
     - below 0.01 %
   * - slow_cold, -40 C
     - 0.86 %
     - 1.01 %
     - 0.72 %
     - 0.01 %
   * - slow_cold, 125 C
     - 0.32 %
     - 0.07 %
     - 0.04 %
     - below 0.01 %
   * - fast_hot, -40 C
     - 2.66 %
     - 0.27 %
     - 1.91 %
     - 4.14 %
   * - fast_hot, 125 C
     - 0.02 %
     - 0.07 %
     - 0.02 %
     - below 0.01 %

No row applies on the 10 us ramps. The 1 ms runs take steps of at most
1 us, which read the fall high (design note on the CI time). At tt and
27 C the largest fall is 1.87 % on the 1 ms ramp and 1.15 % on the 10 us
ramp, both at full rate (the runs of the first table). The largest fall is
the overshoot of the wake-up once the hold lets go. With every block from
its schematic, the same runs give 5.34 % at fast_hot and 4.35 % at tt, at
-40 C on the 1 ms ramp, over the 5 % of the row (*schematic*, ``signoff sim
signoff/spindle_bias.toml startup --schematic --at ramp=1e-3 --at
temp=-40`` on commit 1a9171e). The
drawn blocks' own capacitance damps the first swing, and the cause was not
traced further (design note on the monotonic power-up on the schematic).

A slow fall of the supply from vdd to 1.2 V in 1 ms cuts every output below
10 % at 2.75 V at slow_cold and 1.59 V at fast_hot, above the band at each,
with no output rising again by more than 0.18 % of its value (``make
brownout``, drawn blocks extracted, records rerun with commit 11917d2 on
the circuit of commit 00713e0, which a3c86ab keeps). Figure 2 shows the
power-up at tt and 27 C on both ramps, from the runs of the first table.

.. figure:: startup.png

   Figure 2. Supply and out0 during power-up at tt and 27 C, 10 us and 1 ms
   ramps.

7 Power-down
============

A high level on pd, or an open pin, powers the IP down. The core, the
start-up, the lp decode and the cascode lines of both banks are switched
off, as section 1 describes, and the IP draws a few nA. When pd falls, the
start-up pulls the core out of its zero-current state as it does after a
power-up, and every output is back in its band within 5.3 us at every
locked corner.

7.1 The pd pin
--------------

pd enters sb_power through a Schmitt trigger. A pull-up of 24 long hv pMOS
in series makes an open pin a power-down. It carries 0.178 uA at tt and
27 C and 0.162 uA at slow_cold while pd is driven low (powerdown_lp bench
of section 7.4), and none while pd is high, when both ends of the chain sit
at vdd.

The table gives the pd levels at which the decode switches, from dc sweeps
of sb_power with its loads at the supply of each corner (schematic,
``signoff sim crossings/hold.toml hold_thresholds --corner tt`` and
``--corner slow_cold,fast_hot`` on commit fc3abec).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - pd rising, IP powers down
     - pd falling, IP wakes
     - Hysteresis
   * - tt
     - 27 C
     - 1.816 V
     - 1.474 V
     - 0.342 V
   * - tt
     - -40 C
     - 1.835 V
     - 1.479 V
     - 0.356 V
   * - tt
     - 125 C
     - 1.795 V
     - 1.479 V
     - 0.317 V
   * - slow_cold
     - -40 C
     - 1.698 V
     - 1.346 V
     - 0.352 V
   * - slow_cold
     - 125 C
     - 1.650 V
     - 1.344 V
     - 0.307 V
   * - fast_hot
     - -40 C
     - 1.968 V
     - 1.602 V
     - 0.367 V
   * - fast_hot
     - 125 C
     - 1.936 V
     - 1.607 V
     - 0.329 V

Over the crossings at both temperature ends as well, the IP powers down as
pd rises through 1.62 to 1.97 V and wakes as it falls through 1.31 to
1.61 V, with 0.288 to 0.367 V of hysteresis (``make hold-thresholds``,
schematic, record ``doc/records/hold_thresholds.md`` committed with commit
4044f52, and sb_power has not changed since). Every level lies inside the
input levels of section 3 at every supply from 3.0 to 3.6 V.

The drawn sb_power holds the same levels. Its own configuration ramps pd up
and down over 1 ms each way on the block's extraction (``signoff run
signoff/sb_power.toml``, CI run of commit bcba410). The next table gives
the levels and the two rows on them, a hysteresis of 5 to 15 % of vdd and
both levels inside 0.3 to 0.7 vdd.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - pd rising
     - pd falling
     - Hysteresis, % of vdd
     - Least margin to 0.3 or 0.7 vdd, % of vdd
   * - tt
     - -40 C
     - 1.839 V
     - 1.475 V
     - 11.03
     - 14.27
   * - tt
     - 125 C
     - 1.802 V
     - 1.472 V
     - 10.00
     - 14.60
   * - slow_cold
     - -40 C
     - 1.702 V
     - 1.341 V
     - 12.03
     - 13.26
   * - slow_cold
     - 125 C
     - 1.657 V
     - 1.337 V
     - 10.69
     - 14.56
   * - fast_hot
     - -40 C
     - 1.972 V
     - 1.598 V
     - 10.40
     - 14.38
   * - fast_hot
     - 125 C
     - 1.943 V
     - 1.601 V
     - 9.50
     - 14.47

7.2 Power-down current and off time
-----------------------------------

The powerdown bench runs three copies of the IP at full supply, with lp
low, high and open, and raises pd at 5 us with a 1 ns edge through
1 kOhm. The off time runs from pd rising through vdd/2 to the last output
falling below 1 % of its running value. The supply and output currents
are averaged from 35 to 40 us after the edge, while the output currents
still decay slowly. The table gives the sign-off run at the locked corners
(extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current, worst of lp low, high, open
     - Current of each output
     - Off time, lp low
     - Off time, lp high
     - Off time, lp open
   * - tt, 27 C
     - 2.43 nA
     - 0.078 to 0.180 nA
     - 0.20 us
     - 0.76 us
     - 0.20 us
   * - slow_cold, -40 C
     - 2.13 nA
     - 0.058 to 0.138 nA
     - 0.19 us
     - 0.70 us
     - 0.19 us
   * - fast_hot, 125 C
     - 4.95 nA
     - 0.545 to 0.702 nA
     - 0.24 us
     - 1.04 us
     - 0.24 us

The limits of the project's own rows are 0.1 uA, 10 nA and 5 us. In the
1 uA range the outputs take longer to fall below 1 % of their smaller
running value.

7.3 Wake-up
-----------

The wakeup bench runs five copies of the IP. Three are held powered down at
full supply, with lp low, high and open, and pd falls at 20 us with a 1 ns
edge through 1 kOhm. The pulsed copy runs until pd rises for 0.5 us at
19.5 us, and the ramped copy is held down through a supply ramp (section
7.4). The wake-up time runs from pd falling through vdd/2 to the last
moment at which any output was outside 90 to 110 % of its final value. The
copy with lp open is held to the final currents of the copy with lp low,
and a copy whose core is not running at the end fails. The table gives the
wake-up times of the sign-off run at the locked corners and both
temperature ends (extracted), read on steps of at most 0.1 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - lp low
     - lp high
     - lp open
     - After a 0.5 us pd pulse
     - pd held high through a 10 us ramp
   * - tt, -40 C
     - 3.44 us
     - 2.14 us
     - 4.04 us
     - 3.74 us
     - 3.44 us
   * - tt, 125 C
     - 2.55 us
     - 2.85 us
     - 3.05 us
     - 2.35 us
     - 2.55 us
   * - slow_cold, -40 C
     - 4.56 us
     - 2.46 us
     - 5.26 us
     - 4.86 us
     - 4.56 us
   * - slow_cold, 125 C
     - 3.05 us
     - 3.15 us
     - 3.85 us
     - 3.15 us
     - 3.05 us
   * - fast_hot, -40 C
     - 2.55 us
     - 1.85 us
     - 3.05 us
     - 2.65 us
     - 2.55 us
   * - fast_hot, 125 C
     - 2.00 us
     - 2.50 us
     - 2.50 us
     - 1.70 us
     - 2.00 us

The limit is 10 us. The copy with lp open wakes last, 0.5 to 0.8 us after
the copy with lp low, because its lp floats in power-down and the
pull-down, which is biased from the core, takes it back to vss only after
the core starts (design note on the wake-up path). Figure 3 shows a wake-up
at tt and 27 C, where out0 is within 90 to 110 % of its final value from
2.91 us after the edge (wakeup_trace bench, ``signoff sim
signoff/spindle_bias.toml wakeup_trace --corner tt`` on commit fc3abec,
extracted, also run by ``make curves``). That bench has one full-rate copy
and times out0 alone.

.. figure:: wakeup.png

   Figure 3. pd and out0 through a wake-up at tt and 27 C.

7.4 Mode changes
----------------

The table gives the changes of pd and lp that must end in a defined state,
each with the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - Sequence
     - Run
     - Result
   * - pd held high through a power-up
     - wakeup bench, copy with pd following a 10 us supply ramp and
       falling 10 us after the ramp ends (sign-off run, extracted);
       powerup_pd bench (below)
     - draws 2.5 nA at most once the ramp has ended, and wakes in 2.00 to
       4.56 us over the corners and temperature ends, in the same time as
       the copy with lp low held down at full supply
   * - pd pulse shorter than the wake-up time
     - wakeup bench, running copy with pd high for 0.5 us (sign-off run,
       extracted)
     - the core runs at the end, and every output is in its band 1.70 to
       4.86 us after the pulse ends
   * - lp changed during power-down
     - powerdown_lp bench (below)
     - the new range holds from the wake-up on
   * - pd low during a 10 us supply ramp
     - start-up bench, pd driven low through 1 kOhm from the start of the
       ramp, so that the supply hold releases the IP on the ramp
       (sign-off run, extracted)
     - every output in its band no later than 5.52 us after vdd crosses
       3.0 V (section 6)
   * - pd released halfway up a 10 us supply ramp
     - powerup_pd bench (below)
     - every output in its band 2.21 us (tt) and 4.72 us (slow_cold) after
       vdd crosses 3.0 V, against the start-up row's 20 us
   * - pd moving slowly with noise on it
     - pd_slow bench (sign-off run, extracted)
     - the IP switches exactly once each way at every corner

The powerup_pd bench ramps the supply from 0 to vdd in 10 us under two
copies of the IP with lp low. On one, pd follows the ramp and stays high. On
the other, pd follows the ramp and falls at 5 us, halfway up it, and the
start-up time is taken as in the start-up bench. The table gives the runs at
tt and 27 C and at slow_cold and -40 C (``signoff sim
signoff/spindle_bias.toml powerup_pd --corner tt`` and ``--corner
slow_cold`` on commit 7be2e62, extracted). The bench has no row. While the
ramp lasts, the held copy's supply current is the charge of its own
capacitance, about 1.2 uA at 0.33 V/us, and its outputs carry a few tens
of nA of displacement current.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
   * - Held copy, largest supply current during the ramp
     - 1.22 uA
     - 1.36 uA
   * - Held copy, supply current 25 to 30 us after the ramp
     - 2.45 nA
     - 2.15 nA
   * - Held copy, largest output current
     - 69.2 nA
     - 63.3 nA
   * - Released copy, start-up time after the 3.0 V crossing
     - 2.21 us
     - 4.72 us

In the pd_slow bench pd rises from vss to vdd over 100 us, stays high for
20 us and falls over 100 us, with a 1 MHz sine of 100 mV peak to peak on
it, clipped to the supply. The decode's down line crosses vdd/2 exactly
twice at every locked corner. While pd rises, the supply current peaks at
68.5 uA at tt, 61.5 uA at slow_cold and 69.3 uA at fast_hot, against
52.9, 48.9 and 57.3 uA running and the project's limit of 80 uA.

The powerdown_lp bench runs two copies of the IP at full supply from a
power-up with pd low. pd rises at 10 us and falls at 40 us, and lp moves at
25 us, up on the copy that ran at full rate and down on the copy that ran
at low power. Every edge takes 1 ns and passes 1 kOhm. The wake-up time is
taken as in the wakeup bench, against each copy's own final currents, and
the ratio is each output's final current over the current it carried
before pd rose. The table gives the runs at tt and 27 C and at slow_cold
and -40 C (``signoff sim signoff/spindle_bias.toml powerdown_lp --corner
tt`` and ``--corner slow_cold`` on commit fc3abec, extracted). The bench
has no row.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, full to low
     - tt, low to full
     - slow_cold, full to low
     - slow_cold, low to full
   * - Wake-up time
     - 1.71 us
     - 3.01 us
     - 1.80 us
     - 4.90 us
   * - Final over running current, every output
     - 0.10002
     - 9.998
     - 0.10001
     - 9.997
   * - Supply current with pd high, from 1 us after the lp edge
     - 2.72 nA
     - 2.74 nA
     - 2.37 nA
     - 2.40 nA
   * - Largest output current from 10 us after pd rose, lp edge
       included
     - 12.7 nA
     - 15.4 nA
     - 16.1 nA
     - 12.3 nA

Each copy wakes in its new range, at the ratio of the toggle runs of
section 5. The largest output current in power-down is the lp edge
coupling into the outputs for about 2 ns. From 1 us after the edge out0 is
below 0.5 nA in both copies (out0 in the run's raw file).

8 Temperature, supply and output voltage
========================================

Figure 4 gives the full-rate current of out0 over temperature at the three
locked corners, for the transistors and for the model fitted at each
corner. The box-method TC of the transistors at full rate is 23.0 ppm/C at
tt, 25.3 ppm/C at slow_cold and 29.3 ppm/C at fast_hot (the model bench's
transistor runs, with the loads of the sign-off benches, extracted, CI run
of commit 1a9171e). The
curves were drawn by ``make curves`` and committed with commit 63bafe4, on
the circuit before the pd trigger and the moved power-down cut, and were
not drawn again on the present circuit.

.. figure:: model_temperature.png

   Figure 4. Full-rate output against temperature, transistors (points)
   and model (lines), model bench at each corner.

Figure 5 gives the full-rate current against supply from 2.7 to 3.6 V. The
lines are the model in 10 mV steps and the points are transistor runs
(``make model-records``, records and curve committed with commit 941556a,
before the pd pin was added, and not run again since). Below 3.0 V the IP is outside its specified
range. At 2.7 V the transistors' current was within 0.009 % of its 3.0 V
value at every corner and in both ranges, and the model within 0.004 % of
the transistors.

.. figure:: model_supply.png

   Figure 5. Full-rate output against supply, loaded outputs, model
   records.

Figure 6 gives out0 against its own voltage at slow_cold and 3.0 V, the
corner where the compliance row applies. The current is within 1 % of its
value at vdd/2 from 0.25 V at slow_cold, 0.3 V at tt and 0.35 V at
fast_hot. Above the knee it stays flat up to vdd, because the output's
shield holds each cascode at about 2.2 V or less drain to source, where its
impact ionisation is small. From 0.8 V to the corner's own supply the
current moves by 0.0092 % or less at tt and slow_cold and by 0.0174 % at
fast_hot, where the off current of the switched cascodes adds to the
low-power range at 125 C. These figures come from the model bench's
transistor sweeps in the CI run of commit 1a9171e (extracted). The
compliance bench gives 0.0086 % at slow_cold and 3.0 V and 0.0187 % at
3.6 V (section 4). The curve was drawn by ``plots/model.py`` from
``signoff sim signoff/spindle_bias.toml model --corner
tt,slow_cold,fast_hot`` on commit 1a9171e.

.. figure:: model_compliance.png

   Figure 6. out0 against output voltage at slow_cold, both ranges.

9 Noise
=======

The kit's rppd and rhigh carry their thermal noise in ngspice's .noise:
their noise power is 4kTR within 0.0001 % (``signoff sim
signoff/spindle_bias.toml resistor_noise``, at tt, slow_cold and fast_hot).
Output noise is taken with ngspice's Sparse solver, because .noise does not
run under KLU. out0 is held at the voltage of a loaded output and read
through a noiseless current meter, with the other outputs on their loads.

The table gives the output current noise at tt (``signoff sim
signoff/spindle_bias.toml noise --corner tt`` on commit fc3abec, extracted,
also run by ``make curves``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Full rate
     - Low power
   * - Spot noise at 10 Hz
     - 43.4 pA/rtHz
     - 5.61 pA/rtHz
   * - Spot noise at 1 kHz
     - 4.25 pA/rtHz
     - 0.627 pA/rtHz
   * - Spot noise at 100 kHz
     - 2.10 pA/rtHz
     - 0.363 pA/rtHz
   * - rms noise, 10 Hz to 10 MHz
     - 3.60 nA
     - 1.16 nA

At slow_cold the rms noise was 3.22 and 1.03 nA, and at fast_hot 3.99 and
1.30 nA (the same bench at those corners, drawn blocks extracted, on commit
1bf2d27, before the pd trigger and the moved power-down cut). At tt those
changes left every figure of the table unchanged.

.. figure:: noise.png

   Figure 7. Output current noise density of out0 at tt.

10 Mismatch
===========

The mismatch row takes the sigma of the difference of out0 and out7 in the
1 uA range, one output from each bank, from 40 fixed-seed samples at tt in
every sign-off run: 0.686 % on the extracted blocks. The design budget was 0.72 % (two unit sinks 0.65 %, the two bank
references 0.2 %, the two pMOS legs 0.23 %).

A run of the same bench with 300 samples at tt (``make mismatch-300``,
seeds 1 to 300, extracted, committed with commit 941556a, before the pd pin
was added, and not run again since) gives a sigma of 0.603 % with a mean of
-0.033 % and single samples from -1.83 to +1.77 %. An earlier 300-sample
run on the schematic, before any block was drawn, gave 0.639 % (design note
on the 300-sample mismatch run). The limit applies to sigma, and 24 of the
300 samples lie beyond 1 %.

.. figure:: mismatch.png

   Figure 8. Difference of out0 and out7 at 1 uA, 300 samples at tt.

11 Layout
=========

The macro is 416.5 um wide and 236.5 um high, 98,519 um2 (0.099 mm2). Bank A
runs along the bottom and bank B, mirrored in y, along the top, so that the
port spines of both banks face the strip between them. The strip holds, from
left to right, sb_cascode, sb_power and sb_startup, then sb_core, mirrored in
x so that its ports face left. Every net between blocks has one Metal5 track
between y = 140.0 and 154.4 um, at a pitch of 1.2 um, and each block port
reaches its track on a straight Metal4 line, so the wiring follows a fixed
plan with no router. vcn and vcn_sw run on Metal4 from the spines of bank A
to those of bank B. A contacted p+ ring on Metal1 runs around the macro and
joins vss, and Metal5 straps of 2 um carry vdd over the core's rail and vss
over bank A's top rail to their pins. Each bank's vdd line, which feeds the
gates of its output shields, rises on Metal4 to the vdd strap. Every block and the macro are drawn by
Magic Tcl scripts, each with zero DRC errors and an LVS match in its own
configuration. The macro's LVS compares its flat extraction with the bare
top cell and its blocks.

The pins all sit on the left edge on Metal5, so that a floorplan can reach
them from one side. The LEF abstract (``build/layout/spindle_bias.lef``,
written by Magic at build time) has each pin on Metal5 and the rest as an
obstruction. A Verilog view with the pins and their directions
(``views/spindle_bias.v``) and an xschem symbol in the netlist's pin order
(``views/spindle_bias.sym``) stand beside it. The table gives the pins.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 22 12 26

   * - Pin
     - Side
     - Layer
     - Centre, from the bottom edge
     - Width
     - Direction
   * - vdd
     - left
     - Metal5
     - 137.14 um
     - 2.0 um
     - inout, power
   * - vss
     - left
     - Metal5
     - 79.77 um
     - 2.0 um
     - inout, ground
   * - lp
     - left
     - Metal5
     - 146.00 um
     - 0.5 um
     - input
   * - pd
     - left
     - Metal5
     - 154.40 um
     - 0.5 um
     - input
   * - out0, out1, out2, out3
     - left
     - Metal5
     - 25.77, 36.77, 47.77, 58.77 um
     - 0.5 um
     - output
   * - out4, out5, out6, out7
     - left
     - Metal5
     - 210.77, 199.77, 188.77, 177.77 um
     - 0.5 um
     - output

The blocks' sizes and matching are read from the built layouts and from
Magic's extraction (``make layout-check``), as the next table gives.

.. list-table::
   :header-rows: 1
   :widths: 14 24 62

   * - Block
     - Size
     - Matching
   * - sb_bank, two
     - 412.5 x 78.5 um, 32,395 um2 each
     - 50 units in a ring of dummies, with one centroid for the reference
       and every output, and the four always-on units each 19.831 um from
       it. The output shields stand in a column left of the spines
   * - sb_core
     - 249.3 x 56.9 um, 14,178 um2
     - pMOS mirror legs in one common-centroid row with end dummies, with
       leg centroids within 0.000 um, resistor segments side by side with
       end dummies, MN1 beside MN3
   * - sb_power
     - 42.4 x 47.8 um, 2,027 um2
     - none needed
   * - sb_cascode
     - 51.3 x 39.3 um, 2,016 um2
     - none needed
   * - sb_startup
     - 26.4 x 30.1 um, 796 um2
     - none needed

The top cell's wires are not in the netlist that the whole circuit's
benches simulate, because the kit's cparasitic is an ideal capacitor that
LVS would count. The benches put a load on every top-level net instead,
pins included (``benches/wires.inc``), and ``make layout-check`` compares
each with the capacitance of that net's wiring in Magic's extraction of the
top cell. The table gives the largest nets. Every load is at least 1.5
times the extracted figure.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Net
     - Extracted wiring
     - Bench load
   * - vdd
     - 42.4 fF
     - 10 pF
   * - vcn, vcn_sw
     - 28.6 fF, 21.5 fF
     - 150 fF each
   * - iref_a, iref_b
     - 25.6 fF, 18.6 fF
     - 80 fF each
   * - down, down_n
     - 26.1 fF, 15.4 fF
     - 80 fF, 40 fF
   * - pg, pc, vr
     - 21.0 fF, 16.7 fF, 17.0 fF
     - 60 fF, 60 fF, 40 fF
   * - icas, icas_sw
     - 18.9 fF, 19.4 fF
     - 40 fF each
   * - pd, lp
     - 11.2 fF, 5.4 fF
     - 50 fF each
   * - out0 to out7
     - 0.4 fF at most
     - 20 fF each

The kit's antenna deck (its KLayout runner with the antenna rules only, on
one thread, ``layout/antenna.py``) finds no violation in the macro, and the
rules bench measures the macro's GDS: every part of N+ outside an n-well
lies within 11.47 um of a contacted substrate tie (LU.b, limit 20 um), and
the wide-metal spaces hold with a margin of 0.36 um or more.

.. figure:: layout_spindle_bias.png

   Figure 9. The macro, with bank B at the top, the strip of sb_cascode,
   sb_power, sb_startup and sb_core, and bank A at the bottom.

.. figure:: layout_sb_core.png

   Figure 10. sb_core.

.. figure:: layout_sb_bank.png

   Figure 11. sb_bank.

.. figure:: layout_sb_startup.png

   Figure 12. sb_startup.

.. figure:: layout_sb_cascode.png

   Figure 13. sb_cascode.

.. figure:: layout_sb_power.png

   Figure 14. sb_power.

12 Verilog-A model
==================

12.1 Equations
--------------

``model/spindle_bias.va`` is one module, ``spindle_bias``, with the pins of
the IP in the order of the top cell (vdd, vss, lp, pd, out0 to out7),
written for OpenVAF and continuous-time only. ``make model`` compiles it
into ``build/model/spindle_bias.osdi``. With dT the temperature less 27 C,
each output carries

.. code-block:: text

   Vgs1  = vgs1 (1 + vgs1_tc1 dT + vgs1_tc2 dT^2 + vgs1_tc3 dT^3)
   R     = rppd (1 + rppd_tc1 dT + rppd_tc2 dT^2) + rhigh (1 + rhigh_tc1 dT + rhigh_tc2 dT^2)
   core  = mirror Vgs1 / R (1 + supply_coeff (vdd - 3.3))
   low   = (1 + tanh((v(lp) - lp_trip vdd) / lp_width)) / 2
   down  = (1 + tanh((v(pd) - pd_trip vdd) / pd_width)) / 2
   awake = (1 - low) s(w_full) + low s(w_low)
   pinch = vdd - shield_vt - shield_body (vdd - 3.3)
   vc    = pinch - sqrt(overdrive^2 + max(pinch - v, 0)^2)
   leak  = off_current exp(off_tc dT) low (1 - down)
   I(out) = (core (1 - down) awake (gain_full + (gain_low - gain_full) low) + leak) knee(v) (1 + slope (vc - out_ref) + ion(vc))

where v is the output's voltage and vc the top of the cascode stack below
the output's shield, whose gate is on vdd. vc is the square law of the
shield at a fixed current: it follows the output less the shield's triode
drop, and holds at pinch - overdrive once the output is above pinch. The
knee, knee(v) = tanh((v / knee_v)^knee_n)^(1 / knee_n), follows the output;
the slope and ion(vc) = ion_gain (vc - ion_onset) exp(-ion_field / (vc -
ion_onset)) above ion_onset, the impact ionisation of the cascodes, follow
vc. The slope, the knee and the overdrive blend their full-rate values
(out_slope, knee_v, knee_n, shield_overdrive) and their low-power values
(the same names with _low) with the same ``low``. leak is the off current
of the nine switched cascodes, which only the low-power range leaves off;
it does not scale with the core. The supply draws
quiescent core (1 - down) + down_current down, and lp draws
lp_pull core (1 - down) tanh(v(lp) / lp_pull_v). All currents return
through vss.

The wake-up is held in two internal nodes, w_full and w_low, each a
first-order lag towards 1 - down written with ``ddt`` alone:

.. code-block:: text

   wake_tau_full dw_full/dt = (1 - down) - w_full
   wake_tau_low  dw_low/dt  = (1 - down) - w_low
   s(w)  = (max(w - wake_onset, 0) / (1 - wake_onset))^2

The structure follows the circuit. After the start-up has handed over, the
slowest node of a full-rate output is the switched cascode line vcn_sw
behind its rhigh filter of about 1.6 MOhm, and that of a low-power output is
the gate line of the bank, which the reference diode charges. Each is one
RC node, so each range gets one pole. A sink conducts only once its gate
line has passed threshold, about 200 mV of overdrive below a running level
of about 0.8 V, and then follows it by a square law, so s(w) starts at
three quarters of the line (wake_onset = 0.75). That onset gives the dead
time after the edge without a delay element. The corner of max() is
rounded over 1e-3 of the line, so that the derivative stays continuous,
and s(1) is exactly 1, so the settled model is the dc model above.

In ngspice the OSDI file is loaded before the netlist is read, and a model
card of the corner names the parameters. The cards of the locked corners
are kept in ``doc/records``.

.. code-block:: text

   .include doc/records/model_card_tt.spice
   Nbias vdd 0 lp pd out0 out1 out2 out3 out4 out5 out6 out7 sb_model
   .control
   pre_osdi build/model/spindle_bias.osdi
   ...
   .endc

12.2 Parameters
---------------

The model bench (``benches/model.py``) takes every dc parameter at each
corner from three block simulations of the same netlists that sign-off
uses.

- The core with its start-up, over temperature and supply, gives Vgs1, the
  mirror and the supply term.
- The core's resistor devices alone, copied from its netlist, give rppd
  and rhigh.
- One bank with the cascode bias, fed with the core's currents, gives the
  gains, the lp decode, the knee, the slopes and the impact ionisation. Its
  output is swept at the corner's supply and again at 3.0 and 3.6 V, and
  the top of the stack in these sweeps gives the shield terms, with the
  largest error in vc made least. Both ranges over temperature with iref
  held and the output at vdd give the off current: the ratio of the two
  ranges takes out the drift they share.

A transient run of the whole circuit at the same corner gives the
power-down and wake-up terms. It holds a full-rate and a low-power copy of
the IP, each with the loads of the sign-off benches, in power-down from its
operating point, and lowers pd 1 us into the run. The supply current of
each copy at the operating point gives down_current (the mean of the two),
and each copy's wake-up time, from pd falling through vdd/2 to every output
within 90 to 110 % of its final value, gives the time constant of its range
through t = wake_tau ln(1 / ((1 - wake_onset) (1 - sqrt(0.9)))).

The knee of each range is fitted from points below 0.8 V at the corner's
supply, and the slopes and the impact ionisation from points above at every
supply of the bank's sweeps, against vc. The table gives the parameters
that the model bench fitted at the three corners in the CI run of commit
1a9171e. ``make model-records`` keeps the model cards in ``doc/records``.
Those cards were written before the bank had its shields and were not
written again, so they hold no shield terms, no knee of the low-power range
and no off current.

.. list-table::
   :header-rows: 1
   :widths: 16 34 16 16 18

   * - Parameter
     - Meaning
     - tt
     - slow_cold
     - fast_hot
   * - vgs1
     - Vgs1 at 27 C (V)
     - 1.0463
     - 1.0859
     - 1.0067
   * - vgs1_tc1
     - drift of Vgs1 (1/C)
     - -9.0396e-05
     - -0.00010717
     - -6.9656e-05
   * - vgs1_tc2
     - curvature of Vgs1 (1/C2)
     - 3.1748e-07
     - 2.8854e-07
     - 3.5225e-07
   * - vgs1_tc3
     - third order of Vgs1 (1/C3)
     - -3.5816e-09
     - -3.4259e-09
     - -3.7667e-09
   * - rppd
     - rppd part of R at 27 C (Ohm)
     - 94181
     - 1.0354e+05
     - 84819
   * - rppd_tc1
     - first order of rppd (1/C)
     - 0.00016334
     - 0.00016394
     - 0.00016261
   * - rppd_tc2
     - second order of rppd (1/C2)
     - 3.9762e-07
     - 3.9784e-07
     - 3.9736e-07
   * - rhigh
     - rhigh part of R at 27 C (Ohm)
     - 12146
     - 15103
     - 9189.7
   * - rhigh_tc1
     - first order of rhigh (1/C)
     - -0.0023
     - -0.0023
     - -0.0023
   * - rhigh_tc2
     - second order of rhigh (1/C2)
     - 2.1e-06
     - 2.1e-06
     - 2.1e-06
   * - mirror
     - bank reference over Vgs1/R
     - 1
     - 1
     - 1
   * - supply_coeff
     - supply term (1/V)
     - 3.8208e-05
     - 3.6369e-05
     - 5.8565e-05
   * - gain_full
     - output over reference, full rate
     - 1
     - 1
     - 1
   * - gain_low
     - output over reference, low power
     - 0.1
     - 0.1
     - 0.10001
   * - lp_trip
     - lp trip point (share of vdd)
     - 0.48144
     - 0.48458
     - 0.48272
   * - lp_width
     - lp decode width (V)
     - 0.0005
     - 0.0005
     - 0.0005
   * - lp_pull
     - lp pull-down over core current
     - 0.026386
     - 0.025648
     - 0.027418
   * - lp_pull_v
     - lp pull-down voltage scale (V)
     - 0.23888
     - 0.20546
     - 0.29808
   * - knee_v
     - knee voltage, full rate (V)
     - 0.13797
     - 0.12477
     - 0.16872
   * - knee_n
     - knee shape, full rate
     - 1.15
     - 1.25
     - 1.15
   * - knee_v_low
     - knee voltage, low power (V)
     - 0.12477
     - 0.11283
     - 0.14953
   * - knee_n_low
     - knee shape, low power
     - 1.1
     - 1.15
     - 1.1
   * - out_ref
     - reference output voltage, vdd/2 (V)
     - 1.65
     - 1.5
     - 1.8
   * - out_slope
     - output slope, full rate (1/V)
     - 6.0147e-05
     - 7.9597e-05
     - 4.2977e-05
   * - out_slope_low
     - output slope, low power (1/V)
     - 6.2209e-05
     - 7.8808e-05
     - 6.2364e-05
   * - ion_onset
     - impact ionisation onset (V)
     - 0.48
     - 0.22
     - 0.58
   * - ion_gain
     - impact ionisation gain (1/V)
     - 2.8797e+06
     - 9.8682e+07
     - 4.5992e+05
   * - ion_field
     - impact ionisation field (V)
     - 48.232
     - 60.72
     - 44.668
   * - shield_vt
     - shield threshold at 3.3 V (V)
     - 1.08
     - 1.165
     - 0.965
   * - shield_body
     - shield threshold change with vdd (V/V)
     - 0.15
     - 0.16
     - 0.15
   * - shield_overdrive
     - shield overdrive, full rate (V)
     - 0.28168
     - 0.24699
     - 0.34177
   * - shield_overdrive_low
     - shield overdrive, low power (V)
     - 0.079194
     - 0.067742
     - 0.1
   * - off_current
     - off current of the switched cascodes at 27 C (A)
     - 5.9819e-13
     - 1.9492e-13
     - 1.3692e-12
   * - off_tc
     - temperature law of the off current (1/C)
     - 0.059633
     - 0.063111
     - 0.059633
   * - quiescent
     - supply current over core current
     - 5.2573
     - 5.2587
     - 5.2552
   * - down_current
     - supply current in power-down (A)
     - 2.0015e-09
     - 1.8093e-09
     - 5.1629e-09
   * - wake_tau_full
     - wake-up lag, full rate (s)
     - 7.0471e-07
     - 1.1002e-06
     - 4.4027e-07
   * - wake_tau_low
     - wake-up lag, low power (s)
     - 5.8138e-07
     - 5.9827e-07
     - 5.2308e-07

The model also takes tnom = 27 C and vdd_nom = 3.3 V, vdd_on = 2.0 V and
vdd_on_width = 0.1 V, pd_trip = 0.5 of vdd and pd_width = 0.05 V, and
wake_onset = 0.75, which are not fitted (section 12.5).

12.3 Agreement
--------------

At each corner the bench runs the whole circuit and the model over the same
sweeps: temperature -40 to 125 C and supply 3.0 to 3.6 V with the loads of
the sign-off benches, and output voltage 0 V to vdd and supply with the
outputs held, in both ranges. None of these points enters the fit. The
table gives the largest error of any output at 0.8 V and above, and the
model's own figures beside the transistors'. The project's own rows hold the
differences, and each limit is well inside the change that dropping or
reversing the term behind it makes (design note on the model terms).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, model / transistors
     - tt
     - slow_cold
     - fast_hot
   * - Largest error at 0.8 V and above
     - 0.0044 %
     - 0.0039 %
     - 0.0079 %
   * - Largest error from 0.2 to 0.8 V
     - 1.28 %
     - 1.02 %
     - 1.41 %
   * - Box TC, full rate (ppm/C)
     - 23.07 / 22.98
     - 25.49 / 25.31
     - 29.26 / 29.31
   * - Box TC, low power (ppm/C)
     - 21.82 / 21.72
     - 25.50 / 25.31
     - 26.60 / 26.62
   * - Supply change, outputs held, full rate (%)
     - 0.00266 / 0.00294
     - 0.00249 / 0.00266
     - 0.00391 / 0.00431
   * - Supply change, outputs held, low power (%)
     - 0.00233 / 0.00250
     - 0.00221 / 0.00243
     - 0.00358 / 0.00367
   * - Supply change with loads, full rate (%)
     - 0.0056 / 0.0065
     - 0.0065 / 0.0069
     - 0.0059 / 0.0064
   * - Supply change with loads, low power (%)
     - 0.0119 / 0.0123
     - 0.0119 / 0.0122
     - 0.0129 / 0.0131
   * - Compliance spread, full rate (%)
     - 0.0070 / 0.0072
     - 0.0069 / 0.0072
     - 0.0077 / 0.0073
   * - Compliance spread, low power (%)
     - 0.0087 / 0.0092
     - 0.0083 / 0.0086
     - 0.0175 / 0.0174
   * - Quiescent current (uA)
     - 51.74 / 52.88
     - 47.97 / 48.86
     - 56.01 / 57.29

The limits of the project's own rows are 2 ppm/C on the TC difference,
0.001 % on the difference of the supply change with outputs held, 0.005 %
on those of the supply change with loads and of the compliance spread, and
2 % on the error from 0.2 to 0.8 V. The model bench reads its figures with
ngspice's reltol at 1e-6, so its compliance figures of the transistors lie
about 1 % of their value above those of the compliance bench (design note
on the model's dc sweeps). The figures come from ``signoff sim
signoff/spindle_bias.toml model`` at each corner in the CI run of commit
1a9171e, which is also the run of the wake-up table below. The model
has no supply hold and no pd pull-up, so its quiescent current lacks that
of sb_power, 0.9 to 1.3 uA; the quiescent current is no row of the model.

The bench also runs the model through the wake-up run of section 12.2, with
the same copies, loads and pd edge. The lags are fitted on the wake-up
time of each copy, so the model's wake-up time equals the transistors' up
to the interpolation between time points, and the row ``model_wake_up``
judges the time from the edge to every output at half its final current,
which the fit does not use. The row holds the difference to 20 % of the
transistors' time at each corner, and ``model_power_down`` holds the
model's supply current with pd high to the 0.1 uA of the power-down row.
The table gives model / transistors, drawn blocks extracted, from the
model bench in the CI run of commit 1a9171e. The bench reads its times
between time points by interpolation and at the corner's own temperature,
so the transistors' wake-up times differ a little from those of the wakeup
bench.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, model / transistors
     - tt
     - slow_cold
     - fast_hot
   * - Wake-up time, full rate (us)
     - 3.05 / 3.07
     - 4.77 / 4.79
     - 1.90 / 1.92
   * - Wake-up time, low power (us)
     - 2.51 / 2.53
     - 2.59 / 2.61
     - 2.26 / 2.28
   * - Time to half current, full rate (us)
     - 1.83 / 2.15
     - 2.87 / 3.35
     - 1.14 / 1.28
   * - Time to half current, low power (us)
     - 1.51 / 1.61
     - 1.55 / 1.72
     - 1.36 / 1.27
   * - Difference at half current, full rate (%)
     - -14.8
     - -14.4
     - -10.9
   * - Difference at half current, low power (%)
     - -5.9
     - -9.7
     - 7.1
   * - Supply current with pd high (nA)
     - 2.00 / 2.00
     - 1.81 / 1.81
     - 5.17 / 5.19

The model reaches half current 6 to 15 % before the transistors in five
of the six cases. The square law above a fixed onset starts the current
more abruptly than the transistors, whose sinks and cascodes leave triode
one after the other. The low-power copy at fast_hot reaches half current
7.1 % after the transistors.

On the schematic the full-rate copy wakes with another shape, and the row
is missed at every corner: the model reaches half current 22.3 % early at
tt and at slow_cold and 22.3 % late at fast_hot, while the low-power copy
stays within 6.3 % (``signoff sim signoff/spindle_bias.toml model --corner
CORNER --schematic -j 3`` on commit e408880, design note on the model bench
on the schematic at fast_hot). The row is judged on the drawn blocks, as
every row of the whole circuit.

The model's full-rate current at tt, 9.842 uA, is held to the limits of the
typical current row. Two planted faults show that the model's figures
follow the design. Drawing the rhigh segments as rppd, in the schematic and
the layout script alike, moves the model's current out of that window
through the block runs, to 11.16 uA at tt. Dropping the temperature terms
of Vgs1 in the Verilog-A moves its box TC by 34 to 105 ppm/C from the
transistors' over the corners. Both were caught in the last CI run, and
again on the model with pd, each applied to a scratch copy of commit
a4e5b53 and run with ``signoff sim signoff/spindle_bias.toml model``: the
first gave 11.16 uA at tt, the second TC differences of 76.6 to 79.8 ppm/C
at tt, 104.9 to 105.3 ppm/C at slow_cold and 34.4 to 41.1 ppm/C at
fast_hot.

12.4 Records
------------

``make model-records`` runs the fitted model at each corner over
temperature in 1 C steps and supply from 2.7 to 3.6 V in 10 mV steps, with
the transistors at seven temperatures and seven supplies beside it, and
keeps each corner's table and model card in ``doc/records``. It also keeps
the wake-up run of section 12.3 at each corner, out0 of the full-rate and
the low-power copy of the model and of the transistors against the time
from the pd edge (``doc/records/model_wake_CORNER.csv``).

The table gives the largest error of any output of the model at the
transistor points of the records (``make model-records`` on commit
6b90fc9, drawn blocks extracted). The supply points include 2.7 V, below
the range that the supply term was fitted on. At slow_cold the supply hold
keeps the transistors powered down at 2.7 V, in both ranges, and the model
has no hold, so the record counts those two points apart and leaves them
out of the error. The wake-up figures of the records are those of the
table in section 12.3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature, -40 to 125 C
     - Supply, 2.7 to 3.6 V
   * - tt
     - 0.012 %
     - 0.0021 %
   * - slow_cold
     - 0.0072 %
     - 0.0030 %, 2.85 V and above
   * - fast_hot
     - 0.036 %
     - 0.0025 %

12.5 Limits of the model
------------------------

The model is a dc and continuous-time description. It has no capacitance,
no start-up and no lp toggle transient, and no noise or mismatch. Below
vdd_on (2.0 V, not fitted) a smooth factor fades the core current, so the
outputs are near zero at 0 V supply. The supply hold of sb_power is not
modelled, and a supply ramp does not pass through the wake-up lags.

The pd decode is a smooth step at half of vdd, 50 mV wide and not fitted.
The hysteresis of the pin's Schmitt trigger is not modelled, so the model
switches at 1.65 V at 3.3 V where the transistors go down at 1.62 to 1.97 V
and wake at 1.31 to 1.61 V (section 3). A high pd takes the outputs and the
core's supply current to zero at once, where the transistors' outputs fall
within about a microsecond (off time, section 4). The lags fall with their
own time constants while pd is high, so a pd pulse shorter than a few time
constants leaves them partly charged and the model wakes early, where the
pulsed copy of the wakeup bench wakes within 0.3 us of the copy held down
(CI run of commit a3c86ab). An lp
left open through power-down is not modelled, and the pd pull-up's current
is missing from the supply current. The lp decode is narrower than the
0.5 mV grid of its fit, and the model takes that grid as its width. The
output characteristic is fitted at the corner's own temperature, so its
temperature dependence is not modelled. Its knee follows the transistors
within 1 % from 0.2 V and within about 3 % below. The quiescent current and
the lp pull-down are scaled with the core current from one operating point.

13 Verification
===============

The table gives the commands that produced the figures of this datasheet.

.. list-table::
   :header-rows: 1

   * - Command
     - Figures
   * - ``bash .ci/run``
     - every row of section 4, the sign-off figures of sections 5 to 7,
       the model rows of section 12, the planted faults
   * - ``make crossings``
     - the crossings of sections 4 and 5
   * - ``make hold-thresholds``
     - the hold and pd levels over the crossings in sections 6 and 7.1
   * - ``signoff sim crossings/hold.toml hold_thresholds``
     - the hold and pd levels at the locked corners in sections 6 and 7.1
   * - ``signoff sim signoff/spindle_bias.toml powerdown_lp``
     - lp changed during power-down and the pull-up current, section 7
   * - ``make brownout``
     - the slow supply fall of section 6
   * - ``make mismatch-300``
     - section 10
   * - ``make model-records``
     - section 12.2 and 12.4, the records behind figure 5
   * - ``make curves``
     - figures 1 to 7, the start-up times at tt of section 6 and the noise
       of section 9
   * - ``signoff run signoff/spindle_bias_macro.toml`` (in ``bash .ci/run``)
     - the rows of the drawn macro in section 4, its DRC, LVS and LEF
   * - ``make layout-check``
     - the matching and the wire loads of section 11
   * - ``make pictures``
     - the layout figures of section 11
