# deadtime, attempt 2: the drawn core's wires and the mirror's threshold

Row: deadtime (`deadtime.tpd_deadtime_ns`, at most 3 ns), slow_cold.

## Analysis
On the extracted core the turn-on at VX -0.83 V is lost (schematic 2.97 ns at the same pin
voltage). The copy current must pass two threshold crossings on the pull path (the thick cascode,
then the NMOS mirror at about 0.85 V) into 13-21 fF of wire on each of VOA/VOB, PU, CR and NG,
while the latch takes 10-12 uA through its tail.

## What was tried (extracted core, `signoff sim signoff/buck_hold.toml deadtime --corner
slow_cold --samples 0`, 2026-12-23)
- metal 2 at 1.0 um pitch instead of 0.6 um in layout/hs_core.tcl: still lost, since the wire
  capacitance is area and fringe, not coupling between tracks (VOA 21.9 fF);
- the four mirror NMOS as nfet_01v8_lvt: still lost on the extracted core, 2.90 ns on the
  schematic, static VDDH current 1.91 uA at fast_hot.

## Result
Lost at slow_cold on the extracted core; neither change was kept. Source: doc/design-notes.md
(third round).
