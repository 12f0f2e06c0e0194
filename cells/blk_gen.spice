.subckt blk_gen V2A V2B BLK VDDH VX

* BOTH DIODES CONDUCTING
XPA MID V2A VDDH VDDH sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard Vt, stacked with PB for low leakage
XPB DETECT V2B MID VDDH sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to PA
XK SENSE VX DETECT VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ keeps DETECT above VX when V2B rises past VDDH
XW SENSE VDDH VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-down, a few uA

* BUFFER
XI1N SENSEB SENSE VX VX sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold
XI1P SENSEB SENSE VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds SENSEB at VDDH against I1N leakage
XI2N BLK SENSEB VX VX sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds BLK at VX while the MB gates couple on VX edges
XI2P BLK SENSEB VDDH VDDH sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the MB and MZ gates, l 0.25 leaks pA when off

.ends blk_gen
