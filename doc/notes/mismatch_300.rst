==================================================
Run: mismatch with 300 samples
==================================================

The mismatch row takes its sigma from 40 fixed-seed samples in sign-off,
whose estimate spreads by about 11 %. It was run once with 300 samples at
tt, outside CI, on the schematic of every block (before any block was
drawn), with ``make mismatch-300``, which runs ``signoff sim
signoff/spindle_bias.toml mismatch --corner tt --samples 300``.

The table compares the two runs of pair_pct, out0 against out7 in the 1 uA
range.

.. list-table::
   :header-rows: 1

   * - Run
     - Samples
     - Sigma (%)
     - Largest difference (%)
   * - sign-off, schematic
     - 40
     - 0.68
     - not recorded
   * - make mismatch-300, schematic
     - 300
     - 0.639
     - 1.70 (range -1.67 to 1.70)
   * - make mismatch-300, extracted
     - 300
     - 0.603
     - 1.83 (range -1.83 to 1.77)

The 300-sample sigma lies within the spread expected of the 40-sample
figure, and below the 0.72 % of the matching budget.

Once sb_core, sb_startup and sb_bank were drawn, the same target simulates
their C-only extraction, as every run of the configuration does. It was run
again on the drawn blocks (seeds 1 to 300, mean -0.033 %), and its histogram
is a figure of the datasheet.
