=============================
Spindle-bias design review
=============================

1 Result
========

The architecture was reviewed before design work by reviewers who had no part
in it and were given only the requirements and the plan. A second reading of
the plan and the specification added three cases, listed as R1 to R3. Each
case below was worked through by hand and then covered by a bench or a run of
the project. Severity S is a case that breaks a binding row, M one that
degrades a figure or a mode.

The table gives the failing case, its severity, the fix or the reason for
none, and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - S1
     - On a 1 ms ramp the outputs settle before vdd crosses 3.0 V, so a time
       from the crossing to 90 % comes out negative and fails a row that has
       only a maximum.
     - S
     - t90 is the time after the crossing at which the last output enters
       and stays within 90 % to 110 % of its final current, and 0 where it
       was already there. A copy whose core is not running at the end
       prints the run length after the crossing, a lower bound that fails
       the row.
     - startup bench, both ramps, both temperature ends, every corner.
   * - S2
     - The quiescent bench counted the delivered output currents, about
       135 uA at full rate.
     - S
     - The loads hang on the bench supply and the IP's vdd pin is fed
       through its own 0 V ammeter.
     - iq bench, both ranges, with the loads at two voltages; the four
       values agree to 0.01 uA at tt.
   * - S3
     - With pc near vdd in the zero state the cascodes pass no injected
       current, so pulling pg alone leaves the zero state as a dc solution.
     - S
     - The start-up pulls both pg and pc down from one sense node.
     - startup bench, copies started from the zero state at full vdd with
       pg and pc clamped to vdd through the operating point and released at
       1.5 ns, and a copy not in the zero state at the start failing the
       row (design note on the start-up bench); planted fault
       no_cascode_gate_injector, which leaves them dead.
   * - S4
     - Unit sinks of 97 um2 met the 1 % mismatch limit with no margin for
       the spread of a 40-sample sigma.
     - S
     - Units of 150 um2 or more, 600 um2 pMOS bank legs, ten-unit
       references; the design aims at 0.75 % sigma.
     - mismatch row, 40 fixed-seed samples.
   * - M1
     - With the kit's threshold near 0.6 V and -1 mV/C, MN1 at 200 mV
       overdrive drifts by about -700 ppm/C and needs about 36 % rhigh,
       whose 25 % corner spread then pushes the slow-transistor,
       low-resistance crossing to 12.6 to 13.0 uA.
     - M
     - MN1 moved to W/L 1 near its zero-TC bias (Vgs1 about 1.05 V), so the
       resistor needs 11 % rhigh. The crossing is 12.3 uA at a nominal of
       9.85 uA.
     - tc bench (vgs1_drift_ppm); core crossing runs recorded in the design
       note on the resistor mix.
   * - M2
     - The start-up current read at vdd misses a half-on injector, whose
       current returns through vss.
     - M
     - isu_ua is read by an ammeter in the start-up's ground.
     - startup bench, isu_ua.
   * - M3
     - Switching lp shared the charge of the always-on cascode gates with
       the discharged switched gates, an overshoot of about 30 uA.
     - M
     - vcn_sw has its own 5 uA branch, pulled to vss in low-power mode.
     - toggle bench, kept as a datasheet run: 2.9 % overshoot when lp falls
       at tt.
   * - M4
     - The locked corners pair slow transistors with high-resistance
       passives, which partly cancel; the opposite crossing raises the
       current by about 20 %.
     - M
     - Less rhigh (case M1). The crossing runs outside CI before the
       corners close.
     - the crossing record of the whole circuit (``make crossings``,
       schematic): 7.82 to 12.41 uA, worst at ss_lowres and 125 C; design
       note on the crossings.
   * - M5
     - A floating lp left vcn_sw at a divided level and drew crowbar
       current.
     - M
     - Weak long-channel pull-down on lp and a long-channel first inverter.
     - iout bench prints the full-rate currents once more with lp open
       through 1 TOhm, judged by the same rows.
   * - R1
     - A start-up slip that leaves the core dead passes the start-up row,
       because the band is taken from each output's own final value.
     - S
     - A copy's final state counts only when the IP draws more than 25 uA
       and every output is above half its nominal current. The band is then
       taken from that final value, and a copy that is not running prints
       the run length as a lower bound.
     - startup bench; planted fault no_cascode_gate_injector, whose held
       copies print the run length, 70 us at the 10 us ramp.
   * - R2
     - Rows binding on extracted layout (line, ratio, compliance) can be
       closed on the schematic in the one configuration of kind models.
     - S
     - Each drawn block has a configuration of kind analog with DRC, LVS
       and a C-only extraction, and the whole circuit's configuration
       simulates the extracted netlists of sb_core, sb_startup and sb_bank
       in every bench.
     - line, ratio and compliance rows of the whole circuit's
       configuration, run on the extracted blocks in CI.
   * - R3
     - A bank can be common-centroid at 10 uA and not at 1 uA, where each
       output is a single always-on unit.
     - M
     - The four always-on units sit on the diagonal sites next to the
       array's centre, each 19.831 um from the reference's centroid, and
       the 10 uA centroids coincide with it.
     - the bank's centroid check on Magic's extraction, ``make
       layout-check``, which CI runs before sign-off.

2 Review of the layout step
===========================

After the whole circuit met its transistor rows on the schematic, the landed
netlists, benches and notes were reviewed again, and the plan of the layout
and model steps was reviewed by a reader with no part in it. The repairs
R4 to R7 come from the first reading, and L1 to L5 from the second.

The table gives each case with its severity, its fix and the run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - R4
     - Sign-off took 27 min 17 s, most of it in the start-up row and its
       planted fault, which reran all twelve start-up runs with four copies
       of the IP on the 1 ms ramp.
     - M
     - The held copies ride the 10 us ramp only (an ``.if`` on the ramp
       length), so the 1 ms runs carry two copies. The start-up fault is
       aimed at the short held-state row of the drawn start-up's own
       configuration.
     - the startup bench at every corner; the fault no_cascode_gate_injector
       in the start-up's configuration, caught by its held-state row in 5 s;
       the last CI run took 24 min 30 s on 8 cores with the model bench
       added (README, CI times).
   * - R5
     - The pull-down on lp has its gate on vcn and conducts only once the
       core runs, so an open lp at power-up was never simulated.
     - M
     - None needed. A copy with lp open through 1 TOhm settles at full rate
       within 5.54 us of the 3.0 V crossing at slow_cold and fast_hot, both
       temperature ends (schematic).
     - startup bench, the open-lp copy on the 10 us ramp at every corner;
       the design note on the lp node.
   * - R6
     - The startup bench wires its own copy of the top cell to meter the
       start-up's ground, so a change to the top cell would not reach the
       start-up rows.
     - M
     - A unit test compares the instances and nets of the bench's copy with
       the top cell, the metered ground aside.
     - tests/test_startup_bench.py.
   * - R7, L1
     - Once a block is drawn, benches simulate its extracted netlist, and a
       planted fault that patches only its SPICE file no longer reaches the
       simulation.
     - S
     - Each circuit fault in a drawn block patches its SPICE file and its
       layout script together and is rebuilt by ``make layout``, so LVS
       still matches and the extracted netlist carries the slip.
     - the three circuit faults, run with the layouts in CI.
   * - L2
     - A rule script that checks LU.b as the kit's deck does passes a wide
       N+ area that merely touches the 20 um zone of a tie at one end.
     - M
     - tie_um is the distance from every part of N+ outside NWell to the
       nearest contacted tie, found by growing the ties until nothing is
       left.
     - tests/test_rules.py (a 45 um strip tied at one end, a 36 um strip
       tied at both, an L shape, an uncontacted p+ area); the rules bench.
   * - L3
     - At 1 uA each output is its one always-on unit, which cannot share
       the reference's centroid, and a check of the script's own placement
       list cannot see a slip in the script.
     - M
     - The always-on units sit next to the array's centre, symmetric about
       it. The centroids are checked from Magic's extraction of the built
       layout, and the build stops when they fail.
     - the bank's centroid check on Magic's extraction, ``make
       layout-check``, which CI runs before sign-off and which fails with an
       error; the layout fault bank_drain_on_wrong_output.
   * - L4
     - Within one corner the output current moves by well under 2 %, so a
       model with a missing or wrong-signed term still meets the 2 %
       agreement.
     - M
     - The model bench prints the model's own box TC, supply change with
       the outputs held and with loads, compliance spread and knee error
       beside the transistors', and its full-rate current at tt. Own rows
       hold the differences, with limits checked by dropping or reversing
       each term of the model at tt (design note on the model terms).
     - model bench rows model_tc, model_supply, model_line,
       model_compliance, model_knee and model_iout_typical; planted faults
       model_vgs1_drift_dropped (Verilog-A) and rhigh_drawn_as_rppd_model
       (schematic and layout script, caught by the model's current row).
   * - L5
     - The layouts add DRC, LVS, extraction and slower extracted runs to a
       sign-off that was already near 30 minutes.
     - M
     - As R4, and the small configurations of the drawn blocks run beside
       the main one, one core each.
     - the CI runs of this release, clean clone, empty HOME, the machine to
       itself: commit 1bf2d27 in 28 min 57 s, and the last, 037e9f1 with
       the same circuits and benches, in 30 min 31 s (whole circuit 29 min
       40 s). Not met: the run time varies by about a minute about the
       30-minute line, and ci_time stands in the pending list (README, CI
       times; design note on the CI time).

3 Power-down plan
=================

The power-down plan (power-down pin, power-up without ringing, range
changes) was read by one reviewer with no part in it, who ran no
simulation. Its five cases were fixed in the plan and are covered as the
table gives. Figures are from the sign-off run of the whole circuit in the
CI run of commit 1bf2d27, with sb_core, sb_startup and sb_bank extracted and
sb_cascode and sb_power from the schematic, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - P1
     - A ringing fix is a standing path from vdd that no power-down switch
       cuts, 12 to 15 times the 0.1 uA power-down limit, and a hold outside
       sb_power would be a second driver on down.
     - S
     - The fix chosen is the undervoltage hold. It sits inside sb_power and
       drives down only through the same gate as pd, and its bias is cut by
       a pMOS whose gate is pd. The pc leak that was tried first had its
       gates on down_n; it is dropped (design note on the start-up ringing).
     - powerdown bench, ipd_ua at every corner with lp low, high and open
       (0.0054 uA at most, fast_hot); planted fault
       power_down_cut_gate_on_vss on the same row (section 4, W2).
   * - P2
     - A hold whose falling threshold lies inside the ringing band passes
       every rising ramp, and a brown-out that stops in the band rings.
     - M
     - The hold has no hysteresis, and its trip lies above the band at every
       corner and below 3.0 V (2.71 V at ss and -40 C, 1.59 V at ff and
       125 C, DC sweeps of the hold alone).
     - ``make brownout``: a slow fall of the supply from vdd to 1.2 V in
       1 ms at slow_cold and fast_hot, outside CI, with its record in
       ``doc/records/brownout_slow_cold.md`` and ``brownout_fast_hot.md``.
   * - P3
     - The flat extraction of the whole macro joins the start-up's ground to
       vss, so the start-up idle row has no current to read on it.
     - M
     - The whole circuit's configuration keeps the leaf blocks' layout
       entries and simulates the top cell's schematic between them, with
       bench wire loads that cover the macro's wiring (W4). The macro has
       its own configuration, whose rows need no block's own ground.
     - start-up, loop and model rows on the extracted leaf blocks with the
       loads, and the macro's current, ratio and wake-up rows on its flat
       extraction (CI run of commit bcba410); datasheet section 4 names the
       netlist of every row.
   * - P4
     - A bench that drives pd from a fixed source while vdd ramps
       forward-biases the pull-up's last drain into vdd, a negative supply
       current that passes a "draws nothing" check.
     - S
     - Every bench takes pd through 1 kOhm from a source that follows its
       own rail (a behavioural source of rail times a 0 to 1 control where
       the supply ramps), so pd never rises above vdd.
     - wakeup bench (the copy held in power-down through a 10 us ramp),
       powerdown bench, and every earlier bench with pd driven low.
   * - P5
     - The outputs return their current through vss, so an output left
       conducting in power-down passes a check of the vdd pin.
     - S
     - Each output's current in power-down is its own figure, ioff_na, at
       most 10 nA.
     - powerdown bench, ioff_na of every output (0.70 nA at most,
       fast_hot).

4 Wake-up path and decode
=========================

After the power-down landed, its wake-up was 7.7 to 8.2 us at slow_cold and
125 C, about 3 us of it spent recharging the start-up's pull-up chain, and
its decode sat at mid-level on a slow pd. The revised plan (the pull-up's
cut at the bottom of the chain, a Schmitt trigger on pd, a small hysteresis
in the supply hold) was read by one reviewer with no part in it, who ran no
simulation. The cases of this step are covered as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - W1
     - A Schmitt trigger of 10 % of vdd on the decode gives the supply hold
       only a few tens of mV of supply hysteresis, because the hold's output
       moves about 13 V per volt of supply at its trip, and 10 % of vdd in
       the supply would let the IP run inside the ringing band at fast_hot
       and 125 C.
     - M
     - The hold has its own hysteresis: a segment of its reference chain is
       shorted while the IP is powered down, 29 to 38 mV of supply. Its
       trip was raised by about 85 mV so that the falling threshold clears
       the band at fs and 125 C (design note on the decode at mid-level).
     - ``make hold-thresholds``: dc sweeps up and down at the locked
       corners and the crossings, both temperature ends, record in
       ``doc/records/hold_thresholds.md`` (rising 2.819 V at most, falling
       35 mV above the band top at least); ``make brownout`` (cut at 2.75 V
       at slow_cold and 1.59 V at fast_hot).
   * - W2
     - With the cut at the bottom of the chain, the planted fault that
       removes the sense node's hold device no longer shows: the cut
       isolates the chain and the sense node stays low.
     - M
     - The hold device stays. The fault is replaced by the cut's gate tied
       to vss, in the netlist and the drawn layout, which leaves the
       pull-up's current flowing in power-down.
     - planted fault power_down_cut_gate_on_vss on the row
       power_down_current: 0.158 to 0.175 uA against 0.1 uA at the three
       locked corners (CI run of commit 00713e0).
   * - W3
     - The macro's LVS compares the layout with a top cell that carries
       eleven cparasitic wire loads, ideal capacitors that LVS counts as
       devices, and deleting them leaves the benches without loads.
     - M
     - The top cell is bare. The benches include a second top netlist with
       the same block instances and one instance of the wire loads
       (``benches/top_loaded.inc`` and ``wires.inc``), and the start-up
       bench's metered copy takes the same loads.
     - LVS of the macro configuration (a unique match); unit tests in
       ``tests/test_startup_bench.py`` compare the loaded top, the metered
       copy and the bare top cell instance by instance and find a load put
       back into the bare top cell, a block moved to another net and a load
       left out.
   * - W4
     - Once sb_cascode is drawn it loses its load on lp, and the top cell has
       none on lp or pd. A check that compares only the loads that exist
       passes a net with none.
     - M
     - Every top-level net has a load, pins included, and a step of ``make
       layout-check`` walks the top cell's extraction and fails on a net
       whose load is missing or smaller than its extracted wiring.
     - ``layout/net_loads.py`` in ``make layout-check``: 22 nets, the
       largest extracted wiring 42.4 fF on vdd and 28.6 fF on vcn, each load
       at least 1.5 times its net's (datasheet section 11); unit tests with a
       smaller load, a missing load, a net with two labels and an unreadable
       extraction.
   * - W5
     - The macro adds two block configurations, its own checks and
       transient rows on the flat macro, and a wake-up at every corner and
       temperature end would add about 2,200 core-seconds to a CI at its
       limit.
     - M
     - The macro's rows are the current and ratio rows at the three corners
       and one wake-up at tt and 27 C. The cut of the whole circuit's summed
       run time was attempted three times (design note on the CI time).
     - the macro configuration's rows (its spec check took about 140 s on
       three cores); the CI times in the README; ``ci_time`` stays in the
       pending list.
   * - D1
     - pd moved slowly or with noise on it left the plain NOR and its short
       inverter at mid-level: 82 to 87 uA of supply at tt and fast_hot, and
       a simulation that stopped at the trip at slow_cold.
     - M
     - pd enters through a Schmitt trigger of about 0.35 V of hysteresis
       with long devices, and the inverters after it are long and narrow.
     - pd_slow bench at every corner: down switches exactly twice and the
       supply stays under 80 uA on the rising edge; planted fault
       schmitt_feedback_left_out, which switches six times.

5 Output compliance at 3.6 V
============================

The compliance row was later bound at 3.6 V as well as 3.0 V. The table
gives the case that it found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - C1
     - At slow_cold, -40 C and 3.6 V, cascode impact ionisation lifts each
       output by 1.33 %.
     - S
     - One shield an output, gate on vdd, holds the stack 1.1 to 1.5 V
       below vdd.
     - compliance row at 3.0 and 3.6 V.
