# buck-hold datasheet

buck-hold is a high-side level shifter, hard IP in SKY130, for the integrated synchronous buck
converter of a power-management chip. It carries the PWM command IN from the 1.8 V control domain
(VDD, VSS) to OUT in the bootstrapped floating gate-drive domain (VDDH, VX), and it holds OUT while
the switching node VX slews at +50 V/ns and -20 V/ns. Each edge of IN becomes a current pulse in
one of two thick-oxide input devices, and 1.8 V mirrors in a deep n-well copy it onto a floating
latch. Each side pushes its own latch node up and pulls the other down, so the common-mode current
C_P1·dv/dt that a VX edge draws from both input drains cancels. The copies are blocked altogether
(BLK) while OUT is high and on every positive VX edge that a capacitive sensor sees. A turn-off
command is seen by a differential detector and held in a floating latch, which resets the output
latch directly, whatever BLK, and ends BLK. OUT low or a later turn-on command ends the hold, so
the last command wins. The floating core (hs_core) is drawn and extracted; the
other blocks are schematics with estimated wire loads.

## Block diagram

```
 control domain (VSS..VDD)                 |  floating domain (VX..VDDH), deep n-well at VDDH
                                           |
 IN ──> pulse_gen ── SET ──> M1A ── V2A ───┼──> P0A diode ─┬─ P1A ─[MBA, gate BLK]──> VOA (push up)
        (starved delay,  RST ──> M1B ── V2B┼──> P0B diode  └─ P2A ─[MCA]─> NMOS mirror ─> VOB (pull down,
         NOR interlock,        │           |    (side B the same, crossed)                 MZA holds it off in BLK)
         power-up reset)       SA/SB       |    D1A/D1B: VX ─>|─ V2A/V2B      R1: V2A/V2B to VDDH
                               │           |    latch VOA/VOB (starved), XRA: power-up reset of VOA
 IBIAS ──> bias_mirror ── 300 uA sinks     |    blk_gen: BLK while OUT is high, until a RST is held;
           └─ NSTV (starving bias)         |             BLK on a sensed positive VX edge (SENSE: 20 fF to VSS);
                                           |             RST detector (V2B copy against V2A copy) sets the held
                                           |             RST, which resets VOA/VOB directly; cleared by OUT low or
                                           |             a later SET; power-up hold until the first OUT high
                                           |    decap: 11 pF stacked MIM, damped by 39 pF with 5 Ohm
                                           |    out_buf: VOA ──> OUT ──> gate driver's first stage
```

## Pins

The subcircuit is `buck_hold` in cells/buck_hold.spice, with its ports in this order.

| pin | domain | direction | description |
|---|---|---|---|
| IN | VDD | input | PWM command, CMOS 1.8 V; high turns the high-side switch on |
| VDD | VDD | supply | control supply, 1.62-1.98 V |
| VSS | VDD | supply | ground and p-substrate |
| IBIAS | VDD | input | 10 uA reference current, sunk by the IP from a source on VDD |
| VDDH | floating | supply | bootstrap rail, VDR = VDDH - VX |
| VX | floating | supply | switching node, the floating domain's ground |
| OUT | floating | output | VX..VDDH, drives the gate driver's first stage |

## Operating conditions

| parameter | min | max | unit | note |
|---|---|---|---|---|
| VDD | 1.62 | 1.98 | V | |
| VDR = VDDH - VX | 1.62 | 1.98 | V | held by the bootstrap, within 3% between edges on every bench |
| bootstrap loop inductance | | 1 | nH | bootstrap capacitor's ESL and its bond wires; the rig runs at 1 nH |
| VIN (converter input) | 3.0 | 5.5 | V | |
| VX, switching | 0 | VIN | V | |
| IN high time | 0.8 | | ns | shorter highs may be swallowed: OUT stayed low after a 0.55 ns high at slow_cold and a 0.38 ns high at tt (short_pulse); every carried high fell within 3 ns |
| IN low time | 0.4 | | ns | the shortest tested: every low of 0.4-1.4 ns is carried and the following turn-on comes within 2.60 ns at tt, slow_cold and fast_hot (short_pulse) and at every crossing (doc/crossings.md) |
| VX, dead time (low side's body diode) | -1.0 | 0 | V | the body diode sets it; the turn-on misses 3 ns at slow_cold, and a high that ends there before the converter's edge can lose its turn-off, see Delay against VX |
| temperature | -40 | 125 | C | |
| IBIAS | 10 | 10 | uA | a tolerance of +-10% is not yet covered (design review R25) |
| positive VX edge | | 50 | V/ns | rated; the state is held to 200 V/ns, but stress passes 2.2 V above 100 V/ns at fast_hot |
| negative VX edge | | 20 | V/ns | |
| converter's positive edge after OUT rises | 0.55 | | ns | BLK's lead is under 0.3 ns below it at slow_cold |
| OUT load | | | | the gate driver's first stage: 1.8 V inverter, Wp 4 um, Wn 2 um, L 0.15 um |

## How the figures were made

The nominal figures come from the rerun of `make datasheet` on 2026-12-24, on the design of
commit e548f27 (the starved delay that tracks IBIAS), made with `make -o build/venv/bin/python
datasheet DATASHEET_CORES=5`. It runs
`signoff sim benches/datasheet.toml BENCH --corner CORNERS --samples 0 -j 5` for each bench into
build/datasheet/, extracts hs_core for C_P1 and the area, and draws the plots. The source is the
**extracted core**: hs_core drawn by layout/hs_core.tcl and extracted with capacitance only, and
the other blocks (pulse_gen, bias_mirror, blk_gen, out_buf, decap) on the schematic with their
estimated wire loads. The benches are those of the sign-off rows (benches/*.spice, with posts in
python/buckhold/datasheet.py that add figures) and three datasheet benches in benches/datasheet/.

Figures marked "signoff run" come from the whole `signoff run signoff/buck_hold.toml` of
2026-12-24 on the same circuit: the mismatch samples (30 fixed-seed samples a
corner of the dvdt, stress, blocking, startup, deadtime and static rows), the timing,
short_pulse and restart benches, all extracted.

| corner | process | temp | VDD | VDR | VIN | res, cap |
|---|---|---|---|---|---|---|
| tt | tt | 27 C | 1.80 V | 1.80 V | 5.0 V | typical |
| slow_cold | ss | -40 C | 1.62 V | 1.62 V | 5.5 V | high |
| fast_hot | ff | 125 C | 1.98 V | 1.98 V | 5.5 V | low |

In the tables, "typ" is tt and "min" and "max" are the extremes over the three corners, with the
corner in parentheses.

## Characteristics

### Propagation delay

IN at 50% of VDD to OUT - VX at VDR/2, IN edges of 100 ps from a standard-cell inverter.

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| rising delay | VX = 0, converter still | 1.179 (fast_hot) | 1.461 | 1.981 (slow_cold) | ns | delay |
| falling delay | VX = 0, converter still | 1.438 (fast_hot) | 1.620 | 1.994 (slow_cold) | ns | delay |
| rising delay | VX = VIN, converter still | 0.914 (fast_hot) | 1.195 | 1.744 (slow_cold) | ns | delay |
| falling delay | VX = VIN, converter still | 1.134 (fast_hot) | 1.379 | 1.681 (slow_cold) | ns | delay |
| rising delay | 10 ns high, converter switching | 1.122 (fast_hot) | 1.355 | 1.948 (slow_cold) | ns | delay |
| falling delay | 10 ns high, converter switching | 1.134 (fast_hot) | 1.367 | 1.612 (slow_cold) | ns | delay |
| rising delay | 3 ns high, converter switching | 1.121 (fast_hot) | 1.366 | 1.980 (slow_cold) | ns | delay |
| falling delay | 3 ns high: the command arrives during the converter's edge | 1.100 (fast_hot) | 1.372 | 1.987 (slow_cold) | ns | delay |
| worst of the above | | 1.438 (fast_hot) | 1.620 | 1.994 (slow_cold) | ns | delay (tpd_ns) |

Every turn-off goes through the RST detector and the held RST, which resets the latch directly,
so falls are at most 0.26 ns slower than rises.

The converter's own timing (benches/timing.spice, run `timing`, signoff run) sweeps its delay d
from OUT to its edge (0.5, 1, 2, 3, 4.5, 6 and 9 ns, and no edge), highs of 1.5 to 10 ns, edges
of 5, 15, 50 and 200 V/ns (at a low VIN 40 V/ns a volt of VIN, what the rig's loop passes), and
turn-ons from VX at VOUT 1.2 and 3.3 V, as in discontinuous conduction. 45 more cases step the
high by 0.05 ns with d = 1.5, 1.75 and 2 ns, so that IN falls 1.3 to 2 ns before the edge at
slow_cold. IN and OUT edges are paired in order, and a missing or extra edge is an error.

| parameter | tt | slow_cold | fast_hot | unit | run |
|---|---|---|---|---|---|
| worst rising delay | 1.461 | 1.981 | 1.179 | ns | timing |
| worst falling delay | 1.912 | 2.289 | 1.684 | ns | timing (tpd_ns) |
| OUT glitch toward the wrong rail | 0.022 | 0.031 | 0.023 | VDR | timing |
| BLK's lead at d = 0.5 ns | 0.365 | **0.256** | 0.365 | ns | timing (blk_lead_ns) |
| BLK's width with no converter edge (7 ns high) | 6.82 | 6.23 | 6.97 | ns | timing (blk_width_ns) |
| BLK's end after IN falls, no converter edge | 1.47 | 1.77 | 1.38 | ns | timing (blk_end_ns) |
| stress, edges up to 50 V/ns | 2.090 | 1.964 | 2.199 | V | timing (stress_v) |
| stress, the 200 V/ns case | 2.159 | 2.027 | **2.341** | V | timing (stress_beyond_v) |

The slowest fall at slow_cold is a 1.45 ns high with the converter's edge 1.5 ns after OUT
(2.289 ns). The function bench (run `function`) sends 10 MHz commands at 10, 50 and 90% duty and one 3 ns pulse,
with the converter following OUT: no output edge is missed or added at tt, slow_cold or fast_hot
(errors 0 at each).

### Short highs and lows

The short-pulse bench (benches/short_pulse.spice, run `short_pulse`, signoff run) sends lows of
0.4-1.4 ns between two 25 ns highs, and highs of 0.4-1.4 ns between long lows, with the
converter following OUT. Widths are IN's at 50%. A short pulse is carried (OUT follows it and
returns) or swallowed (OUT never leaves its level); settle is the time from the end of the short
pulse until OUT is back at IN's level for good.

| parameter | tt | slow_cold | fast_hot | unit | run |
|---|---|---|---|---|---|
| long IN states ending with OUT on the wrong side | 0 | 0 | 0 | | short_pulse (wrong_ends) |
| lows of 0.43-1.46 ns | carried | carried | carried | | short_pulse |
| longest settle after a short low | 2.104 | 2.604 | 1.858 | ns | short_pulse (turn_on_ns) |
| highs swallowed | 0.38 | 0.35, 0.55 | none | ns | short_pulse |
| longest settle after a carried short high | 1.884 | 2.258 | 1.740 | ns | short_pulse (turn_off_ns) |

A held turn-off is ended by a later turn-on command, so the last command wins, and a short low
is carried as a short OUT low. The SET that follows a short low must outlast the held RST's
clear, so pulse_gen's Tp tracks IBIAS over temperature (1.3-1.9 ns). At every crossing every low
is carried too, the turn-on after it within 2.60 ns (slow_hot; doc/crossings.md).

### Delay against VX

VX is held at a level by a bench switch (moved there at 0.2 V/ns, with VDR charged at VX = 0 and
the bootstrap switch open), then IN rises and falls 30 ns later with the converter still. Below
about -0.75 V the pin is forced past the low side's body diode. Bench benches/datasheet/delay_vx.spice,
runs `delay_vx_dead` (`--at level_below=1.0,0.9,0.8,0.7,0.6,0.5`) and `delay_vx_vin`
(`--at level_share=0,1`), extracted core. Each level is read at the pin, so the forced levels
sit up to 16 mV above their targets.

| VX (V) | tt rise / fall (ns) | slow_cold rise / fall (ns) | fast_hot rise / fall (ns) |
|---|---|---|---|
| -1.0 | 2.073 / 2.931 | **lost** | 1.306 / 1.675 |
| -0.9 | 1.782 / 2.331 | **lost** | 1.274 / 1.608 |
| -0.8 | 1.650 / 2.033 | **lost** | 1.250 / 1.564 |
| -0.7 | 1.577 / 1.865 | **3.270** / **lost** | 1.232 / 1.531 |
| -0.6 | 1.535 / 1.769 | 2.664 / 2.755 | 1.218 / 1.507 |
| -0.5 | 1.508 / 1.713 | 2.446 / 2.358 | 1.206 / 1.489 |
| 0 | 1.461 / 1.621 | 1.981 / 1.995 | 1.179 / 1.439 |
| VIN | 1.283 / 1.401 | 1.733 / 1.702 | 0.960 / 1.134 |

"Lost" means that OUT never rose (and so never fell). The rising delay is within 3 ns down to
-1.0 V at tt and fast_hot, and down to **-0.6 V** at slow_cold. The falls with VX held below 0
are slower, since the RST detector's copies then have little V_SG, and a high that ends in dead
time, before the converter's edge, turns off with VX still there. At slow_cold such a turn-off
can be lost in operation too, so that OUT and the high side stay on until the next command: with
VX held at -0.7 V the RST (2.45 ns) ends before the detector's output has set the held RST,
which then falls back (pending, deadtime-turn-off).

![Delay against VX](datasheet_delay_vx.png)

The deadtime bench (the row deck benches/deadtime.spice, run `deadtime`) takes the turn-on with VX
on the body diode at 0.5 A of load current, and with the pin forced to -1.0 V:

| parameter | tt | slow_cold | fast_hot | unit | run |
|---|---|---|---|---|---|
| VX on the body diode at 0.5 A | -0.712 | -0.820 | -0.547 | V | deadtime |
| rising delay there | 1.464 | **lost** | 1.154 | ns | deadtime |
| rising delay, pin forced near -1.0 V | 1.829 (-0.990 V) | **lost** (-0.993 V) | 1.239 (-0.984 V) | ns | deadtime |
| rising delay on the body diode, 30 samples | 1.42-1.52 | **lost** | 1.13-1.93 | ns | signoff run |
| rising delay at -1.0 V, 30 samples | 1.77-1.90 | **lost** | 1.21-1.88 | ns | signoff run |

At slow_cold the body diode's own drop at 0.5 A (-0.82 V) is below the level where the turn-on
is carried, so a turn-on in dead time is lost there: the copies gated from V2A have at most
0.78 V of V_SG when VDDH sits 0.79 V above VSS. This is the open deadtime row of the sign-off
(signoff/pending).

### Held state and dv/dt

The dvdt bench applies, in sequence, +50 V/ns and -20 V/ns VX edges with IN held low and held
high, and the converter's own edges after IN changes. Glitch is the worst excursion of OUT toward
the wrong rail, as a share of VDR; stress is the largest voltage between any two terminals of any
1.8 V device. The positive rate was raised with `--at slew_rise=100e9,150e9` (run `dvdt_rates`)
and by the dvdt200 bench; the slope is measured at the pin, 20% to 80%.

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| glitch | +50 / -20 V/ns (pin 51.8-52.0 V/ns) | 0.020 (tt) | 0.020 | 0.028 (slow_cold) | VDR | dvdt |
| glitch | +100 / -20 V/ns (pin 107.8-108.4 V/ns) | 0.021 (tt) | 0.021 | 0.030 (slow_cold) | VDR | dvdt_rates |
| glitch | +150 / -20 V/ns (pin 159.6-161.3 V/ns) | 0.022 (tt) | 0.022 | 0.031 (slow_cold) | VDR | dvdt_rates |
| glitch | +200 / -20 V/ns (pin 197.0-203.6 V/ns) | 0.022 (tt) | 0.022 | 0.031 (slow_cold) | VDR | dvdt200 |
| latch droop | +50 / -20 V/ns | 0.102 (tt) | 0.102 | 0.124 (fast_hot) | VDR | dvdt |
| stress, 1.8 V devices | +50 / -20 V/ns | 1.816 (slow_cold) | 2.019 | **2.210** (fast_hot) | V | dvdt |
| stress, 1.8 V devices | +100 / -20 V/ns | 1.839 (slow_cold) | 2.022 | **2.210** (fast_hot) | V | dvdt_rates |
| stress, 1.8 V devices | +150 / -20 V/ns | 1.904 (slow_cold) | 2.093 | **2.279** (fast_hot) | V | dvdt_rates |
| stress, 1.8 V devices | +200 / -20 V/ns | 1.960 (slow_cold) | 2.149 | **2.341** (fast_hot) | V | dvdt200 |
| RST detector's excursion, no RST on | +50 / -20 V/ns | 0.045 (tt) | 0.045 | 0.069 (fast_hot) | VDR | dvdt |
| glitch, mismatch | +50 / -20 V/ns, 30 samples a corner, worst of each corner | 0.021 (tt) | 0.021 | 0.029 (slow_cold) | VDR | signoff run |
| latch droop, mismatch | +50 / -20 V/ns, 30 samples a corner, worst of each corner | 0.110 (slow_cold) | 0.116 | 0.237 (fast_hot) | VDR | signoff run |
| RST detector's excursion, mismatch | 30 samples a corner, worst of each corner | 0.046 (tt) | 0.046 | 0.101 (fast_hot) | VDR | signoff run |
| stress, mismatch | +50 / -20 V/ns, 30 samples a corner, worst of each corner | 1.820 (slow_cold) | 2.023 | **2.214** (fast_hot) | V | signoff run |

- Stress misses the 2.2 V limit at fast_hot: 2.210 V nominally and in 26 of the 30 fast_hot
  samples (up to 2.214 V, sample 30). The worst edge is the converter's falling edge 2 ns after a
  turn-off: V2B is still recovering from the RST, and VOB rises past VDDH across XNCA, whose gate
  sits 0.12 V below VX after BLK's fall. The stress row is open (signoff/pending; design notes,
  sixth and seventh rounds).
- The largest positive rate held, IN held high or low and at the converter's own edge: 200 V/ns,
  the highest tried, with the glitch at 0.031 VDR or less at every corner.
- The RST detector's excursion stays at or under 0.101 VDR, so no VX edge sets the held RST.
- C_P1 margin: `make cp1-margin` was not rerun on this design. On the former blk_gen and decap
  (commit 4c4bf38) stress passed 2.2 V at fast_hot with 30 fF added on each pair drain, about 3.5
  times the extracted C_P1 (open, cp1-margin-short).
- Model sweep: see doc/model.md.

![Held state against dv/dt](datasheet_dvdt.png)

### Blanking (BLK) at the converter's edge

BLK is taken high above VDR/2. It rises with OUT and stays high until a turn-off command is held
(the held turn-off resets the latch directly meanwhile), and it is also high from a sensed positive VX edge until shortly after the edge ends. Lead is
BLK's rise before the converter's positive VX edge leaves 10% of VIN. The dvdt row bench prints
the smaller of lead and lag as blk_margin_ns, held to at least 0.3 ns by the sign-off; the lag
after the edge now lasts until the turn-off (27-118 ns in the dvdt bench), so the lead sets it.

| parameter | min | typ | max | unit | run |
|---|---|---|---|---|---|
| BLK lead before the edge, d = 2 ns | 1.766 (slow_cold) | 1.883 | 1.883 (tt) | ns | dvdt |
| BLK margin, mismatch, 30 samples a corner | 1.726 (slow_cold) | | 1.888 (tt) | ns | signoff run |
| BLK margin at 100 V/ns | 1.760 (slow_cold) | 1.877 | 1.877 (tt) | ns | dvdt_rates |
| BLK margin at 200 V/ns | 1.758 (slow_cold) | 1.876 | 1.877 (fast_hot) | ns | dvdt200 |
| BLK lead at d = 0.5 ns | **0.256** (slow_cold) | 0.365 | 0.365 (fast_hot) | ns | timing, signoff run |

With no converter edge BLK ends on the held turn-off, 1.38-1.77 ns after IN falls (timing
bench). There is no timer. The converter's gate driver must bring the positive VX edge at least
0.55 ns after OUT rises, where BLK's lead reaches 0.3 ns at slow_cold; the rig uses 2 ns.

### Supply current

| parameter | conditions | typ | unit | run |
|---|---|---|---|---|
| I(VDD) + I(VDDH) | 10 MHz, 50% duty, VX switching, tt | 48.75 | uA | current (the row deck) |

The specification's limit is 150 uA at tt. The figure includes the 10 uA of IBIAS, and IN's own
driver is not counted. Against frequency and duty (bench benches/datasheet/current_sweep.spice,
run `current_sweep`, tt only), averaged over three periods after the first, VX switching with
every command:

| frequency | 10% duty | 50% duty | 90% duty |
|---|---|---|---|
| 1 MHz | 17.61 (3.12) | 17.61 (3.12) | 17.62 (3.13) |
| 5 MHz | 31.42 (15.59) | 31.46 (15.63) | 31.54 (15.70) |
| 10 MHz | 48.50 (30.99) | 48.75 (31.24) | 48.54 (31.03) |
| 20 MHz | 82.60 (61.79) | 83.29 (62.43) | 82.10 (61.19) |

I(VDD) + I(VDDH) in uA, with I(VDDH) alone in parentheses. The current is nearly independent of
duty: about 14.2 uA of static VDD current (IBIAS itself, the bias mirror and the pulse
generator) plus about 3.5 pC a switching period, 3.1 pC of it from VDDH. The slow_cold and
fast_hot corners were not run for this sweep.

![Supply current](datasheet_current.png)

Static current, IN held high and low with VX at 0 and at VIN, each state held for 2 us and read
over its last 0.5 us, the worst of the four states (run `static`, `--at temp=-40,27,85,125`). VDD's figure
includes the 10 uA of IBIAS.

| temp | VDDH tt | VDDH slow_cold | VDDH fast_hot | VDD tt | VDD slow_cold | VDD fast_hot |
|---|---|---|---|---|---|---|
| -40 C | 0.0013 | 0.0014 | 0.0014 | 14.16 | 13.89 | 14.97 |
| 27 C | 0.0021 | 0.0018 | 0.0206 | 14.15 | 14.50 | 15.04 |
| 85 C | 0.054 | 0.0072 | 0.392 | 14.24 | 15.45 | 15.83 |
| 125 C | 0.342 | 0.065 | **1.834** | 14.56 | 16.71 | 18.49 |

All in uA. The specification's limit is 2 uA from VDDH at 125 C. The table's figures are
nominal. In some mismatch samples at 125 C pulse_gen's power-up hold stays on, and VDDH then
draws the input pair's current while IN is low, 454-896 uA (tt sample 2, eight slow_cold
samples and fast_hot samples 2, 15, 20 and 27 of 30 a corner, signoff run); three more fast_hot
samples draw 2.04-2.18 uA from the copies' leakage. The static row is open (pending).

![Static current](datasheet_static.png)

### Start-up and ready time

OUT stays low while the supplies come up, IN low: the startup bench (benches/startup.spice, run
`startup`) ramps VDD and the bootstrap in both orders, with IBIAS present and absent, and gives
the highest (OUT - VX)/VDR until the first command. The four cases of one ramp time differ by
less than 0.0003.

| supply ramp | tt | slow_cold | fast_hot | unit | run |
|---|---|---|---|---|---|
| 100 ns | 0.0849 | 0.0960 | 0.0667 | VDR | startup |
| 2 us | 0.0625 | 0.0743 | 0.0396 | VDR | startup |
| 1 ms | 0.0240 | 0.0293 | 0.0106 | VDR | startup |
| worst, mismatch (30 samples a corner) | 0.089 | 0.102 | 0.071 | VDR | signoff run |

The specification's limit is 0.5 VDR. In the run before the direct reset, fast_hot sample 29
came up high on the 1 ms ramp with the bootstrap first and IBIAS present; it stays low now, and
its cause was not established.

Ready time. The ready bench (benches/datasheet/ready.spice, run `ready`) charges the bootstrap
first, ramps VDD over 100 ns and lets IBIAS arrive at 70% of that ramp and rise over 1 us, so
that VDD and IBIAS are both valid 1.08 us after the start. The first IN rise comes at an offset
from that moment, and IN falls 30 ns later.

| first IN rise, from VDD and IBIAS valid | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| -800 ns (IBIAS at 20%) | **lost** | **lost** | **lost** | ns |
| -700 ns | **9.581** | **27.6 late** | **4.286** | ns |
| -600 ns | 2.908 | **4.274** | 2.455 | ns |
| -500 ns | 2.365 | **3.449** | 2.139 | ns |
| -400 ns | 2.171 | **3.153** | 2.000 | ns |
| -300 ns (IBIAS at 70%) | 1.534 | **3.005** | 1.929 | ns |
| -200 ns | 1.466 | 2.376 | 1.887 | ns |
| 0 | 1.379 | 2.241 | 1.838 | ns |
| +200 ns | 1.372 | 2.224 | 1.123 | ns |

Rising delay of the first command. The IP is ready when VDD and IBIAS are both valid: the first
command is carried within 3 ns from 200 ns before that moment at every corner (from 300 ns at tt
and fast_hot; 3.005 ns at slow_cold there), when this 1 us rise has brought IBIAS to 80%. Earlier, while the bias settles, a command is slowed past 3 ns,
and at 20% of IBIAS it is lost at every corner: the power-up hold has not released (it waits for
about 4.3 uA, seen through a 100 ns filter). After a lost first command OUT stays low until the
next one.

![Ready time](datasheet_ready.png)

### Layout

The floating core hs_core (input pair, mirrors, blocking switches, clamps, latch) is drawn in
Magic by layout/hs_core.tcl from the kit's device generators. The other blocks have no layout; their deep n-well and the decap's plates are estimated in
cells/wire_loads.spice (blk_gen 170 fF and out_buf 45 fF to the substrate at 120 aF/um2, the
decap's eighteen metal 3 plates of about 30 x 30 um 290 fF on VX). The decap's stacked MIM units
would take about 130 x 125 um.

| parameter | value | unit | source |
|---|---|---|---|
| hs_core bounding box | 90.40 x 86.47 | um | GDS of `signoff extract signoff/hs_core.toml hs_core`, read by `python -m buckhold.layout area` |
| hs_core area | 7817 | um2 | the same |
| deep n-well | 84.34 x 69.34 | um | `make layout` log, not part of the rerun |
| C_P1 on V2A (to quiet nets) | 8.39 | fF | build/datasheet/cp1.txt (`python -m buckhold.layout cp1`) |
| C_P1 on V2B (to quiet nets) | 8.68 | fF | the same |
| C_P1 mismatch | 0.28 | fF | the same |
| all extracted capacitance on V2A / V2B | 36.24 / 35.52 | fF | the same |

C_P1 is the capacitance from each pair drain to nets that stay still while VX moves (VSS, SET,
RST, SA, SB), which a VX edge turns into noise current. DRC and LVS of the drawn core are checked
by `signoff run signoff/hs_core.toml` and were not rerun for this datasheet.

![hs_core layout](hs_core_layout.png)

The picture is drawn by `make picture`.

## Limits of use

- **Supplies and temperature.** VIN 3.0-5.5 V, VDD and VDR 1.62-1.98 V, -40 to 125 C. The
  figures above cover the three sign-off corners. The crossings of these ranges are run by `make
  crossings`, not by `make datasheet`; their figures and misses are in doc/crossings.md.
- **Bootstrap loop.** At most 1 nH between the bootstrap capacitor and the VDDH and VX pins; with
  the on-chip decap (11 pF, damped by 39 pF with 5 Ohm) VDR stays within 1.789-2.083 V through
  the dvdt bench's edges at fast_hot (nominal, run `dvdt`).
- **Dead time.** A turn-on command is carried within 3 ns at every corner only while VX is at or
  above **-0.6 V**. At slow_cold a command issued with the load current in the low side's body
  diode (VX -0.82 V at 0.5 A) is lost, and OUT stays low. At slow_cold a high that ends in dead
  time, before the converter's edge, can lose its turn-off, so that OUT stays high until the next
  command. Neither is met (signoff/pending, deadtime and deadtime-turn-off).
- **Converter timing.** The positive VX edge must come at least 0.55 ns after OUT rises.
- **IN low before VDD goes.** With VDD or IBIAS absent no pulse reaches the floating latch, so
  OUT keeps the state that it had for as long as the bootstrap holds VDR (design review R26). IN
  must therefore be taken low, and OUT must have fallen (3 ns), before VDD or IBIAS is removed.
  The restart bench (benches/restart.spice) starts with VDD absent, IN low and OUT held high by a
  charged bootstrap, and brings VDD back over 100 ns, 2 us and 1 ms with IBIAS rising over 1 us,
  100 us or 1 ms or arriving 20 us late: the power-up RST brings OUT back low in every case (OUT
  at the end at most 1.4e-7 VDR, fast_hot, signoff run).
- **Stress.** Every 1.8 V device must see at most 2.2 V between any two terminals. At fast_hot
  the design misses it by up to 14 mV at 50 V/ns (dvdt, mismatch) and by 0.14 V at 200 V/ns;
  the timing bench's edges up to 50 V/ns stay at 2.199 V. At tt and slow_cold the worst is
  2.16 V at 200 V/ns. Open (signoff/pending).
- **IN pulse widths.** IN highs of at least 0.8 ns and lows of at least 0.4 ns (Operating
  conditions).

## Not measured

- Model sweep: see doc/model.md. No figure here comes from the Verilog-A model.
- The supply current sweep was run at tt alone.
- The delay against VX was taken at the three corners' own VIN (5.0 and 5.5 V) only, not at VIN
  3.0 V.
- `make cp1-margin` was not rerun, and DRC and LVS were not run for this datasheet (they are in
  the CI run's `signoff run signoff/hs_core.toml`, SIGNOFF PASS).
- IBIAS at 9 and 11 uA, and a lost IBIAS while OUT is high, are not run (design review R25, R26).
- Noise and jitter are not given.
