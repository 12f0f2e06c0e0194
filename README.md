# buck-hold

buck-hold is a high-side level shifter, hard IP in SKY130 for an integrated synchronous buck
converter. It carries the PWM command from the 1.8 V control domain (VDD, VSS) to the bootstrapped
floating gate-drive domain (VDDH, VX) in under 3 ns, and it holds its state while the switching node
VX slews at +50 V/ns and -20 V/ns. It is a pulse-triggered active-coupled (PTAC) shifter: each edge
of IN becomes a current pulse in one of two g5v0d10v5 input devices, and 1.8 V mirrors in a deep
n-well copy that pulse onto a floating latch. Each side pushes its own latch node up and pulls the
other down, so the common-mode noise current C_P1·dv/dt that a VX edge draws from both input drains
cancels on each node. Around the converter's own turn-on edge the copies are blocked altogether:
BLK is high whenever OUT is high and on any positive VX edge that a capacitive sensor sees, and it
cuts every path from the mirrors to the latch (g5v0d10v5 switches MB, clamps MZ that hold the cross
mirrors at VX). A turn-off command is seen by a differential detector and held in a small floating
latch, which resets the output latch directly, whatever BLK, and ends BLK. OUT low or a later
turn-on command ends the hold, so the last command wins. The floating core is drawn in
Magic from the kit's generators, and every bench simulates its extraction.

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

Drawn and extracted: hs_core (input pair, mirrors, blocking switches, clamps, latch), 84 um x 69 um
of deep n-well (doc/hs_core_layout.png, written by `make picture`). The other blocks are schematics
with estimated wire loads.

| port | domain | meaning |
|---|---|---|
| IN | VDD | PWM command, CMOS 1.8 V; high turns the high-side switch on |
| VDD, VSS | VDD | control supply 1.62-1.98 V, ground and substrate |
| IBIAS | VDD | 10 uA reference current sunk by the IP; with no IBIAS no pulse carries current |
| VDDH, VX | floating | bootstrap rail and switching node; VDR = VDDH - VX = 1.62-1.98 V, VX 0 to VIN (3.0-5.5 V) |
| OUT | floating | VX..VDDH, drives the gate driver's first stage |

## Results

Figures from the whole `signoff run signoff/buck_hold.toml` of 2026-12-24 on commit e548f27 (the
starved delay that tracks IBIAS), which `make test` runs and which writes build/signoff/buck_hold/spec/table.md;
the closing `.ci/run` from a clean clone is on the last commit, whose later changes are documents.
The floating core is its drawn and extracted layout (capacitance only); the other blocks are
schematics with estimated wire loads, including the deep n-well of blk_gen and out_buf, and
`signoff` labels every row "on the schematic" for that reason. Corners: tt (27 C, 1.8 V, VIN
5.0 V), slow_cold (ss, -40 C, 1.62 V, VIN 5.5 V), fast_hot (ff, 125 C, 1.98 V, VIN 5.5 V);
static runs at 125 C at each corner; dvdt, stress, blocking, startup, static and deadtime run 30
fixed-seed mismatch samples at every corner. The bootstrap loop is 1 nH.

| row | limit | figure | worst at | status |
|---|---|---|---|---|
| function_tt, function: output edges missed or added | 0 | 0 | all three | met |
| delay: propagation delay, either edge | 3 ns | 1.99 ns (tt 1.62, fast_hot 1.44) | slow_cold, fall at VX = 0 | met |
| short_pulse (own row): long IN states that end with OUT on the wrong side, after lows and highs of 0.4-1.4 ns | 0 | 0 | all three | met |
| timing (own row): delay over the converter's own timing | 3 ns | 2.29 ns (tt 1.91, fast_hot 1.68) | slow_cold, a 1.45 ns high with the edge 1.5 ns after OUT | met |
| deadtime (own row): turn-on with VX on the body diode, and at -1.0 V | 3 ns | lost at -0.82 V; tt 1.42-1.90 ns, fast_hot 1.13-1.93 ns in 30 samples | slow_cold | missed, pending |
| dvdt: glitch toward the wrong rail, +50/-20 V/ns | 0.5 VDR | 0.029 VDR | slow_cold, sample 12 | met |
| blocking (own row): BLK's margin round the converter's edge | at least 0.3 ns | 1.73 ns | slow_cold, sample 20 | met |
| stress: largest voltage across a 1.8 V device, 30 samples | 2.2 V | 2.214 V (tt 2.023, slow_cold 1.820); 26 of 30 fast_hot samples past 2.2 V | fast_hot, sample 30 | missed, pending |
| timing_stress (own row): the same over the timing bench's cases | 2.2 V | 2.199 V (tt 2.090, slow_cold 1.964) | fast_hot | met |
| current: VDD plus VDDH, 10 MHz, 50% | 150 uA | 48.8 uA | tt | met |
| static: VDDH current, input held, 125 C, 30 samples | 2 uA | 896 uA; 16 of 90 samples past 2 uA, 13 of them where pulse_gen's power-up hold stays on; nominal 1.83 uA | slow_cold, sample 25 | missed, pending |
| startup: OUT while the supplies ramp | 0.5 VDR | 0.102 VDR | slow_cold, sample 7 | met |
| restart (own row): OUT after VDD returns, IBIAS slow or late | 0.5 VDR | 1.4e-7 VDR | fast_hot | met |
| model: Verilog-A delay against the transistors, worse edge | 15% | 9.5% (tt 1.1, fast_hot 1.0) | slow_cold | met |
| dvdt_200 (stretch): glitch at +200 V/ns | 0.5 VDR | 0.031 VDR | slow_cold | met, gates nothing |
| delay_2ns (stretch) | 2 ns | 1.99 ns | slow_cold | met, gates nothing |

The run ends SIGNOFF OPEN: the deadtime, stress and static rows are open, and so is the planted
held-RST fault, whose static row fails without it in the samples above; the buffer fault is
caught (doc/faults.md). `signoff run signoff/hs_core.toml` ends SIGNOFF PASS (DRC clean in the
kit's KLayout deck and Magic, LVS match, the flip row of hs_core alone, its layout fault caught).
The signoff run took 22 minutes on 8 cores.

In that run the RST detector's worst excursion during the held and the converter's positive
edges is 0.101 VDR (dvdt.rst_detect_frac, fast_hot), so no VX edge sets the held RST; BLK leads
the converter's edge by 0.256 ns at slow_cold when the edge comes 0.5 ns after OUT (timing
bench), under the blocking row's 0.3 ns, so the datasheet asks for the edge at least 0.55 ns
after OUT. The drawn core: 7817 um2, 84 um x 69 um of deep n-well, C_P1 8.39 fF on V2A and
8.68 fF on V2B (`make cp1`).

Open beyond the rows (signoff/pending, printed by CI): stress above 50 V/ns, the timing bench
that ngspice cannot finish at the slow_hot crossing, a turn-off lost with VX held at -0.7 V at
slow_cold, pulse_gen's power-up hold that stays on in some mismatch samples, blk_gen's power-up
hold that can return after short OUT highs, a stiff VX
source that a deck outside the project could not start, the model's noise agreement, the C_P1
margin, and the bias findings R25 to R27 of the design review (doc/design_review.rst).

The datasheet (doc/datasheet.md, `make datasheet`) gives the characteristics over the corners
with their runs; doc/model.md the model and its sweeps; doc/faults.md the planted faults;
doc/crossings.md the crossing corners; doc/design-notes.md every design failure met.

## Using it

Two commands, from the project's root:

    make          # sets up the Python tools, runs the function and dvdt benches at tt, plots them in doc/
    make test     # draws the core, runs the measurement tests, then `signoff run` on every configuration in signoff/

The project needs ngspice, OpenVAF, Magic, make, python3 and the kit at $PDK_ROOT (sky130A), and `signoff`,
the machine's sign-off command, which judges every row, draws nothing and runs DRC, LVS and the
extraction of the drawn core. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.
`.ci/run` installs the pinned Python packages (requirements.txt) in build/venv, runs `make test` and
prints signoff/pending. A whole `.ci/run` from a clean clone, with an empty HOME, took 1172 s of
`make test` on 8 cores (commit 03df84a).

While working on one bench: `signoff sim signoff/buck_hold.toml BENCH --corner tt`. The block
benches in benches/blocks/ are plain ngspice decks; `make blocks` runs them at tt. Outside CI,
`make cp1-margin` sweeps extra capacitance on the pair drains, `make crossings` runs the benches at
the crossing corners (benches/crossings.toml), and `make cp1` and `make picture` print the
extracted C_P1 and redraw doc/hs_core_layout.png. `make model` compiles the Verilog-A model with
OpenVAF, `make model-dvdt` and `make model-duty` sweep it at each corner, and `make model-noise`
sets it against the extracted core in common-mode noise current at tt (doc/model.md). `make datasheet`
reruns the datasheet's benches nominally at the three corners and redraws its plots in doc/.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a block, the top cell buck_hold.spice and the estimated wire loads |
| layout/ | hs_core.tcl, the Magic script that draws the floating core from the kit's generators |
| model/ | buck_hold.va, the Verilog-A model of the whole shifter (doc/model.md) |
| benches/ | one deck a row, the shared board (benches/lib/rig.spice), the block benches, the model bench's decks (benches/model/) and the crossings |
| python/buckhold/ | raw-file reader, delay, edge, glitch and stress extraction, the benches' post script, the model's fit and sweeps, plots |
| tests/ | pytest cases for the measurement code; tests/cases/ holds their inputs, tests/faults/ the planted faults |
| signoff/ | the sign-off configurations (buck_hold, hs_core), the locked limits and the pending list |
| doc/ | the datasheet, design notes, the review table (design_review.rst), the model, the faults, the crossings, the deadtime row's attempt records (doc/attempts/) and the plots |

## References

- Y. Yang et al., "A Level Shifter With Almost Full Immunity to Positive dv/dt for Buck
  Converters", sections II (the conventional PTAC latch under dv/dt) and III (blocking the noise
  current, the clamp diodes) and IV (BLK's timing over corners).
- B. Wicht, "Analog Building Blocks of DC-DC Converters", the parts "High-Side Gate Supply:
  Bootstrapping" and "Basic Level Shifter Configurations".
