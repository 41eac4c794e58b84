=====================================================================
Failure: the monotonic power-up misses on the schematic at -40 C
=====================================================================

The schematic run of the whole circuit for the README (``signoff sim
signoff/spindle_bias.toml ... startup ... --schematic -j 1`` on commit
7f077c7) gave a largest fall after half the final value of 5.40 % at
fast_hot, -40 C, on the 1 ms ramp, against the monotonic power-up row's
5 %. At -40 C on the same ramp tt gave 4.77 % and slow_cold 3.54 %. The
signed-off run of the same circuit with sb_core, sb_startup and sb_bank
extracted (CI run of commit 32c1756) gave 2.66 % at the same corner, and the
row is met there.

Before the wake-up changes the schematic gave 4.24 % at tt (commit 1bf2d27).
Scratch runs of the extracted circuit at fast_hot and -40 C gave 2.21 %
before the start-up's injectors were shortened from L 10 to L 3 um and
2.63 % after, so the harder kick after the supply hold lets go is the likely
cause, and the drawn blocks' own capacitance damps it. This was not traced
further: no run separated the injectors from the other changes on the
schematic, and the 1 ms runs take steps of at most 1 us, which read the
fall high (design note on the CI time).

With the output shields the same runs at -40 C on the 1 ms ramp (``signoff
sim signoff/spindle_bias.toml startup --schematic --corner
tt,slow_cold,fast_hot --at ramp=1e-3 --at temp=-40`` on commit 1a9171e)
gave 5.34 % at fast_hot, 4.35 % at tt and 2.97 % at slow_cold.

Status. Open, outside sign-off, which judges the extracted blocks. The
item ``schematic_ringing`` stands in the pending list. A fix would weaken the
injectors' kick only as far as the wake-up row and its 5 us aim allow, or
damp the core's first swing, and must be judged on both views.
