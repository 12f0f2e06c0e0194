# buck-hold

buck-hold is a high-side level shifter, hard IP in SKY130 for an integrated synchronous buck
converter. It carries the PWM command from the 1.8 V control domain (VDD, VSS) to the bootstrapped
floating gate-drive domain (VDDH, VX) in under 3 ns, and it holds its state while the switching node
VX slews at +50 V/ns and -20 V/ns. It is a pulse-triggered active-coupled (PTAC) shifter: each edge
of IN becomes a current pulse in one of two g5v0d10v5 input devices, and 1.8 V mirrors in a deep
n-well copy that pulse onto a floating latch. The common-mode noise current C_P1·dv/dt that a VX edge
pulls out of both input drains is cancelled on each latch node, because every side pushes its own
node up and pulls the other one down. Diodes clamp the mirror nodes to VX. In the schematic a whole
VX edge moves only about 30 fC through each input drain, far less than a flip needs, so the state
also holds by that margin; the drawn core's C_P1 will show how much the cancellation has to carry.

This is the first cut: every block is a hand-written schematic brought up at the three corners, and
no layout is drawn yet. It differs from the reviewed plan in a few places. There is no fixed blanking
window and no minimum on-time, so a short command is never swallowed. A detector is meant to raise
BLK while both mirror nodes fall together, but it does not assert yet, so the held state rests on the
cancellation. The latch is starved and skewed by channel length so that it comes up with OUT low at
any ramp rate, and the pulse generator sends one RST when VDD and IBIAS become valid with IN low.
docs/design-notes.md and docs/review.md give the reasons.

## Block diagram

```
 control domain (VSS..VDD)                 |  floating domain (VX..VDDH), deep n-well at VDDH
                                           |
 IN ──> pulse_gen ── SET ──> M1A ── V2A ───┼──> P0A diode ─┬─ P1A ─[MBA, gate BLK]──> VOA (push up)
        (starved delay,  RST ──> M1B ── V2B┼──> P0B diode  └─ P2A ─[MCA]─> NMOS mirror ─> VOB (pull down)
         NOR interlock,        │           |    (side B the same, crossed)
         power-up reset)       SA/SB       |    D1A/D1B: VX ─>|─ V2A/V2B      R1: V2A/V2B to VDDH
                               │           |    blk_gen: BLK while V2A and V2B are both low
 IBIAS ──> bias_mirror ── 300 uA sinks     |    latch VOA/VOB (skewed: VOA comes up low)
           └─ NSTV (starving bias)         |    decap 5.6 pF with a damped RC across VDDH-VX
                                           |    out_buf: VOA ──> OUT ──> gate driver's first stage
```

| port | domain | meaning |
|---|---|---|
| IN | VDD | PWM command, CMOS 1.8 V; high turns the high-side switch on |
| VDD, VSS | VDD | control supply 1.62-1.98 V, ground and substrate |
| IBIAS | VDD | 10 uA reference current sunk by the IP; with no IBIAS no pulse carries current |
| VDDH, VX | floating | bootstrap rail and switching node; VDR = VDDH - VX = 1.62-1.98 V, VX 0 to VIN (3.0-5.5 V) |
| OUT | floating | VX..VDDH, drives the gate driver's first stage |

## Results

Every figure below comes from the schematic (no layout is drawn yet), from one whole
`signoff run signoff/buck_hold.toml` on this machine (run on 2026-12-22; `make test` repeats it and
writes the table to build/signoff/buck_hold/spec/table.md). Corners: tt (27 C, 1.8 V), slow_cold
(ss, -40 C, 1.62 V, VIN 5.5 V), fast_hot (ff, 125 C, 1.98 V, VIN 5.5 V); the static row runs at
125 C at each corner, and dvdt and startup also run 30 fixed-seed mismatch samples at tt.

| row | limit | figure | worst at | source | status |
|---|---|---|---|---|---|
| function_tt: output edges missed or added | 0 | 0 | tt | schematic | met |
| function: the same at every corner | 0 | 0 | all three | schematic | met |
| delay: propagation delay, either edge | 3 ns | 1.51 ns | slow_cold | schematic | met |
| dvdt: glitch toward the wrong rail, +50/-20 V/ns | 0.5 VDR | 0.013 VDR | tt, mismatch | schematic | met |
| dvdt, held-input edges at tt (IN low / IN high) | 0.5 VDR | 0.0019 / 0.0125 VDR | tt | schematic | met |
| stress: largest voltage across a 1.8 V device | 2.2 V | 2.16 V | fast_hot | schematic | met |
| current: VDD plus VDDH, 10 MHz, 50% | 150 uA | 37.4 uA | tt | schematic | met |
| static: VDDH current, input held, 125 C | 2 uA | 0.66 uA | fast_hot | schematic | met |
| startup: OUT while the supplies ramp | 0.5 VDR | 0.077 VDR | tt, mismatch | schematic | met |
| restart: OUT after VDD returns with the bootstrap charged | 0.5 VDR | 1.1e-7 VDR | fast_hot | schematic | met (own row) |
| model: Verilog-A delay against the transistors | 15% | none | | | pending: no model yet |
| dvdt_200 (stretch): glitch at +200 V/ns | 0.5 VDR | 0.023 VDR | slow_cold | schematic | met, gates nothing |
| delay_2ns (stretch) | 2 ns | 1.51 ns | slow_cold | schematic | met, gates nothing |

The specification asks for delay, dvdt and stress on extracted transistors. Those figures are
schematic ones until the core is drawn, and signoff/pending lists the layout. Rising delay with VX
held at -0.7 V (dead time) is 1.18 ns at tt and 6.2 ns at slow_cold (delay bench in the same run,
schematic); the slow_cold figure misses the plan's 3 ns target and is listed too.

## Using it

Two commands, from the project's root:

    make          # sets up the Python tools, runs the function and dvdt benches at tt, plots them in docs/
    make test     # the measurement tests, then `signoff run` on every configuration in signoff/

The project needs ngspice, make, python3 and the kit at $PDK_ROOT (sky130A), and `signoff`, the
machine's sign-off command, which judges every row. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.
`.ci/run` installs the pinned Python packages (requirements.txt) in build/venv, runs `make test` and
prints signoff/pending. A whole `.ci/run` from a clean clone, with an empty HOME, took 118 s on
8 cores.

While working on one bench: `signoff sim signoff/buck_hold.toml BENCH --corner tt`. The block
benches in benches/blocks/ are plain ngspice decks; `make blocks` runs them at tt.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a block, the top cell buck_hold.spice and the estimated wire loads |
| benches/ | one deck a row, the shared board (benches/lib/rig.spice) and the block benches |
| python/buckhold/ | raw-file reader, delay, edge, glitch and stress extraction, the benches' post script, plots |
| tests/ | pytest cases for the measurement code; tests/cases/ holds the inputs they need |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| docs/ | design notes, the review table and the plots |

## References

- Y. Yang et al., "A Level Shifter With Almost Full Immunity to Positive dv/dt for Buck
  Converters", sections II (the conventional PTAC latch under dv/dt) and III (blocking the noise
  current, the clamp diodes).
- B. Wicht, "Analog Building Blocks of DC-DC Converters", the parts "High-Side Gate Supply:
  Bootstrapping" and "Basic Level Shifter Configurations".
