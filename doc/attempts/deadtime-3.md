# deadtime, attempt 3: what-ifs on the extracted netlist

Row: deadtime (`deadtime.tpd_deadtime_ns`, at most 3 ns), slow_cold.

## Analysis
To learn whether any drawing of this sizing can reach 3 ns, the extracted hs_core netlist of the
deadtime run was edited (what-ifs, not drawings) and run in plain ngspice on copies of
that run's deck.

## What was tried (slow_cold, VX -0.83 V, 2026-12-23)
- every wire capacitance removed: 3.04 ns;
- the wire on PU, CR, NG and VO removed, with the lvt mirror: 3.00 ns (best figure);
- copies at l 0.5: 3.23 ns, with static VDDH current 5.88 uA at fast_hot;
- a SET stretched to 2.76 ns: still lost;
- MB and MC width, the latch and starve lengths, a bleed on NG: no change.

## Result
Best 3.00 ns with wire that no drawing can remove. No drawing of this sizing reaches 3 ns; the
row needs a pull path with one threshold, a longer pulse at dead time, or a copy whose V_SG is not
capped by VDDH - VSS. It stays open in signoff/pending with its best figure. Source:
doc/design-notes.md (third round).
