# spindle-bias

Spindle-bias is a 3.3 V current reference and eight-output bias distributor
for IHP SG13G2. A threshold-referenced self-biased loop sets a 10 uA core
current, and two banks of cascoded nMOS sinks deliver it to eight outputs at
10 uA each (full rate) or 1 uA each (low power, pin `lp` high). Every MOS
device is a thick-oxide sg13_hv device, and the core resistor mixes rppd and
rhigh so that its drift follows the gate-source voltage it converts.

```
        vdd
         |
  +------+------+ pg, pc +-------------------------------+
  | sb_startup  |------->| sb_core                       |
  | sense, kick |<-vr----| MN1 Vgs across R (rppd+rhigh) |
  +-------------+        | MN2 follower, cascoded pMOS   |
                         | mirror with its output legs   |
                         +---+-----------+-----------+---+
                      iref_a |    iref_b |  icas, icas_sw
                      +------v--+  +-----v---+  +----v-------+
                      | sb_bank |  | sb_bank |<-| sb_cascode |<-- lp
                      | out0..3 |  | out4..7 |  | vcn vcn_sw |
                      +---------+  +---------+  +------------+

  +---------------+
  | sb_power      |  down, down_n
  | pull-up,      |=================> sb_startup, sb_core, sb_cascode
  | supply hold,  |
  | decode        |<-- pd
  +---------------+
```

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions,
every figure with the run that made it, the curves, the layout and the
Verilog-A model.

## Results

Each figure is the worst value over the corners where the row applies, both
ranges and all outputs, over the locked corners tt (3.3 V, 27 C), slow_cold
(ss, resistors and capacitors wcs, 3.0 V, -40 C) and fast_hot (ff, bcs,
3.6 V, 125 C). Two runs of commit 1bf2d27 give the two columns:

- Schematic: `signoff sim signoff/spindle_bias.toml iout line tc compliance
  mismatch iq startup loop model powerdown wakeup toggle --schematic`, every
  block from its SPICE netlist, with the top cell's wire loads between
  blocks.
- Extracted: `signoff run signoff/spindle_bias.toml` in the last CI run,
  with sb_core, sb_startup and sb_bank simulated from the C-only extraction
  of their drawn layouts, and sb_cascode, sb_power and the top cell from the
  schematic. `signoff` labels these rows "met on the schematic", because
  two blocks and the top cell have no layout yet; the three drawn blocks are
  extracted all the same.

The extraction is C-only, so the dc rows (current, ratio, supply change,
TC, compliance, quiescent current) move only in their fourth or fifth digit,
while the transients are slower extracted: start-up 7.15 to 8.45 us,
wake-up 7.66 to 8.17 us, lp settling 5.07 to 6.09 us and the off time 0.14
to 0.95 us. The Where column is that of the extracted figure. The model
rows compare the Verilog-A model with the transistors
(section 11 of the datasheet); the model has no pd pin yet, and its bench
drives pd low.

| Row | Limit | Schematic | Extracted | Where |
|---|---|---|---|---|
| Full-rate current, typical | 9.7 to 10.3 uA | 9.842 uA | 9.842 uA | tt |
| Full-rate current, corners | 7.5 to 12.5 uA | 9.124 to 10.663 uA | 9.124 to 10.663 uA | slow_cold, fast_hot |
| Low-power to full-rate ratio | 0.098 to 0.102 | 0.10000 to 0.10015 | 0.10000 to 0.10015 | fast_hot worst |
| Supply change, 3.0 to 3.6 V | 2 % (stretch 0.7 %) | 0.142 % | 0.142 % | fast_hot |
| Box TC, -40 to 125 C | 300 ppm/C (stretch 100) | 29.6 ppm/C | 29.6 ppm/C | fast_hot |
| Compliance, 0.8 V to VDD | 1 % | 0.217 % | 0.217 % | slow_cold |
| Mismatch of two 1 uA outputs, sigma | 1 % | 0.535 % | 0.612 % | tt, 40 samples |
| Quiescent current | 80 uA | 52.87 uA | 52.86 uA | tt, both ranges |
| Start-up, crossing of 3.0 V to 90 % | 20 us | 7.15 us | 8.45 us | slow_cold, 10 us ramp, -40 C |
| Start-up current once running | 0.5 uA | 0.272 uA | 0.272 uA | fast_hot, -40 C |
| Wake-up, pd falling to 90 % | 10 us | 7.66 us | 8.17 us | slow_cold, 125 C |
| Phase margin of the core loop | 60 deg | 89.1 deg | 89.1 deg | tt |
| LU.b: N+ to the nearest substrate tie | 20 um | drawn only | 15.5 um | sb_core |
| Wide-metal space margin, Metal1 to TopMetal2 | 0 um | drawn only | 0.050 um | sb_core, Metal2 |
| Model agreement, output current at 0.8 V and above | 2 % | 0.013 % at tt and slow_cold; not measured at fast_hot (below) | 0.037 % | fast_hot |
| Power-down supply current (own row) | 0.1 uA | 0.0071 uA | 0.0054 uA | fast_hot |
| Output current in power-down (own row) | 10 nA | 0.57 nA | 0.70 nA | fast_hot |
| Off time, pd rising to every output below 1 % (own row) | 5 us | 0.14 us | 0.95 us | fast_hot |
| Monotonic power-up, largest fall after half the final value (own row) | 5 % | 4.24 % (tt) | 2.05 % | fast_hot, 1 ms ramp, -40 C |
| lp settling to 1 % (own row) | 20 us | 5.07 us | 6.09 us | slow_cold |

Two schematic figures need a word. The schematic run of the model bench at
fast_hot stopped: the first point of the loaded temperature sweep, ff at
-40 C and 3.6 V, found no operating point, gmin and source stepping and the
transient fallback all failing, with ngspice's own gmin factor as with the
bench's factor of 3. The extracted runs of the same bench converge at every
corner, so the model rows are met in sign-off; the schematic failure is not
traced yet (design note on the model bench on the schematic at ff and
-40 C). The monotonic power-up figure of the schematic, 4.24 % at tt and
-40 C, is the largest fall read with the 1 ms runs' steps of at most 1 us;
with steps of at most 0.1 us that schematic run stopped with a time step too
small at 0.77 ms.

The two mismatch figures come from the same 40 seeds drawn on different
netlists: the extracted ones hold the dummy units too and list their devices
in another order, so a seed need not fall on the same device. This was not
traced device by device. A 300-sample run at tt on
the schematic, before any block was drawn, gave a sigma of 0.639 %, beside
0.68 % from its 40 samples, and the same run on the drawn blocks (`make
mismatch-300`) gives 0.603 % (design note on the 300-sample mismatch run).

The start-up row covers 10 us and 1 ms ramps at -40 and 125 C in both
ranges, a copy with lp open through 1 TOhm on the 10 us ramp, and a start
from the zero-current state at full supply with pg and pc clamped to vdd
until 1.5 ns into the run. The
supply hold in sb_power keeps the IP powered down until the supply has
cleared the band where the core has no running state of its own (1.37 to
1.91 V at tt), so the 1 ms ramps no longer ring: the monotonic power-up row
holds the largest fall of any output after it first reached half its final
value to 5 %. Before the hold that fall was 33 to 45 % (design note on the
start-up ringing at low supply). The 1 ms runs take steps of at most 1 us,
which read the fall high: 2.05 % at fast_hot and -40 C, against 1.64 % with
steps of at most 0.1 us and 1.57 % with 0.03 us (drawn blocks extracted,
design note on the CI time). `make brownout` lets the supply fall
slowly through that band at slow_cold and fast_hot and keeps the record in
`doc/records/`.

The lp toggle run (`signoff sim signoff/spindle_bias.toml toggle --corner tt`)
shows an overshoot of 2.35 % when lp falls and an undershoot of 0.99 % when
it rises with the drawn blocks extracted, and 2.9 % and 1.3 % on the
schematic.

### Crossings

`make crossings` runs the iout, start-up and lp toggle benches on the
schematic at the crossings that the locked corners leave out (ss with
low-resistance passives, ff with high-resistance ones, sf, fs, and tt with
each passive corner), at -40 and 125 C, 3.0 and 3.6 V. It is kept outside
CI. Its last run met every row: the full-rate current spans 7.82 to
12.41 uA, the worst at ss with low-resistance passives and 125 C, 0.7 %
inside the limit, and the start-up settles within 4.50 us. The record is the
design note on the crossings.

## Layout

sb_core, sb_startup and one sb_bank are drawn by short Magic Tcl scripts in
`layout/`, which place the kit's device generators and draw the wires, with
their drawing procedures in `layout/common.tcl`. `make layout` builds their
GDS under `build/layout/`; nothing built is committed. sb_cascode, sb_power
and the top cell's wiring are not drawn yet, so there is no macro layout and
no LEF; the item stands on the pending list.

| Block | Size | Matching |
|---|---|---|
| sb_core | 368.5 x 110.1 um (40,561 um2) | mirror legs in one common-centroid row with an end dummy each side, leg centroids within 0.000 um; resistor segments side by side in one direction with end dummies; MN1 beside MN3 |
| sb_startup | 26.4 x 30.1 um (796 um2) | none needed |
| sb_bank | 405.0 x 78.5 um (31,808 um2) | 50 units in a ring of dummies; the reference's and each output's ten units share one centroid (offset 0.000 um); the four always-on units sit next to the centre, each 19.831 um from the reference's centroid, their own centroid on the array's centre |

`make layout-check` reads the matching from Magic's extraction of the built
layouts, not from the scripts, and fails with an error when it does not
hold; CI runs it before sign-off. Each block has its own configuration of
kind analog (`signoff/sb_core.toml`, `sb_startup.toml`, `sb_bank.toml`):
DRC, LVS, a C-only extraction and one row on the block alone, at tt and the
two locked extremes. In the last CI run each had zero DRC errors and an LVS
match. The rules bench (`layout/rules.py`) measures on the built GDS the
largest distance from any N+ area outside an n-well to the nearest contacted
substrate tie, and the smallest margin of the wide-line spaces.

Pictures of the built layouts, drawn by `make pictures` (`layout/picture.py`):
`doc/layout_sb_core.png`, `doc/layout_sb_startup.png`,
`doc/layout_sb_bank.png`.

## Use

Two commands do all the set-up on a fresh machine of this kind (the IHP
SG13G2 kit under `$PDK_ROOT`, ngspice, Magic, OpenVAF, KLayout's Python
module and `signoff` installed):

| Command | What it does |
|---|---|
| `make characterise` | builds the layouts and the model, runs every bench once at the typical corner, side by side on the machine's cores with one ngspice thread each, prints each bench's start, end and time and then its rows, and exits non-zero when a row misses or is not measured. On a fresh clone of commit 1bf2d27 with an empty HOME and the machine to itself it took 12 min 1 s on 8 cores and exited 0; the mismatch bench, 40 samples on one core, took 719 s of it |
| `bash .ci/run` | installs pytest and matplotlib, runs the unit tests, builds the layouts and checks their matching, compiles the model, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` calls `make test`, the project's test command. Other targets:

| Command | What it does |
|---|---|
| `make layout` | builds the GDS of the drawn blocks under `build/layout/` |
| `make layout-check` | checks the matching of the core and the bank on Magic's extraction |
| `make pictures` | draws the layout pictures in `doc/` |
| `make crossings` | the crossing record, outside CI (its last run took 34 min with `-j 3`, before the power-down pin) |
| `make brownout` | a slow fall of the supply through the start-up band at slow_cold and fast_hot, outside CI, kept in `doc/records/` |
| `make mismatch-300` | the mismatch row with 300 samples at tt, outside CI |
| `make model` | compiles the Verilog-A model with OpenVAF into `build/model/spindle_bias.osdi` |
| `make model-records` | the model over temperature in 1 C steps and supply from 2.7 V at each corner, with transistor points, kept in `doc/records/` |
| `make curves` | runs the datasheet's benches and draws its curves in `doc/` (needs matplotlib) |

`make signoff` runs the three drawn blocks' configurations, one core each,
beside the whole circuit's on all eight, and prints the time of each. The
blocks end within a minute, so three cores are shared only at the start.

| Run | Whole circuit | sb_core | sb_startup | sb_bank | Whole CI run |
|---|---|---|---|---|---|
| Last run before the layout: schematic only, one configuration | | | | | 27 min 17 s |
| First layout key (sb_core and sb_startup extracted), whole circuit alone on 4 cores, planted faults not caught then | 11 min 0 s | | | | not run |
| CI run on commit bb52329: all three drawn, clean clone with an empty HOME, 8 cores | 14 min 42 s (6 cores) | 19 s | 25 s | 33 s | 14 min 58 s |
| CI run on commit fdc4eff: the same, with the locked limits beside the clone | 17 min 40 s (6 cores) | 15 s | 21 s | 29 s | 17 min 52 s, SIGNOFF OPEN; drawn blocks SIGNOFF PASS |
| CI run on commit 4f83939: the model bench at three corners, its six rows and two more faults added; for its first six minutes two other ngspice runs shared the machine | 25 min 16 s (6 cores) | 29 s | 40 s | 53 s | 25 min 54 s, every configuration SIGNOFF PASS |
| CI run on commit cbccf88: the same; other work shared the machine. A clean clone with an empty HOME and the machine to itself took 15 min 25 s, whole circuit 893 s (Power-down pin with a defined wake-up time, a monotonic power-up, and range changes that settle, section 0) | 23 min 57 s (6 cores) | 20 s | 27 s | 36 s | 24 min 30 s, every configuration SIGNOFF PASS |
| CI run on commit 07d03cc: the power-down pin, the supply hold, the powerdown, wakeup and toggle benches and a fifth planted fault; clean clone, empty HOME, the machine to itself (load average 0.93 before, 1.89 after) | 35 min 44 s (8 cores) | 33 s | 45 s | 69 s | 36 min 28 s, every configuration SIGNOFF PASS |
| CI run on commit 7965605: 1 ms start-up runs with steps of at most 1 us, every wake-up copy waking at 30 us; the same conditions (load 1.05 before, 1.94 after) | 31 min 48 s | 39 s | 54 s | 73 s | 32 min 34 s, every configuration SIGNOFF PASS |
| CI run on commit 2693d4b: the open copy of the powerdown bench clamped through the operating point, the model bench's decks side by side; the same conditions (load 0.69 before, 1.14 after) | 29 min 35 s | 42 s | 59 s | 79 s | 30 min 24 s, every configuration SIGNOFF PASS |
| CI run on commit 1bf2d27: dynamic gmin stepping by a factor of 6 in the powerdown bench and of 3 in the model bench; the same conditions (load 1.50 before, 1.77 after); rows 1304 s, planted faults 385 s, 161 unit tests | 28 min 9 s | 41 s | 57 s | 78 s | 28 min 57 s, every configuration SIGNOFF PASS |
| Last CI run, on commit 037e9f1: the same benches and circuits, a comment and a refactor of the model bench's range loop; the same conditions (load 1.59 before, 1.63 after); rows 1379 s, planted faults 401 s; every figure as on 1bf2d27 | 29 min 40 s | 44 s | 57 s | 81 s | 30 min 31 s, every configuration SIGNOFF PASS, over the 30 minutes: `ci_time` stands in `signoff/pending` |

## Sign-off

The project needs the `signoff` command, which judges the benches against the
locked limits in `signoff/spindle_bias.limits.toml`. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list,
`signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, the top cell `spindle_bias` is wiring only; `sb_bank.spice` is generated by `sb_bank_netlist.py` (`make spice/sb_bank.spice`), and the other subcircuits are edited directly |
| `benches/` | ngspice decks, one a row, the loop bench script and the model bench |
| `model/` | the Verilog-A model |
| `plots/` | the scripts that draw the datasheet's curves |
| `layout/` | one Magic Tcl script a drawn block, their shared procedures, the matching checks with their reader of Magic's extraction, the rules script and the picture script |
| `crossings/` | the configurations of the crossing and brownout records, kept outside CI |
| `measure/` | box TC, supply change and the ringing of a power-up from raw files |
| `tests/` | pytest tests, `cases/` self-written inputs, `faults/` planted faults |
| `signoff/` | the whole circuit's configuration, the drawn blocks' configurations, the copied limits file and the pending list |
| `doc/` | the datasheet with its curves and layout pictures, the design review table, the design notes, and `records/` with the model records |
