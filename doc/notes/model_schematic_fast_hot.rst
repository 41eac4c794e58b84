=====================================================================
Failure: the model bench on the schematic stops at ff and -40 C
=====================================================================

The documentation run of every bench on the schematic for the power-down
release (``signoff sim signoff/spindle_bias.toml ... model ... --schematic``
on commit 1bf2d27) gave no model figures at fast_hot. In the loaded deck at
full rate, ``transistors_loaded_fr``, the supply sweep ran, and the first
point of the temperature sweep, ff at -40 C and 3.6 V, found no operating
point: dynamic and true gmin stepping and source stepping failed, and the
transient fallback ended with a time step too small on node load0. The
same run with ngspice's own gmin factor of 10 in place of the bench's 3
failed the same way (``signoff sim ... model --corner fast_hot
--schematic`` on a copy), so the factor is not the cause.

The extracted runs of the same bench, those that sign-off judges, converge
at every corner, and the model rows are met there (CI run of commit
1bf2d27). The schematic run at tt and slow_cold gave 0.013 % and 0.008 %
for the model's error at 0.8 V and above.

Cause. ngspice solves the first point of every dc sweep from scratch, and
the temperature sweep started at -40 C, the far end of the range from the
125 C of fast_hot. Every other run of the bench finds its operating point
at the corner's own temperature. At ff, -40 C and 3.6 V gmin and source
stepping stop at the folds of the pd trigger and the supply hold (design
note on the CI time), and on the schematic the transient fallback from the
zero state ended in the time step too small. The failure was reproduced on
commit 1bf2d27 in a scratch run of the deck's supply sweep followed by a
temperature sweep of the single point -40 C, which failed in the same way.
In the extracted runs the same point also needs the fallback, which there
happens to converge, and so does the schematic run of the present circuit
(``signoff sim signoff/spindle_bias.toml model --corner fast_hot
--schematic`` on commit 7f077c7 gave every figure). Whether the fallback
converges is a matter of the solver's path, not of the circuit.

Fix. The model bench sweeps temperature from the end nearer the corner's
temperature, so at fast_hot from 125 C down to -40 C, and reaches -40 C by
continuation in 5 C steps from converged points. The sweeps are read in
rising order, so the figures do not depend on the direction. On commit
1bf2d27 with this change, the loaded decks at fast_hot on the schematic
gave all 34 points of both temperature sweeps (scratch copy, ``signoff sim
signoff/spindle_bias.toml model --corner fast_hot --schematic``). tt and
slow_cold sweep upwards as before.

A second stop came with the wake-up run that the model bench gained for the
pd pin. On the schematic at slow_cold its transient did not end within
the bench's 20 minutes. The IP sat in power-down for the first microsecond
and KLU took about 40 Newton iterations a time point there (17,929
iterations for the 0.9 us before the edge, scratch run of the same deck),
where Sparse took 40 in all. On the drawn blocks both solvers take the
same steps. The wake-up run uses Sparse.

Result. With both changes, ``signoff sim signoff/spindle_bias.toml model
--corner CORNER --schematic -j 1`` on commit a4e5b53 gave every model
figure at tt, slow_cold and fast_hot, run one corner after the other, in
155 s, 171 s and 72 s. The command with ``--corner tt,slow_cold,fast_hot
-j 3`` runs the same three benches side by side and was not run, to keep
to three ngspice runs at once. Every dc row of the model is met on the
schematic at every corner. The new wake-up row is missed on the schematic
at every corner, and it is met on the drawn blocks (datasheet, section
11.3).

.. list-table::
   :header-rows: 1

   * - Figure, schematic
     - tt
     - slow_cold
     - fast_hot
   * - Largest error at 0.8 V and above
     - 0.012 %
     - 0.008 %
     - 0.036 %
   * - Largest error from 0.2 to 0.8 V
     - 0.97 %
     - 0.61 %
     - 0.94 %
   * - TC difference, worst range (ppm/C)
     - 0.39
     - 0.42
     - -1.08
   * - Wake-up time, full rate, model / transistors (us)
     - 2.50 / 2.52
     - 3.74 / 3.75
     - 2.11 / 2.13
   * - Wake-up time, low power, model / transistors (us)
     - 2.29 / 2.31
     - 2.36 / 2.38
     - 0.87 / 0.88
   * - Time to half current, difference, full rate / low power (%)
     - -22.4 / -1.2
     - -22.5 / -5.5
     - 24.2 / -3.7
   * - Supply current with pd high, model (nA)
     - 1.46
     - 1.32
     - 5.42

Status. Mended in the bench. The wake-up row's miss on the schematic is
a limit of the model's fixed wake-up shape, not of convergence: the
schematic's full-rate outputs reach half current at 0.77, 0.77 and 0.48 of
their wake-up time, where the drawn blocks give 0.70, 0.70 and 0.67 and the
model 0.60.
