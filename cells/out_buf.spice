.subckt out_buf VOA VOB OUT VDDH VX

* OUT SIDE
* Every PMOS is hvt: at 125 C a plain 1.8 V PMOS leaks about 0.15 uA per um
* of width, which alone would take most of the static VDDH budget.
Xpa1 a1 VOA VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small, it loads the latch
Xna1 a1 VOA VX VX sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, it loads the latch
Xpa2 OUT a1 VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the 4/2 stage and the hold cap
Xna2 OUT a1 VX VX sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the 4/2 stage and the hold cap

* POWER-UP HOLD
* While VDDH is below a threshold, subthreshold currents at -40 C are smaller
* than the displacement currents of even a 1 ms ramp, so OUT sits on the
* divider of its capacitances to VDDH and VX. The cap keeps it near VX.
Xhold OUT VX sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 19 fF, OUT below 0.1 VDR at power-up

* DUMMY SIDE
* The VOB copy keeps both latch nodes equally loaded, so the cancellation of
* common-mode noise does not see a load mismatch.
Xpb1 b1 VOB VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ equal to Xpa1
Xnb1 b1 VOB VX VX sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal to Xna1
Xpb2 b2 b1 VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to Xpa2
Xnb2 b2 b1 VX VX sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ equal to Xna2

* DUMMY LOAD
Xhold_dummy b2 VX sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ equal to Xhold
Xpb3 b3 b2 VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the driver's first stage, hvt for leakage
Xnb3 b3 b2 VX VX sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the driver's first stage

.ends
