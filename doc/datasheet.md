# buck-hold datasheet

buck-hold is a high-side level shifter, hard IP in SKY130, for the integrated synchronous buck
converter of a power-management chip. It carries the PWM command IN from the 1.8 V control domain
(VDD, VSS) to OUT in the bootstrapped floating gate-drive domain (VDDH, VX), and it holds OUT while
the switching node VX slews at +50 V/ns and -20 V/ns. Each edge of IN becomes a current pulse in
one of two thick-oxide input devices, and 1.8 V mirrors in a deep n-well copy it onto a floating
latch. Each side pushes its own latch node up and pulls the other down, so the common-mode current
C_P1·dv/dt that a VX edge draws from both input drains cancels. The copies are blocked altogether
(BLK) while OUT is high and on every positive VX edge that a capacitive sensor sees. A turn-off
command is seen by a differential detector and held in a floating latch until OUT falls; it ends
BLK, so it is carried whenever it comes. The floating core (hs_core) is drawn and extracted; the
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
                                           |             RST, cleared by OUT low; power-up hold until the first OUT high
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
| VX, dead time (low side's body diode) | -1.0 | 0 | V | the body diode sets it; the turn-on misses 3 ns at slow_cold, see Delay against VX |
| temperature | -40 | 125 | C | |
| IBIAS | 10 | 10 | uA | a tolerance of +-10% is not yet covered (design review R25) |
| positive VX edge | | 50 | V/ns | rated; the state is held to 200 V/ns, but stress passes 2.2 V above 100 V/ns at fast_hot |
| negative VX edge | | 20 | V/ns | |
| converter's positive edge after OUT rises | 0.55 | | ns | BLK's lead is under 0.3 ns below it at slow_cold |
| OUT load | | | | the gate driver's first stage: 1.8 V inverter, Wp 4 um, Wn 2 um, L 0.15 um |

## How the figures were made

The nominal figures come from the rerun of `make datasheet` on 2026-12-23, on the design of
commit aea0ac7, made with `make -o build/venv/bin/python datasheet DATASHEET_CORES=3`. It runs
`signoff sim benches/datasheet.toml BENCH --corner CORNERS --samples 0 -j 3` for each bench into
build/datasheet/, extracts hs_core for C_P1 and the area, and draws the plots. The source is the
**extracted core**: hs_core drawn by layout/hs_core.tcl and extracted with capacitance only, and
the other blocks (pulse_gen, bias_mirror, blk_gen, out_buf, decap) on the schematic with their
estimated wire loads. The benches are those of the sign-off rows (benches/*.spice, with posts in
python/buckhold/datasheet.py that add figures) and three datasheet benches in benches/datasheet/.

Figures marked "CI run" come from the whole `.ci/run` of 2026-12-23 on commit aea0ac7, the same
circuit: the mismatch samples (30 fixed-seed samples a corner of the dvdt, stress, blocking,
startup and deadtime rows), the timing bench and the restart bench, all extracted.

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
| rising delay | VX = 0, converter still | 1.149 (fast_hot) | 1.419 | 1.914 (slow_cold) | ns | delay |
| falling delay | VX = 0, converter still | 1.760 (fast_hot) | 2.025 | 2.629 (slow_cold) | ns | delay |
| rising delay | VX = VIN, converter still | 0.887 (fast_hot) | 1.157 | 1.678 (slow_cold) | ns | delay |
| falling delay | VX = VIN, converter still | 1.444 (fast_hot) | 1.776 | 2.298 (slow_cold) | ns | delay |
| rising delay | 10 ns high, converter switching | 1.093 (fast_hot) | 1.316 | 1.883 (slow_cold) | ns | delay |
| falling delay | 10 ns high, converter switching | 1.444 (fast_hot) | 1.765 | 2.241 (slow_cold) | ns | delay |
| rising delay | 3 ns high, converter switching | 1.093 (fast_hot) | 1.329 | 1.914 (slow_cold) | ns | delay |
| falling delay | 3 ns high: the command arrives during the converter's edge | 1.475 (fast_hot) | 1.824 | 2.722 (slow_cold) | ns | delay |
| worst of the above | | 1.760 (fast_hot) | 2.025 | 2.722 (slow_cold) | ns | delay (tpd_ns) |

Every turn-off goes through the RST detector and the held RST, since BLK is high whenever OUT is
high, so falls are 0.4-0.7 ns slower than rises.

The converter's own timing (benches/timing.spice, run `timing`, CI run) sweeps its delay d from
OUT to its edge (0.5, 1, 2, 3, 4.5, 6 and 9 ns, and no edge), highs of 1.5 to 10 ns, edges of 5,
15, 50 and 200 V/ns (at a low VIN 40 V/ns a volt of VIN, what the rig's loop passes), and
turn-ons from VX at VOUT 1.2 and 3.3 V, as in discontinuous conduction; IN and OUT edges are
paired in order, and a missing or extra edge is an error.

| parameter | tt | slow_cold | fast_hot | unit | run |
|---|---|---|---|---|---|
| worst rising delay | 1.419 | 1.914 | 1.149 | ns | timing |
| worst falling delay | 2.335 | **2.959** | 2.039 | ns | timing (tpd_ns) |
| OUT glitch toward the wrong rail | 0.022 | 0.031 | 0.022 | VDR | timing |
| BLK's lead at d = 0.5 ns | 0.371 | **0.271** | 0.375 | ns | timing (blk_lead_ns) |
| BLK's width with no converter edge (7 ns high) | 6.85 | 6.28 | 6.99 | ns | timing (blk_width_ns) |
| BLK's end after IN falls, no converter edge | 1.47 | 1.77 | 1.37 | ns | timing (blk_end_ns) |
| stress, edges up to 50 V/ns | 2.035 | 2.021 | **2.217** | V | timing (stress_v) |
| stress, the 200 V/ns case | 2.158 | 2.023 | **2.341** | V | timing (stress_beyond_v) |

The slowest fall at slow_cold is a 2 ns high with the converter's edge 3 ns after OUT. The
function bench (run `function`) sends 10 MHz commands at 10, 50 and 90% duty and one 3 ns pulse,
with the converter following OUT: no output edge is missed or added at tt, slow_cold or fast_hot
(errors 0 at each).

### Delay against VX

VX is held at a level by a bench switch (moved there at 0.2 V/ns, with VDR charged at VX = 0 and
the bootstrap switch open), then IN rises and falls 30 ns later with the converter still. Below
about -0.75 V the pin is forced past the low side's body diode. Bench benches/datasheet/delay_vx.spice,
runs `delay_vx_dead` (`--at level_below=1.0,0.9,0.8,0.7,0.6,0.5`) and `delay_vx_vin`
(`--at level_share=0,1`), extracted core. Each level is read at the pin, so the forced levels
sit up to 16 mV above their targets.

| VX (V) | tt rise / fall (ns) | slow_cold rise / fall (ns) | fast_hot rise / fall (ns) |
|---|---|---|---|
| -1.0 | 2.004 / 3.811 | **lost** | 1.272 / 2.024 |
| -0.9 | 1.729 / 2.838 | **lost** | 1.242 / 1.949 |
| -0.8 | 1.602 / 2.501 | **lost** | 1.219 / 1.898 |
| -0.7 | 1.533 / 2.312 | **3.142** / 6.766 | 1.201 / 1.862 |
| -0.6 | 1.492 / 2.200 | 2.557 / 3.564 | 1.187 / 1.837 |
| -0.5 | 1.466 / 2.132 | 2.350 / 3.095 | 1.175 / 1.817 |
| 0 | 1.420 / 2.027 | 1.914 / 2.631 | 1.149 / 1.762 |
| VIN | 1.242 / 1.795 | 1.667 / 2.318 | 0.932 / 1.445 |

"Lost" means that OUT never rose (and so never fell). The rising delay is within 3 ns down to
-1.0 V at tt and fast_hot, and down to **-0.6 V** at slow_cold. The falls with VX held below 0
are slower, since the RST detector's copies then have little V_SG, but in operation a turn-off
comes with the high side on and VX at VIN.

![Delay against VX](datasheet_delay_vx.png)

The deadtime bench (the row deck benches/deadtime.spice, run `deadtime`) takes the turn-on with VX
on the body diode at 0.5 A of load current, and with the pin forced to -1.0 V:

| parameter | tt | slow_cold | fast_hot | unit | run |
|---|---|---|---|---|---|
| VX on the body diode at 0.5 A | -0.712 | -0.820 | -0.547 | V | deadtime |
| rising delay there | 1.422 | **lost** | 1.126 | ns | deadtime |
| rising delay, pin forced near -1.0 V | 1.773 (-0.990 V) | **lost** (-0.993 V) | 1.207 (-0.984 V) | ns | deadtime |
| rising delay on the body diode, 30 samples | 1.39-1.91 | **lost** | 1.10-1.97 | ns | CI run |
| rising delay at -1.0 V, 30 samples | 1.73-2.13 | **lost** | 1.19-1.91 | ns | CI run |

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
| glitch | +100 / -20 V/ns (pin 107.9-108.4 V/ns) | 0.021 (tt) | 0.021 | 0.030 (slow_cold) | VDR | dvdt_rates |
| glitch | +150 / -20 V/ns (pin 159.6-161.2 V/ns) | 0.022 (tt) | 0.022 | 0.031 (slow_cold) | VDR | dvdt_rates |
| glitch | +200 / -20 V/ns (pin 196.8-203.7 V/ns) | 0.022 (tt) | 0.022 | 0.031 (slow_cold) | VDR | dvdt200 |
| latch droop | +50 / -20 V/ns | 0.095 (tt) | 0.095 | 0.126 (fast_hot) | VDR | dvdt |
| stress, 1.8 V devices | +50 / -20 V/ns | 1.806 (slow_cold) | 2.010 | **2.208** (fast_hot) | V | dvdt |
| stress, 1.8 V devices | +100 / -20 V/ns | 1.834 (slow_cold) | 2.022 | **2.208** (fast_hot) | V | dvdt_rates |
| stress, 1.8 V devices | +150 / -20 V/ns | 1.903 (slow_cold) | 2.093 | **2.279** (fast_hot) | V | dvdt_rates |
| stress, 1.8 V devices | +200 / -20 V/ns | 1.960 (slow_cold) | 2.149 | **2.341** (fast_hot) | V | dvdt200 |
| RST detector's excursion, no RST on | +50 / -20 V/ns | 0.045 (tt) | 0.045 | 0.069 (fast_hot) | VDR | dvdt |
| glitch, mismatch | +50 / -20 V/ns, 30 samples a corner, worst of each corner | 0.022 (tt) | 0.022 | 0.031 (slow_cold) | VDR | CI run |
| latch droop, mismatch | +50 / -20 V/ns, 30 samples a corner, worst of each corner | 0.118 (slow_cold) | 0.141 | 0.222 (fast_hot) | VDR | CI run |
| RST detector's excursion, mismatch | 30 samples a corner, worst of each corner | 0.071 (tt) | 0.071 | 0.104 (fast_hot) | VDR | CI run |
| stress, mismatch | +50 / -20 V/ns, 30 samples a corner, worst of each corner | 1.815 (slow_cold) | 2.018 | **2.212** (fast_hot) | V | CI run |

- Stress misses the 2.2 V limit at fast_hot: 2.208 V nominally and in 26 of the 30 fast_hot
  samples (up to 2.212 V, sample 15). The worst edge is the converter's falling edge 2 ns after a
  turn-off: V2B is still recovering from the RST, and as the edge lifts it the B copy's channel
  charge pushes VOB 0.14 V past VDDH through MBB. The stress row is open (signoff/pending; design
  notes, sixth round).
- The largest positive rate held, IN held high or low and at the converter's own edge: 200 V/ns,
  the highest tried, with the glitch at 0.031 VDR or less at every corner.
- The RST detector's excursion stays at or under 0.104 VDR, so no VX edge sets the held RST.
- C_P1 margin: `make cp1-margin` was not rerun on this design. On the former blk_gen and decap
  (commit 4c4bf38) stress passed 2.2 V at fast_hot with 30 fF added on each pair drain, about 3.5
  times the extracted C_P1 (open, cp1-margin-short).
- Model sweep: see doc/model.md.

![Held state against dv/dt](datasheet_dvdt.png)

### Blanking (BLK) at the converter's edge

BLK is taken high above VDR/2. It rises with OUT and stays high until a turn-off command is held,
and it is also high from a sensed positive VX edge until shortly after the edge ends. Lead is
BLK's rise before the converter's positive VX edge leaves 10% of VIN. The dvdt row bench prints
the smaller of lead and lag as blk_margin_ns, held to at least 0.3 ns by the sign-off; the lag
after the edge now lasts until the turn-off (27-118 ns in the dvdt bench), so the lead sets it.

| parameter | min | typ | max | unit | run |
|---|---|---|---|---|---|
| BLK lead before the edge, d = 2 ns | 1.761 (slow_cold) | 1.865 | 1.870 (fast_hot) | ns | dvdt |
| BLK margin, mismatch, 30 samples a corner | 1.719 (slow_cold) | | 1.884 (tt) | ns | CI run |
| BLK margin at 100 V/ns | 1.756 (slow_cold) | 1.859 | 1.859 (tt) | ns | dvdt_rates |
| BLK margin at 200 V/ns | 1.729 (slow_cold) | 1.874 | 1.879 (fast_hot) | ns | dvdt200 |
| BLK lead at d = 0.5 ns | **0.271** (slow_cold) | 0.371 | 0.375 (fast_hot) | ns | timing, CI run |

With no converter edge BLK ends on the held turn-off, 1.37-1.77 ns after IN falls (timing
bench). There is no timer. The converter's gate driver must bring the positive VX edge at least
0.55 ns after OUT rises, where BLK's lead reaches 0.3 ns at slow_cold; the rig uses 2 ns.

### Supply current

| parameter | conditions | typ | unit | run |
|---|---|---|---|---|
| I(VDD) + I(VDDH) | 10 MHz, 50% duty, VX switching, tt | 49.75 | uA | current (the row deck) |

The specification's limit is 150 uA at tt. The figure includes the 10 uA of IBIAS, and IN's own
driver is not counted. Against frequency and duty (bench benches/datasheet/current_sweep.spice,
run `current_sweep`, tt only), averaged over three periods after the first, VX switching with
every command:

| frequency | 10% duty | 50% duty | 90% duty |
|---|---|---|---|
| 1 MHz | 17.70 (3.21) | 17.71 (3.22) | 17.71 (3.22) |
| 5 MHz | 31.91 (16.07) | 31.95 (16.11) | 31.99 (16.14) |
| 10 MHz | 49.53 (32.01) | 49.74 (32.21) | 49.54 (32.00) |
| 20 MHz | 85.02 (64.22) | 85.40 (64.48) | 84.79 (63.93) |

I(VDD) + I(VDDH) in uA, with I(VDDH) alone in parentheses. The current is nearly independent of
duty: about 14.2 uA of static VDD current (IBIAS itself, the bias mirror and the pulse
generator) plus about 3.5 pC a switching period, 3.2 pC of it from VDDH. The slow_cold and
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
| 125 C | 0.342 | 0.065 | **1.833** | 14.56 | 16.71 | 18.49 |

All in uA. The specification's limit is 2 uA from VDDH at 125 C.

![Static current](datasheet_static.png)

### Start-up and ready time

OUT stays low while the supplies come up, IN low: the startup bench (benches/startup.spice, run
`startup`) ramps VDD and the bootstrap in both orders, with IBIAS present and absent, and gives
the highest (OUT - VX)/VDR until the first command. The four cases of one ramp time differ by
less than 0.0003.

| supply ramp | tt | slow_cold | fast_hot | unit | run |
|---|---|---|---|---|---|
| 100 ns | 0.0849 | 0.0959 | 0.0683 | VDR | startup |
| 2 us | 0.0625 | 0.0743 | 0.0407 | VDR | startup |
| 1 ms | 0.0239 | 0.0293 | 0.0104 | VDR | startup |
| worst, mismatch (30 samples a corner) | 0.087 | 0.099 | **1.000** (sample 29) | VDR | CI run |

The specification's limit is 0.5 VDR. In fast_hot sample 29 OUT comes up high on the 1 ms
ramp with the bootstrap first and IBIAS present (the startup row is open, signoff/pending); the
other 29 samples stay at or under 0.072 VDR.

Ready time. The ready bench (benches/datasheet/ready.spice, run `ready`) charges the bootstrap
first, ramps VDD over 100 ns and lets IBIAS arrive at 70% of that ramp and rise over 1 us, so
that VDD and IBIAS are both valid 1.08 us after the start. The first IN rise comes at an offset
from that moment, and IN falls 30 ns later.

| first IN rise, from VDD and IBIAS valid | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| -800 ns (IBIAS at 20%) | **lost** | **lost** | **lost** | ns |
| -700 ns | **17.7 late** | **26.9 late** | **4.060** | ns |
| -600 ns | **3.192** | **4.143** | 2.391 | ns |
| -500 ns | 2.517 | **3.345** | 2.092 | ns |
| -400 ns | 2.298 | **3.057** | 1.957 | ns |
| -300 ns (IBIAS at 70%) | 1.592 | 2.912 | 1.888 | ns |
| -200 ns | 1.520 | 2.293 | 1.847 | ns |
| 0 | 1.428 | 2.159 | 1.797 | ns |
| +200 ns | 1.421 | 2.142 | 1.095 | ns |

Rising delay of the first command. The IP is ready when VDD and IBIAS are both valid: the first
command is carried within 3 ns from 300 ns before that moment at every corner, when this 1 us
rise has brought IBIAS to 70%. Earlier, while the bias settles, a command is slowed past 3 ns,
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
  the dvdt bench's edges at fast_hot (nominal, `signoff sim`).
- **Dead time.** A turn-on command is carried within 3 ns at every corner only while VX is at or
  above **-0.6 V**. At slow_cold a command issued with the load current in the low side's body
  diode (VX -0.82 V at 0.5 A) is lost, and OUT stays low. This is not met (signoff/pending).
- **Converter timing.** The positive VX edge must come at least 0.55 ns after OUT rises.
- **IN low before VDD goes.** With VDD or IBIAS absent no pulse reaches the floating latch, so
  OUT keeps the state that it had for as long as the bootstrap holds VDR (design review R26). IN
  must therefore be taken low, and OUT must have fallen (3 ns), before VDD or IBIAS is removed.
  The restart bench (benches/restart.spice) starts with VDD absent, IN low and OUT held high by a
  charged bootstrap, and brings VDD back over 100 ns, 2 us and 1 ms with IBIAS rising over 1 us,
  100 us or 1 ms or arriving 20 us late: the power-up RST brings OUT back low in every case (OUT
  at the end at most 1.2e-7 VDR, fast_hot, CI run).
- **Stress.** Every 1.8 V device must see at most 2.2 V between any two terminals. At fast_hot
  the design misses it by up to 12 mV at 50 V/ns (dvdt, mismatch) and by 17 mV in the timing
  bench, and by 0.14 V at 200 V/ns; at tt and slow_cold the worst is 2.16 V at 200 V/ns. Open
  (signoff/pending).

## Not measured

- Model sweep: see doc/model.md. No figure here comes from the Verilog-A model.
- The supply current sweep was run at tt alone.
- The delay against VX was taken at the three corners' own VIN (5.0 and 5.5 V) only, not at VIN
  3.0 V.
- `make cp1-margin` was not rerun, and DRC and LVS were not run for this datasheet (they are in
  the CI run's `signoff run signoff/hs_core.toml`, SIGNOFF PASS).
- IBIAS at 9 and 11 uA, and a lost IBIAS while OUT is high, are not run (design review R25, R26).
- Noise and jitter are not given.
