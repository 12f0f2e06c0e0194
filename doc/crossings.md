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

Schematic runs of the whole shifter (estimated wire loads), nominal mismatch (`--samples 0`),
ngspice-45, made on this machine on 2026-12-23. The static row applies at the hot crossings alone
(the specification bounds it at 125 C); at the others its figure is printed for reference.

| crossing | bench | figures | met |
|---|---|---|---|
| slow_hot | function | errors 0 | yes |
| slow_hot | delay | tpd_ns 1.732, tpd_deadtime_ns 1.304 | yes |
| slow_hot | dvdt | glitch_frac 0.043, stress_v 1.848, blk_margin_ns 0.722 | yes |
| slow_hot | static | ivddh_ua 0.088 | yes |
| slow_hot | startup | out_max_frac 0.020 | yes |
| fast_cold | function | errors 0 | yes |
| fast_cold | delay | tpd_ns 0.872, tpd_deadtime_ns 0.895 | yes |
| fast_cold | dvdt | glitch_frac 0.035, **stress_v 2.234**, blk_margin_ns 0.341 | **no: stress** |
| fast_cold | static | ivddh_ua 0.0032 (no row, cold) | - |
| fast_cold | startup | out_max_frac 0.019 | yes |
| fast_hot_low_supply | function | errors 0 | yes |
| fast_hot_low_supply | delay | tpd_ns 1.348, tpd_deadtime_ns 1.071 | yes |
| fast_hot_low_supply | dvdt | glitch_frac 0.042, stress_v 1.864, blk_margin_ns 0.571 | yes |
| fast_hot_low_supply | static | **ivddh_ua 2.172** | **no** |
| fast_hot_low_supply | startup | out_max_frac 0.017 | yes |
| vdd_high_vdr_low | function | errors 0 | yes |
| vdd_high_vdr_low | delay | none: the post refused the run (below) | **not measured** |
| vdd_high_vdr_low | dvdt | glitch_frac 0.033, stress_v 2.080, blk_margin_ns 1.832 | yes |
| vdd_high_vdr_low | static | ivddh_ua 0.0052 (no row, 27 C) | - |
| vdd_high_vdr_low | startup | out_max_frac 0.022 | yes |
| vdd_low_vdr_high | function | errors 0 | yes |
| vdd_low_vdr_high | delay | none: the post refused the run (below) | **not measured** |
| vdd_low_vdr_high | dvdt | glitch_frac 0.025, **stress_v 2.276**, blk_margin_ns 1.897 | **no: stress** |
| vdd_low_vdr_high | static | ivddh_ua 0.0061 (no row, 27 C) | - |
| vdd_low_vdr_high | startup | none: the simulation stopped (below) | **not measured** |
| slow_passives_low | function | errors 0 | yes |
| slow_passives_low | delay | tpd_ns 2.947, tpd_deadtime_ns 2.652 | yes |
| slow_passives_low | dvdt | glitch_frac 0.047, stress_v 1.889, blk_margin_ns 1.781 | yes |
| slow_passives_low | static | ivddh_ua 0.0011 (no row, cold) | - |
| slow_passives_low | startup | out_max_frac 0.029 | yes |
| fast_passives_high | function | errors 0 | yes |
| fast_passives_high | delay | tpd_ns 1.029, tpd_deadtime_ns 0.866 | yes |
| fast_passives_high | dvdt | glitch_frac 0.031, **stress_v 2.239**, blk_margin_ns 0.497 | **no: stress** |
| fast_passives_high | static | **ivddh_ua 2.576** | **no** |
| fast_passives_high | startup | out_max_frac 0.015 | yes |

Limits: errors 0, tpd_ns and tpd_deadtime_ns 3 ns, glitch_frac 0.5, stress_v 2.2 V, blk_margin_ns
at least 0.3 ns, ivddh_ua 2 uA, out_max_frac 0.5.

## Misses and runs without a figure

- **Stress past 2.2 V at three crossings.** fast_cold 2.234 V and fast_passives_high 2.239 V, worst
  at xdut.xblank.xdnn1 (the NAND's series nfet_01v8 in blk_gen); vdd_low_vdr_high 2.276 V, worst at
  xdut.xblank.xsep2 (the NOR's series pfet_01v8_hvt). For comparison, the sign-off corner fast_hot
  gives 2.147 V (`signoff sim signoff/buck_hold.toml dvdt --corner fast_hot --samples 0`). Glitch
  and blocking hold at all three.
- **Static VDDH current past 2 uA at both fast hot crossings**: 2.172 uA at fast_hot_low_supply and
  2.576 uA at fast_passives_high. The sign-off corner fast_hot misses it too, at 2.573 uA
  (`signoff sim signoff/buck_hold.toml static --corner fast_hot --samples 0`), so this is not
  new to the crossings. slow_hot gives 0.088 uA.
- **No delay figure at VIN 3.0** (vdd_high_vdr_low, vdd_low_vdr_high). The post's rig check stops
  the run: `post delay: rig out of its window: VX undershoots to -0.99 V, past 30% of 3.0 V`. The
  delay deck forces VX to -1.0 V for its dead-time case whatever VIN is, and the check bounds the
  undershoot at 30% of VIN, -0.9 V at VIN 3.0, so the bench cannot pass its own check below
  VIN 3.33 V. Calling the post's delay_figures by hand on the same raw files, past the rig check
  (not a row), gave tpd_ns 2.545 and tpd_deadtime_ns 1.185 at vdd_high_vdr_low (the worst edge
  is the falling one after the 3 ns pulse), and 1.970 and 1.035 at vdd_low_vdr_high; no turn-on
  at -0.99 V was lost.
- **No startup figure at vdd_low_vdr_high.** Both cases with VDD first and IBIAS present that
  have slow ramps stop. The 2 us ramp: `doAnalyses: TRAN:  Timestep too small; time = 1.68936e-06,
  timestep = 2.5e-21: trouble with node "xdut.v2b"` (V2B, the RST pair's drain in hs_core). The
  1 ms ramp: `doAnalyses: TRAN:  Timestep too small; time = 0.000905124, timestep = 1.25e-18:
  trouble with node "m.xdut.xblank.xkb.msky130_fd_pr__pfet_01v8_lvt#drain"` (KBDRAIN in blk_gen).
  The other ten cases give 0.0192 at most. The deck still prints out_max_frac = 0.0192, which
  leaves the two stopped cases out; signoff voids the run on the ngspice error, so no figure
  stands.
- The unit check took the cold leakage at slow_passives_low (0.0011 uA) for a figure printed in A;
  the static bench here lists ivddh_ua under as_printed. The post prints uA, and
  signoff/buck_hold.toml judges the same figure with the check on.

Not run: the current, dvdt200 and restart benches, and mismatch samples at the crossings.

## Since these runs

The runs above were made before four later changes: the stack nodes and the hold latch in blk_gen
were given capacitors and longer devices (stress and static current), the overshoot check now
judges only the windows after edges (so the deadtime bench passes its rig check at VIN 3.0 V), the
dead-time turn-ons moved to a deadtime bench of their own, and the floating core is now simulated
from its drawn and extracted layout. The crossings have not been run again since, so the misses
above are listed in signoff/pending until they are.
