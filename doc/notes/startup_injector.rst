=====================================================
Failure: start-up held the core below its sense level
=====================================================

On a 1 ms ramp at ss, res and cap wcs, -40 C, the first start-up (injectors
1 um by 1 um) pulled pg down to vr. MN2 then had no drain voltage, vr stayed
below the sense level, and the injectors stayed on while vdd rose. At 2.7 V
the start-up drew 170 uA and each full-rate output sank 160 uA. ngspice then
stopped with a time step too small, so the slow ramp gave no figure.

Cause. The injectors were strong enough to hold pg near vss, which starves the
follower MN2 that has to lift vr and release the sense device.

Fix. Both injectors are 0.45 um by 10 um, a kick of a few microamps. In the
same scratch run the core then releases the start-up near 2 V on the ramp,
the output follows the core with no overshoot, and the run reaches its end
(full rate 9.12 uA at 3.0 V).
