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

Runs of 2026-12-24 on the design with the direct reset (commit 740f4d5): for each bench of
`make crossings`, `signoff sim benches/crossings.toml BENCH --corner CROSSINGS --samples 0 -j 5`
over the seven crossings at once, the same runs as the target's one at a time. The whole shifter
with the drawn core extracted (capacitance only) and the other blocks on the schematic, nominal
mismatch, ngspice-45. The static row applies at the hot crossings alone (the specification bounds
it at 125 C); at the others its figure is printed for reference. The deadtime bench gives the
turn-on on the body diode and, after the colon, the one with the pin forced to -1.0 V; a lost
turn-on at either level gives no figure.

| crossing | bench | figures | met |
|---|---|---|---|
| slow_hot | function | errors 0 | yes |
| slow_hot | delay | tpd_ns 1.86, rise 1.67, fall 1.86 | yes |
| slow_hot | short_pulse | wrong_ends 4, turn_on_ns 2.94, turn_off_ns 2.23 | **no** |
| slow_hot | deadtime | no figure: no OUT edge after the IN edge at 140.12 ns (VX -0.98 V) | **no** |
| slow_hot | dvdt | glitch_frac 0.028, stress_v 1.834, blk_margin_ns 1.82 | yes |
| slow_hot | timing | tpd_ns 1.95, stress_v 1.860, blk_lead_ns 0.323 | yes |
| slow_hot | static | ivddh_ua 0.065 | yes |
| slow_hot | startup | out_max_frac 0.088 | yes |
| fast_cold | function | errors 0 | yes |
| fast_cold | delay | tpd_ns 1.39, rise 1.20, fall 1.39 | yes |
| fast_cold | short_pulse | wrong_ends 0, turn_on_ns 1.64, turn_off_ns 1.62 | yes |
| fast_cold | deadtime | tpd_deadtime_ns 1.22, at -0.82 V, -1.0 V: 1.32 | yes |
| fast_cold | dvdt | glitch_frac 0.020, stress_v 2.209, blk_margin_ns 1.86 | **no** |
| fast_cold | timing | tpd_ns 1.66, stress_v 2.211, blk_lead_ns 0.378 | **no** |
| fast_cold | static | ivddh_ua 0.001 | yes |
| fast_cold | startup | out_max_frac 0.077 | yes |
| fast_hot_low_supply | function | errors 0 | yes |
| fast_hot_low_supply | delay | tpd_ns 1.61, rise 1.40, fall 1.61 | yes |
| fast_hot_low_supply | short_pulse | wrong_ends 0, turn_on_ns 2.26, turn_off_ns 1.92 | yes |
| fast_hot_low_supply | deadtime | tpd_deadtime_ns 1.45, at -0.55 V, -1.0 V: 1.75 | yes |
| fast_hot_low_supply | dvdt | glitch_frac 0.029, stress_v 1.836, blk_margin_ns 1.81 | yes |
| fast_hot_low_supply | timing | tpd_ns 1.80, stress_v 1.957, blk_lead_ns 0.308 | yes |
| fast_hot_low_supply | static | ivddh_ua 1.535 | yes |
| fast_hot_low_supply | startup | out_max_frac 0.074 | yes |
| vdd_high_vdr_low | function | errors 0 | yes |
| vdd_high_vdr_low | delay | tpd_ns 1.69, rise 1.63, fall 1.69 | yes |
| vdd_high_vdr_low | short_pulse | wrong_ends 0, turn_on_ns 2.46, turn_off_ns 1.98 | yes |
| vdd_high_vdr_low | deadtime | tpd_deadtime_ns 1.73, at -0.71 V, -1.0 V: 3.26 | yes |
| vdd_high_vdr_low | dvdt | glitch_frac 0.016, stress_v 2.083, blk_margin_ns 1.81 | yes |
| vdd_high_vdr_low | timing | tpd_ns 2.01, stress_v 2.152, blk_lead_ns 0.332 | yes |
| vdd_high_vdr_low | static | ivddh_ua 0.002 | yes |
| vdd_high_vdr_low | startup | out_max_frac 0.093 | yes |
| vdd_low_vdr_high | function | errors 0 | yes |
| vdd_low_vdr_high | delay | tpd_ns 1.60, rise 1.41, fall 1.60 | yes |
| vdd_low_vdr_high | short_pulse | wrong_ends 0, turn_on_ns 2.32, turn_off_ns 1.85 | yes |
| vdd_low_vdr_high | deadtime | tpd_deadtime_ns 1.38, at -0.71 V, -1.0 V: 1.51 | yes |
| vdd_low_vdr_high | dvdt | glitch_frac 0.012, stress_v 2.187, blk_margin_ns 1.88 | yes |
| vdd_low_vdr_high | timing | tpd_ns 1.87, stress_v 2.159, blk_lead_ns 0.391 | yes |
| vdd_low_vdr_high | static | ivddh_ua 0.002 | yes |
| vdd_low_vdr_high | startup | out_max_frac 0.078 | yes |
| slow_passives_low | function | errors 0 | yes |
| slow_passives_low | delay | tpd_ns 1.99, rise 1.96, fall 1.99 | yes |
| slow_passives_low | short_pulse | wrong_ends 0, turn_on_ns 2.49, turn_off_ns 2.24 | yes |
| slow_passives_low | deadtime | no figure: no OUT edge after the IN edge at 60.14 ns (VX -0.82 V), 140.14 ns (VX -0.99 V) | **no** |
| slow_passives_low | dvdt | glitch_frac 0.023, stress_v 1.819, blk_margin_ns 1.75 | yes |
| slow_passives_low | timing | tpd_ns 2.27, stress_v 2.144, blk_lead_ns 0.265 | yes |
| slow_passives_low | static | ivddh_ua 0.001 | yes |
| slow_passives_low | startup | out_max_frac 0.111 | yes |
| fast_passives_high | function | errors 0 | yes |
| fast_passives_high | delay | tpd_ns 1.44, rise 1.19, fall 1.44 | yes |
| fast_passives_high | short_pulse | wrong_ends 0, turn_on_ns 1.91, turn_off_ns 1.77 | yes |
| fast_passives_high | deadtime | tpd_deadtime_ns 1.17, at -0.55 V, -1.0 V: 1.25 | yes |
| fast_passives_high | dvdt | glitch_frac 0.023, stress_v 2.197, blk_margin_ns 1.87 | yes |
| fast_passives_high | timing | tpd_ns 1.78, stress_v 2.220, blk_lead_ns 0.370 | **no** |
| fast_passives_high | static | ivddh_ua 1.838 | yes |
| fast_passives_high | startup | out_max_frac 0.058 | yes |

Limits: errors and wrong_ends 0, tpd_ns and tpd_deadtime_ns 3 ns, glitch_frac 0.5, stress_v
2.2 V, blk_margin_ns at least 0.3 ns, ivddh_ua 2 uA, out_max_frac 0.5.

## Misses

- **Short lows lose the following turn-on at slow_hot**: after lows of 0.4-1.0 ns (wrong_ends 4).
  The SET there lasts only about 0.75 ns, since the starved delay runs fast at 125 C and 1.62 V,
  and the held RST of the short low flips OUT low and is cleared by it only after the SET has
  ended. The former design lost all six lows (0.4-1.4 ns) at this crossing (what-if on a copy of
  the run with the former blk_gen). A SET timer enabled only once the RST's gate has fallen gave
  0.75 ns of SET instead of 0.55 ns and the same four losses (what-if), and was not kept
  (crossing-short-pulse in signoff/pending).
- **Stress passes 2.2 V at fast_cold and fast_passives_high** (dvdt 2.209 V at fast_cold, timing
  2.211 and 2.220 V), with the same causes as the open stress row at fast_hot (design notes, sixth
  and seventh rounds).
- **The dead-time turn-on is lost at slow_passives_low** (-0.82 V and -0.99 V), as at the slow_cold
  sign-off corner, and at slow_hot the turn-on with the pin forced to -0.98 V is lost; the deadtime
  row is open.
- At vdd_high_vdr_low the turn-on at -1.0 V takes 3.26 ns (printed as tpd_1v0_ns, which no row
  limits on its own).
- BLK's lead at the shortest converter delay (0.5 ns) is 0.265 ns at slow_passives_low, as at
  slow_cold (review-fast-driver-lead).

## Earlier runs

The run of 2026-12-23 on commit 41da17d, before the direct reset, missed stress at fast_cold and
fast_passives_high (dvdt 2.202 and 2.207 V, timing 2.234 and 2.224 V), the dead-time turn-on at
slow_passives_low and slow_hot, and gave 3.10 ns at -1.0 V at vdd_high_vdr_low; it had no
short-pulse bench. The first crossings (schematic core, before the blk_gen and pulse_gen changes of the third and
fourth rounds) missed stress at fast_cold, vdd_low_vdr_high and fast_passives_high (2.23-2.28 V),
static current at both fast hot crossings and gave no delay figure at VIN 3.0 V. The next rerun,
on the timed blk_gen, missed the fall after a 3 ns high at vdd_high_vdr_low (3.24 ns); the design
notes (fourth round) give their causes and fixes.

Not run: the current, dvdt200, restart and model benches, and mismatch samples at the crossings.
