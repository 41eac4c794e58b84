=======================================================
Failure: matching check stopped a planted fault's build
=======================================================

With the bank's centroid check inside the layout build, the planted circuit
fault always_on_unit_on_switched_line could not be run. The patched bank
has no always-on unit on out0, so the check failed, and the fault's build
stopped before the ratio row that must catch it.

Cause. A slip in the gate line of an always-on unit is both a matching
fault and a circuit fault, and a build that stops counts as no catch.

Fix. ``make layout`` builds the GDS only, and ``make layout-check`` runs the
matching checks of the core and the bank on Magic's extraction. CI runs the
checks before sign-off, so a failing check still stops it, and the planted
fault reaches the ratio row.
