==================================================
Run: model terms dropped or reversed
==================================================

Over one corner the output current moves by far less than the 2 % of the
agreement row, so the model's own rows hold its box TC, supply change,
compliance spread and knee to the transistors'. Their limits were checked
by twelve runs of the model bench at tt (``signoff sim
signoff/spindle_bias.toml model --corner tt``), each on a scratch copy of
the project with one edit to the Verilog-A source, drawn blocks extracted.
The fitted parameters are the same in every run, because the fit does not
use the model. Only the edit named in the first column was made. The
planted fault model_vgs1_drift_dropped is the first row.

.. list-table::
   :header-rows: 1

   * - Edit
     - Rows missed
     - Figure of the row that catches it
   * - Vgs1 held at its 27 C value
     - model_tc
     - TC difference 76.6 to 79.8 ppm/C
   * - cubic term of Vgs1 dropped
     - model_tc
     - TC difference 2.47 ppm/C (low power)
   * - first-order term of Vgs1 reversed
     - model_tc
     - TC difference 149.6 to 152.8 ppm/C
   * - second-order term of Vgs1 reversed
     - model_tc
     - TC difference 35.3 to 35.7 ppm/C
   * - drift of rhigh dropped
     - model_agreement, model_tc
     - error 2.31 %, TC difference 238.7 ppm/C
   * - supply term dropped
     - model_supply
     - supply change difference -0.00246 %
   * - supply term reversed
     - model_supply, model_line
     - supply change difference -0.00475 %
   * - output slope dropped
     - model_compliance
     - spread difference -0.0154 %
   * - output slope reversed
     - model_compliance, model_line
     - spread difference -0.0230 %
   * - impact ionisation dropped
     - model_compliance, model_line
     - spread difference -0.461 %
   * - knee dropped
     - model_knee
     - 5.11 % at 0.2 V
   * - lp decode dropped
     - model_agreement, model_line, model_knee
     - error 900 %

With no edit the same run gives an error of 0.0123 %, a TC difference of
-0.19 to 0.40 ppm/C, a supply change difference of -0.00017 %, a spread
difference of -0.00068 to -0.00034 %, a line difference of -0.00095 to
-0.00062 % and a knee error of 0.97 %.

The smallest margin is that of the cubic term of Vgs1, 2.47 against the
limit of 2 ppm/C. The other corners were not run with these edits.
