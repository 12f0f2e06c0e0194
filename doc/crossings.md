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

Runs of 2026-12-24 on the design with the tracking starved delay in pulse_gen and the smooth
ring quench in the rig: for each bench of `make crossings`, `signoff sim benches/crossings.toml
BENCH --corner CROSSINGS --samples 0 -j 7` over the seven crossings at once, the same runs as the
target's one at a time. The whole shifter with the drawn core extracted (capacitance only) and the
other blocks on the schematic, nominal mismatch, ngspice-45. The timing runs were read with the
post that takes a ring running into the converter's edge as that edge. The static row applies at
the hot crossings alone (the specification bounds it at 125 C); at the others its figure is
printed for reference. The deadtime bench gives the turn-on on the body diode and, after the
colon, the one with the pin forced to -1.0 V; a lost turn-on at either level gives no figure.

| crossing | bench | figures | met |
|---|---|---|---|
| slow_hot | function | errors 0 | yes |
| slow_hot | delay | tpd_ns 1.87, rise 1.70, fall 1.87 | yes |
| slow_hot | short_pulse | wrong_ends 0, turn_on_ns 2.60, turn_off_ns 2.23 | yes |
| slow_hot | deadtime | tpd_deadtime_ns 1.78, at -0.55 V, -1.0 V: 2.58 | yes |
| slow_hot | dvdt | glitch_frac 0.028, stress_v 1.856, blk_margin_ns 1.79 | yes |
| slow_hot | timing | no figure: ngspice stopped with a time step too small at 1955.7 ns | **no** |
| slow_hot | static | ivddh_ua 0.065 | yes |
| slow_hot | startup | out_max_frac 0.088 | yes |
| fast_cold | function | errors 0 | yes |
| fast_cold | delay | tpd_ns 1.39, rise 1.20, fall 1.39 | yes |
| fast_cold | short_pulse | wrong_ends 0, turn_on_ns 1.64, turn_off_ns 1.63 | yes |
| fast_cold | deadtime | tpd_deadtime_ns 1.22, at -0.82 V, -1.0 V: 1.32 | yes |
| fast_cold | dvdt | glitch_frac 0.020, stress_v 2.204, blk_margin_ns 1.85 | **no** |
| fast_cold | timing | tpd_ns 1.66, stress_v 2.213, blk_lead_ns 0.364 | **no** |
| fast_cold | static | ivddh_ua 0.001 | yes |
| fast_cold | startup | out_max_frac 0.077 | yes |
| fast_hot_low_supply | function | errors 0 | yes |
| fast_hot_low_supply | delay | tpd_ns 1.61, rise 1.40, fall 1.61 | yes |
| fast_hot_low_supply | short_pulse | wrong_ends 0, turn_on_ns 2.20, turn_off_ns 1.93 | yes |
| fast_hot_low_supply | deadtime | tpd_deadtime_ns 1.45, at -0.55 V, -1.0 V: 1.75 | yes |
| fast_hot_low_supply | dvdt | glitch_frac 0.029, stress_v 1.835, blk_margin_ns 1.82 | yes |
| fast_hot_low_supply | timing | tpd_ns 1.87, stress_v 1.957, blk_lead_ns 0.318 | yes |
| fast_hot_low_supply | static | ivddh_ua 1.535 | yes |
| fast_hot_low_supply | startup | out_max_frac 0.074 | yes |
| vdd_high_vdr_low | function | errors 0 | yes |
| vdd_high_vdr_low | delay | tpd_ns 1.69, rise 1.63, fall 1.69 | yes |
| vdd_high_vdr_low | short_pulse | wrong_ends 0, turn_on_ns 2.47, turn_off_ns 1.98 | yes |
| vdd_high_vdr_low | deadtime | tpd_deadtime_ns 1.73, at -0.71 V, -1.0 V: 3.29 | yes |
| vdd_high_vdr_low | dvdt | glitch_frac 0.016, stress_v 2.071, blk_margin_ns 1.82 | yes |
| vdd_high_vdr_low | timing | tpd_ns 2.01, stress_v 2.152, blk_lead_ns 0.320 | yes |
| vdd_high_vdr_low | static | ivddh_ua 0.002 | yes |
| vdd_high_vdr_low | startup | out_max_frac 0.093 | yes |
| vdd_low_vdr_high | function | errors 0 | yes |
| vdd_low_vdr_high | delay | tpd_ns 1.60, rise 1.41, fall 1.60 | yes |
| vdd_low_vdr_high | short_pulse | wrong_ends 0, turn_on_ns 2.25, turn_off_ns 1.85 | yes |
| vdd_low_vdr_high | deadtime | tpd_deadtime_ns 1.38, at -0.71 V, -1.0 V: 1.51 | yes |
| vdd_low_vdr_high | dvdt | glitch_frac 0.012, stress_v 2.188, blk_margin_ns 1.89 | yes |
| vdd_low_vdr_high | timing | tpd_ns 1.87, stress_v 2.158, blk_lead_ns 0.388 | yes |
| vdd_low_vdr_high | static | ivddh_ua 0.002 | yes |
| vdd_low_vdr_high | startup | out_max_frac 0.078 | yes |
| slow_passives_low | function | errors 0 | yes |
| slow_passives_low | delay | tpd_ns 1.99, rise 1.96, fall 1.99 | yes |
| slow_passives_low | short_pulse | wrong_ends 0, turn_on_ns 2.49, turn_off_ns 2.24 | yes |
| slow_passives_low | deadtime | no figure: no OUT edge after the IN edge at 60.14 ns (VX -0.82 V), 140.14 ns (VX -0.99 V) | **no** |
| slow_passives_low | dvdt | glitch_frac 0.023, stress_v 1.820, blk_margin_ns 1.74 | yes |
| slow_passives_low | timing | tpd_ns 2.28, stress_v 2.138, blk_lead_ns 0.257 | yes |
| slow_passives_low | static | ivddh_ua 0.001 | yes |
| slow_passives_low | startup | out_max_frac 0.111 | yes |
| fast_passives_high | function | errors 0 | yes |
| fast_passives_high | delay | tpd_ns 1.44, rise 1.19, fall 1.44 | yes |
| fast_passives_high | short_pulse | wrong_ends 0, turn_on_ns 1.91, turn_off_ns 1.77 | yes |
| fast_passives_high | deadtime | tpd_deadtime_ns 1.17, at -0.55 V, -1.0 V: 1.25 | yes |
| fast_passives_high | dvdt | glitch_frac 0.023, stress_v 2.198, blk_margin_ns 1.86 | yes |
| fast_passives_high | timing | tpd_ns 1.78, stress_v 2.221, blk_lead_ns 0.366 | **no** |
| fast_passives_high | static | ivddh_ua 1.838 | yes |
| fast_passives_high | startup | out_max_frac 0.058 | yes |

Limits: errors and wrong_ends 0, tpd_ns and tpd_deadtime_ns 3 ns, glitch_frac 0.5, stress_v
2.2 V, blk_margin_ns at least 0.3 ns, ivddh_ua 2 uA, out_max_frac 0.5.

## Misses

- **The timing bench stops at slow_hot** with a time step too small at 1955.7 ns, where a
  turn-off's RST ends while the converter's edge reaches VIN (the RST is kicked 0.38 V above VDD
  by the edge through M1B). A copy of the run with a 5 ps print step instead of 10 ps runs to the
  end and gives tpd_ns 2.22, stress_v 1.996 and blk_lead_ns 0.314, all met (what-if, the same
  netlist and .spiceinit). Perturbed copies of this deck (maximum step 20 ps, no ring kick) also
  stopped at other RST ends, and copies with the former starved delay never did; the cause in the
  circuit is not found (crossing-timing-slow-hot in signoff/pending).
- **Stress passes 2.2 V at fast_cold and fast_passives_high** (dvdt 2.204 V at fast_cold, timing
  2.213 and 2.221 V), with the same causes as the open stress row at fast_hot (design notes, sixth
  and seventh rounds).
- **The dead-time turn-on is lost at slow_passives_low** (-0.82 V and -0.99 V), as at the slow_cold
  sign-off corner; the deadtime row is open.
- At vdd_high_vdr_low the turn-on at -1.0 V takes 3.29 ns (printed as tpd_1v0_ns, which no row
  limits on its own).
- BLK's lead at the shortest converter delay (0.5 ns) is 0.257 ns at slow_passives_low, as at
  slow_cold (review-fast-driver-lead).

## Earlier runs

The runs of 2026-12-24 on commit 740f4d5, with the former starved delay, lost the turn-on after
a low of 0.4-1.0 ns at slow_hot (short_pulse wrong_ends 4; the SET there lasted 0.55 ns after a
short low), lost the turn-on at -0.98 V at slow_hot, gave 3.26 ns at -1.0 V at vdd_high_vdr_low
and stress of 2.209 V (dvdt, fast_cold), 2.211 and 2.220 V (timing, fast_cold and
fast_passives_high). In the first pass on the new delay the function bench at slow_hot stopped
with a time step too small as OUT fell, where the rig's hard quench switch closed; the quench is
now a smooth conductance, and five copies with slightly changed devices that all stopped with the
switch all ran with it (what-if). The timing post at fast_cold then found no VX edge after a
converter's falling step, since the decaying ring ran into the edge from 0.57 ns before the step
and the post took only moves that start within 0.5 ns of it; a move already under way now counts
from the window's start.

The run of 2026-12-23 on commit 41da17d, before the direct reset, missed stress at fast_cold and
fast_passives_high (dvdt 2.202 and 2.207 V, timing 2.234 and 2.224 V), the dead-time turn-on at
slow_passives_low and slow_hot, and gave 3.10 ns at -1.0 V at vdd_high_vdr_low; it had no
short-pulse bench. The first crossings (schematic core, before the blk_gen and pulse_gen changes of the third and
fourth rounds) missed stress at fast_cold, vdd_low_vdr_high and fast_passives_high (2.23-2.28 V),
static current at both fast hot crossings and gave no delay figure at VIN 3.0 V. The next rerun,
on the timed blk_gen, missed the fall after a 3 ns high at vdd_high_vdr_low (3.24 ns); the design
notes (fourth round) give their causes and fixes.

Not run: the current, dvdt200, restart and model benches, and mismatch samples at the crossings.
