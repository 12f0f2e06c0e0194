Design review
=============

The plan was read against the specification three times. The first reading gave findings R1 to
R10 and a second gave cases S1 to S4, both before the first cut. A third reading of the first cut's
netlists and run files gave R11 to R16. A fourth, of the blanking redesign (blk_gen) alone at
commit 4c4bf38, read its netlist and the benches and ran about 60 short nominal decks on the
extracted core that change only the stimulus (the command, the converter's OUT-to-edge delay d,
2 ns in the rig, the slew and the ring); it gave R17 to R22, whose cases the timing bench now
holds. A fifth reading, of the drawn core, the model and the datasheet at commit 3a7a55e, gave R23
to R27. Each row names the failing case, its severity, the fix (or the reason for none) and the
bench, row or run that covers it, with what that run gave.

Rows R1 to S4 quote the whole ``signoff run signoff/buck_hold.toml`` of 2026-12-22 on the
schematic, as they were closed then. Rows R11 to R16 quote the runs of 2026-12-23 named in them:
"CI run" is the whole ``.ci/run`` of that day, whose figures the README's table gives, and the
other figures come from ``signoff sim ... --samples 0`` at the corner named. "Extracted" means the
drawn hs_core from ``signoff extract`` (capacitance only) with the other blocks on the schematic.
Rows R15 and R17 to R27 quote the runs of 2026-12-23 on the rebuilt blk_gen, the stacked decap and
the 1 nH loop: "signoff run" is the whole ``signoff run signoff/buck_hold.toml`` of that day, the
others nominal ``signoff sim`` runs at the corner named, all extracted. Rows S5 to S8 are the
project's own, and quote the ``signoff run`` of 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - R1
     - SET stack needs about 1.8 V of the 1.62 V there at VX = 0, ss, -40 C; 0.92 V in dead time
     - high
     - 1.8 V lvt mirror, single-device sink cascoded by M1A, blocking PMOS after the copy
     - delay bench at slow_cold: 1.44 ns at VX = 0 (2026-12-22); dead time is R15
   * - R2
     - charge guard C2 too small at fast_hot and too slow at slow_cold
     - high
     - cross-shunt cancellation on each latch node, C2 removed, C_P1 kept small in layout
     - dvdt row, 30 samples at every corner (CI run)
   * - R3
     - bench bootstrap charges VDR to vdr + 0.7 V when VX dips
     - medium
     - bootstrap switch closed only while the low side is on; every bench checks VDR within 3%
     - the post script's VDR window on every bench with VX edges
   * - R4
     - VX source was an undamped tank that rang 10-90%
     - medium
     - switch node of 50 pF with body diodes, damped drive; slope and overshoot checked
     - the post script's slope (10%) and overshoot (30%) checks on every bench
   * - R5
     - about 0.2 pF of floating domain to VSS bounces VDR past 2.2 V without a local decap
     - high
     - 5.6 pF decap with a damped series RC across VDDH-VX (block decap)
     - decap_ac block bench, tt: 12.9 Ohm peak at 2.19 GHz (2026-12-23); stress row
   * - R6
     - RST of a 10 ns high lost inside a fixed blanking window
     - high
     - no fixed window: BLK ends on the sensed end of the VX edge, or on a RST seen alone
     - delay bench (3 ns and 10 ns highs with VX switching) and function bench (3 ns pulse)
   * - R7
     - symmetric latch comes up OUT high on about half of the seeds
     - high
     - power-up hold in blk_gen with XRA in the core; power-up RST from pulse_gen
     - startup row, 30 samples at every corner; restart row
   * - R8
     - the function checker counted the planned stretch as errors
     - low
     - expected OUT is IN; dropped or truncated pulses count 2
     - tests/test_measure.py
   * - R9
     - a model noise term applied to both sides cancels itself
     - medium
     - two-node model with per-side copies and C_P1 (model/buck_hold.va). Swept against the
       extracted core at tt: with IN held low the transistors' OUT crosses VDR/2 at 659 uA of
       common-mode current a drain (the copies lose current near the latch rails and squeeze both
       nodes to mid-rail), where the model holds to 20 mA and flips only through copy mismatch
       (7.0 mA at 3.3%); one drain alone flips both, at 246 uA in the model against 156-164 uA
       (ratio 1.5). Open: the model leaves out the copies' compliance and its i_latch is set, not
       fitted
     - ``make model-noise`` (doc/model.md, run of 2026-12-23): the 20% agreement is missed, listed
       in signoff/pending as model-noise-agreement
   * - R10
     - delay split left out the mirror turn-on charge
     - medium
     - turn-on charge counted; the flip of the drawn core has its own row
     - hs_core.toml row flip (extracted), and the delay row
   * - S1
     - short on-times missed the 3 ns falling delay
     - high
     - as R6
     - delay row over the 3 ns high
   * - S2
     - OUT stays high when VDD restarts with the bootstrap charged
     - high
     - RST held while the bias is not good, released one Tp after it is
     - restart row
   * - S3
     - start-up was tested only with fast ramps
     - medium
     - 100 ns, 2 us and 1 ms ramps in both orders
     - startup row
   * - S4
     - negative VX edges put about 2.4 V across P2
     - high
     - g5v0d10v5 PMOS MCA/MCB between P2 and the NMOS mirror
     - stress row
   * - R11
     - BLK never asserted: it peaked at 0.008-0.033 V; a detector on V2A/V2B comes 0.1-0.4 ns
       after the copies conduct
     - high
     - BLK rises from OUT, 1.8-2 ns ahead of the converter's edge, and falls after a capacitive
       edge sensor (SENSE to VSS, thick devices, clamp to VX) has seen the edge end, or on a RST
       seen alone, or after about 6 ns; BLK also rises on any sensed positive edge. Blocked nodes:
       PU (held at VDDH by P1), NG (clamped to VX by MZ); V2A and V2B stay on P0's diode, and D1 is
       the last stop
     - own row blocking (dvdt.blk_margin_ns at least 0.3 ns, 30 samples at every corner) and
       dvdt.latch_droop_frac printed beside the glitch (CI run); RST alone during BLK: hs_core_tb,
       tt, flips 1.6 ns after the RST starts; the 3 ns high whose RST meets the edge: delay row,
       2.92 ns at slow_cold on the extracted core once BLK ends sooner after the edge
   * - R12
     - holding shown only at the schematic's C_P1; stress reached 2.51 V with 120 fF more
     - medium
     - ``make cp1-margin`` sweeps extra capacitance on each pair drain at the three corners
     - ``make cp1-margin`` on commit 4c4bf38 (nominal; the first run to sweep all three corners,
       since the target had stopped after tt on that corner's missed row): stress passes 2.2 V at
       fast_hot with 30 fF added (2.266 V), about 3.5 times the extracted C_P1 of 8.7 fF, against
       the ten aimed at; at slow_cold OUT flips with 120 fF. Open: cp1-margin-short in
       signoff/pending. Extracted C_P1 from ``make cp1``
   * - R13
     - no ringing in the rig
     - medium
     - a 1 GHz ring of 20% of VIN and 5 ns decay after every edge, added to the drive
     - every glitch and stress figure, with the rig's checks (tests/test_post.py)
   * - R14
     - slowly rising IBIAS at restart left OUT high at slow_cold
     - high
     - pulse_gen's power-up hold also waits for an absolute bias check (four bias units through
       800 kOhm against a PMOS threshold) with hysteresis, releasing at 4.28 uA and holding again
       below 3.76 uA, and a Schmitt trigger drives the hold, so the release snaps; the first attempt
       without hysteresis made the start-up bench crawl and was taken out. With IBIAS over 1 ms
       at fast_hot the hold then released and returned every 50 ns for microseconds, since each
       RST end kicks NSTV; the replica and the check now see NSTV through a 100 ns filter
       (design notes, fifth round)
     - restart row, with VDD ramps of 100 ns, 2 us and 1 ms and IBIAS over 1 us, 100 us, 1 ms and
       20 us late: out_end_frac 3.6e-9 (slow_cold), 9.8e-9 (tt), 1.9e-6 (fast_hot), nominal,
       ``signoff sim ... restart`` on commit 4c4bf38; the startup row's 30 samples at every corner
   * - R15
     - dead-time turn-on 6.2 ns at slow_cold, and the figure dropped those edges
     - high
     - P0 narrowed to 5 um, copies 30 um, R1 30 kOhm (attempts: copies 20 um, 10.3 ns; P0 5 um
       with R1 40 kOhm and copies 20 um, 3.20 ns; the kept sizing, 2.69 ns; P0 4 um, 2.58 ns but a
       slower fall after a 3 ns high), all at VX -0.81 V, slow_cold, schematic. On the extracted
       core the turn-on at -0.83 V is lost; three attempts there (wider metal pitch, lvt mirror,
       what-ifs with the wire removed, best 3.00 ns) show no drawing of this sizing reaches 3 ns,
       so the row is out of reach without a new pull path or pulse (design notes)
     - own row deadtime, now 30 samples at every corner; see R23
   * - R16
     - start-up failed in 12 of 30 samples at fast_hot; the lock ran samples at tt alone
     - high
     - lock copied (30 samples at every corner); power-up hold and XRA cut the copies' leakage
       out of the decision; latch halves equal. The power-up RST's pull-down is weaker, so that its
       fall no longer drives V2B past the clamp diode's model knee, where ngspice crawled
     - startup row, 30 samples at every corner: 0.0177-0.0212 (tt), 0.0233-0.0266 (slow_cold),
       0.0120-0.0172 (fast_hot), runs of 2026-12-23 on the merged design
   * - R17
     - a turn-off command during BLK races BLK's end: at slow_cold with d = 3 ns a 2.0 ns high falls
       after 7.34 ns (1.5-2.5 ns highs 4.5 ns; d = 2 ns 3.3-3.9 ns; tt with d = 3-4 ns 3.0-3.3 ns);
       with no converter edge 3.7-5.5 ns (highs of 2-7 ns); with 5-15 V/ns edges 3.5-4.2 ns
       (SEEN sets only from about 15 V/ns at slow_cold). RSTSEEN takes about 2 ns of a 2.3 ns RST,
       so a weaker case could lose the turn-off
     - high
     - blk_gen rebuilt: BLK is high while OUT is high until a RST is held, and while a positive edge
       is sensed. A detector of equal V2B and V2A copies behind thin cascodes sets a floating latch
       only while OUT is high; OUT low clears it and wins. The held RST ends BLK, pulls V2B down
       and lifts V2A, so the copies flip the latch as soon as BLK ends
     - own row timing (benches/timing.spice: d of 0.5-9 ns and none, highs of 1.5-10 ns, edges of
       5-200 V/ns, turn-ons from VOUT 1.2 and 3.3 V): 2.959 ns at slow_cold, 2.335 at tt, 2.039 at
       fast_hot (nominal; signoff run). No false turn-off in any case; the detector's worst
       excursion in the dvdt samples is printed as dvdt.rst_detect_frac (at most 0.156 VDR)
   * - R18
     - a converter edge 4.3-4.6 ns after OUT meets BLK's timed end at fast_hot: VOB kicked 0.36 V
       below VX, stress 2.310 V (d = 4.45 ns); at tt an edge 6 ns after OUT leaves a BLK margin of
       -0.035 ns
     - high
     - the timer is gone: BLK ends only on a held RST or after a sensed edge. What remains is R24's:
       a RST that meets the edge (d of 6 and 9 ns) lets BLK fall in the ring
     - own row timing_stress: 2.217 V at fast_hot (nominal, CI run on aea0ac7), missed, in
       signoff/pending
   * - R19
     - with d = 0.5 ns BLK leads the edge by 0.18 ns at slow_cold, under the 0.3 ns of the blocking
       row; BLK rises 0.34 ns after OUT
     - medium
     - stated as a limit of use: the datasheet asks for the converter's edge at least 0.55 ns after
       OUT
     - timing.blk_lead_ns at d = 0.5 ns: 0.248 ns at slow_cold, 0.364 at tt, 0.370 at fast_hot;
       open as review-fast-driver-lead
   * - R20
     - BLK's timed width spreads 4.4 ns (fast_hot), 5.9 ns (tt), 9.3 ns (slow_cold); it is printed
       by no bench
     - medium
     - no timer: with no edge BLK lasts until the RST is held
     - timing.blk_width_ns (BLK's width with no edge, 6.3-7.0 ns for a 7 ns high) and
       timing.blk_end_ns (1.38-1.77 ns from IN falling)
   * - R21
     - blk_gen's stress has no margin at fast_hot: XDNN1 2.196-2.203 V with only the converter's
       timing changed; ENDB rises 50 mV above VDDH while VDR rings to 2.155 V
     - medium
     - the done gate is gone; blk_gen's nodes are held by gate capacitors where they float
     - stress and timing_stress rows: blk_gen's worst device is now under the latch's (signoff run)
   * - R22
     - comments disagree with the runs: XRS's edge threshold, XTC's "near 6 ns", XSN's 0.5-0.9 ns,
       HOLDN's capacitor
     - low
     - blk_gen's comments rewritten from the timing bench's runs
     - read
   * - R23
     - the dead-time turn-on is lost at slow_cold on the extracted core (VX -0.83 V), and the
       datasheet narrowed VX in dead time to -0.6 V
     - high
     - a trip-node turn-on path (a copy charging a small VX-referenced node, emptied by the other
       side's mirrored copy, one lvt threshold to the latch) was drawn in two versions: 3.54 and
       3.48 ns at -0.82 V, but it broke the delay, static and dvdt rows and was not kept
       (doc/attempts/deadtime-new-1.md, -2.md). The datasheet gives VX in dead time down to -1.0 V
       with the turn-on's failure at slow_cold stated
     - own row deadtime (30 samples at every corner, dead-time edges only; -1.0 V printed as
       deadtime.tpd_1v0_ns, a lost edge an error): met at tt and fast_hot, lost at slow_cold; open
       in signoff/pending
   * - R24
     - stress passed by 4 mV only because the floating domain's parasitics were missing; the
       bootstrap loop's inductance was stated nowhere
     - high
     - deep n-well of blk_gen and out_buf and the decap's plates in the wire loads; the rig's loop at
       1 nH, stated in the datasheet; the decap rebuilt as stacked MIM units (11 pF, with a 39 pF,
       5 Ohm damping leg)
     - locked stress row, 30 samples at every corner: 26 of 90 past 2.2 V, up to 2.212 V (fast_hot,
       CI run on aea0ac7); open in signoff/pending with the causes found (design notes, sixth round)
   * - R25
     - the delay row has no margin for IBIAS at 9 uA (3.009 ns at slow_cold)
     - high
     - none yet
     - open as review-bias-tolerance
   * - R26
     - IBIAS lost while OUT is high leaves OUT high
     - high
     - none yet
     - open as review-bias-loss
   * - R27
     - the power-up hold draws 160-212 uA from VDDH while IBIAS rises
     - medium
     - none yet
     - open as review-hold-current
   * - S5
     - a 0.4-1.0 ns IN low lost the whole following on-time
     - high
     - a later SET ends a held RST, and Tp tracks IBIAS so the SET outlasts it at ss, 125 C
     - own row short_pulse: no wrong state at any corner or crossing
   * - S6
     - a turn-off 1.3-2 ns before the converter's edge fell in 3.26 ns at slow_cold
     - high
     - the held RST resets the latch directly
     - timing row, 45 cases added: 2.29 ns
   * - S7
     - the datasheet bounded no IN high or low time; the stuck power-up hold was said to spare sampled static runs
     - low
     - both stated
     - short_pulse; static in 30 samples, pending
   * - S8
     - the documents said only a bench held VX below ground at a turn-off; a high ending in dead
       time before the converter's edge does so in operation
     - high
     - stated as failing at slow_cold; not mended
     - none; deadtime-turn-off in signoff/pending
