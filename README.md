# buck-hold

buck-hold is a high-side level shifter, hard IP in SKY130 for an integrated synchronous buck
converter. It carries the PWM command from the 1.8 V control domain (VDD, VSS) to the bootstrapped
floating gate-drive domain (VDDH, VX) in under 3 ns, and it holds its state while the switching node
VX slews at +50 V/ns and -20 V/ns. It is a pulse-triggered active-coupled (PTAC) shifter: each edge
of IN becomes a current pulse in one of two g5v0d10v5 input devices, and 1.8 V mirrors in a deep
n-well copy that pulse onto a floating latch. Each side pushes its own latch node up and pulls the
other down, so the common-mode noise current C_P1·dv/dt that a VX edge draws from both input drains
cancels on each node. Around the converter's own turn-on edge the copies are blocked altogether:
BLK rises from OUT well before the edge, cuts every path from the mirrors to the latch (g5v0d10v5
switches MB, clamps MZ that hold the cross mirrors at VX), and falls once a capacitive sensor has
seen the edge end, or as soon as a turn-off command arrives alone. The floating core is drawn in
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
 IBIAS ──> bias_mirror ── 300 uA sinks     |    blk_gen: BLK from OUT; ends on the sensed end of the VX edge
           └─ NSTV (starving bias)         |             (SENSE: 20 fF to VSS, 5 kOhm), on a lone RST, or at 6 ns;
                                           |             power-up hold until the first OUT high
                                           |    decap 5.6 pF with a damped RC across VDDH-VX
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

Figures from the whole `.ci/run` of 2026-12-23 on commit bf15a47, on this machine (`make test`,
which writes build/signoff/buck_hold/spec/table.md); the circuit is that of commit 4c4bf38, whose
`make datasheet` rerun gives the nominal figures of doc/datasheet.md. The floating core is its
drawn and extracted layout (capacitance only); the other blocks are schematics with estimated
wire loads (`signoff` labels every row "on the schematic" for that reason). Corners: tt (27 C,
1.8 V, VIN 5.0 V), slow_cold (ss, -40 C, 1.62 V, VIN 5.5 V), fast_hot (ff, 125 C, 1.98 V, VIN
5.5 V); static runs at 125 C at each corner, and dvdt, blocking and startup run 30 fixed-seed
mismatch samples at every corner.

| row | limit | figure | worst at | status |
|---|---|---|---|---|
| function_tt, function: output edges missed or added | 0 | 0 | all three | met |
| delay: propagation delay, either edge | 3 ns | 2.90 ns (tt 1.72, fast_hot 1.31) | slow_cold, fall after the 3 ns high | met |
| deadtime (own row): turn-on with VX on the body diode | 3 ns | lost at -0.83 V (tt 1.41, fast_hot 1.11) | slow_cold | missed, out of reach (three records in doc/attempts/), pending |
| dvdt: glitch toward the wrong rail, +50/-20 V/ns | 0.5 VDR | 0.104 VDR | slow_cold, sample 12 | met |
| blocking (own row): BLK's margin round the converter's edge | at least 0.3 ns | 0.370 ns | fast_hot, sample 29 | met |
| stress: largest voltage across a 1.8 V device | 2.2 V | 2.196 V (2.209 V at worst in mismatch, not judged) | fast_hot | met; the mismatch excess is pending |
| current: VDD plus VDDH, 10 MHz, 50% | 150 uA | 52.7 uA | tt | met |
| static: VDDH current, input held, 125 C | 2 uA | 1.81 uA | fast_hot | met |
| startup: OUT while the supplies ramp | 0.5 VDR | 0.029 VDR | slow_cold, sample 24 | met |
| restart (own row): OUT after VDD returns, IBIAS slow or late | 0.5 VDR | 1.9e-6 VDR | fast_hot | met |
| model: Verilog-A delay against the transistors, worse edge | 15% | 10.8% (tt 8.0, slow_cold 10.7) | fast_hot | met |
| dvdt_200 (stretch): glitch at +200 V/ns | 0.5 VDR | 0.111 VDR | slow_cold | met, gates nothing |
| delay_2ns (stretch) | 2 ns | 2.90 ns | slow_cold | missed, gates nothing |

The same run: `signoff run signoff/buck_hold.toml` ends SIGNOFF OPEN with only the deadtime row
open, its three planted faults caught (two circuit faults here, doc/faults.md; one layout fault in
hs_core), and `signoff run signoff/hs_core.toml` ends SIGNOFF PASS (DRC clean in the kit's KLayout
deck and Magic, LVS match, the flip row of hs_core alone). The whole `.ci/run` took 1628 s on
8 cores with an empty HOME.

The drawn core: 7817 um2, 84 um x 69 um of deep n-well. C_P1 on the extraction is 8.39 fF on V2A
and 8.68 fF on V2B (`make cp1`). The latch droop printed beside the glitch is at most 0.28 VDR
(fast_hot, sample 7). `make cp1-margin` (commit 4c4bf38, nominal, three corners) finds stress
past 2.2 V at fast_hot with 30 fF added on each drain (2.266 V), so the C_P1 margin is about 3.5
times the extracted C_P1, short of the ten aimed at (pending).

Open beyond the rows (signoff/pending, printed by CI): the dead-time turn-on at -1.0 V, the
fall after a 3 ns high at the VIN 3.0 V crossing (3.24 ns), stress in mismatch and above
50 V/ns, the model's noise agreement, the C_P1 margin, and the findings of a review of blk_gen
(doc/design_review.rst R17 to R22): a turn-off command that arrives during BLK can fall late
(up to 7.3 ns at slow_cold for a 2 ns high with the converter's edge 3 ns after OUT), and the
converter's edge must come about 0.7-4 ns after OUT rises.

The datasheet (doc/datasheet.md, `make datasheet`) gives the characteristics over the corners
with their runs; doc/model.md the model and its sweeps; doc/faults.md the planted faults;
doc/crossings.md the crossing corners; doc/design-notes.md every design failure met.

Departures from the reviewed plan, each with its reason in doc/design-notes.md and
doc/design_review.rst: BLK is not a fixed window but rises from OUT and ends on a sensed edge end,
a RST seen alone or a 6 ns limit; the power-up state comes from a hold latch in blk_gen and XRA,
not from a skewed latch; C2 was removed; the decoupling and its damping form a block of their own.

## Using it

Two commands, from the project's root:

    make          # sets up the Python tools, runs the function and dvdt benches at tt, plots them in doc/
    make test     # draws the core, runs the measurement tests, then `signoff run` on every configuration in signoff/

The project needs ngspice, OpenVAF, Magic, make, python3 and the kit at $PDK_ROOT (sky130A), and `signoff`,
the machine's sign-off command, which judges every row, draws nothing and runs DRC, LVS and the
extraction of the drawn core. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.
`.ci/run` installs the pinned Python packages (requirements.txt) in build/venv, runs `make test` and
prints signoff/pending. A whole `.ci/run` from a clean clone, with an empty HOME, took 1628 s on
8 cores (commit bf15a47).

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
