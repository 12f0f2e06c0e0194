# deadtime, attempt 1: the copies and the pair drain's pull-up, on the schematic

Row: deadtime (`deadtime.tpd_deadtime_ns`, at most 3 ns), the rising delay with VX on the low
side's body diode at 0.5 A of load current. Worst corner: slow_cold (ss, -40 C, VDD and VDR 1.62 V).

## Analysis
With VX at about -0.8 V, VDDH sits only about 0.8 V above VSS. The pair drain V2A can fall no lower
than VSS, so the copies' V_SG is capped near VDDH - VSS, about 0.78 V, just above a PMOS threshold
at -40 C. Each copy then gives about 18 uA, and that current must flip the latch within one SET
pulse (2.38 ns).

## What was tried (deadtime bench on the schematic, slow_cold, nominal, VX -0.81 V at the pin,
2026-12-22)
- copies P1/P2 at 20 um: 10.3 ns;
- P0 at 5 um, R1 40 kOhm, copies 20 um: 3.20 ns;
- P0 at 5 um, R1 30 kOhm, copies 30 um: 2.69 ns (kept);
- P0 at 4 um: 2.58 ns, but a slower fall after a 3 ns high (not kept).

## Result
Met on the schematic at -0.81 V (2.69 ns). The copies cannot grow further: their leakage sets the
static VDDH current at fast_hot (1.81 of 2 uA). Source: doc/design_review.rst (R15) and
doc/design-notes.md (second round).
