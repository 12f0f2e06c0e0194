# Verilog-A model

model/buck_hold.va is a behavioural model of the whole shifter, written as a continuous
bistable with no events, so that OpenVAF compiles it (`make model` writes
build/model/buck_hold.osdi) and ngspice loads it with `pre_osdi`. It runs the long sweeps that
the transistors cannot run in CI, and the model bench holds its delay to the transistors' at
every corner.

## How it works

The latch is two nodes, VOA and VOB, each a capacitance c_latch to VX driven by the other
node through a tanh inverter (at most i_latch, gain set by v_latch). Each side has a copy
current, copy_ratio times its pair current. Side A's copy pushes VOA up and pulls VOB down, and
side B's does the reverse, so a current that is equal on both sides cancels on each node.

The pair current of side A is i_signal while SET is on, plus C_P1A times the rising slope of
VDDH, plus its share of the NOISE pin's current. Side B is the same with RST and C_P1B. Only
the mismatch of C_P1A and C_P1B (and copy_mismatch) reaches the latch.

The helpers are first-order states with smooth thresholds:
- SET and RST: a command state follows IN after t_set or t_rst; each edge has its own timer
  that resets fast on the other edge, so each pulse lasts t_pulse_set or t_pulse_rst.
- Held RST: a RST that comes while OUT is high is held until OUT falls or a SET comes, as
  blk_gen holds it, so the RST copies keep their current after the pulse has ended. The held RST
  drives the latch whatever the blanking, as blk_gen's direct reset does.
- Mirror turn-on: the copy reaches full current t_mirror_set or t_mirror_rst after its pulse;
  t_mirror_rst takes in the RST detector and BLK's release.
- Blanking: BLK is high while OUT is high until a RST is held, and from a rising VX edge (a
  slope above edge_slew) until t_blank_lag after it ends, whatever OUT. The BLK pin adds to it,
  and `blanking=0` leaves the pin alone.
- Output: OUT follows VOA through VDR/2 after t_buffer_rise or t_buffer_fall, through r_out
  to VDDH or VX.
- Floating supply: c_decap, and c_snubber with r_snubber, from VDDH to VX.

| port | meaning |
|---|---|
| IN, VDD, VSS | command and control supply |
| VDDH, VX | floating supply |
| OUT | output, VX..VDDH |
| BLK | blocks the copies while above VDR/2 (referred to VX) |
| NOISE | common-mode noise current in, sunk through r_noise to VSS |
| VOA, VOB | the latch nodes, for .ic and probes |

## Parameters from block runs

The model bench (`signoff sim signoff/buck_hold.toml model --corner C`) runs the block decks in
benches/model/ at the corner, with the corner's header and the netlist that signoff gives it
(the extracted hs_core):
- pulse_gen.spice: the pulse generator driven by a kit inverter, into the drawn pair, gives
  t_set, t_rst and both pulse widths.
- core.spice: hs_core, blk_gen, out_buf, bias_mirror and the decoupling on the bench board,
  with SET and RST from bench sources, gives i_signal, the flip times, the buffer delays,
  t_blank_lag and the flip after BLK ends (a RST that arrives inside BLK, as in the delay bench's
  3 ns high).
- decap.spice: an .ac of the decoupling cell gives c_decap, c_snubber and r_snubber.
- The netlist itself gives C_P1A and C_P1B (hs_core's capacitors from V2A or V2B to quiet nets)
  and c_latch (the mean wiring capacitance of VOA and VOB).

Then copy_ratio is fitted (Brent's method, in model runs of model_flip.spice) so that the
model's flip after BLK ends equals the core's, and the mirror delays are what remains of the
core's flip from a fresh pulse. The bench stops with an error if a block run fails, the fit does
not bracket or converge, or the fitted model misses the core's flips by more than 2%.

Fitted at each corner in the whole `signoff run signoff/buck_hold.toml` of 2026-12-24, on the
design with the tracking starved delay (extracted hs_core, other blocks schematic):

| parameter | unit | tt | slow_cold | fast_hot | from |
|---|---|---|---|---|---|
| t_set | ns | 0.255 | 0.397 | 0.199 | pulse_gen.spice |
| t_rst | ns | 0.197 | 0.314 | 0.151 | pulse_gen.spice |
| t_pulse_set | ns | 1.602 | 2.170 | 1.278 | pulse_gen.spice |
| t_pulse_rst | ns | 1.726 | 2.345 | 1.383 | pulse_gen.spice |
| i_signal | uA | 395.1 | 398.2 | 390.0 | core.spice |
| c_p1a, c_p1b | fF | 8.39, 8.68 | 8.39, 8.68 | 8.39, 8.68 | netlist |
| c_latch | fF | 19.9 | 19.9 | 19.9 | netlist |
| copy_ratio | | 0.789 | 1.997 | 1.870 | fit |
| t_mirror_set | ns | 0.867 | 1.238 | 0.729 | fit |
| t_mirror_rst | ns | 1.173 | 1.343 | 1.119 | fit |
| t_buffer_rise | ns | 0.267 | 0.529 | 0.215 | core.spice |
| t_buffer_fall | ns | 0.193 | 0.284 | 0.154 | core.spice |
| t_blank_lag | ns | 0.619 | 0.512 | 0.676 | core.spice |
| c_decap | pF | 12.7 | 14.2 | 11.2 | decap.spice |
| c_snubber | pF | 44.4 | 49.8 | 39.2 | decap.spice |
| r_snubber | Ohm | 4.85 | 5.29 | 4.63 | decap.spice |

i_latch (10 uA), v_latch (0.1 V), edge_slew (15 V/ns, as blk_gen's edge sense), r_out (100 Ohm)
and copy_mismatch (0) are set, not fitted. copy_ratio was 0.09-0.15 before the direct reset: the
core's flip after BLK ends now comes from the direct reset as well as the copies, and the fit
gives the model's copies that strength, so the model's copies are stronger than the circuit's
against common-mode noise too. The extraction is capacitance only and does not
change with the corner, so C_P1 and c_latch are the same at all three.

## Delay against the transistors

The model bench then runs the delay bench's IN edges and board (the lines of
benches/delay.spice, taken from it at run time) on the model and on the whole shifter, and
measures both with the delay bench's own figures. delay_err_pct is the worse of the rising and
falling errors. From the whole `signoff run signoff/buck_hold.toml` of 2026-12-24 on the design
with the tracking starved delay, nominal:

| corner | model rise / fall (ns) | transistors rise / fall (ns) | error rise / fall | delay_err_pct |
|---|---|---|---|---|
| tt | 1.458 / 1.638 | 1.460 / 1.620 | 0.2% / 1.1% | 1.09 |
| slow_cold | 2.169 / 1.964 | 1.981 / 1.994 | 9.5% / 1.5% | 9.49 |
| fast_hot | 1.177 / 1.453 | 1.179 / 1.438 | 0.1% / 1.0% | 1.02 |

The worse fall is the one after the 3 ns high, where the RST is held. The model's
rise at slow_cold is slow by the sum of its block delays, which exceeds the whole shifter's by
0.2 ns (the bench's ideal SET edge against the pulse generator's own).

Before the held RST the model timed BLK from OUT with a fitted t_blank; once blk_gen ended BLK
on the RST, that model missed every RST flip at fast_hot ("the fitted model does not flip within
its pulse"), since the core's RST flip now takes in the detector (1.45 ns against a 1.40 ns
pulse). The model row's figures in the README come from the final `.ci/run`.

## Sweeps

The sweeps and the noise comparison below were run on the former model and blanking (the
timer, no held RST) and were not rerun on this one; their figures describe that model.

Both are make targets outside CI. They fit the model at each corner with the model bench
(build/model-fit/), run only the model, and write build/model-dvdt.txt and build/model-duty.txt.
Every figure here comes from the model.

`make model-dvdt`: VX edges of 1 to 5000 V/ns from 0 to VIN and back (VDDH ideal on VX), with
IN held low, held high, and at the converter's own edges (2 ns after OUT, from the model's
delay). "With BLK" holds the BLK pin high over each held edge and keeps the model's own
blanking; "without" has neither.

| corner | flips | OUT glitch (VDR) | latch droop with BLK (VDR) | latch droop without BLK (VDR) |
|---|---|---|---|---|
| tt | 0 in 24 runs | below 1e-13 | 0.002 | 0.027 |
| slow_cold | 0 in 24 runs | below 1e-13 | 9.4e-06 | 0.028 |
| fast_hot | 0 in 24 runs | below 1e-13 | 0.002 | 0.028 |

Each run has six edges, and each corner has 24 runs (twelve slews, with and without BLK). With
BLK the largest droop is at the converter's edge at 1 V/ns: a slope under edge_slew is no edge to
the model, so its BLK ends on the timer while VX still moves. Without BLK the droop grows with
the slew and saturates above about 100 V/ns: the charge left on a latch node is copy_ratio times
the C_P1 mismatch (0.28 fF) times VIN, whatever the slew once the edge is shorter than the
latch's own recovery, and the model's mirror never runs out
of headroom. The model therefore holds at any slew, while the transistors' limit comes from what
the model leaves out (P0's V_SG and the V2 nodes' own dynamics at high dv/dt), so the model says
nothing about the 200 V/ns stretch row.

`make model-duty`: 20 periods at 10 MHz at each duty, with the converter following OUT on the
bench board; edges lost and extra against IN, with no stretch rule.

Of 40 commanded edges at each duty (runs of 2026-12-23):

| duty (%) | tt lost / extra | slow_cold lost / extra | fast_hot lost / extra |
|---|---|---|---|
| 1 | 20 / 0 | 40 / 0 | 20 / 0 |
| 2 | 20 / 0 | 20 / 0 | 20 / 0 |
| 5 | 0 / 0 | 0 / 0 | 0 / 0 |
| 10 | 0 / 0 | 0 / 0 | 0 / 0 |
| 20 | 0 / 0 | 0 / 0 | 0 / 0 |
| 30 | 0 / 0 | 0 / 0 | 0 / 0 |
| 50 | 0 / 0 | 0 / 0 | 0 / 0 |
| 70 | 0 / 0 | 0 / 0 | 0 / 0 |
| 80 | 0 / 0 | 0 / 0 | 0 / 0 |
| 90 | 0 / 0 | 0 / 0 | 0 / 0 |
| 95 | 0 / 0 | 0 / 0 | 0 / 0 |
| 98 | 0 / 0 | 38 / 0 | 0 / 0 |
| 99 | 0 / 0 (board check out) | 38 / 0 | 0 / 0 (board check out) |

At 99% the low lasts 1 ns, so the converter's falling VX edge is cut short by the next rise, and
the board's slope check (the delay bench's, reused) fails at tt and fast_hot, where the model
still follows every edge.

The losses come from what the model leaves out. After a 1 or 2 ns high the RST starts before
OUT has risen, so the model's BLK, which rises with OUT, blocks it until after the converter's
edge, by which time the RST is over, and OUT stays high (one lost edge a period). At slow_cold a
1 ns high is too short to flip the latch at all, and the SET of a 1 or 2 ns low cuts the RST
short before the mirror has turned on (t_mirror_rst is 1.42 ns there). The pulse generator of
the transistors stretches short highs and lows, and blk_gen ends BLK on a RST that comes alone;
the model has neither.

## Common-mode noise current against the transistors

`make model-noise` (outside CI) fits the model at tt with the model bench and runs
python/buckhold/model_noise.py, which writes build/model-noise.txt. Both benches hold the
latch: IN rises at 5 ns and either stays high or falls at 20 ns, so the power-up hold is
released and BLK has ended long before the pulse at 35 ns; no VX edge comes. The pulse is a
trapezoid of 0.1 ns edges and a 1 ns top, drawn from the pair drains as C_P1 draws it on a
rising VDDH.

- benches/model/noise_transistors.spice: the extracted hs_core with the schematic pulse_gen,
  bias_mirror, blk_gen, out_buf, decap and wire loads, on the bench board of
  benches/lib/rig.spice with the converter stand-in off (VX stays at 0, the bootstrap holds
  VDDH). Bench current sources draw the pulse from V2A and V2B.
- benches/model/noise_model.spice: the fitted model on fixed supplies (VX at 0, VDDH at VDR),
  the pulse into its NOISE pin. The pin's current goes to each side as its share of C_P1, so
  the model has no way to take the same current on both sides other than equal c_p1a and
  c_p1b. It has no drain pins either: a differential case sets the other side's C_P1 to zero,
  which gives the driven side twice the pin's current, and drives the pin with half.

Each case scans 8 amplitudes from 10 uA to 20 mA (C_P1 of 10 fF at 2000 V/ns), evenly in
log, stops at the first that flips, and then bisects 8 times below it (0.5%). It is judged
twice: OUT crossing VDR/2 at any time after the pulse begins (what the driver's first stage
sees), and OUT still flipped at the end, 15 ns after the pulse (the latch kept the flip).
Cases: "equal" is the same current from both drains; "C_P1" shares it as the extraction's
C_P1A and C_P1B (8.39, 8.68 fF); "copy plus/minus" is the model with equal shares and
copy_mismatch at +-0.0331, the extraction's (C_P1B - C_P1A) / mean; "differential" is one
drain alone, V2A against a held low and V2B against a held high.

Run of 2026-12-23 (`make model-noise`, tt, nominal; extracted hs_core, other blocks
schematic), thresholds in uA, ratio model / transistors:

| case | held | OUT crosses VDR/2: model / transistors | ratio | latch stays flipped: model / transistors | ratio |
|---|---|---|---|---|---|
| equal, copy_mismatch 0 | low | above 20000 / 659 | - | above 20000 / above 20000 | - |
| equal, copy_mismatch +0.033 | low | above 20000 / 659 | - | above 20000 / above 20000 | - |
| equal, copy_mismatch -0.033 | low | 7030 / 659 | 10.7 | 7030 / above 20000 | - |
| C_P1 shares | low | above 20000 / 721 | - | above 20000 / above 20000 | - |
| differential, V2A | low | 246 / 156 | 1.58 | 246 / 162 | 1.52 |
| equal, copy_mismatch 0 | high | above 20000 / above 20000 | - | above 20000 / above 20000 | - |
| equal, copy_mismatch +0.033 | high | 7030 / above 20000 | - | 7030 / above 20000 | - |
| equal, copy_mismatch -0.033 | high | above 20000 / above 20000 | - | above 20000 / above 20000 | - |
| C_P1 shares | high | 7030 / 6597 | 1.07 | 7030 / above 20000 | - |
| differential, V2B | high | 246 / 164 | 1.50 | 246 / 164 | 1.50 |

The model and the transistors disagree by more than 20% in most cases; they agree only
where neither flips up to 20 mA, and once by chance (C_P1 shares, held high, crossing:
different causes, below).

- Common mode, held low: the transistors' OUT crosses VDR/2 at 659 uA a drain (721 uA with
  C_P1 shares), the C_P1 current of a VDDH edge of about 77 V/ns, while the model holds to
  20 mA. The transistors' copies lose their current near the rail they push into: with VOA
  at VX the cross pull-down NCB has no drain voltage while P1A still pushes VOA up, and with
  VOB at VDDH the push P1B through MBB has no room while NCA pulls VOB down. So a current on
  both sides squeezes both latch nodes toward the middle, where the starved latch does not
  hold: at 700 uA VOA rises to 0.9 V, out_buf's threshold, and VOB falls to 1.1 V. OUT rises, blk_gen's BLK follows it and cuts
  the copies, and the latch falls back to low: at 20 mA OUT reaches 0.98 VDR and still ends
  low. The model's copies keep full current to within v_comply (50 mV) of each rail and its
  buffer switches at VDR/2, so with equal shares its common-mode current cancels on each
  node at any amplitude, which is the review's concern.
- Common mode, held high: the same squeeze moves VOA down only to about 1.0 V, above
  out_buf's threshold; OUT dips by 0.39 VDR at 20 mA with equal currents, and crosses at
  6.6 mA with C_P1 shares, where V2A and V2B are clamped by D1A and D1B (V_SG of P0 2.7 V).
  The model flips there at 7.0 mA only through the mismatch of its shares: its copies grow
  with the pair current without limit, so 3.3% of the current beats i_latch once the
  charge it leaves on c_latch in 1 ns reaches half of VDR. The transistors' copies saturate
  at P0's clamped V_SG, equal on both sides, so their latch never keeps a flip up to 20 mA.
- Mismatch: the model flips at 7.0 mA whichever state its +-3.3% copy_mismatch attacks;
  the nominal transistors have no mismatch of their own, and currents forced in the C_P1
  ratio do not flip them.
- Differential: both flip at a much lower amplitude, the transistors at 156-164 uA, the
  model at 246 uA (ratio 1.50-1.58). The model's threshold is set by i_latch (10 uA, set,
  not fitted) against copy_ratio, which is fitted to the flip at the full pair current of
  395 uA; the transistors' latch is starved to a few uA and their copy ratio is higher at
  low current. Between 156 and 162 uA on V2A the transistors' OUT rises fully and returns
  low: BLK, raised by OUT, cuts the copy before the latch has kept the flip.

The model therefore says nothing about common-mode current near the latch's rails, and its
differential threshold is 1.5 times the transistors'. In the whole shifter a VDDH edge that
carries such a current is a VX edge, which blk_gen senses above about 15 V/ns and blanks,
so the dvdt rows are not these cases; a common-mode current that comes without a sensed VX
edge is not blanked, and the transistors' OUT crosses at 659 uA a drain with IN held low.
