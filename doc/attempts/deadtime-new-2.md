# deadtime, new circuit, attempt 2: the trip nodes with a wider blocking PMOS

Row: deadtime (`deadtime.tpd_deadtime_ns`, at most 3 ns), slow_cold (ss, -40 C, VDD = VDR =
1.62 V, VX -0.82 V on the body diode).

## Analysis
Attempt 1 (deadtime-new-1.md) reached 3.54 ns on the extracted core and slowed the delay row's
fall after a 3 ns high to 3.12 ns, since MB (w 6) passed less of the RST's copy than the other
side's mirror took while the SET's V2A was still recovering. Its what-ifs gave, on the schematic
with the extracted wire loads, 3.19 ns for the dead-time turn-on and 2.66 ns for that fall with
the copies split 50/12, five mirror devices (a fifth over the copy) and MB at w 12.

## What was tried (extracted core, 2026-12-23)
The circuit of attempt 1 with P1 at 50 um (five fingers of 10), P2 at 12 um (one finger), five
mirror devices per trip node and MBA/MBB at w 12, drawn in layout/hs_core.tcl as attempt 1:
- `signoff run signoff/hs_core.toml`: SIGNOFF PASS (DRC, LVS, extraction, flip 1.28 ns at
  slow_cold, layout fault caught); deep n-well 94.4 x 77.2 um (former circuit 84.3 x 69.3), as
  the p-well row now holds ten mirror devices;
- deadtime, slow_cold, nominal: 3.48 ns at VX -0.82 V; the turn-on at -0.99 V lost;
- delay, slow_cold, nominal: 2.80 ns (fall after the 3 ns high; rise 1.94 ns); former 2.90 ns;
- static, fast_hot, nominal: 2.08 uA (row at most 2 uA);
- dvdt, fast_hot, nominal: the post stops ("edge's 80% point precedes its 20% point") because
  OUT flipped on held edges, which made the converter stand-in switch VX: with IN low OUT rose
  at 91.5 ns, with IN high it fell at 251.2 ns. In both, BLK (from the edge sensor) ended about
  0.5 ns into the positive edge's ring; the ring then charged both trip nodes (0.6 and 0.4 V
  on TA and TB) faster than the mirrors, a fifth over the copy and slowed by five gates on NG,
  could empty them, and the larger node tripped the latch.

## Result
Not kept: the row is still missed (3.48 ns), and the circuit fails the static row and the
held state under VX edges at fast_hot. The wider MB and the smaller mirror ratio cured the
delay row, but the cancellation on the trip node then lost the race against the push during the
ring after BLK; the drawn wire, not the split, still sets the dead-time figure. A further
attempt needs the trip node drawn short (attempt 1's what-if: 2.59 ns with 5 fF on TA and PUA),
a mirror that is as fast as the push (one NG gate load, not five), and BLK or a clamp on the
trip nodes that covers the ring, without a larger deep n-well.
