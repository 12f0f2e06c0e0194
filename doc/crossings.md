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

Runs of `make crossings` (benches/crossings.toml) on 2026-12-23, on the design of commit 41da17d
(the held-RST blk_gen, the stacked decap, the 1 nH bootstrap loop), before commit aea0ac7 took
200 fF of a decap bank that was not kept out of the wire loads (not rerun since): the whole shifter with the
drawn core extracted (capacitance only) and the other blocks on the schematic, nominal mismatch,
ngspice-45, build/crossings.txt. The static row applies at the hot crossings alone (the
specification bounds it at 125 C); at the others its figure is printed for reference. The deadtime
bench gives the turn-on on the body diode and, after the colon, the one with the pin forced to
-1.0 V; a lost turn-on at either level gives no figure.

| crossing | bench | figures | met |
|---|---|---|---|
| slow_hot | function | errors 0 | yes |
| slow_hot | delay | tpd_ns 2.45, rise 1.69, fall 2.45 | yes |
| slow_hot | deadtime | no figure: no OUT edge after the IN edge at 140.12 ns (VX -0.98 V) | **no** |
| slow_hot | dvdt | glitch_frac 0.033, stress_v 1.843, blk_margin_ns 1.82 | yes |
| slow_hot | timing | tpd_ns 2.61, stress_v 1.864, blk_lead_ns 0.307 | yes |
| slow_hot | static | ivddh_ua 0.065 | yes |
| slow_hot | startup | out_max_frac 0.089 | yes |
| fast_cold | function | errors 0 | yes |
| fast_cold | delay | tpd_ns 1.67, rise 1.17, fall 1.67 | yes |
| fast_cold | deadtime | tpd_deadtime_ns 1.19, at -0.82 V, -1.0 V: 1.29 | yes |
| fast_cold | dvdt | glitch_frac 0.024, stress_v 2.202, blk_margin_ns 1.85 | **no** |
| fast_cold | timing | tpd_ns 1.93, stress_v 2.234, blk_lead_ns 0.379 | **no** |
| fast_cold | static | ivddh_ua 0.001 | yes |
| fast_cold | startup | out_max_frac 0.077 | yes |
| fast_hot_low_supply | function | errors 0 | yes |
| fast_hot_low_supply | delay | tpd_ns 2.04, rise 1.36, fall 2.04 | yes |
| fast_hot_low_supply | deadtime | tpd_deadtime_ns 1.41, at -0.55 V, -1.0 V: 1.69 | yes |
| fast_hot_low_supply | dvdt | glitch_frac 0.035, stress_v 1.856, blk_margin_ns 1.81 | yes |
| fast_hot_low_supply | timing | tpd_ns 2.34, stress_v 1.874, blk_lead_ns 0.312 | yes |
| fast_hot_low_supply | static | ivddh_ua 1.534 | yes |
| fast_hot_low_supply | startup | out_max_frac 0.076 | yes |
| vdd_high_vdr_low | function | errors 0 | yes |
| vdd_high_vdr_low | delay | tpd_ns 2.22, rise 1.57, fall 2.22 | yes |
| vdd_high_vdr_low | deadtime | tpd_deadtime_ns 1.67, at -0.71 V, -1.0 V: 3.10 | yes |
| vdd_high_vdr_low | dvdt | glitch_frac 0.019, stress_v 2.083, blk_margin_ns 1.83 | yes |
| vdd_high_vdr_low | timing | tpd_ns 2.58, stress_v 2.165, blk_lead_ns 0.313 | yes |
| vdd_high_vdr_low | static | ivddh_ua 0.002 | yes |
| vdd_high_vdr_low | startup | out_max_frac 0.093 | yes |
| vdd_low_vdr_high | function | errors 0 | yes |
| vdd_low_vdr_high | delay | tpd_ns 1.93, rise 1.38, fall 1.93 | yes |
| vdd_low_vdr_high | deadtime | tpd_deadtime_ns 1.34, at -0.71 V, -1.0 V: 1.48 | yes |
| vdd_low_vdr_high | dvdt | glitch_frac 0.014, stress_v 2.185, blk_margin_ns 1.88 | yes |
| vdd_low_vdr_high | timing | tpd_ns 2.21, stress_v 2.163, blk_lead_ns 0.395 | yes |
| vdd_low_vdr_high | static | ivddh_ua 0.002 | yes |
| vdd_low_vdr_high | startup | out_max_frac 0.078 | yes |
| slow_passives_low | function | errors 0 | yes |
| slow_passives_low | delay | tpd_ns 2.61, rise 1.89, fall 2.61 | yes |
| slow_passives_low | deadtime | no figure: no OUT edge after the IN edge at 60.15 ns (VX -0.82 V), 140.14 ns (VX -0.99 V) | **no** |
| slow_passives_low | dvdt | glitch_frac 0.027, stress_v 1.832, blk_margin_ns 1.75 | yes |
| slow_passives_low | timing | tpd_ns 2.92, stress_v 1.903, blk_lead_ns 0.247 | yes |
| slow_passives_low | static | ivddh_ua 0.001 | yes |
| slow_passives_low | startup | out_max_frac 0.111 | yes |
| fast_passives_high | function | errors 0 | yes |
| fast_passives_high | delay | tpd_ns 1.76, rise 1.16, fall 1.76 | yes |
| fast_passives_high | deadtime | tpd_deadtime_ns 1.14, at -0.55 V, -1.0 V: 1.22 | yes |
| fast_passives_high | dvdt | glitch_frac 0.028, stress_v 2.207, blk_margin_ns 1.86 | **no** |
| fast_passives_high | timing | tpd_ns 2.18, stress_v 2.224, blk_lead_ns 0.368 | **no** |
| fast_passives_high | static | ivddh_ua 1.837 | yes |
| fast_passives_high | startup | out_max_frac 0.059 | yes |

Limits: errors 0, tpd_ns and tpd_deadtime_ns 3 ns, glitch_frac 0.5, stress_v 2.2 V, blk_margin_ns
at least 0.3 ns, ivddh_ua 2 uA, out_max_frac 0.5.

## Misses

- **Stress passes 2.2 V at fast_cold and fast_passives_high** (dvdt 2.202 and 2.207 V, timing 2.234
  and 2.224 V), with the same causes as the open stress and timing_stress rows at fast_hot (design
  notes, sixth round).
- **The dead-time turn-on is lost at slow_passives_low** (-0.82 V and -0.99 V), as at the slow_cold
  sign-off corner, and at slow_hot the turn-on with the pin forced to -0.98 V is lost; the deadtime
  row is open.
- At vdd_high_vdr_low the turn-on at -1.0 V takes 3.10 ns (printed as tpd_1v0_ns, which no row
  limits on its own).
- BLK's lead at the shortest converter delay (0.5 ns) is 0.247 ns at slow_passives_low, as at
  slow_cold (review-fast-driver-lead).

The fall after a 3 ns high at vdd_high_vdr_low, 3.24 ns before the held RST, is now 2.22 ns.

## Earlier runs

The first crossings (schematic core, before the blk_gen and pulse_gen changes of the third and
fourth rounds) missed stress at fast_cold, vdd_low_vdr_high and fast_passives_high (2.23-2.28 V),
static current at both fast hot crossings and gave no delay figure at VIN 3.0 V. The next rerun,
on the timed blk_gen, missed the fall after a 3 ns high at vdd_high_vdr_low (3.24 ns); the design
notes (fourth round) give their causes and fixes.

Not run: the current, dvdt200, restart and model benches, and mismatch samples at the crossings.
