# Planted faults

Two circuit faults are listed as [[fault]] in signoff/buck_hold.toml, beside the layout fault of
signoff/hs_core.toml (tests/faults/pair_drain_swapped.patch, caught by LVS). Each patch is applied
by signoff to a copy of the project. Figures are from nominal runs (`--samples 0`) of 2026-12-23,
with the extracted hs_core and the other blocks as schematics (buffer_pull_down_long on the
former blk_gen, not rerun but in the sign-off's faults check): `signoff sim
signoff/buck_hold.toml BENCH --corner C --samples 0`, on the project and on a patched copy.

## buffer_pull_down_long

The slip: Xna2 in out_buf, the NMOS that pulls OUT down, is drawn at l 1.5 instead of l 0.15, a
length off by a decade. OUT falls about ten times slower, and the longer gate also slows the first
stage. The buffer delay, one of the figures that the behavioural model is fitted to, moves from
150 to 267 ps rising and from 150 to 453 ps falling (out_buf_tb, tt, plain ngspice).

The delay row catches it: delay.tpd_ns is 3.50 ns at slow_cold against the limit of 3.0 ns
(fall 3.50, rise 2.10 ns), where the project gives 2.93 ns (fall 2.93, rise 1.90 ns). At tt it
is 2.20 against 1.71 ns, at fast_hot 1.81 against 1.33 ns. `signoff run signoff/buck_hold.toml
--only faults` gives the same 3.4965 ns at slow_cold for the patched copy
(build/signoff/buck_hold/faults/buffer_pull_down_long/run).

The fault moves the model's fit. The model bench on a patched copy at tt (`signoff sim
signoff/buck_hold.toml model --corner tt --samples 0`, run of 2026-12-23) fits t_buffer_fall
0.645 ns and t_buffer_rise 0.439 ns, against 0.264 and 0.263 ns on the project, and its model
row still gives 7.49%: the model carries the slower buffer into its own delay, so it predicts
the delay row's failure.

## held_rst_gate_swapped

The slip: XHV in blk_gen, the thick NMOS that pulls V2B down while a RST is held, has HELDB on
its gate instead of HELD, one net name. While no RST is held it pulls V2B towards VX, a static
path from VDDH through P0B.

The static row catches it: static.ivddh_ua at 125 C is 173.3 uA at tt against the limit of 2 uA,
where the project gives 0.342 uA (static, tt, nominal, on the project and on a patched copy).
It replaces timer_reset_gate_swapped, whose timer left blk_gen with the held RST.

## Candidates not kept

- The SET-side sink of bias_mirror at w 5 instead of w 50 cuts Isig tenfold, but then no SET
  flips the latch: the delay bench finds no OUT edge at all at tt and gives no value, which is
  no catch.
- The SENSE clamp diode in blk_gen drawn the wrong way round stops ngspice in the static bench
  (time step too small as VX rises, tt), so that row gives no value either.
- The BLK pull-up XBDP1 drawn as a standard-Vt PMOS adds only 0.6 uA at fast_hot (static 2.41 uA)
  and 0.06 uA at tt: caught, by a thin margin.
