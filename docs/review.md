# Design review

The plan was reviewed twice before the first cut, by reading it against the specification. The
first reading gave findings R1 to R10, and a second reading gave cases S1 to S4. The table names each
finding, the bench or run that answers it, what that run gave, and whether the finding is closed.

Unless a row says otherwise, figures are schematic figures from the whole
`signoff run signoff/buck_hold.toml` of 2026-12-22, which ran every bench at tt, slow_cold and
fast_hot and 30 fixed-seed mismatch samples of dvdt and startup at tt. Figures from a block bench
name that bench and its corner. Nothing here is from an extracted layout, since none is drawn yet.

| id | finding | answered by | result | status |
|---|---|---|---|---|
| R1 | No headroom for the SET path at VX = 0 and in dead time | delay bench at slow_cold (VDR 1.62 V); hs_core_headroom (.dc of VX at slow_cold, SET high, 300 uA sink) | Rising delay at VX = 0 is 1.44 ns at slow_cold. P1's copy current is 14.5 / 43.5 / 50.3 uA at VX = -0.7 / 0 / 5.5 V (hs_core_headroom). At VX = -0.7 V OUT rises after 6.2 ns at slow_cold, against the 3 ns target. | closed for VX = 0; dead time listed in signoff/pending |
| R2 | Charge guard undersized and too slow | dvdt bench, IN held high and low, every corner and 30 samples at tt; hs_core_tb at fast_hot | Glitch at most 0.013 VDR (tt, 30 samples), 0.019 at slow_cold and 0.010 at fast_hot. Peak V_SG of P0A on the +50 V/ns edge is 0.95 V at tt (hs_core_tb). The cross-shunt cancellation carries it, C2 was removed, and BLK does not assert (see below). | closed for the schematic; the matched layout is still to come |
| R3 | Bench bootstrap follows the lowest VX | post script's VDR window on every bench with VX edges | VDR stays within 1.615-1.622 V at slow_cold, 1.795-1.802 V at tt and 1.972-1.983 V at fast_hot between edges (function bench). The switch is closed only while VX is low, and the dead-time case is precharged at VX = 0. | closed |
| R4 | VX source was an undamped tank | post script's slope and overshoot check | 20-80% slopes of 51.8-52.0 V/ns rising and -20.0 V/ns falling; the peak is 5.54 V for VIN 5.5 V (under 1% overshoot). Any edge more than 10% off stops the bench. Schematic against extracted agreement is left for the layout. | closed for the schematic |
| R5 | Stress budget rested on an unsized decap | dvdt stress_v at every corner; decap_ac (VDDH-VX impedance with the bootstrap loop, tt) | stress_v is 2.16 V at fast_hot, on the latch's head device. The undamped 5.6 pF decap peaked at 193 Ohm at 2.75 GHz; with the added series RC (11 pF, about 10 Ohm) the peak is 12.9 Ohm. | closed, with 0.04 V of margin |
| R6 | RST lost inside BLK at minimum on-time | design change: no fixed blanking window and no minimum on-time; delay bench includes highs of 3 ns and 10 ns with VX switching; function bench's 3 ns pulse | Falling delay after a 3 ns high is 1.37 ns at slow_cold; function errors 0 at every corner. | closed by the design change |
| R7 | No power-up state | startup bench (both supply orders, 100 ns, 2 us and 1 ms ramps, IBIAS present and absent, 30 samples at tt); restart bench | out_max_frac at most 0.077 (tt, 30 samples); restart 1.1e-7 at worst (fast_hot). | closed |
| R8 | Function checker would count the planned stretch as errors | tests/test_measure.py | Stretched pulse 0 errors, truncated 2, dropped 2. The design no longer stretches, so the function bench expects OUT = IN. | closed |
| R9 | Model noise term cancelled itself | model sweep in common-mode noise current | The model is not written yet. | open, listed |
| R10 | Delay split left out the mirror turn-on charge | hs_core_tb at slow_cold; delay bench at slow_cold | SET to VOA flip 0.61 ns and RST flip 0.71 ns at tt (hs_core_tb); 0.69 and 0.83 ns at slow_cold in a run of hs_core_tb made before the latch's head and tail capacitors were added; whole delay 1.51 ns at slow_cold. | closed |
| S1 | Short on-times miss the 3 ns falling delay | as R6; delay.tpd_ns now includes the 3 ns and 10 ns highs with VX switching | tpd_ns 1.51 ns at slow_cold over all those edges. | closed by the design change |
| S2 | OUT stays high when VDD restarts with the bootstrap charged | pulse_gen's power-up reset (RST held while the bias is not good, released one Tp after it is); restart bench and its own row | OUT returns low in every case at every corner: 100 ns, 2 us and 1 ms VDD ramps. | closed; a slowly rising IBIAS is not tested (see design notes) |
| S3 | Start-up tested only with fast ramps | latch skewed by channel length (about 6:1), no RC timer; startup bench with 1 ms ramps | 1 ms ramps pass at every corner and in 30 samples at tt. | closed |
| S4 | Negative VX edges put about 2.4 V across P2 | a g5v0d10v5 PMOS (MCA, MCB) between P2 and the NMOS mirror; stress measured per device terminal pair over every 1.8 V device | Worst pair 2.16 V (fast_hot), on the latch's head device rather than on P2. | closed |

## Blanking

The plan's fixed blanking window after OUT rises was replaced by a detector that should assert BLK
while both mirror nodes are pulled down together, so that a lone SET or RST is never blocked (R6,
S1). In the first cut BLK peaks at 0.02 V on a +50 V/ns edge (hs_core_tb, tt), so it blocks nothing.
The V2 nodes dip about 0.9 V for under 100 ps, and the g5v0d10v5 device that protects the detector on
negative edges takes about 1.1 V of that. The held state therefore rests on the cross-shunt
cancellation and on the small noise charge of the schematic's C_P1 (design notes). This is listed in
signoff/pending, and the architecture change has not had a review of its own yet.
