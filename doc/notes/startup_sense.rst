==================================================
Failure: partial start at 125 C on a slow ramp
==================================================

On a 1 ms ramp at tt and 125 C the core stopped part way, with vr at 0.47 V,
g2 at vdd, pg pulled down to vr and pc near vdd. The sense device (2 um by
1 um) already held the sense node at about 0.5 V, so neither injector
conducted, and the current stayed near 4.4 uA until 3 us after the ramp
ended. The startup bench printed t90_us = 98.6 for both ramped copies.

Cause. The sense device tripped at about 0.45 V of vr at 125 C, far below the
working vr of 1.04 V, and a partial state with pc high and the cascodes
nearly off lay inside that gap.

Fix. The sense device is 1 um by 10 um, which needs vr within about 0.25 V of
its working value before it overcomes the pull-up. In a scratch run of the
same case the output reached 9.81 uA at 2.3 V on the ramp and stayed there.

The 0.25 V holds near full supply. The pull-up current falls with the
supply, so at 1.6 V and tt the sense device releases at a vr of about
0.61 V, about 0.43 V below the working value (design note on the
start-up ringing at low supply).
