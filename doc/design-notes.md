# Design notes

Each failure met while the first cut was brought up, with its cause and its fix. Figures are from
schematic runs of the block benches in benches/blocks/ or of the row benches, at the corner named.

## Bias mirror and pulse generator

- **Width ratios were off by 10%.** An nfet_01v8 of w 0.42 l 1 carries about 9 uA against 10 uA for
  w 2 l 1 (narrow-width effect), so width ratios do not set current ratios there. The power-up
  detector is now built of w 0.42 units counted by number, and the sinks were trimmed from w 60 to
  w 50 (297.6 uA at tt, bias_mirror_tb).
- **A series starved delay would drop RST.** With IN delayed through two starved stages in series, a
  high shorter than Tp never reaches the second stage, so no RST follows a short SET and the latch
  stays set. The two stages now run side by side, each timing one edge of IN (found by analysis).
- **SET and RST overlapped by one inverter delay** when a low shorter than Tp was followed by a rise
  (found by analysis). The NORs are now cross-coupled three-input gates; pulse_gen_tb measures no
  overlap at any corner.
- **The power-up detector released at VDD of about 0.9 V.** A plain long PMOS load (|Vt| about 1 V)
  was outrun by the replica at low VDD. The load is now mirrored from NSTV.
- **A w 0.42 l 20 pfet_01v8 stops the simulation at ss, -40 C** (BSIM "Pclm is not positive"). The
  leak device is now w 0.42 l 8, gated by NSTV.
- **The hold was lost to the starving device at low VDD.** With VDD too low for the reference
  cascode, NSTV rises to 1.1-1.2 V and the starving device sinks 30-45 uA. A series enable NMOS
  gated by the hold now opens the RST delay's foot, with a matching device on the SET side.
- **RST ended early on a 100 ns VDD ramp** (at VDD 1.2 V, with the pair current never above 150 uA).
  The pfet_01v8 l 1 mirror had no headroom below about 1.3 V and the release threshold was 50%. The
  mirror is now lvt and the threshold 70%; 85% re-held at VDD 1.9-2.0 V.
- **The detector output reached only 0.15-0.6 V** (the replica pair's source), so its inverter uses
  a nfet_g5v0d10v5 with a threshold near 1 V.
- **HOLDB was kicked to 2.03 V above VSS** at a falling IN edge in the dvdt bench (tt), by the
  gate-drain charge of the RST enable device on a weakly driven node. An 8 fF MIM capacitor from
  HOLDB to VSS holds it; the stress figure at tt fell from 2.02 V to 1.90 V (dvdt, tt).
- **A 10 ns maximum time step made Tp wrong by up to 0.3 ns** in pulse_gen_tb. The short cases run
  with 20 ps steps and the 1 ms ramp runs on its own.

## Floating core

- **M1A at w 5 l 0.5 could not carry 300 uA** at slow_cold with SET at 1.62 V: its source sat near
  0 V and left the sink no headroom. It is now w 16, which puts SA near 0.3 V.
- **pfet_01v8_lvt below l 0.35 has no model bin.** The mirror devices use l 0.35.
- **V2A rose 0.93 V above VDDH on -20 V/ns edges**, because C_P1 divides against the mirror gate
  capacitance faster than P0's drain junction clamps. A PMOS clamp per side (QA, QB) that conducts
  when V2 rises above VDDH brings it to 0.68-0.81 V.
- **The latch flip took 0.88 ns** with quarter-size copies (75 uA) against the skewed latch. The
  copies are now half of P0 and the latch devices longer (l 1 and 2): 0.44 ns at tt (hs_core_tb).
- **Static VDDH current of about 15 uA at 125 C**, from the lvt copies' leakage (about 0.47 uA/um at
  V_SG = 0), which the cross NMOS mirror copies a second time. Standard-Vt copies beside an lvt P0
  could not flip the latch, since P0's V_SG sits too close to their threshold. Open: see the
  pending list.
- **BLK does not rise on a +50 V/ns edge** (0.11-0.14 V peak in hs_core_tb with the first cut, 0.02 V
  with the second). The V2 nodes dip about 0.9 V for under
  100 ps, and the g5v0d10v5 PMOS that protects the detector pair on negative edges takes about
  1.1 V of that swing. A lone SET leaves BLK low, as it must. Open: the held state rests on the
  cross-shunt cancellation alone.
- **The second blk_gen inverter leaked about 1 uA at 125 C**, because the weak first-stage PMOS could
  not hold its output against the wide NMOS's leakage. The first inverter is now balanced.
- **The transient step collapsed at the second positive VX edge** in hs_core_tb at any edge rate;
  the cause was not found. That bench runs with `.option method=gear abstol=1e-10 chgtol=1e-16`.

## Output buffer and rig

- **out_buf leaked 1.35 uA from VDDH at 125 C** (pfet_01v8 leaks about 0.15 uA per um there). The
  buffer's PMOS are now pfet_01v8_hvt, widened to win back speed (0.002 uA at fast_hot,
  out_buf_tb).
- **OUT rose to 0.31 VDR at slow_cold while the supplies ramped**: below threshold at -40 C, OUT
  follows its capacitive divider even on a 1 ms ramp. A 19 fF MIM capacitor from OUT to VX (and
  its twin on the dummy side) holds it near 0.10, for about 40 ps of delay.
- **VX edges were too slow** through a 0.2-1 nH loop into 50 pF (18-35 V/ns). The switching node is
  now driven through 1 pH and 0.2 Ohm (zeta about 0.7); the rising ramp is trimmed 3 ps so that
  +200 V/ns edges measure 197-199 V/ns at the pin.
- **The bench bootstrap diode left VDR 10 mV low**, by an amount that depended on history. The rig
  uses a near-ideal bench diode.
- **The latch settled with OUT high at the operating point** (both supplies up, no power-up history),
  so the function bench missed its first rising edge (errors 1 at tt). Every bench but startup now
  starts the latch with an .ic on VOA and VOB.
- **VDR rings after every VX edge** for about 25 ns: the floating domain's capacitance to the
  substrate charges through the bootstrap capacitor's 0.5 nH ESL and rings against the core's
  5.6 pF decoupling (193 Ohm peak at 2.75 GHz, decap_ac at tt). The rig's window of +-3% holds at tt
  (+-2.3%) but not at slow_cold. Open: the decoupling needs a damped section.

## Whole shifter

- **RST stayed on at ss with VDD 1.62 V at 125 C**, so M1B drew 540-870 uA from VDDH in the static
  bench (slow_cold corner at 125 C). The bias-good replica pair (g5v0d10v5, w 0.42 l 3.5) could not
  reach 70% of its load there and never released the power-up hold. At l 2 it releases, and the
  static figure there is 0.039 uA.
- **The latch's starved HEAD node rose 0.3 V above VDDH** when the latch flipped on a VX edge, which put
  2.28 V across the head device at fast_hot (dvdt). An 8 fF MIM capacitor on HEAD (and one on TAIL)
  holds it; the worst pair is now 2.16 V.
- **The rig's ideal IBIAS source forced its pin to kilovolts** while VDD was down, which no real
  reference can do. It now arrives once VDD has passed 70% of its ramp and a bench clamp keeps the pin
  within 0.1 V of VDD. With a junction clamp (0.5 V above VDD) the bias overdrove the sinks on a 1 ms
  ramp and OUT came up high in one of 30 samples. The clamp diode's model also needs eg 0 and xti 0,
  since with n 0.2 its saturation current explodes at 125 C and slowed every fast_hot run tenfold.
- **ngspice stopped with "time step too small"** in the startup bench when a power-up RST ended with
  VDDH still at VX. The IN driver's command came from a behavioural source; a linear controlled
  source, 1 TOhm from every node to ground and more Newton iterations a time point (itl4 200) settle
  it in every case run so far (3 corners, 30 samples).
- **Restart with a 1 ms VDD ramp at fast_hot left OUT high** when IBIAS rose over 100 us: the
  bias-good detector is ratiometric, so it released while IBIAS was still a tenth of its value and the
  RST pulse was too weak to flip the latch. The rig now brings IBIAS up within 1 us. Open: a reference
  that rises slowly is not covered, and the detector should also want an absolute current.
- **Leaving one cross pull-down open changed nothing** (dvdt and dvdt200 at tt, schematic, a copy of
  the design with NCB's drain disconnected: glitch 0.0125 and 0.0146 VDR, as with it). With about
  6 fF on each pair drain, a full VX edge moves only C_P1·VIN = 30 fC, while a flip takes about
  Isig times the 0.6 ns flip time, near 180 fC, so the schematic holds by charge and not yet by
  cancellation. With 40 fF on each drain the intact design still gave 0.016 VDR; the same run without
  NCB did not finish in five minutes and was stopped. The planned cross pull-down fault therefore
  needs the drawn core's C_P1, or a larger edge, before a row can catch it.

## Blocking, power-up hold and dead time (second round)

Figures in this section are from `signoff sim signoff/buck_hold.toml BENCH --corner C --samples 0`
runs of 2026-12-23 on the schematic, unless they say extracted (the drawn core, `signoff extract`
with capacitance only) or name a block bench.

- **Start-up failed in 12 of 30 samples at fast_hot** (1 ms and 2 us ramps, OUT high). At 125 C the
  lvt copies leak into both latch nodes, and while VDR passes 0.6-0.7 V the starved latch is weaker
  than the mismatch of those leakages, so it decides on the leakage. The channel-length skew could
  not beat that. A power-up hold latch in blk_gen (lvt against hvt devices, no copy leakage into
  it) comes up holding and drives XRA, which keeps VOA low with far more current than the copies
  leak; the first OUT high releases it. The latch halves are now equal.
- **The first hold lost the first command.** It was released by a copy of V2A and also forced BLK:
  the release took 1.6 ns (HOLDN loaded by a long lvt gate), the SET ended first, and VOA fell back
  (dvdt, tt). The hold no longer drives BLK, XRA is a weak device that a SET copy beats, and OUT
  high releases the hold.
- **HOLDN was kicked 0.71 V below VX** as HOLD fell (stress 2.51 V, dvdt tt), by the channel charge
  of the turning-off lvt pull-down. Shorter devices and a 16 fF PMOS gate capacitor on HOLDN hold
  it (2.17 V at fast_hot); that capacitor is now XHNC, a MIM of about 20 fF.
- **A thick-oxide inverter on SENSE was too slow**: EDGE peaked at 0.48 V in a 130 ps dip (dvdt,
  tt). A wide g5v0d10v5 PMOS with a weak NMOS pull-down and 10 kOhm on SENSE now give a full EDGE.
- **BLK ended 4.3 ns after the edge at slow_cold**, because the stretch came from an hvt PMOS
  charging a MIM capacitor, so the RST of the 3 ns high was lost (function errors 1, delay bench no
  OUT edge, slow_cold). The stretch now comes from EDGE's weak pull-down alone: BLK margin 0.48 ns
  at tt, 0.79 ns at slow_cold, 0.38 ns at fast_hot (dvdt, schematic).
- **A RST during BLK with no VX edge was lost** (hs_core_tb: SET, then RST 4 ns later, no edge;
  t_rst_flip_ns 56.7). A differential copy in blk_gen (B copy against 1.5 A copies) now ends BLK on a
  RST that comes alone: the RST flips the latch 1.6 ns after it starts in that bench.
- **The RST copies saw 2.49 V** on negative VX edges (V2B above VDDH, drain at VX). Thick cascodes
  (XKCA, XKCB) now hold their drains up (stress 2.14 V at fast_hot).
- **Stack nodes in blk_gen left the rails**: DONEMID 0.23 V below VX when EDGEB fell with SEEN low
  (2.24 V, crossing fast_passives_high). A PMOS gate capacitor holds it. A capacitor on SEEN slowed
  the SEEN latch so much that it missed the edge (BLK margin 1.89 ns at fast_hot), and was taken out.
- **Static VDDH current reached 2.57 uA at fast_hot**, after the copies were widened for dead time.
  The hold latch's short lvt devices and the RST copies were lengthened: 1.79 uA (static, fast_hot).
- **Dead-time turn-on took 6.2 ns at VX -0.745 V and was lost at -0.81 V** (slow_cold): VDDH is only
  0.81 V above VSS there, which caps the copies' V_SG near 0.78 V. P0 was narrowed to 5 um, the
  copies widened to 30 um and R1 raised to 30 kOhm: 2.69 ns on the schematic. Three earlier sizings
  are recorded in doc/design_review.rst (R15). On the extracted core the turn-on at -0.83 V is lost
  again, and at -1.0 V it is lost on the schematic too.
- **The latch stayed at mid-rail for 20 ns at dead time** with the skewed latch: the weak copy and
  the slowly discharging NMOS mirror gate balanced the skew. The equal latch flips (6.7 ns before the
  copies were widened).
- **The startup bench flipped the latch in one time step**: with steps of a hundredth of a 1 ms ramp
  the latch jumped state as the power-up RST ended (fast_hot, two samples that hold with steps five
  times shorter). Gear integration stopped with a time step too small on PUB at slow_cold. The bench
  now takes a thousandth of the ramp, the trapezoidal rule and 10 GOhm from every node to ground.
- **The delay bench's dead-time drive stopped ngspice** once the rig rang: the drive copied the pin,
  and the ring fed back into it. The ring's tank is now held at rest while the low side is off.
- **The delay bench could not pass its own overshoot check at VIN 3.0 V**, since the pin is held at
  -1.0 V on purpose. Overshoot is now judged in the windows after edges.
- **The first drawn core missed delay and stress**: every net that reached two channels ran to a
  trunk outside the deep n-well, which put 50 fF on VOA and VOB and 40 fF on BLK (delay 3.46 ns at
  tt, extracted). Trunks now sit near their pins: VOA 21.9 fF, VOB 21.0 fF, C_P1 7.5 and 7.3 fF.
- **Latch nodes coupled to the substrate in the drawn core**: about 1 fF from VOA and VOB to VSS,
  where the p-well row's gates come down into the channel outside the deep n-well, pulled VOB 0.27 V
  below VX on a held +50 V/ns edge (stress 2.25 V, fast_hot, extracted).
- **The fall after a 3 ns high takes 3.33 ns at slow_cold on the extracted core**: the RST arrives
  just before the converter's edge, the tail of the SET on V2A keeps the RST detector quiet, and BLK
  ends 1.1 ns after the edge. An lvt stretch device made it 3.41 ns and was taken back.
- **A slowly rising IBIAS left OUT high after a restart** (restart bench, slow_cold, IBIAS over
  100 us): the ratiometric bias-good detector releases the power-up RST at a few percent of IBIAS.
  An absolute check (four bias units through 800 kOhm against a PMOS threshold, about 4 uA) passed
  all twelve restart cases at the three corners, but with it the start-up bench crawled for more
  than 30 minutes in mismatch samples on 1 ms and 2 us VDD ramps, at the moment the hold released
  (a 0.82 ms point took over a minute against 2 s without it). It was taken out, and the restart
  row with slow IBIAS stays open in signoff/pending. The check needs hysteresis before it returns.
- **The start-up bench crawled after a reset between cases**: the rig's ring tank, excited by
  nothing in that bench, started each later case from a state that slowed a 2 us case from seconds
  to more than 30 minutes. The start-up and restart benches hold the tank at rest.
- **Two start-up samples crawled** (tt, samples 7 and 19, CI run of 2026-12-23). See the third
  round below.

## Third round: the drawn core at slow_cold, restart and the start-up crawl

Figures from `signoff sim signoff/buck_hold.toml deadtime --corner slow_cold --samples 0` on
2026-12-23, extracted unless marked schematic, and from plain ngspice on copies of that run's deck
with the extracted hs_core edited (what-ifs, not drawings).

- **The turn-on at VX -0.83 V is lost at slow_cold on the extracted core** (schematic 2.97 ns at that
  pin voltage; the 2.69 ns of R15 was at -0.81 V). Each copy gives about 18 uA at V_SG 0.76 V, and
  that current must carry charge through two threshold crossings on the pull path (the thick
  cascode, then the NMOS mirror at about 0.85 V) into 13-21 fF of wire on each of VOA/VOB, PU, CR and
  NG, while the latch takes 10-12 uA through TAIL and PUB's charge flows into the falling VOB
  through MBB. The SET lasts 2.38 ns and the latch must flip within it. The copies cannot grow,
  since their leakage sets the static current at fast_hot (1.81 of 2 uA). Three attempts on the
  drawn core, none kept:
  - metal 2 at 1.0 um pitch instead of 0.6 um: still lost, since the wire capacitance is area and
    fringe, not coupling between tracks (VOA 21.9 fF);
  - the four mirror NMOS as nfet_01v8_lvt: still lost extracted, 2.90 ns on the schematic, static
    1.91 uA at fast_hot;
  - what-ifs on the extracted netlist: every wire capacitance removed gives 3.04 ns, the wire on PU,
    CR, NG and VO removed with the lvt mirror 3.00 ns, copies at l 0.5 3.23 ns (static 5.88 uA),
    a 2.76 ns SET still lost. MB/MC width, latch and starve lengths and a bleed on NG gave nothing.
  No drawing of this sizing can reach 3 ns, so the row stays open: it needs a pull path with one
  threshold, a longer pulse at dead time, or a copy whose V_SG is not capped by VDDH - VSS.
- **The fall after a 3 ns high took 3.25 ns at slow_cold on the extracted core** (delay bench). BLK
  ended about 1.1 ns after the edge, spent in the EDGE stretch (0.22 ns), the hvt EDGEB inverter
  driving the BLK stage (0.33 ns), the DONE gate (0.11 ns), the hvt w 1 BLKB pull-up (0.30 ns) and
  the BLK stage (0.13 ns). Attempts: an lvt stretch device, 3.41 ns; thick RST-detector cascodes
  at w 8, 3.16 ns. Kept: a lightly loaded inverter (XEDN/XEDP) feeds the DONE gate while EDGEB
  still blanks the held edges, the BLKB pull-up is a w 2 standard-Vt device (off only while BLKB is
  high, so no static cost), SEEN reaches the DONE gate through two inverters so that BLK's end at
  fast_hot does not move, and the BLK pull-downs are w 2. Delay 2.92 ns at slow_cold, 1.71 ns at tt,
  1.32 ns at fast_hot; BLK margin 0.67, 0.44 and 0.37 ns.
- **The RST detector fires about 0.75 ns after the edge at slow_cold**: its thick cascodes (gate at
  VX) need about 1.3 V of V_SG at ss and -40 C, which caps the B copy near 25-35 uA against the SET
  tail. Wider cascodes and mirror ratios of 1.0 and 1.25 gave 3.05-3.16 ns. It is off the critical
  path now.
- **Ending BLK sooner raised the stress at fast_hot**: a faster BLK fall kicks VOB about 0.25 V below
  VX through the MB gates while VDR still rings (about 0.45 mV of stress for every ps earlier; a
  lone standard-Vt BLKB pull-up gave 2.246 V and a margin of 0.291 ns). The SEEN delay and the
  narrower BLK pull-downs brought it back to 2.193 V. A standard-Vt EDGEB inverter lost the small
  BLK bump on held edges (2.2006 V) and was not kept.
- **EDGE's swing at fast_hot is thin**: in one of 30 mismatch samples at fast_hot (dvdt, sample 15,
  after the change above) EDGE peaked at 1.01 V of 2.06 V, SEEN never set and BLK ended by its
  timer; the BLK margin there still held, and the stress of that sample was 2.227 V, where the
  stress row is judged on the nominal run. The new inverter lowered EDGE's nominal peak from 1.16 V
  to 1.06 V. It was listed as open; the seen latch left blk_gen in the sixth round.
- **A slowly rising IBIAS left OUT high after a restart.** The absolute check is back (four bias
  units through eight 100 kOhm sections against a PMOS threshold), now with hysteresis: a PMOS
  shorts one section until the check passes, so it releases at 4.28 uA and holds again below
  3.76 uA (pulse_gen_tb, tt). BIASGOOD (the ratiometric and absolute checks together) drives the
  hold through a Schmitt trigger, so the release snaps. Restart out_end_frac 1.7e-8, 3.3e-9 and
  1.1e-7 at slow_cold, tt and fast_hot. The check's gates hang off NSTV through 100 kOhm, since
  their load made the fall after a 3 ns high 13 ps slower.
- **The start-up bench crawled at the power-up RST's end** (tt, samples 7 and 19, and the nominal tt
  run once the check came back). With VDDH still at VX, the falling RST kicks V2B about 0.1 V
  below VX through M1B's overlap. That forward-biases the pw2nd clamp diode D1B just past
  fc·php = 0.1 V, where the kit's diode model changes its sidewall charge expression, and there
  ngspice took femtosecond steps: removing the two clamp diodes from a copy of the deck ran the same
  case in 2 s (plain ngspice on the deck of sample 25). A ramp across the diode alone shows its
  current ringing just past 0.1 V under the trapezoidal rule. Damping the trapezoidal rule (xmu 0.4
  or 0.2) and gear integration each moved the crawl to other samples (tt, 30 samples each); chgtol
  1e-13 ran all 30 tt samples, but it loosens the charge control of every node and was not kept. The
  RST's last pull-down is now w 1 instead of w 3, so its fall is slower and the kick smaller; only the
  RST's rise sets the pulse timing.


## Crossings, the model and the datasheet (fourth round)

Figures from nominal `signoff sim` runs of 2026-12-23 with the extracted core; crossings from
benches/crossings.toml, the model's from its bench and make targets (doc/model.md), the
datasheet's from `make datasheet`.

- **The fall after a 3 ns high took 4.30 ns at the slow_passives_low crossing**: with low passives
  SENSE dipped only to VX - 0.6 V, EDGE peaked at 0.42 VDR, SEEN never set and BLK ended only
  through the RST detector, 1.1 ns after the edge. The edge sensor is now 20 fF with 5 kOhm (the RC
  stays near 0.1 ns, and the capacitor outweighs XSP's gate): 2.72 ns. A 15 fF, 7 kOhm sensor gave
  2.78 ns but 2.234 V of stress at fast_hot, and an lvt or wider set device left SEEN unset.
- **The larger sensor raised held-edge stress at fast_hot to 2.337 V** (XBDN1): EDGEB now falls
  fully on held edges and kicked BLKDN 0.195 V below VX. An 8 fF PMOS gate capacitor holds BLKDN;
  ENDB then pushed SEENLATE 80 mV above VDDH and BLK pushed BLKB above VDDH, answered by a stronger
  SEENLATE pull-up, standard-Vt BLKB pull-ups (BLKB is low only during BLK, so no static cost) and
  a slower XBDP2: 2.196 V.
- **Stress at the fast_cold and vdd_low_vdr_high crossings (2.313 and 2.345 V)**: the NOR stack nodes
  SEENMID and SEENBMID float when both pull-ups are off and were pushed 0.27 V above VDDH. 8 fF NMOS
  gate capacitors hold them: 2.197 and 2.178 V.
- **The fall after a 3 ns high takes 3.25 ns at vdd_high_vdr_low** (VIN 3.0 V): the edge lasts about
  60 ps, EDGE reaches 0.32 VDR, and BLK ends through the RST detector 1.4 ns after the edge. A
  30 fF, 3.5 kOhm sensor (3.26 ns), XSP at w 6 (3.25 ns) and a stronger SEEN set side (3.25 ns)
  did not help. Open, listed with the crossings.
- **A dead-time turn-on at -0.98 V half flipped the latch at slow_hot** (ss, 125 C): OUT rose after
  3.9 ns, BLK followed it and cut the copies, and the latch fell back 3 ns later, so the next fall
  found OUT already low and the deadtime bench stopped on a missing edge. The deadtime post now
  counts a turn-on only if OUT stays across until the next IN edge; this one is counted in
  deadtime_1v0_lost, which no row judged then (since the sixth round a lost turn-on at -1.0 V is
  an error of the deadtime row). A what-if with BLK held low let the latch finish.
- **Common-mode noise current without a VX edge glitches OUT** (make model-noise, tt, IN held low):
  the same current into both pair drains crosses VDR/2 at 659 uA a drain, which is C_P1 times
  about 77 V/ns. Each copy loses its current near the rail it pushes into, so the two currents
  squeeze both latch nodes to mid-rail (VOA 0.9 V, VOB 1.1 V at 700 uA), where the starved latch
  does not hold; OUT rises, the BLK it raises cuts the copies, and the latch falls back. A real VX
  edge at that slope is sensed and blanked (dvdt200 holds at 200 V/ns), so no row sees it. Open:
  the model leaves the copies' compliance out, so it holds to 20 mA (R9).
- **The first model's VDR swung from -3 to 7 V on the bench board**: with no decoupling in the model
  the bootstrap ESL rang against femtofarads. The model now carries c_decap and a snubber, fitted
  from an .ac of the decap cell.
- **The model lost the fall after the 3 ns high**: one RC pulse timer for both edges cut the RST to
  0.86 ns, and a fitted c_latch of 172 fF left the latch at mid-rail. Each edge has its own timer,
  c_latch comes from the extraction and copy_ratio is fitted.
- **The model's core bench gave a BLK lag of 1.38 ns against 0.44 ns in the rig**: on an ideal VX ramp
  blk_gen's sensor peaked at 1.0 V and never set SEEN. The core bench runs on the bench board.
- **The model's duty sweep loses edges at 1-2% and at 98-99% duty at slow_cold**, where the
  transistors stretch short pulses and end BLK on a lone RST; the model has neither (doc/model.md).
- **Stress passes 2.2 V in mismatch and above 50 V/ns at fast_hot** (dvdt, 30 samples: up to 2.207 V
  with the final blk_gen; nominal dvdt at 100-200 V/ns: 2.220-2.237 V before the last blk_gen
  change). The stress row judges the nominal 50 V/ns run. Listed in signoff/pending.
- **A first command during the bias's settling is lost at tt and slow_cold** (ready bench, 800 ns
  before IBIAS completes), and at fast_hot it is carried 19 ns late when the power-up hold releases.
  The datasheet gives the ready time.
- **ngspice crawled after a lost turn-on with VX forced to -0.83 V at slow_cold** (delay_vx bench)
  and stopped with a time step too small; the cause was not found. That level is left to the
  deadtime bench.

## Fifth round: the power-up hold oscillates, and CI's length

Figures from the whole `.ci/run` of 2026-12-23 on commit 882a6df (CI log, not committed), from
`signoff sim` of single benches at one corner (named with each), and from plain ngspice on copies
of those runs' decks with more nodes saved.

- **The power-up hold released and returned every 50 ns for microseconds** (restart bench,
  fast_hot, VDD over 2 us with IBIAS rising over 1 ms, at 8.6 uA of IBIAS; the case took 6 minutes
  alone and the CI run's restart bench 20 minutes). The end of every SET or RST kicks IBIAS and
  NSTV by about 40 mV for 5 ns through the 300 uA sinks' overlap. The replica sat near its verdict,
  and the kick of the RST that its own release ends cut its sink current by half while its mirrored
  load lagged: BIASLOW rose 50 mV, BIASGOOD fell through the Schmitt trigger's lower threshold, the
  hold returned and re-armed RST, and the cycle repeated until IBIAS had risen past it. OUT stayed
  low, but RST pulsed at 20 MHz. A 50 fF capacitor on BIASLOW did not stop it (BIASLOW still moved
  80 mV). Fix: the replica and the absolute check take their gates from ABSBIAS, behind the 100 kOhm
  filter, now with a 0.85 pF gate capacitor (XABSCAP, about 100 ns). The case takes 45 s, and the
  restart bench passes at the three corners (out_end_frac at most 2e-6, fast_hot).
- **CI took 3323 s against 30 minutes**: besides the oscillation, the start-up bench's 100 ns
  ramps ran at steps of 100 ps (a thousandth of the ramp), and the dvdt bench spent 700 ns with
  edges 100 ns apart at steps of 50 ps. The start-up step is now never under 0.5 ns (one tt sample:
  10 s a case against 3.5 s, out_max_frac 0.02305 against 0.02308), and the dvdt edges are 40 ns
  apart (340 ns). On the same design the compressed dvdt bench gives the same glitch, droop and BLK
  margin and stress within 1 mV (tt 1.9965 against 1.9973 V, slow_cold 1.839 V both; `signoff sim`
  of both decks, nominal).
- **The C_P1 margin is 3.5 times, not seven** (`make cp1-margin`, commit 4c4bf38, nominal): the
  target had stopped after tt, whose missed stress row made `signoff sim` exit non-zero, so
  slow_cold and fast_hot had never run. At fast_hot stress passes 2.2 V with 30 fF added on each
  drain (2.266 V), and at slow_cold OUT flips with 120 fF. The target now runs the three corners
  and checks that each gave its five points. Open (cp1-margin-short).
- **A review of blk_gen found a turn-off command during BLK racing BLK's end** (doc/design_review.rst
  R17 to R22, nominal decks outside the project on commit 4c4bf38): a RST that starts while BLK is
  high is seen by RSTSEEN only about 2 ns into its 2.3 ns, so with a converter edge 3 ns after OUT
  a 2 ns high falls after 7.34 ns at slow_cold, and with no edge or a slow edge BLK ends late. The
  cause is a race between two pulses of similar length; the planned fix is a floating latch that
  remembers a RST seen during BLK. The review also found stress of 2.31 V when the converter's edge
  meets BLK's timed end (fast_hot), a short BLK lead for a fast gate driver, and a timer that
  spreads 4.4-9.3 ns. All are open in signoff/pending; none was mended in this round.

## Sixth round: the converter's timing, dead time and the floating domain's loads

Figures from `signoff sim signoff/buck_hold.toml BENCH --corner C --samples 0` runs of 2026-12-23
with the drawn core extracted (capacitance only) and the other blocks on the schematic, from plain
ngspice on copies of those runs' decks with one element changed (what-ifs), and from the whole
`signoff run` of that day where a sample count is given.

### Floating-domain loads and decoupling

- **Stress rose to 2.304 V at fast_hot once the floating domain's loads were counted** (dvdt,
  out_buf's dummy input). cells/wire_loads.spice now carries the deep n-well of blk_gen (170 fF)
  and out_buf (45 fF) at the Magic technology file's 120 aF/um2, and the rig's bootstrap loop is
  1 nH. VDR rang from 1.635 to 2.212 V after each edge: the about 1 pF from VDDH to the substrate
  draws its charge from the 5.6 pF decap, and the loop overshoots it.
- **A MOS decap made it worse.** 10.6 pF of thin-oxide gates straight across VDDH-VX (2.330 V)
  moved the loop's resonance towards the rig's 1 GHz ring, and the same gates in the damping leg
  (2.289-2.294 V) brought their own deep n-well, 0.35-0.55 pF more to the substrate. What-ifs with
  ideal parts showed that the damping capacitance matters most (VDR peak 2.07-2.11 V from 30 pF up).
- **Kept: stacked MIM units** (metal 3-4 and metal 4-5), 11 pF across VDDH-VX and 39 pF with 5 Ohm
  in the damping leg, the resistor at VDDH so that every plate facing the substrate is on VX.
  VDR now stays within 1.752-2.104 V and stress fell to 2.255 V (fast_hot), with no deep n-well.

- **The wire loads kept the deep n-well of the MOS bank after the bank was taken out** (200 fF
  from VDDH to the substrate, and the decap's plates at the twelve of the former cell): every run
  of this round up to commit 41da17d carried it. Corrected in aea0ac7 (plates 290 fF on VX, no
  well): stress fell from 2.218 to 2.208 V (dvdt, fast_hot, nominal) and from 2.232 to 2.217 V
  (timing), and in the CI run OUT came up high in one start-up sample (fast_hot sample 29, 1 ms
  ramp, bootstrap first, IBIAS present), which had stayed at 0.07 VDR with the extra load. Its
  cause is not established; the startup row is open in signoff/pending.

### Stress at the converter's own edges

- **The remaining stress comes from two kicks on the latch** (stress per edge window of the dvdt and
  timing runs at fast_hot). On the converter's falling edge after a turn-off, V2B is still
  recovering from the RST through R1, the B copy is still on, and as the edge lifts V2B the copy's
  channel charge flows into PUB and through MBB into VOB: VOB sits 25 mV above VDDH before the edge
  and 0.14 V above it at the edge's end (2.218 V). On a positive edge with a RST that arrives during
  it, BLK falls while VX still rings and MB's channel charge kicks the low node about 0.1 V below VX
  (timing, 2.232 V).
- **A keeper on the high latch node** (hvt PMOS from out_buf's first inverter) held VOB: 2.19 V at
  w 1, l 0.5, but then the turn-on at VX = VIN was lost at tt, and with a keeper on each node the
  delay at slow_cold reached 2.99 ns. At w 0.42, l 0.5 it left 2.200 V. Not kept.
- **BLK held high after a turn-off until the RST detector let go** (so that MBB is off while V2B
  recovers) gave 2.240 V: BLK's own rise kicked VOB 0.15 V past VDDH. Not kept.
- **R1 at 10 kOhm** (what-if) gave 2.223 V: V2B's node, with the copies' gates, is about 0.35 pF,
  and it still sat 0.35 V below VDDH at the edge. A three-high BLK pull-down stack (what-if) removed
  the kick at BLK's fall but not the falling-edge push. Both rows stay open in signoff/pending.

### Dead-time turn-on

- **A trip-node turn-on path was drawn and not kept** (doc/attempts/deadtime-new-1.md and -2.md).
  Each side's copy charged a small node held at VX, emptied by the other side's mirrored copy, and
  one lvt threshold drove the latch. At slow_cold it gave 3.54 ns at -0.82 V (3.48 ns with wider
  blocking PMOS), against lost with the former circuit, but it broke other rows:
  - a bleed on the trip node took 10 of the copy's 20 uA at slow_cold; the node is now cleared
    only once the latch has flipped, and in the power-up hold;
  - mirror devices wider than their diode (w 3.3 against 1.5) copied a subthreshold current 10%
    short at 125 C, and one with nf = 3 47% short, so the trip node floated up on the copies'
    leakage (static 5.6 and 31.9 uA at fast_hot); the mirror was rebuilt of equal single devices;
  - clamping the mirror gates during BLK emptied the mirror for about 50 ns after each BLK, and the
    copies' leakage then charged the trip nodes: OUT toggled every 0.5 us with IN held at fast_hot;
  - thin PMOS placed in one n-well with a g5v0d10v5 device were extracted as thick and failed LVS;
    each device group of that row now has its own n-well;
  - a RST 3 ns after a SET found V2A still recovering, and P2A's mirror out-pulled MB at w 6: the
    delay at slow_cold became 3.12 ns; MB at w 12 fixed that (2.80 ns) but left the latch open to
    the ring after a sensed edge, and OUT flipped on held edges (attempt 2);
  - the extra nets grew the deep n-well by 7% and 25%.
  The lever that the what-ifs name is the wire on the trip node and on PU (19-23 fF; 2.5-2.6 ns
  with 5 fF on the schematic). The turn-on at -1.0 V is lost in every variant: a PMOS gated from
  V2A has at most 0.62 V of V_SG there at slow_cold.
- **The deadtime bench now holds the dead-time edges alone** (one 10 ns high at VX = 0 first
  releases the power-up hold, as earlier cycles do in operation), and a lost turn-on at -1.0 V is
  an error, printed as tpd_1v0_ns when it comes.

### Blanking rebuilt around a held RST

- **The timer, the seen latch and the done gate are gone.** BLK is high while OUT is high until a
  RST is held, and while a positive edge is sensed. A RST detector (equal copies of V2B and V2A)
  sets a small floating latch only while OUT is high; OUT low clears it and wins. The held RST ends
  BLK and pulls V2B down through a thick NMOS, so the copies flip the latch whenever BLK ends.
  Timing bench, slow_cold: a 2 ns high with the converter's edge 3 ns after OUT falls in 2.96 ns
  (7.34 ns before); turn-ons from VX at 3.3 V fall in 2.26-2.61 ns (3.26-3.85 ns before).
- **Failures met on the way** (timing, dvdt and static benches):
  - the RST copies' drains straight on VX saw 2.465 V, and an NMOS pull-down on V2B 2.515 V, since
    V2B rises 0.5 V past VDDH on falling edges: a thin cascode on each copy, and the pull-down thick;
  - pfet_01v8_lvt has no model bin at l 0.15 ("could not find a valid modelname"): l 0.35 and up;
  - an lvt cascode let its drain rest 0.14 V above VX, and a RST's fall kicked it 0.8 V below VX
    (2.77 V): a standard-Vt cascode and a 4 fF gate capacitor;
  - the set latch's stack node was kicked 0.14 V below VX on a held edge (2.28 V): an 8 fF gate
    capacitor;
  - one and a half A copies against the B copy cost 0.13 ns at slow_cold, since a SET's tail holds
    V2A low for some ns after a short high; equal copies, with no false set in 60 dvdt samples
    (detector at most 0.156 VDR);
  - after BLK ended the latch took 1.3 ns to flip against the SET's tail: the held RST also lifts
    V2A to VDDH (XHA), 2.96 ns in the timing bench and 2.75 ns in the delay bench at slow_cold;
  - a fast clear of the held latch kicked HELDB 0.14 V below VX at fast_hot (2.339 V): the clear
    device is w 0.42;
  - the timing post counted the ring's half-cycles as edges and lost late rises after 1.5 ns
    highs: only the largest move near each converter step counts, and IN and OUT edges are paired
    strictly in order.
- **The start-up figure rose from about 0.02-0.03 to 0.064-0.096 VDR** (startup, nominal, three
  corners), still far under 0.5. The timer's 40 kOhm and 210 fF load on OUT are gone, which is the
  likely cause (not checked).
- **In some mismatch samples pulse_gen's power-up hold never releases** (dvdt samples 7, 10, 14
  and 24 at fast_hot and 24 at tt and slow_cold in the CI run; sample 7 did the same on the former
  blk_gen), so RST stays on as a level while IN is low. OUT still follows IN and the dvdt rows
  pass there, but the pair then draws its 300 uA from VDDH while IN is low. The cause is not
  established (signoff/pending).
- **The stiff VX source that stopped at 2 ps on SENSE** (a deck outside the project) was not
  reproduced by the project's benches. A likely cause is XDS forward-biased by about VIN when every
  node starts at 0 V and VX is forced within picoseconds, with 20 fF on SENSE and no series
  resistance in the kit's diode; a series resistance is untested. Not mended (signoff/pending).

### The model

- **The model bench failed at fast_hot once BLK ended on a held RST** ("the fitted model does not
  flip within its pulse"): the core bench's RST flip now takes in the detector and BLK's release
  (1.45 ns), longer than the model's RST pulse. The model now holds a RST that comes while OUT is
  high until OUT falls, ends BLK on it, and blanks from a sensed edge whatever OUT; t_blank is gone.
  Model row 1.0% (tt), 10.7% (slow_cold) and 2.0% (fast_hot), nominal.

## Seventh round: short IN lows and the turn-off at the converter's edge

Figures from `signoff sim signoff/buck_hold.toml BENCH --corner C` and the whole `signoff run
signoff/buck_hold.toml` of 2026-12-24, extracted hs_core with the other blocks on the
schematic, nominal unless samples are named. What-ifs are plain ngspice runs of copies of those
run folders, with signoff's own .spiceinit and blk_gen edited.

- **A short IN low lost the whole following on-time.** The new short_pulse bench (two 25 ns
  highs around a low of 0.4-1.4 ns, the converter following OUT) ended the second high with OUT
  low after lows of 0.4-1.0 ns at slow_cold and 0.4-0.6 ns at tt and fast_hot. The RST of the
  short low was seen while OUT was high and held. The held RST kept V2A near VDDH (XHA) and V2B
  low (XHV), so the SET that followed only held the latch at a standstill, and OUT low, the only
  clear, came after the SET had ended. No bench had a low shorter than 10 ns.
  - Fix: the hold lasts only while the RST detector still sees B beat A (XHKN now in series with
    the detector's set device, XHSP1 straight to VDDH). XHV and XHA keep a held RST seen, and a
    later SET pulls V2A below V2B and ends it. No device was added.
  - Tried first: a second detector (an A copy against a mirrored B copy, lvt w 1.5) clearing
    HELD. Against the B copy that XHV keeps on it was too weak, HELD fell only to 0.4 V, and the
    turn-ons were still lost.
- **The fall passed 3 ns when a turn-off met the converter's edge.** At slow_cold a turn-off
  1.3-2 ns before the converter's positive edge fell in up to 3.26 ns (d 1.75 ns, a 2.0 ns high),
  a window that the timing bench's cases stepped over. The held RST could act only through the
  copies once BLK ended, and BLK's pull-down waits for EDGEB while the edge is sensed. The RST
  detector itself fires late after a short high, since it must wait for V2B to pass the SET's
  tail on V2A (about 0.9 ns after RST rises at slow_cold).
  - Fix: HELD resets the latch directly, XDRA pulling VOA to VX and XDRB (hvt) lifting VOB,
    with equal off devices on the other node. The timing bench gives 2.29 ns at slow_cold, the
    delay bench 1.99 ns (2.72 ns before), and every short low is now carried, the turn-on after
    it within 2.60 ns.
  - Tried: BLK forced low by HELD during a sensed edge (a parallel pull-down and a series
    pull-up). With the new hold alone it gave 3.13 ns, and with the direct reset it made the
    timing bench slower (2.48 against 2.28 ns), so it was left out.
  - Tried: the direct reset without XDRB gave 2.201 V of dvdt stress at fast_hot (2.2106 V with
    it) but 2.308 V in the timing bench; at w 0.42 both devices gave 2.53 ns in the timing bench
    and 2.83 ns after a short low at slow_cold, and 2.201 V of timing stress at fast_hot.
- **Stress moved by 2 mV.** In the same runs the dvdt samples at fast_hot reach 2.2136 V against
  2.2115 V on the former design, since the converter's falling edge now comes sooner after the
  RST. The timing bench's stress at fast_hot fell from 2.215 to 2.199 V. The stress row stays
  open (signoff/pending).
- **The planted buffer fault was no longer caught.** With the faster turn-off, Xna2 at l 1.5
  left the delay row met. The buffer's first PMOS at l 1.5 gives 3.45 ns at slow_cold and is the
  planted fault now (doc/faults.md).
- **The rig check took a ring for an edge.** A 0.24 ns OUT pulse at fast_hot gave a VX edge cut
  short, whose ring swung 2.7 V about 0 V. The check now counts only runs that pass VIN/2 as
  edges, and reads each edge's slope in its own sense from its own 50% crossing.
- **Static current in samples.** The locked static row now runs 30 samples a corner at 125 C.
  pulse_gen's power-up hold stays on in 16 of the 90 samples (tt 1, slow_cold 11, fast_hot 4),
  so VDDH draws the input pair's current with IN low (469-901 uA), and three fast_hot samples
  draw 2.01-2.09 uA from the copies' leakage. The former design gave the same figures. The cause
  of the stuck hold is not established (signoff/pending).

## Eighth round: the starved delay at ss, 125 C

Figures from the crossing runs and the whole `signoff run signoff/buck_hold.toml` of 2026-12-24 on
the design of this round, extracted hs_core with the other blocks on the schematic, nominal unless
samples are named. Tp was read off plain ngspice runs of pulse_gen with bias_mirror, an ideal
10 uA and the pair as load, at the corners and crossings (outside the project); what-ifs are plain
ngspice runs of copies of signoff's run folders with signoff's own .spiceinit.

- **Short lows still lost the following turn-on at slow_hot** (wrong_ends 4, lows of 0.4-1.0 ns)
  after the seventh round. Tp there was 0.65 ns against 1.8 ns at slow_cold and 1.5 ns at
  fast_hot, so the SET after a short low lasted 0.51 ns and ended before OUT low cleared the
  held RST. The reference runs in deep triode under its thick cascode (0.08 V across it at ss,
  125 C, VDD 1.62), while the starving devices behind a thin enable sat in saturation and
  carried about 15 uA instead of 5 uA.
  - Fix: thick enables like the reference's cascode (w 0.42 l 0.8) put the starving devices near
    the reference's Vds, and the starving devices went from w 1 to w 1.2 to bring Tp back at the
    other corners. Tp is now 1.28-1.85 ns over the corners and crossings (1.39 ns at slow_hot),
    every short low is carried at every corner and crossing, the turn-on after one within 2.60 ns.
  - Tried: the same enables with w 1 starving devices gave 1.45-2.17 ns of Tp, and at fast_hot
    the longer RST raised timing stress to 2.210 V, past the 2.199 V it had (nominal timing
    bench, with the rig's former quench switch).
  - Two enables in series, the reference cascode's exact density, gave 1.73-2.71 ns: more
    spread at the slow end.
- **ngspice stopped with a time step too small at slow_hot.** The function bench stopped as OUT
  fell, where the rig's quench switch closed on the ring's tank; five copies with slightly
  changed enables all stopped with the switch and all ran with a smooth conductance, which the
  rig now uses. The timing bench at slow_hot still stops at 1955.7 ns as a RST ends during the
  converter's edge, and perturbed copies (another maximum step, no ring kick) stopped at other
  RST ends, which copies with the former delay never did. Gear integration, rshunt, minbreak,
  xmu, abstol or a slower quench each let some copies run and not others, so none was taken.
  The cause in the circuit is not found (crossing-timing-slow-hot in signoff/pending).
- **The timing post lost an edge at fast_cold.** The ring's decay ran into the converter's
  falling edge from 0.57 ns before its step, outside the 0.5 ns that the post allowed. A move
  already under way when the window opens now counts from the window's start (test:
  test_timing_ring_running_into_the_edge).
- **blk_gen's power-up hold can return after short OUT highs.** In a what-if of the slow_hot
  timing deck whose operating point started with HOLD high, OUT highs of 2-3.5 ns pulled HOLD
  low, but HOLDN charged at about 0.2 V/ns through the weak hvt XHNP and XHP won again once OUT
  fell. OUT still followed IN, since XRA loses to a SET. No bench starts with the hold on, so no
  row sees it (blk-hold-short-release in signoff/pending); not mended here.
- **A turn-off with VX held at -0.7 V is lost at slow_cold** (delay_vx, `make datasheet`); it
  fell in 4.146 ns before. The RST detector's B copy has 0.87 V of V_SG there, its output peaks
  at 0.87 V, and the RST (2.45 ns, against 2.55 ns with the former delay) ends before the held
  RST has latched, so it falls back (what-if with the former pulse_gen: HELD reached 1.59 V and
  OUT fell). A high that ends in dead time before the converter's edge loses its turn-off in
  the same way in operation; listed as deadtime-turn-off.
- The static row's stuck-hold samples moved with the new devices' mismatch draws: 16 of 90
  samples past 2 uA against 19 before. Stress at fast_hot in the dvdt samples is 2.2139 V against
  2.2136 V, timing stress 2.199 V and the delay 1.99 ns as before.
