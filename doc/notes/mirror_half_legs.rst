==================================================
Failure: half legs of the core mirror off centre
==================================================

The first build of sb_core placed the two half legs of the cascode bias
(icas and icas_sw) in the mirror row with their centroids 12.5 um from the
row centre, while the four full legs sat on it. The matching check on the
extracted layout stopped the build.

Cause. The script placed the second half of the row as a translated copy of
the first instead of a mirrored one. Full legs, with a finger in each half,
still came out centred, which hid the slip from a look at the layout.

Fix. The row order is the first half followed by its reverse (A B D R C S R
D B A, then mirrored), so every leg's centroid falls on the row centre. The
check holds the spread of the leg centroids to 0.05 um and reads 0.000 um.
