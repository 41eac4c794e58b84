======================================================
Failure: planted start-up fault not seen in the layout
======================================================

The first run of the fault no_cascode_gate_injector on the drawn start-up
was reported as not caught. The patched script no longer placed the pc
injector, yet the extracted netlist of the fault's copy still held it, and
the held copy started as usual.

Cause. The copy of the project carried the Magic cells of the earlier
build. Magic loaded the old sb_startup cell from disk and the patched script
drew over it, so the injector stayed.

Fix. Each layout script deletes its own cells and GDS before it draws, and
the make rule deletes the GDS and fails when the script wrote none, because
Magic in batch mode exits 0 after a Tcl error.
