=========================================================
Failure: a dead time of 3 us in the wake-up from pd
=========================================================

The wake-up of the landed power-down was 7.66 us on the schematic and
8.17 us with the drawn blocks extracted, at slow_cold and 125 C, against the
limit of 10 us: the thinnest margin of any locked row. The pull-up's cut sat
at the top of the start-up's chain of 24 long pMOS, and the sense hold pulls
the sense node to vss in power-down, so the 23 inner nodes of the chain
discharged while the IP was powered down.

Cause. On release the chain, about 15 MOhm of channel with about 0.5 pF of
its own gate and junction capacitance, had to recharge as a distributed RC
line before the sense node could rise and the injectors could pull pg and
pc. The decode had released down within 0.15 us, and nothing else moved for
more than 3 us.

Fix. The cut is the last device of the chain, between it and the sense node
(Xmpu24, gate on down), and the device at the top is an ordinary chain
device. In power-down the chain is open at its bottom, draws nothing and
stays charged to vdd, and on release only the sense node and the injector
gates charge. The running chain, its current and the start from the zero
state are unchanged. The layout keeps its placement and changes only the
gate wiring of the two devices at the ends of the chain.

The event times of one full-rate copy after pd falls through vdd/2, from the
wakeup_trace bench (``signoff sim signoff/spindle_bias.toml wakeup_trace
--corner slow_cold --at temp=125``, drawn blocks extracted), before the move
(commit e5d9bb6 with the same bench) and after it, are in the table. Each
time is the first after the edge at which the event holds, and out0's is the
last time it was outside 90 to 110 % of its final value.

.. list-table::
   :header-rows: 1

   * - Event
     - Before, 125 C (us)
     - After, 125 C (us)
     - Before, -40 C (us)
     - After, -40 C (us)
   * - down below vdd/2
     - 0.14
     - 0.14
     - 0.09
     - 0.09
   * - sense node above vdd/2
     - 3.62
     - 0.24
     - 2.35
     - 0.15
   * - pg 0.5 V below vdd
     - 4.69
     - 0.90
     - 3.02
     - 0.53
   * - pc 0.5 V below vdd
     - 3.44
     - 0.29
     - at the edge
     - at the edge
   * - vcn_sw at 90 % of its final value
     - 10.53
     - 6.82
     - 10.40
     - 8.16
   * - out0 within 90 to 110 %
     - 7.63
     - 3.62
     - 7.80
     - 5.16

At -40 C pc already sits more than 0.5 V below vdd when pd falls. The
switched cascode line vcn_sw reaches 90 % of its final value about 3 us
after out0 has settled, before and after the move, because the sinks'
current depends little on their cascode gate once they are in saturation.
On commit 00713e0, with the shorter injectors and the pd trigger described
below, the same run at 125 C gives down at 0.25 us, the sense node at
0.31 us, pg at 0.50 us, pc at 0.33 us, vcn_sw at 5.96 us and out0 at
2.86 us (``make wakeup-path``). Figure 1 shows that circuit against the one
before the move.

.. figure:: ../wakeup_path.png

   Figure 1. pd and down, the sense node, pg and pc, vcn_sw and out0 after
   pd falls, slow_cold and 125 C, on commit e5d9bb6 (dashed) and on commit
   00713e0 (solid).

Wake-up after the move, every copy of the wakeup bench, in us (``signoff sim
signoff/spindle_bias.toml wakeup``, drawn blocks extracted, with the decode
of that commit, before the Schmitt trigger on pd):

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - full
     - low
     - open
     - pulsed
     - ramped
   * - slow_cold, 125 C
     - 3.63
     - 1.95
     - 3.63
     - 4.33
     - 4.03
   * - slow_cold, -40 C
     - 5.14
     - 3.44
     - 5.14
     - 5.64
     - 5.04
   * - tt, -40 C
     - 3.87
     - 2.97
     - 3.87
     - 4.27
     - 3.87
   * - tt, 125 C
     - 2.82
     - 2.92
     - 2.82
     - 3.32
     - 3.32
   * - fast_hot, -40 C
     - 2.83
     - 2.53
     - 2.83
     - 3.03
     - 2.83
   * - fast_hot, 125 C
     - 2.54
     - 3.04
     - 2.54
     - 2.44
     - 2.84

The worst, 5.64 us for the copy whose pd pulsed high for 0.5 us at slow_cold
and -40 C, missed the aim of 5 us by 0.64 us. At that corner the core has
settled (vr, pg, pc, icas and vcn) 1.5 us after the edge for the full-rate
copy and 2.0 us for the pulsed one. The rest is vcn_sw rising through the
1.6 MOhm filter of the range switch, which the switched nine tenths of each
output follow. The pulsed copy turns on 0.4 to 0.5 us later, because its
sense node rises more slowly. Only a harder kick of the core moves that part
of the time, so the injectors were tried shorter in scratch runs of the
extracted blocks at slow_cold and -40 C, with the largest fall of the 1 ms
ramp at fast_hot and -40 C beside them:

.. list-table::
   :header-rows: 1

   * - Injectors (W 0.45 um)
     - full (us)
     - pulsed (us)
     - largest fall, 1 ms ramp (%)
   * - pg and pc at L 10 um
     - 5.16
     - 5.66
     - 2.21
   * - pc at L 3 um
     - 5.09
     - 5.49
     - 2.18
   * - pg at L 5 um, pc at L 3 um
     - 4.61
     - 5.01
     - 2.43
   * - pg at L 3 um
     - 4.55
     - 4.95
     - 2.61
   * - pg and pc at L 3 um
     - 4.47
     - 4.87
     - 2.58

Both injectors are now L 3 um. The kick that shortens the wake-up also
deepens the fall after the hold lets go on a 1 ms ramp, which stays well
inside its 5 % row. The start-up configuration of the drawn start-up passed
with the new cell (DRC, LVS, its rows and its planted fault).

With the pd trigger added as well, the sign-off run of the CI run of commit
00713e0 (drawn blocks extracted) gives these wake-up times, in us:

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - full
     - low
     - open
     - pulsed
     - ramped
   * - slow_cold, 125 C
     - 3.05
     - 3.15
     - 3.85
     - 3.15
     - 3.05
   * - slow_cold, -40 C
     - 4.56
     - 2.46
     - 5.26
     - 4.86
     - 4.56
   * - tt, -40 C
     - 3.44
     - 2.14
     - 4.04
     - 3.74
     - 3.44
   * - tt, 125 C
     - 2.55
     - 2.85
     - 3.05
     - 2.35
     - 2.55
   * - fast_hot, -40 C
     - 2.55
     - 1.85
     - 3.05
     - 2.65
     - 2.55
   * - fast_hot, 125 C
     - 2.00
     - 2.50
     - 2.50
     - 1.70
     - 2.00

The worst, 5.26 us at slow_cold and -40 C against 8.17 us before the move,
misses the aim of 5 us by 0.26 us, on the copy with lp open. That copy
wakes 0.5 to 0.7 us after the copy driven low, where it woke with it in the
runs before the trigger. Its lp floats in power-down, because the pull-down
is biased from the core, and the operating point now comes from a power-up,
which leaves it where the ramp coupled it: 1.37 V at slow_cold and -40 C
when pd falls, against vss in the dc operating point of the earlier runs
(scratch run of the wakeup bench). The pull-down takes lp back to vss
within 3 us, and vcn_sw lags the driven copy's while it does. A floating
pin can rest anywhere in power-down, so the later figure is kept. Bypassing the vcn_sw
filter while the IP wakes would shorten the rest, but it touches the lp
settling and overshoot of sb_cascode and was not tried.

Status. Fixed for the limit, with 4.7 us of margin. The aim of 5 us is not
met at slow_cold and -40 C.
