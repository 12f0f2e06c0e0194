# Crossings

The sign-off corners take process, temperature and supplies from the same extreme (slow_cold,
fast_hot). These runs take them from different extremes, once each, outside CI:

| crossing | process | temp | VDD | VDR | VIN | res, cap |
|---|---|---|---|---|---|---|
| slow_hot | ss | 125 C | 1.62 | 1.62 | 5.5 | typical |
| fast_cold | ff | -40 C | 1.98 | 1.98 | 5.5 | typical |
| fast_hot_low_supply | ff | 125 C | 1.62 | 1.62 | 5.5 | typical |
| vdd_high_vdr_low | tt | 27 C | 1.98 | 1.62 | 3.0 | typical |
| vdd_low_vdr_high | tt | 27 C | 1.62 | 1.98 | 3.0 | typical |
| slow_passives_low | ss | -40 C | 1.62 | 1.62 | 5.5 | low |
| fast_passives_high | ff | 125 C | 1.98 | 1.98 | 5.5 | high |

The configuration is benches/crossings.toml: the decks and post commands of
signoff/buck_hold.toml, with the specification's limits. `make crossings` runs each bench at
each crossing, one at a time, and writes build/crossings.txt; where build/venv is already made,
`make -o build/venv/bin/python crossings` keeps make from rebuilding it. The target exits
non-zero when any run misses a row or gives no figure, after running them all.

## Results

Runs of the whole shifter with the drawn core extracted (capacitance only) and the other blocks
on the schematic, nominal mismatch (`signoff sim benches/crossings.toml BENCH --corner CROSSING
--samples 0`, the runs that `make crossings` lists, made three at a time with their own `--out`
folders), ngspice-45, on this machine on 2026-12-23, on the design of this commit's cells. The
static row applies at the hot crossings alone (the specification bounds it at 125 C); at the others
its figure is printed for reference. The deadtime bench gives the turn-on on the body diode and,
after the semicolon, the one with the pin forced near -1.0 V, which no row judges.

| crossing | bench | figures | met |
|---|---|---|---|
| slow_hot | function | errors 0 | yes |
| slow_hot | delay | tpd_ns 2.57 (rise 1.60, fall 2.57) | yes |
| slow_hot | deadtime | tpd_deadtime_ns 1.71 at -0.56 V; lost at -0.98 V | yes |
| slow_hot | dvdt | glitch_frac 0.098, latch_droop_frac 0.137, stress_v 1.847, blk_margin_ns 0.66 | yes |
| slow_hot | static | ivddh_ua 0.065 | yes |
| slow_hot | startup | out_max_frac 0.022 | yes |
| fast_cold | function | errors 0 | yes |
| fast_cold | delay | tpd_ns 1.23 (rise 1.16, fall 1.23) | yes |
| fast_cold | deadtime | tpd_deadtime_ns 1.19 at -0.83 V; 1.27 ns at -0.99 V | yes |
| fast_cold | dvdt | glitch_frac 0.082, latch_droop_frac 0.181, stress_v 2.197, blk_margin_ns 0.37 | yes |
| fast_cold | static | ivddh_ua 0.00123 (no row, not at 125 C) | - |
| fast_cold | startup | out_max_frac 0.022 | yes |
| fast_hot_low_supply | function | errors 0 | yes |
| fast_hot_low_supply | delay | tpd_ns 1.98 (rise 1.35, fall 1.98) | yes |
| fast_hot_low_supply | deadtime | tpd_deadtime_ns 1.40 at -0.56 V; 1.68 ns at -0.98 V | yes |
| fast_hot_low_supply | dvdt | glitch_frac 0.104, latch_droop_frac 0.213, stress_v 1.838, blk_margin_ns 0.58 | yes |
| fast_hot_low_supply | static | ivddh_ua 1.52 | yes |
| fast_hot_low_supply | startup | out_max_frac 0.019 | yes |
| vdd_high_vdr_low | function | errors 0 | yes |
| vdd_high_vdr_low | delay | **tpd_ns 3.24** (rise 1.56, fall 3.24) | **no** |
| vdd_high_vdr_low | deadtime | tpd_deadtime_ns 1.66 at -0.71 V; 3.09 ns at -0.99 V | yes |
| vdd_high_vdr_low | dvdt | glitch_frac 0.064, latch_droop_frac 0.159, stress_v 2.079, blk_margin_ns 1.75 | yes |
| vdd_high_vdr_low | static | ivddh_ua 0.00209 (no row, not at 125 C) | - |
| vdd_high_vdr_low | startup | out_max_frac 0.024 | yes |
| vdd_low_vdr_high | function | errors 0 | yes |
| vdd_low_vdr_high | delay | tpd_ns 2.39 (rise 1.36, fall 2.39) | yes |
| vdd_low_vdr_high | deadtime | tpd_deadtime_ns 1.33 at -0.71 V; 1.46 ns at -0.99 V | yes |
| vdd_low_vdr_high | dvdt | glitch_frac 0.048, latch_droop_frac 0.158, stress_v 2.178, blk_margin_ns 1.83 | yes |
| vdd_low_vdr_high | static | ivddh_ua 0.00208 (no row, not at 125 C) | - |
| vdd_low_vdr_high | startup | out_max_frac 0.021 | yes |
| slow_passives_low | function | errors 0 | yes |
| slow_passives_low | delay | tpd_ns 2.72 (rise 2.11, fall 2.72) | yes |
| slow_passives_low | deadtime | **edge lost**: 270.14 ns (VX -0.83 V), 300.10 ns (VX -0.00 V) | **no** |
| slow_passives_low | dvdt | glitch_frac 0.099, latch_droop_frac 0.180, stress_v 1.851, blk_margin_ns 0.60 | yes |
| slow_passives_low | static | ivddh_ua 0.00125 (no row, not at 125 C) | - |
| slow_passives_low | startup | out_max_frac 0.032 | yes |
| fast_passives_high | function | errors 0 | yes |
| fast_passives_high | delay | tpd_ns 1.54 (rise 1.15, fall 1.54) | yes |
| fast_passives_high | deadtime | tpd_deadtime_ns 1.13 at -0.56 V; 1.21 ns at -0.98 V | yes |
| fast_passives_high | dvdt | glitch_frac 0.079, latch_droop_frac 0.193, stress_v 2.197, blk_margin_ns 0.54 | yes |
| fast_passives_high | static | ivddh_ua 1.82 | yes |
| fast_passives_high | startup | out_max_frac 0.016 | yes |

Limits: errors 0, tpd_ns and tpd_deadtime_ns 3 ns, glitch_frac 0.5, stress_v 2.2 V, blk_margin_ns
at least 0.3 ns, ivddh_ua 2 uA, out_max_frac 0.5.

## Misses

- **The fall after a 3 ns high takes 3.24 ns at vdd_high_vdr_low** (VIN 3.0 V, VDR 1.62 V). The VX edge
  lasts about 60 ps there, the edge sensor's EDGE reaches 0.32 VDR and SEEN does not set, so BLK
  ends through the RST detector 1.4 ns after the edge. Three changes to the sensor were tried
  (design notes, fourth round) and gave 3.25-3.26 ns. Listed in signoff/pending.
- **The dead-time turn-on at -0.83 V is lost at slow_passives_low**, as at the slow_cold sign-off
  corner (the open deadtime row); the fall after it then finds OUT already low.
- The turn-on with the pin forced to -0.98 V half flips the latch at slow_hot and OUT falls back
  3 ns later; it is counted as lost at the 1.0 V level, which no row judges (deadtime-1v0 in
  signoff/pending).

## Earlier runs

The first crossings (schematic core, before the blk_gen and pulse_gen changes of the third and
fourth rounds) missed stress at fast_cold, vdd_low_vdr_high and fast_passives_high (2.23-2.28 V),
static current at both fast hot crossings and gave no delay figure at VIN 3.0 V. The rerun before
the last blk_gen change gave the stress misses again (2.31-2.35 V), a 4.30 ns delay at
slow_passives_low and the lost fall at slow_hot; the design notes (fourth round) give their
causes and fixes.

Not run: the current, dvdt200 and restart benches, and mismatch samples at the crossings.
