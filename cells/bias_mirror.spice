.subckt bias_mirror IBIAS SA SB NSTV VDD VSS

* REFERENCE
* The cascode sits at VDD like the input pair above each sink, so the reference runs at the sink's
* Vds. It stays in triode here, which tracks the pair's Vgs closely enough over the corners.
XCASCODE IBIAS VDD REFERENCE VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ density of the 5/0.5 pair at 10 uA
XREFERENCE REFERENCE IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit, long for matching

* SINKS
XSINKA SA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 300 uA, trimmed for the narrow reference
XSINKB SB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 300 uA, trimmed for the narrow reference

* STARVING BIAS
* NSTV is the reference gate itself: it has no current of its own and falls to VSS with IBIAS.
XSTARVE IBIAS NSTV VSS sky130_fd_pr__res_high_po_0p35 l=16 $ about 20 kOhm, keeps starving-gate kicks off the sink gates

.ends bias_mirror
