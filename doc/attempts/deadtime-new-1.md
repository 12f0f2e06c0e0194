# deadtime, new circuit, attempt 1: VX-referenced trip nodes, drawn and extracted

Row: deadtime (`deadtime.tpd_deadtime_ns`, at most 3 ns), slow_cold (ss, -40 C, VDD = VDR =
1.62 V, VX -0.82 V on the body diode); the turn-on at VX -1.0 V must come too (`tpd_1v0_ns`).

## Analysis
In dead time VDDH sits 0.79 V above VSS, so a copy gated from V2A gives about 24 uA (lvt, w 40,
l 0.7, V_SG 0.76 V) whatever it drives. The former path spent that current on two thresholds (the
thick cascode, then the 1:1 NMOS mirror at about 0.85 V) and on a latch node held by the latch.
The circuit of commit e044138 (cells/hs_core.spice, layout/hs_core.tcl) sends it instead to a
small node held at VX:

- per side a trip node TA: P1A (40 um) charges it through the thick MBA (gate BLK); side B's P2B
  (20 um), mirrored three times over by three NMOS equal to its diode, empties it, so a current
  common to both sides leaves it at VX, and the copies' leakage at 125 C too;
- TNA (lvt, w 2) pulls VOB down from TA, and through a skewed inverter (lvt n, hvt p) TPA (hvt,
  w 4) pushes VOA up, both with the full VDR on their gates;
- TA is cleared by KA (gate VOA) once OUT is high, and by XHA (gate HOLD) in the power-up hold;
  no standing current; MZA/MZB and the NG clamp are gone (MB alone blocks during BLK).

## What was tried (extracted core unless noted, 2026-12-23)
Schematic what-ifs ran in plain ngspice on copies of a deadtime run's deck, with hs_core replaced
by the schematic plus estimated wire capacitance:
- trip node with a bleed to VX (w 0.42, l 8, gate VDDH): 3.92 ns (schematic); the bleed took 10 of
  the copy's 20 uA;
- clear device gated by VOA, lvt trip devices, copies split 40/20: 2.85 ns (schematic);
- at fast_hot the static bench found VDDH at 5.6, then 31.9 uA: the trip nodes floated up on the
  copies' leakage. Three causes, each fixed: a mirror NMOS wider than its diode copies a
  subthreshold current short by about a tenth (w 3.3 against 1.5) and one drawn with nf = 3 by
  nearly half, so the mirror is made of equal single devices; clamping NG during BLK left the
  mirror empty for about 50 ns after each BLK, while P1's leakage charged the trip node: the latch
  ran in a relaxation oscillation (OUT toggling every 0.5 us with IN held), so BLK now acts on MB
  alone; a standard pfet_01v8 of l 0.15 as TPA leaks 0.38 uA at 125 C, so TPA is hvt;
- drawn: thin PMOS placed in the top row's n-well with MB were extracted as g5v0d10v5 (an n-well
  that holds a thick device is thick oxide as a whole, so LVS failed); that row now gets one
  n-well per group between SPACE entries. `signoff run signoff/hs_core.toml`: DRC, LVS, extraction
  and the layout fault pass; flip 1.69 ns at slow_cold with TPA at l 0.35, 1.44 ns with TPA at
  l 0.15 (row: at most 1.5 ns);
- `signoff sim signoff/buck_hold.toml deadtime --corner C --samples 0` (the shortened bench):
  slow_cold 3.54 ns at VX -0.82 V and the turn-on at -0.99 V lost; tt 1.67 ns (1.0 V: 1.75 ns);
  fast_hot 1.20 ns (1.0 V: 1.27 ns). The former circuit on the same bench: slow_cold both lost,
  tt 1.41 ns, fast_hot 1.11 ns;
- static, fast_hot: 1.68 uA (former 1.81 uA);
- delay, slow_cold: 3.12 ns (former 2.90 ns; row at most 3 ns): the fall after the 3 ns high, a
  RST that waits for BLK to end. V2A is still 0.5 to 0.8 V above VX then, recovering from the
  SET through R1 (about 12 ns), so P2A still conducts and its mirror, three times over, sinks
  about 90 uA from TB while MBB (w 6, V_SG about 1.5 V) passes about 100 uA of the RST's copy:
  TB climbs at 1 V/ns and the latch flips 0.9 ns after BLK ends. With the copies split 50/12
  and five mirror devices (a fifth over) the same fall takes 3.31 ns (schematic what-if), so the
  ratio alone does not cure it. With MB at w 12 as well: the fall 2.66 ns and the dead-time
  turn-on unchanged at 3.19 ns (the smaller pre-rise of PUA pays for the wider drain on TA);
- dvdt, fast_hot: stress 2.319 V at the latch's starve device PT (former 2.304 V at out_buf's
  xpb1), glitch 0.078 (0.075), latch_droop 0.54 (0.23), blk_margin 0.367 ns (0.386). The deep
  n-well grew from 84.3 x 69.3 to 83.2 x 75.2 um, since the trip nets added metal 2 tracks to two
  channels; its larger capacitance to VSS is the likely cause of the stress (not separated);
- what-ifs on the schematic with the extracted wire loads (3.34 ns where the extraction gave
  3.54 ns): a PMOS keeper from VDDH on TA gated by TIA 3.38 ns; copies split 50/12 with five
  mirror devices 3.19 ns; the same with the wire on TA and PUA cut from 23 and 19 fF to 5 fF
  2.53 ns; with MB at w 12 too, 2.59 ns and the delay bench's fall 2.31 ns. The turn-on at
  -0.99 V stays lost in every case: the copy gives a few uA at V_SG 0.61 V and PUA must first
  rise about 0.3 V to the thick cascode's threshold.

## Result
Not kept (reverted): the row is still missed at slow_cold (3.54 ns extracted, against lost with
the former circuit), and the circuit broke the delay row (3.12 ns) and raised stress by 15 mV
and the latch droop.
The lever the what-ifs show is the wire on the trip node and on PUA (about 0.7 ns): a drawing
that puts MB, the trip NMOS and the mirror outputs of one side next to each other, with TA on one
short track, with MB at w 12 so that the push beats the other side's mirror while the SET's V2A
is still recovering, and the copies split 50/12 with five mirror devices; all without growing
the deep n-well, which the trip nets' extra tracks did here. The turn-on at VX -1.0 V at
slow_cold needs more than a PMOS gated from V2A can give (V_SG at most 0.62 V).
