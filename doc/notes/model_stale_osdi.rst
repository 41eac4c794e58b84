===================================================
Failure: a stale OSDI file ignored a new parameter
===================================================

After vgs1_tc3 was added to the Verilog-A source, one model bench ran with
the OSDI file compiled before the change. The model then ran without the
cubic term, and its error at tt rose from 0.012 % to 0.34 %, while the bench
printed figures as usual.

Cause. ngspice only warns about a model parameter that the device does not
know ("unrecognized parameter (vgs1_tc3) - ignored").

Fix. ``make model`` compiles the OSDI file from the source whenever the
source is newer, and ``make test`` builds it before sign-off. The model
bench treats that warning as a failed simulation, and a unit test checks it
with a diode model card.
