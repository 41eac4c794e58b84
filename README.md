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
3.6 V, 125 C). Three netlists give the three columns:

- Schematic: `signoff sim signoff/spindle_bias.toml iout line tc compliance
  --schematic -j 4` on commit 1a9171e for the current, ratio, supply change,
  TC and compliance rows, and the model bench with `--schematic` at each
  corner on commit e408880 for the model rows, and `signoff sim
  signoff/spindle_bias.toml startup --schematic --at ramp=1e-3 --at
  temp=-40` at the three corners on commit 1a9171e for the monotonic
  power-up row, all with the output shields.
  The other rows come from `signoff sim signoff/spindle_bias.toml mismatch
  iq startup loop powerdown wakeup pd_slow toggle --schematic -j 1` on
  commit 7f077c7, before the shields, with the estimated wire loads that
  the top cell then carried. Every block runs from its SPICE netlist.
- Extracted blocks: `signoff run signoff/spindle_bias.toml` in the CI run of
  commit 1a9171e, every block simulated from the C-only extraction of its
  drawn layout, and the top cell's schematic between them with a wire load
  on every top-level net (`benches/wires.inc`), each at least the
  capacitance of that net's wiring in the macro's extraction. The start-up,
  loop and model rows run here, because the flat macro joins the start-up's
  ground to vss.
- Macro: `signoff run signoff/spindle_bias_macro.toml` in the same CI run,
  on the flat extraction of the drawn macro, for the rows that it has; the
  rules and antenna rows measure the macro's GDS.

The Where column is that of the extracted figure, or of the macro's for the
rows measured on the GDS. The model rows compare the
Verilog-A model, which has the pd pin and a wake-up lag for each range, with
the transistors (section 12 of the datasheet).

| Row | Limit | Schematic | Extracted blocks | Macro | Where |
|---|---|---|---|---|---|
| Full-rate current, typical | 9.7 to 10.3 uA | 9.841 uA | 9.842 uA | 9.842 uA | tt |
| Full-rate current, corners | 7.5 to 12.5 uA | 9.123 to 10.658 uA | 9.124 to 10.659 uA | 9.124 to 10.659 uA | slow_cold, fast_hot |
| Low-power to full-rate ratio | 0.098 to 0.102 | 0.10000 to 0.10005 | 0.10000 to 0.10005 | 0.10000 to 0.10005 | fast_hot worst |
| Supply change, 3.0 to 3.6 V, each output on a diode-connected pMOS load | 2 % (stretch 0.7 %) | 0.0131 % | 0.0131 % | not run | fast_hot |
| Box TC, -40 to 125 C, each output on a diode-connected pMOS load | 300 ppm/C (stretch 100) | 29.3 ppm/C | 29.3 ppm/C | not run | fast_hot |
| Compliance, 0.8 V to VDD, VDD 3.0 and 3.6 V | 1 % | 0.0185 % | 0.0187 % | not run | slow_cold, 3.6 V |
| Mismatch of two 1 uA outputs, sigma | 1 % | 0.546 % | 0.619 % | not run | tt, 40 samples |
| Quiescent current | 80 uA | 52.88 uA | 52.88 uA | not run | tt, both ranges |
| Start-up, crossing of 3.0 V to 90 % (aim 6 us) | 20 us | 4.28 us | 5.55 us | not run | slow_cold, 10 us ramp, -40 C |
| Start-up current once running | 0.5 uA | 0.272 uA | 0.272 uA | not run | fast_hot, 10 us ramp, -40 C |
| Wake-up, pd falling to 90 % (aim 5 us) | 10 us | 4.12 us | 5.18 us | 2.74 us, tt and 27 C only | slow_cold, -40 C |
| Phase margin of the core loop | 60 deg | 89.1 deg | 89.2 deg | not run | tt |
| LU.b: N+ to the nearest substrate tie | 20 um | drawn only | on the GDS | 11.47 um | sb_power |
| Wide-metal space margin, Metal1 to TopMetal2 | 0 um | drawn only | on the GDS | 0.36 um | sb_core |
| Antenna violations, the kit's deck (own row) | 0 | drawn only | on the GDS | 0 | macro |
| Model agreement, output current at 0.8 V and above | 2 % | 0.0075 % | 0.0079 % | not run | fast_hot |
| Model wake-up, time to half current, model less transistors (own row) | -20 to 20 % | -22.3 to 22.3 %, missed (below) | -14.8 to 7.1 % | not run | tt, full rate |
| Model supply current with pd high (own row) | 0.1 uA | 0.0055 uA | 0.0052 uA | not run | fast_hot |
| Power-down supply current (own row) | 0.1 uA | 0.0052 uA | 0.0050 uA | not run | fast_hot |
| Output current in power-down (own row) | 10 nA | 0.57 nA | 0.63 nA | not run | fast_hot |
| Off time, pd rising to every output below 1 % (own row) | 5 us | 0.21 us | 0.87 us | not run | fast_hot |
| Crossings of down on a slow, noisy pd (own row) | exactly 2 | 2 | 2 | not run | every corner |
| Supply peak while a slow, noisy pd rises (own row) | 80 uA | 74.5 uA | 68.5 uA | not run | fast_hot |
| Monotonic power-up, largest fall after half the final value (own row) | 5 % | 5.34 %, missed (below) | 3.48 % | not run | slow_cold, 1 ms ramp, -40 C |
| lp settling to 1 % (own row) | 20 us | 5.08 us | 6.38 us | not run | slow_cold |

The line and tc benches put each output on a diode-connected pMOS load.
With every output held at vdd instead, the supply change is 0.0132 % at most
and the box TC 29.3 ppm/C at most over 3.0 to 3.6 V at every locked corner,
so the stretch rows hold there too (copies of both benches with each
output's meter tied to the supply, on the extracted blocks of commit
832be19). Each output's shield keeps its cascodes out of impact ionisation
up to vdd, which also holds the compliance row at 3.6 V (datasheet section
8).

Two rows miss on the schematic and are met on the extracted blocks, which
sign-off judges. Both stand in `signoff/pending`. The monotonic power-up
falls by 5.34 % at fast_hot, -40 C, on the 1 ms ramp (4.35 % at tt), likely
from the harder kick of the shortened start-up injectors, which the drawn
blocks' capacitance damps (design note on the monotonic power-up on the
schematic). The model's full-rate wake-up reaches half current 22.3 % early
at tt and slow_cold and 22.3 % late at fast_hot, because the schematic's
full-rate copy wakes with another shape, which the lag's fixed onset does
not follow (datasheet section 12.3). The powerdown and pd_slow figures of the
schematic column come from a second run, `signoff sim signoff/spindle_bias.toml powerdown pd_slow --schematic --corner tt,slow_cold` with the benches of commit d98edb4, which use Sparse, because the first run's
powerdown at tt and slow_cold and pd_slow at tt, then with KLU, had not
finished after 30 minutes. Their fast_hot runs had finished with KLU
and stand.

The wake-up and start-up rows carry aims of 5 us and 6 us, about half their
limits. The start-up aim is met. The wake-up aim is missed by 0.18 us, by
the copy with lp open at slow_cold and -40 C (4.68 us with lp driven low).
That pin floats in power-down and rests at mid-level when pd falls, and the
rest of the time is the core and the bank lines settling after the start-up
has handed over (design note on the dead time in the wake-up).

The two mismatch figures, schematic and extracted, come from the same 40
seeds drawn on different netlists: the extracted ones hold the dummy units too and list their devices
in another order, so a seed need not fall on the same device. This was not
traced device by device. A 300-sample run at tt on
the schematic, before any block was drawn, gave a sigma of 0.639 %, beside
0.68 % from its 40 samples, and the same run on the drawn blocks (`make
mismatch-300`) gives 0.603 % (design note on the 300-sample mismatch run).

The start-up row covers 10 us and 1 ms ramps at -40 and 125 C in both
ranges, a copy with lp open through 1 TOhm on the 10 us ramp, and a start
from the zero-current state at full supply with pg and pc clamped to vdd
until 1.5 ns into the run. The supply hold in sb_power keeps the IP powered
down until the supply has cleared the band where the core has no running
state of its own (1.37 to 1.91 V over the corners), so the 1 ms ramps no
longer ring: the monotonic power-up row holds the largest fall of any output
after it first reached half its final value to 5 %. Before the hold that
fall was 33 to 45 % (design note on the start-up ringing at low supply). The
1 ms runs take steps of at most 1 us, which read the fall high (2.05 %
against 1.64 % with steps of at most 0.1 us at fast_hot and -40 C, on
commit 1bf2d27, design note on the CI time). The fall was 2.66 % before
sb_cascode and sb_power were drawn and is 2.59 % now. Most of the rise from
about 2.2 % came with the stronger start-up injectors, which kick the core
harder when the hold lets go: scratch runs at fast_hot and -40 C gave
2.21 % before them and 2.63 % after.

The hold releases the IP at 2.37 V at tt and 27 C and 1.65 to 2.82 V over the
locked corners and the crossings at both temperature ends, and powers it down
again 29 to 38 mV of supply lower. Every falling threshold lies above the top
of the ringing band at its corner, by 35 mV at least (fs, 125 C). The pd
trigger switches the IP down at 1.62 to 1.97 V of pd and wakes it at 1.31 to
1.61 V, 0.29 to 0.37 V apart (`make hold-thresholds`, dc sweeps of sb_power
with its loads, record in `doc/records/hold_thresholds.md`; design note on
the decode at mid-level). The drawn sb_power switches at 1.66 to 1.97 V of
rising pd and 1.34 to 1.60 V of falling pd, 9.5 to 12.0 % of vdd apart, on
its own extraction at both temperature ends (`signoff run
signoff/sb_power.toml` in the CI run of bcba410, rows pd_hysteresis and
pd_input_levels). With pd moved from vdd to vss and back over 100 us each
way with 100 mV at 1 MHz on it, down switches exactly twice at every corner
and the supply peaks at 69.1 uA on the rising edge (pd_slow rows above). `make brownout` lets the supply fall slowly through the band at
slow_cold and fast_hot and keeps the record in `doc/records/`: every output
is below 10 % at 2.75 V at slow_cold and 1.59 V at fast_hot, and none rises
again by more than 0.18 % (the circuit of commit 00713e0, drawn blocks
extracted).

The lp toggle run (`signoff sim signoff/spindle_bias.toml toggle --corner tt`,
commit 1bf2d27) shows an overshoot of 2.35 % when lp falls and an undershoot of 0.99 % when
it rises with the drawn blocks extracted, and 2.9 % and 1.3 % on the
schematic.

### Crossings

`make crossings` runs the iout, start-up, lp toggle, wakeup, powerdown and
pd_slow benches on the schematic at the crossings that the locked corners
leave out (ss with low-resistance passives, ff with high-resistance ones,
sf, fs, and tt with each passive corner), at -40 and 125 C, 3.0 and 3.6 V.
It is kept outside CI. Its last run (commit 0c15dad, with six stalled
cases rerun on d98edb4) met every row but one: the full-rate current spans
7.82 to 12.41 uA, the wake-up takes 4.07 us at most and the lp settling
5.20 us at most, the decode switches exactly twice in every pd_slow run,
and the power-down current stays below 0.002 uA. The supply peak while a
slow, noisy pd rises reaches 101.7 uA at tt_lowres, -40 C and 3.6 V, over
the project's 80 uA in 8 of 24 runs, all at -40 C. It stands in
`signoff/pending` (design note on the crossings).

## Layout

Every block and the top cell are drawn by short Magic Tcl scripts in
`layout/`, which place the kit's device generators and draw the wires, with
their drawing procedures in `layout/common.tcl`. `make layout` builds the
blocks' GDS and then the macro's under `build/layout/`, with the macro's LEF
abstract and Magic's extraction of its top cell; nothing built is committed.
The macro is 416.5 x 236.5 um (98,519 um2): bank A along the bottom, bank B
mirrored along the top, and between them sb_cascode, sb_power, sb_startup
and sb_core. The wires between blocks follow a fixed plan, one Metal5 track
a net over the strip and straight Metal4 drops to the block ports. A p+ ring
tied to vss runs around it, and every pin sits on Metal5 on its left edge
(datasheet section 11 gives the pin table).

| Block | Size | Matching |
|---|---|---|
| sb_bank, two | 412.5 x 78.5 um (32,395 um2 each), the four output shields in a column left of the spines | 50 units in a ring of dummies; the reference's and each output's ten units share one centroid (offset 0.000 um); the four always-on units sit next to the centre, each 19.831 um from the reference's centroid, their own centroid on the array's centre |
| sb_core | 249.3 x 56.9 um (14,178 um2) | mirror legs in one common-centroid row with an end dummy each side, leg centroids within 0.000 um; resistor segments side by side in one direction with end dummies; MN1 beside MN3 |
| sb_power | 42.4 x 47.8 um (2,027 um2) | none needed |
| sb_cascode | 51.3 x 39.3 um (2,016 um2) | none needed |
| sb_startup | 26.4 x 30.1 um (796 um2) | none needed |

`make layout-check` reads the matching from Magic's extraction of the built
layouts, not from the scripts, and compares the bench wire load of every
top-level net (`benches/wires.inc`) with the capacitance of that net's
wiring in the extraction of the top cell. It fails with an error when either
does not hold, and CI runs it before sign-off. Each block has its own
configuration of kind analog (`signoff/sb_core.toml`, `sb_startup.toml`,
`sb_bank.toml`, `sb_cascode.toml`, `sb_power.toml`): DRC, LVS, a C-only
extraction and rows on the block alone, at tt and the two locked extremes.
The macro's configuration (`signoff/spindle_bias_macro.toml`) has its DRC,
an LVS of the flat macro against the bare top cell and its blocks, a C-only
extraction, its LEF, the current and ratio rows at the three corners and one
wake-up at tt on the flat extraction, and a planted fault that exchanges two
output labels. The rules bench (`layout/rules.py`) measures on the macro's
GDS the largest distance from any N+ area outside an n-well to the nearest
contacted substrate tie and the smallest margin of the wide-line spaces, and
the antenna bench runs the kit's antenna deck on it (`layout/antenna.py`).
The integrator's views are the LEF, a Verilog module with the pins and their
directions (`views/spindle_bias.v`) and an xschem symbol in the netlist's pin
order (`views/spindle_bias.sym`, written by `views/symbol.py`).

Pictures of the built layouts, drawn by `make pictures` (`layout/picture.py`):
`doc/layout_spindle_bias.png`, `doc/layout_sb_core.png`,
`doc/layout_sb_startup.png`, `doc/layout_sb_bank.png`,
`doc/layout_sb_cascode.png`, `doc/layout_sb_power.png`.

## Use

Two commands do all the set-up on a fresh machine of this kind (the IHP
SG13G2 kit under `$PDK_ROOT`, ngspice, Magic, OpenVAF, KLayout's Python
module and `signoff` installed):

| Command | What it does |
|---|---|
| `make characterise` | builds the layouts and the model, runs every bench once at the typical corner, side by side on the machine's cores with one ngspice thread each, prints each bench's start, end and time and then its rows, and exits non-zero when a row misses or is not measured. The benches with many runs get cores of their own (mismatch four, startup four, wakeup two), and the longest start first. On a fresh clone of commit ee1afea with an empty HOME it took 14 min 53 s on 8 cores, layouts and model included, and exited 0, with no other run beside it; the compliance bench, the last to end, took 446 s and started after the first benches ended |
| `bash .ci/run` | installs pytest and matplotlib, runs the unit tests, builds the layouts and checks their matching, compiles the model, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` calls `make test`, the project's test command. Other targets:

| Command | What it does |
|---|---|
| `make layout` | builds the GDS of the drawn blocks and of the macro, its LEF and its top cell's extraction under `build/layout/` |
| `make layout-check` | checks the matching of the core and the bank on Magic's extraction, and the bench wire loads against the macro's |
| `make pictures` | draws the layout pictures in `doc/` |
| `make crossings` | the crossing record, outside CI (its last run took 3 h 41 min with `-j 4` on a machine shared with other runs) |
| `make brownout` | a slow fall of the supply through the start-up band at slow_cold and fast_hot, outside CI, kept in `doc/records/` |
| `make hold-thresholds` | the supply hold's rising and falling thresholds and the pd trigger's levels, dc sweeps of sb_power at the locked corners and the crossings, outside CI, kept in `doc/records/hold_thresholds.md` |
| `make wakeup-path BEFORE=...` | the wakeup_trace bench at slow_cold and 125 C, drawn against a trace of an earlier circuit into `doc/wakeup_path.png` |
| `make mismatch-300` | the mismatch row with 300 samples at tt, outside CI |
| `make model` | compiles the Verilog-A model with OpenVAF into `build/model/spindle_bias.osdi` |
| `make model-records` | the model over temperature in 1 C steps and supply from 2.7 V at each corner, with transistor points, kept in `doc/records/` |
| `make curves` | runs the datasheet's benches and draws its curves in `doc/` (needs matplotlib) |

`make signoff` runs the five drawn blocks' configurations and the macro's,
one core each, beside the whole circuit's on every core of the machine
(`nproc`), and prints the time of each. The blocks end within about two
minutes and the macro within eight, so some cores are shared only at the
start. The last CI run is in the table; the earlier ones are in the design
note on the CI time.

| Run | Whole circuit | sb_core | sb_startup | sb_bank | sb_cascode | sb_power | Macro | Whole CI run |
|---|---|---|---|---|---|---|---|---|
| CI run on commit 1a9171e, the output shields in both banks and the model refitted to them: clean clone, empty HOME, 8 cores, the machine to itself (load 0.44 before, 0.07 after); rows 9862 s and planted faults 4665 s summed over the run folders, 226 unit tests | 40 min 31 s | 42 s | 104 s | 112 s | 29 s | 74 s | 6 min 39 s | 43 min 1 s, every configuration SIGNOFF PASS |

The whole circuit's run folders sum to 14,527 s on commit 1a9171e. The
CI-time cut of a quarter against commit e5d9bb6 (6928 s) is still missed
after three recorded attempts, the best figure being 8191 s on a3c86ab
(ratio 1.18, design note on the CI time). The CI run is over 30 minutes as
well, so `ci_time` stands in `signoff/pending`.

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
| `benches/` | ngspice decks, one a row, the loop bench script, the model bench, and the top cell with its wire loads that the benches include (`top_loaded.inc`, `wires.inc`) |
| `model/` | the Verilog-A model |
| `plots/` | the scripts that draw the datasheet's curves |
| `layout/` | one Magic Tcl script a drawn block and one for the macro, their shared procedures, the matching and wire-load checks with their reader of Magic's extraction, the rules, antenna and picture scripts |
| `views/` | the Verilog view and the xschem symbol of the top cell, with the symbol's generator |
| `crossings/` | the configurations of the crossing, brownout and hold-threshold records, kept outside CI |
| `measure/` | box TC, supply change and the ringing of a power-up from raw files |
| `tests/` | pytest tests, `cases/` self-written inputs, `faults/` planted faults |
| `signoff/` | the whole circuit's configuration, the drawn blocks' and the macro's configurations, the copied limits file and the pending list |
| `doc/` | the datasheet with its curves and layout pictures, the design review table, the design notes, and `records/` with the model records |
