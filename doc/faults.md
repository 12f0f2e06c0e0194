# Planted faults

Two circuit faults are listed as [[fault]] in signoff/buck_hold.toml, beside the layout fault of
signoff/hs_core.toml (tests/faults/pair_drain_swapped.patch, caught by LVS). Each patch is applied
by signoff to a copy of the project. Figures are from runs of 2026-12-24 with the extracted
hs_core and the other blocks as schematics: `signoff sim signoff/buck_hold.toml BENCH --corner C`
on the project and on a patched copy, and the faults check of the whole `signoff run
signoff/buck_hold.toml`.

## buffer_pull_up_long

The slip: Xpa1 in out_buf, the first stage's PMOS, is drawn at l 1.5 instead of l 0.15, a
length off by a decade. The node that turns on OUT's pull-down rises about ten times slower,
and the longer gate loads VOA. The buffer's falling delay, one of the figures that the
behavioural model is fitted to, moves from 0.193 to 0.933 ns at tt, and the rising one from
0.267 to 0.321 ns (model bench on a patched copy, tt).

The delay row catches it: delay.tpd_ns is 3.45 ns at slow_cold against the limit of 3.0 ns
(fall 3.45, rise 2.13 ns), where the project gives 1.99 ns. At tt it is 2.37 against 1.62 ns,
at fast_hot 1.98 against 1.44 ns. The faults check of the `signoff run` gives 3.4584 ns at
slow_cold for the patched copy on the design with the tracking starved delay (3.4524 ns before it) (build/signoff/buck_hold/faults/buffer_pull_up_long/run.log).
The model row on the patched copy gives 1.15% at tt: the model carries the slower buffer into
its own delay, so it predicts the delay row's failure.

It replaces buffer_pull_down_long (Xna2 at l 1.5). Once the held RST reset the latch directly,
that slip left the delay row met, so it could catch nothing.

## held_rst_gate_swapped

The slip: XHV in blk_gen, the thick NMOS that pulls V2B down while a RST is held, has HELDB on
its gate instead of HELD, one net name. While no RST is held it pulls V2B towards VX, a static
path from VDDH through P0B.

The nominal static run shows it: static.ivddh_ua at 125 C is 173.3 uA at tt against the limit
of 2 uA, where the project gives 0.342 uA (`--samples 0 --at temp=125`, tt, on the project and
on a patched copy).
It replaces timer_reset_gate_swapped, whose timer left blk_gen with the held RST.

Since the static row runs 30 samples a corner, it fails without the fault in the samples where
pulse_gen's power-up hold stays on, so the faults check cannot judge this fault: it stands in
signoff/pending (buck_hold:faults:held_rst_gate_swapped) until the static row is met.

## Candidates not kept

- The SET-side sink of bias_mirror at w 5 instead of w 50 cuts Isig tenfold, but then no SET
  flips the latch: the delay bench finds no OUT edge at all at tt and gives no value, which is
  no catch.
- The SENSE clamp diode in blk_gen drawn the wrong way round stops ngspice in the static bench
  (time step too small as VX rises, tt), so that row gives no value either.
- The BLK pull-up XBDP1 drawn as a standard-Vt PMOS adds only 0.6 uA at fast_hot (static 2.41 uA)
  and 0.06 uA at tt: caught, by a thin margin.
- For the buffer, after the direct reset: Xpa2 (OUT's pull-up) at l 0.5 gives 2.57 ns at
  slow_cold, not caught; Xpa2 at w 0.42 loses a turn-on at slow_cold, so the delay bench gives no
  value; Xna2 at l 1.5 gives 2.52 ns, not caught.
- The bias reference at l 10 instead of l 1 is caught by the current row (446 uA at tt), but it
  moves NSTV so far that the model bench's pulse generator run gives no value.
