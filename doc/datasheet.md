# buck-hold datasheet

buck-hold is a high-side level shifter, hard IP in SKY130, for the integrated synchronous buck
converter of a power-management chip. It carries the PWM command IN from the 1.8 V control domain
(VDD, VSS) to OUT in the bootstrapped floating gate-drive domain (VDDH, VX), and it holds OUT while
the switching node VX slews at +50 V/ns and -20 V/ns. Each edge of IN becomes a current pulse in
one of two thick-oxide input devices, and 1.8 V mirrors in a deep n-well copy it onto a floating
latch. Each side pushes its own latch node up and pulls the other down, so the common-mode current
C_P1·dv/dt that a VX edge draws from both input drains cancels. Around the converter's own turn-on
edge the copies are blocked altogether: BLK rises from OUT before the edge and falls once the edge
has been sensed to end, on a lone turn-off command, or after about 6 ns. The floating core
(hs_core) is drawn and extracted; the other blocks are schematics with estimated wire loads.

## Block diagram

```
 control domain (VSS..VDD)                 |  floating domain (VX..VDDH), deep n-well at VDDH
                                           |
 IN ──> pulse_gen ── SET ──> M1A ── V2A ───┼──> P0A diode ─┬─ P1A ─[MBA, gate BLK]──> VOA (push up)
        (starved delay,  RST ──> M1B ── V2B┼──> P0B diode  └─ P2A ─[MCA]─> NMOS mirror ─> VOB (pull down,
         NOR interlock,        │           |    (side B the same, crossed)                 MZA holds it off in BLK)
         power-up reset)       SA/SB       |    D1A/D1B: VX ─>|─ V2A/V2B      R1: V2A/V2B to VDDH
                               │           |    latch VOA/VOB (starved), XRA: power-up reset of VOA
 IBIAS ──> bias_mirror ── 300 uA sinks     |    blk_gen: BLK from OUT; ends on the sensed end of the VX edge
           └─ NSTV (starving bias)         |             (SENSE: 20 fF to VSS, 5 kOhm), on a lone RST, or at 6 ns;
                                           |             power-up hold until the first OUT high
                                           |    decap 5.6 pF with a damped RC across VDDH-VX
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
| VIN (converter input) | 3.0 | 5.5 | V | |
| VX, switching | 0 | VIN | V | |
| VX, dead time (low side's body diode) | -0.6 | 0 | V | turn-on within 3 ns at every corner, see Delay against VX |
| temperature | -40 | 125 | C | |
| IBIAS | 10 | 10 | uA | absent IBIAS leaves OUT low |
| positive VX edge | | 50 | V/ns | rated; the state is held to 200 V/ns, but stress passes 2.2 V above 50 V/ns at fast_hot (2.212-2.312 V) |
| negative VX edge | | 20 | V/ns | |
| OUT load | | | | the gate driver's first stage: 1.8 V inverter, Wp 4 um, Wn 2 um, L 0.15 um |

## How the figures were made

Every figure below comes from the rerun of `make datasheet` on 2026-12-23, on the design of
commit 4c4bf38, made with `make -o build/venv/bin/python datasheet DATASHEET_CORES=6` (`-o`
keeps make from rebuilding the venv). It runs `signoff sim benches/datasheet.toml BENCH --corner
CORNERS --samples 0 -j 6` for each bench, function included, into build/datasheet/, extracts
hs_core for C_P1 and the area, and draws the plots. The source is the **extracted core**: hs_core
drawn by layout/hs_core.tcl and extracted with capacitance only, and the other blocks (pulse_gen,
bias_mirror, blk_gen, out_buf, decap) on the schematic with their estimated wire loads. The runs
are nominal (no mismatch). The benches are those of the sign-off rows (benches/*.spice, with
posts in python/buckhold/datasheet.py that add figures) and four datasheet benches in
benches/datasheet/.

A few figures were not made by the rerun, and each is marked where it is quoted: the mismatch
figures (the whole `.ci/run` of 2026-12-23 on commit bf15a47, whose circuit is that of 4c4bf38),
`make cp1-margin` and the restart bench (`signoff sim signoff/buck_hold.toml restart --corner C
--samples 0`), both run on 4c4bf38, and the blk_gen review's cases (nominal decks outside the
sign-off, doc/design_review.rst R17 to R22).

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
| rising delay | VX = 0, converter still | 1.137 (fast_hot) | 1.403 | 1.906 (slow_cold) | ns | delay |
| falling delay | VX = 0, converter still | 1.248 (fast_hot) | 1.585 | 2.225 (slow_cold) | ns | delay |
| rising delay | VX = VIN, converter still | 0.881 (fast_hot) | 1.144 | 1.672 (slow_cold) | ns | delay |
| falling delay | VX = VIN, converter still | 1.041 (fast_hot) | 1.403 | 1.971 (slow_cold) | ns | delay |
| rising delay | 10 ns high, converter switching | 1.082 (fast_hot) | 1.302 | 1.871 (slow_cold) | ns | delay |
| falling delay | 10 ns high, converter switching | 0.981 (fast_hot) | 1.356 | 1.910 (slow_cold) | ns | delay |
| rising delay | 3 ns high, converter switching | 1.082 (fast_hot) | 1.310 | 1.899 (slow_cold) | ns | delay |
| falling delay | 3 ns high: the command arrives during BLK | 1.311 (fast_hot) | 1.721 | 2.899 (slow_cold) | ns | delay |
| worst of the above | | 1.311 (fast_hot) | 1.721 | 2.899 (slow_cold) | ns | delay (tpd_ns) |

A turn-off command that arrives while BLK is high is carried, not lost, in the delay bench's case:
in the 3 ns high the RST pulse meets the converter's rising edge 2 ns after OUT, BLK ends on the
sensed end of that edge, and OUT falls 2.90 ns after IN at slow_cold. This is the slowest edge of
the bench and sets its delay. It does not hold for every converter: the review of blk_gen
(doc/design_review.rst, R17) found the fall 3.3-7.3 ns late at slow_cold for highs of 1.5-2.5 ns
when the converter's edge comes 2-4 ns after OUT, 3.7-5.5 ns with no converter edge, and
3.5-4.2 ns with edges of 5-15 V/ns (nominal review decks outside the sign-off, not rerun here).
Until blk_gen latches a RST seen during BLK, a turn-off within 3 ns is given only for highs of
3 ns or more, a converter edge 2 ns after OUT and edges of 50 V/ns.

The function bench (the row deck benches/function.spice, run `function`) sends 10 MHz commands at
10, 50 and 90% duty and one 3 ns pulse, with the converter following OUT: no output edge is
missed or added at tt, slow_cold or fast_hot (errors 0 at each).

### Delay against VX

VX is held at a level by a bench switch (moved there at 0.2 V/ns, with VDR charged at VX = 0 and
the bootstrap switch open), then IN rises and falls 30 ns later with the converter still. Below
about -0.75 V the pin is forced past the low side's body diode. Bench benches/datasheet/delay_vx.spice,
runs `delay_vx_dead` (`--at level_below=1.0,0.9,0.8,0.7,0.6,0.5`) and `delay_vx_vin`
(`--at level_share=0,1`), extracted core. Each level is read at the pin, so the forced levels
sit up to 16 mV above their targets.

| VX (V) | tt rise / fall (ns) | slow_cold rise / fall (ns) | fast_hot rise / fall (ns) |
|---|---|---|---|
| -1.0 | 1.991 / 2.151 | **lost** | 1.260 / 1.388 |
| -0.9 | 1.715 / 1.898 | **lost** | 1.230 / 1.357 |
| -0.8 | 1.588 / 1.771 | **lost** | 1.208 / 1.336 |
| -0.7 | 1.519 / 1.700 | **3.137** / 2.979 | 1.190 / 1.317 |
| -0.6 | 1.477 / 1.658 | 2.549 / 2.563 | 1.174 / 1.303 |
| -0.5 | 1.452 / 1.630 | 2.343 / 2.394 | 1.164 / 1.292 |
| 0 | 1.404 / 1.581 | 1.906 / 2.213 | 1.137 / 1.265 |
| VIN | 1.232 / 1.409 | 1.667 / 1.971 | 0.926 / 1.056 |

"Lost" means that OUT never rose (and so never fell). The highest VX at which a turn-on is lost
or slower than 3 ns sets the dead-time floor: **-0.6 V**, from slow_cold. tt and fast_hot carry
every level down to -1.0 V within 3 ns.

![Delay against VX](datasheet_delay_vx.png)

The deadtime bench (the row deck benches/deadtime.spice, run `deadtime`) takes the turn-on with VX
on the body diode at 0.5 A of load current, and with the pin forced to -1.0 V:

| parameter | tt | slow_cold | fast_hot | unit | run |
|---|---|---|---|---|---|
| VX on the body diode at 0.5 A | -0.714 | -0.834 | -0.563 | V | deadtime |
| rising delay there | 1.411 | **lost** | 1.114 | ns | deadtime |
| rising delay, pin forced near -1.0 V | 1.755 (-0.990 V) | **lost** (-0.993 V) | 1.196 (-0.984 V) | ns | deadtime |

At slow_cold the body diode's own drop at 0.5 A (-0.83 V) is below the floor, so a turn-on in
dead time is lost there. This is the open deadtime row of the sign-off (signoff/pending).

### Held state and dv/dt

The dvdt bench applies, in sequence, +50 V/ns and -20 V/ns VX edges with IN held low and held
high, and the converter's own edges after IN changes. Glitch is the worst excursion of OUT toward
the wrong rail, as a share of VDR; stress is the largest voltage between any two terminals of any
1.8 V device. The positive rate was raised with `--at slew_rise=100e9,150e9` (run `dvdt_rates`)
and by the dvdt200 bench (whose sequence leaves out the first command); the slope is measured at
the pin, 20% to 80%.

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| glitch | +50 / -20 V/ns (pin 51.8-52.0 V/ns) | 0.074 (tt) | 0.074 | 0.100 (slow_cold) | VDR | dvdt |
| glitch | +100 / -20 V/ns (pin 108.0-108.5 V/ns) | 0.081 (tt) | 0.081 | 0.109 (slow_cold) | VDR | dvdt_rates |
| glitch | +150 / -20 V/ns (pin 159.8-161.8 V/ns) | 0.082 (tt) | 0.082 | 0.111 (slow_cold) | VDR | dvdt_rates |
| glitch | +200 / -20 V/ns (pin 198.4-204.9 V/ns) | 0.083 (tt) | 0.083 | 0.111 (slow_cold) | VDR | dvdt200 |
| latch droop | +50 / -20 V/ns | 0.153 (slow_cold) | 0.177 | 0.178 (fast_hot) | VDR | dvdt |
| stress, 1.8 V devices | +50 / -20 V/ns | 1.839 (slow_cold) | 1.997 | 2.196 (fast_hot) | V | dvdt |
| stress, 1.8 V devices | +100 / -20 V/ns | 1.863 (slow_cold) | 2.039 | **2.212** (fast_hot) | V | dvdt_rates |
| stress, 1.8 V devices | +150 / -20 V/ns | 1.886 (slow_cold) | 2.074 | **2.254** (fast_hot) | V | dvdt_rates |
| stress, 1.8 V devices | +200 / -20 V/ns | 1.934 (slow_cold) | 2.122 | **2.312** (fast_hot) | V | dvdt200 |
| glitch, mismatch | +50 / -20 V/ns, 30 samples a corner | 0.069 (tt) | | 0.105 (slow_cold) | VDR | CI run |
| latch droop, mismatch | +50 / -20 V/ns, 30 samples a corner | 0.151 (slow_cold) | | 0.281 (fast_hot) | VDR | CI run |
| stress, mismatch | +50 / -20 V/ns, 30 samples a corner | 1.827 (slow_cold) | | **2.209** (fast_hot) | V | CI run |

- The mismatch rows marked "CI run" come from the dvdt row's 30 fixed-seed samples at each
  corner (extracted core) in the whole `.ci/run` of 2026-12-23 on commit bf15a47 (the same
  circuit as 4c4bf38), read from each sample's post log. In 5 of the 30 fast_hot samples the
  stress passed 2.2 V (2.202 to 2.209 V, worst in sample 12, at XSDN2 or XDNN1 in blk_gen),
  against 2.196 V in the nominal run. The stress row of the sign-off judges the nominal run
  alone; the samples' excess is open (stress-mismatch).
- The largest positive rate held, IN held high or low and at the converter's own edge: 200 V/ns,
  the highest tried, with the glitch at 0.112 VDR or less and BLK's margin at 0.358 ns or more at
  every corner.
- The rating is 50 V/ns, because at fast_hot the stress passes the 2.2 V limit on 1.8 V devices
  above it: 2.212 V at 100 V/ns, 2.254 V at 150 V/ns and 2.312 V at 200 V/ns, all in blk_gen
  (XSDN2, the second inverter of SEEN's delay to the DONE gate, at 100 V/ns; XSBP1, a series
  pull-up of the edge-seen NOR latch, above). At 50 V/ns the worst device is XSDN2 too (2.196 V,
  fast_hot), 4 mV under the limit.
- C_P1 margin: `make cp1-margin` (the dvdt bench with 0, 30, 60, 120 and 240 fF added on each
  pair drain, nominal, the three corners, run on 2026-12-23 on commit 4c4bf38). Stress binds
  first: at fast_hot it passes 2.2 V with 30 fF added (2.266 V; 2.535 V at 60 fF), so the margin
  is about 3.5 times the extracted C_P1 of 8.7 fF, against the ten aimed at (open, cp1-margin-short).
  The glitch stays at or under 0.107 VDR up to 60 fF at every corner; with 120 fF OUT flips at
  slow_cold (0.98 VDR) and glitches 0.47 VDR at fast_hot; the fast_hot 240 fF run's post failed
  (no figure). At tt stress passes 2.2 V between 60 fF (2.047 V) and 120 fF (2.375 V).
- Model sweep: see doc/model.md.

![Held state against dv/dt](datasheet_dvdt.png)

### Blanking (BLK) at the converter's edge

BLK is taken high above VDR/2. Lead is BLK's rise before the converter's positive VX edge leaves
10% of VIN; lag is its fall after the edge passes 90%. Run `dvdt` (+50 V/ns); the dvdt row bench
prints the smaller of the two as blk_margin_ns, held to at least 0.3 ns by the sign-off.

| parameter | min | typ | max | unit | run |
|---|---|---|---|---|---|
| BLK lead before the edge, shortest | 1.684 (slow_cold) | 1.810 | 1.831 (fast_hot) | ns | dvdt |
| BLK lag after the edge, shortest | 0.401 (fast_hot) | 0.452 | 0.639 (slow_cold) | ns | dvdt |
| BLK lag after the edge, longest | 0.413 (fast_hot) | 0.457 | 0.642 (slow_cold) | ns | dvdt |
| BLK margin | 0.401 (fast_hot) | 0.452 | 0.639 (slow_cold) | ns | dvdt |
| BLK margin, mismatch, 30 samples a corner | 0.370 (fast_hot, sample 29) | | 0.657 (slow_cold) | ns | CI run |
| BLK margin at 100 V/ns | 0.382 (fast_hot) | 0.426 | 0.639 (slow_cold) | ns | dvdt_rates |
| BLK margin at 150 V/ns | 0.358 (fast_hot) | 0.427 | 0.639 (slow_cold) | ns | dvdt_rates |
| BLK margin at 200 V/ns | 0.377 (fast_hot) | 0.442 | 0.647 (slow_cold) | ns | dvdt200 |

Lead and lag are taken at each of the converter's own positive edges in the run. The margin is set
by the lag at every corner and rate.

With no VX edge, BLK ends on its timer after OUT rises, or on a turn-off command that comes
alone. The review decks measured the timed width at 4.4 ns (fast_hot), 5.9 ns (tt) and 9.3 ns
(slow_cold), nominal; no sign-off bench prints it (R20). The review also found a converter edge
4.3-4.6 ns after OUT meeting the timer's end at fast_hot with stress at 2.31 V (R18), and BLK's
lead falling to 0.18 ns at slow_cold for an edge 0.5 ns after OUT (R19). The converter's gate
driver should therefore bring the positive VX edge between about 0.7 ns and 4 ns after OUT rises;
the rig uses 2 ns. These are open (signoff/pending).

### Supply current

| parameter | conditions | typ | unit | run |
|---|---|---|---|---|
| I(VDD) + I(VDDH) | 10 MHz, 50% duty, VX switching, tt | 52.68 | uA | current (the row deck) |

The specification's limit is 150 uA at tt. The figure includes the 10 uA of IBIAS, and IN's own
driver is not counted. Against frequency and duty (bench benches/datasheet/current_sweep.spice,
run `current_sweep`, tt only), averaged over three periods after the first, VX switching with
every command:

| frequency | 10% duty | 50% duty | 90% duty |
|---|---|---|---|
| 1 MHz | 18.00 (3.51) | 18.01 (3.52) | 18.02 (3.53) |
| 5 MHz | 33.22 (17.38) | 33.42 (17.58) | 33.39 (17.54) |
| 10 MHz | 51.33 (33.80) | 52.67 (35.13) | 52.78 (35.24) |
| 20 MHz | 86.66 (65.84) | 90.57 (69.66) | 92.37 (71.41) |

I(VDD) + I(VDDH) in uA, with I(VDDH) alone in parentheses. The current is nearly independent of
duty: about 14.2 uA of static VDD current (IBIAS itself, the bias mirror and the pulse
generator) plus about 3.8 pC a switching period, 3.5 pC of it from VDDH. The slow_cold and fast_hot
corners were not run for this sweep.

![Supply current](datasheet_current.png)

Static current, IN held high and low with VX at 0 and at VIN, each state held for 2 us and read
over its last 0.5 us, the worst of the four states (run `static`, `--at temp=-40,27,85,125`). VDD's figure
includes the 10 uA of IBIAS.

| temp | VDDH tt | VDDH slow_cold | VDDH fast_hot | VDD tt | VDD slow_cold | VDD fast_hot |
|---|---|---|---|---|---|---|
| -40 C | 0.0012 | 0.0013 | 0.0012 | 14.16 | 13.89 | 14.97 |
| 27 C | 0.0022 | 0.0017 | 0.0163 | 14.15 | 14.50 | 15.04 |
| 85 C | 0.054 | 0.0077 | 0.389 | 14.24 | 15.45 | 15.83 |
| 125 C | 0.340 | 0.065 | **1.814** | 14.56 | 16.71 | 18.49 |

All in uA. The specification's limit is 2 uA from VDDH at 125 C.

![Static current](datasheet_static.png)

### Start-up and ready time

OUT stays low while the supplies come up, IN low: the startup bench (benches/startup.spice, run
`startup`) ramps VDD and the bootstrap in both orders, with IBIAS present and absent, and gives
the highest (OUT - VX)/VDR until the first command. The four cases of one ramp time differ by
less than 0.0001.

| supply ramp | tt | slow_cold | fast_hot | unit | run |
|---|---|---|---|---|---|
| 100 ns | 0.0225 | 0.0287 | 0.0168 | VDR | startup |
| 2 us | 0.0142 | 0.0183 | 0.0097 | VDR | startup |
| 1 ms | 0.0078 | 0.0109 | 0.0050 | VDR | startup |
| worst, mismatch (30 samples a corner) | 0.0142 (fast_hot) | 0.0229 (tt) | 0.0293 (slow_cold) | VDR | CI run |

The specification's limit is 0.5 VDR.

Ready time. The ready bench (benches/datasheet/ready.spice, run `ready`) charges the bootstrap
first, ramps VDD over 100 ns and lets IBIAS arrive at 70% of that ramp and rise over 1 us, so
that VDD and IBIAS are both valid 1.08 us after the start. The first IN rise comes at an offset
from that moment, and IN falls 30 ns later.

| first IN rise, from VDD and IBIAS valid | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| -800 ns (IBIAS at 20%) | **lost** | **lost** | **lost** | ns |
| -700 ns | **17.7 late** | **26.9 late** | **3.893** | ns |
| -600 ns | **3.106** | **4.066** | 2.313 | ns |
| -500 ns | 2.453 | **3.294** | 2.026 | ns |
| -400 ns | 2.240 | **3.014** | 1.900 | ns |
| -300 ns (IBIAS at 70%) | 1.569 | 2.871 | 1.835 | ns |
| -200 ns | 1.501 | 2.277 | 1.798 | ns |
| 0 | 1.411 | 2.150 | 1.753 | ns |
| +200 ns | 1.404 | 2.135 | 1.084 | ns |

Rising delay of the first command. The IP is ready when VDD and IBIAS are both valid: the first
command is carried within 3 ns from 300 ns before that moment at every corner, when this 1 us
rise has brought IBIAS to 70%. Earlier, while the bias settles, a command is slowed past 3 ns
(IBIAS at 60% or less at slow_cold, 40% or less at tt, 30% at fast_hot). At 30% of IBIAS the
first command is carried only 17.7 ns (tt) or 26.9 ns (slow_cold) late, and at 20% it is lost at
every corner: the power-up hold has not released (it waits for about 4.3 uA, seen through a
100 ns filter). After a lost first command OUT stays low until the next one. The IN fall 30 ns
later took up to 8.79 ns (slow_cold, after the late turn-on at -700 ns) and at most 2.94 ns from
-600 ns on.

![Ready time](datasheet_ready.png)

### Layout

The floating core hs_core (input pair, mirrors, blocking switches, clamps, latch) is drawn in
Magic by layout/hs_core.tcl from the kit's device generators. The other blocks have no layout.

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
  figures above cover the three sign-off corners. The crossings of these ranges (process,
  temperature and supplies from different extremes) are run by `make crossings`, not by `make
  datasheet`; their figures and misses are in doc/crossings.md and are not quoted here.
- **Dead time.** A turn-on command is carried within 3 ns at every corner only while VX is at or
  above **-0.6 V**. At slow_cold a command issued with the load current in the low side's body
  diode (VX -0.83 V at 0.5 A) is lost, and OUT stays low. The controller must raise IN before
  VX falls below -0.6 V, that is while the low side still conducts or before its body diode
  takes the current, or accept a lost turn-on at cold, slow corners.
- **IN low before VDD goes.** With VDD or IBIAS absent no pulse reaches the floating latch, so
  OUT keeps the state that it had, and the high-side switch stays on if OUT was high, for as long
  as the bootstrap holds VDR. IN must therefore be taken low, and OUT must have fallen (3 ns),
  before VDD or IBIAS is removed. The restart bench (benches/restart.spice) starts with VDD absent,
  IN low and OUT held high by a charged bootstrap, and brings VDD back over 100 ns, 2 us and
  1 ms with IBIAS rising over 1 us, 100 us or 1 ms or arriving 20 us late: the power-up RST brings
  OUT back low in every case (OUT at the end at most 1.9e-6 VDR, fast_hot; `signoff sim
  signoff/buck_hold.toml restart --corner C --samples 0` at the three corners on commit
  4c4bf38). Until VDD returns, nothing turns the high side off.
- **Stress.** Every 1.8 V device must see at most 2.2 V between any two terminals. The limit binds
  at fast_hot. The nominal run gives 2.196 V at +50 V/ns (XSDN2 in blk_gen, in SEEN's delay to
  the DONE gate), 4 mV under the limit. At +100, +150 and +200 V/ns the nominal run gives 2.212,
  2.254 and 2.312 V, all in blk_gen (XSDN2 at 100 V/ns, then XSBP1, a series pull-up of the
  edge-seen NOR latch). The positive VX edge is therefore rated 50 V/ns. In mismatch 5 of the
  30 fast_hot samples pass the limit at +50 V/ns (up to 2.209 V, CI run), 30 fF more on each
  pair drain breaks it (cp1-margin), and so would a larger VDR ring or a converter edge that
  meets BLK's timed end (R18).
- **Pulse width.** A 3 ns high is carried with both edges (delay bench), and 5 ns highs and lows
  at 20 MHz are carried with no edge missed or added (current_sweep at tt, errors 0 in all
  twelve cases). A turn-off command that arrives during BLK is carried within 3 ns only in the
  delay bench's case (3 ns high, converter edge 2 ns after OUT, 50 V/ns): see Blanking.
- **Converter timing.** The positive VX edge should come about 0.7-4 ns after OUT rises, at
  50 V/ns (R18, R19; open).

## Not measured

- Model sweep: see doc/model.md. No figure here comes from the Verilog-A model.
- Mismatch: the rerun has no sampled run. The mismatch figures quoted come from the CI run on
  bf15a47 (dvdt, blocking and startup rows, 30 samples a corner); no other bench was run in
  mismatch.
- The supply current sweep was run at tt alone.
- The delay against VX was taken at the three corners' own VIN (5.0 and 5.5 V) only, not at VIN
  3.0 V. VX -0.83 V is not a point of that sweep: a trial with the pin forced there at slow_cold
  crawled and stopped after five minutes with a time step too small (ecommand's branch, after
  a lost turn-on), so that level is given by the deadtime bench, where the body diode sets it.
- The restart cases, `make cp1-margin` and the mismatch runs are not part of the rerun, and DRC
  and LVS were not run for this datasheet; their figures are quoted with their source.
- The blk_gen review's cases (converter delays other than 2 ns, highs under 3 ns, no converter
  edge, slow edges) have no bench of the project's yet; their figures come from the review's
  nominal decks.
- Noise and jitter are not given.
