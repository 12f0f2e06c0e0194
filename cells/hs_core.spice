.subckt hs_core SET RST SA SB VOA VOB V2A V2B BLK HOLD VDDH VX VSS

* INPUT PAIR
XM1A V2A SET SA VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 300 uA at SET 1.62 V, ss -40 C, sink keeps 0.3 V
XM1B V2B RST SB VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ matches M1A, C_P1 matched

* MIRROR A
* In dead time VDDH sits only 0.81 V above VSS (VX -0.81 V, VDR 1.62 V, ss -40 C), so the
* copies' V_SG can never exceed that. P0 is kept narrow so that its current, through M1A and
* the sink in triode, costs little of it; the copies are wide for current at that V_SG.
* The copies are long lvt devices. At 125 C an lvt PMOS of l 0.35 leaks about 0.7 uA/um
* at V_SG = 0, and P2's leakage is mirrored once more into a latch node.
XP0A V2A V2A VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ narrow, little current at the dead-time V_SG
XP1A PUA V2A VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=30 l=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ about 22 uA at V_SG 0.78 V, ss -40 C; 0.4 uA leakage at 125 C
XP2A CRA V2A VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=30 l=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ equal to P1A so push and pull cancel
XMBA VOA BLK PUA VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ passes the copy, its cap holds PUA within 2.2 V at 200 V/ns
XMCA NGA VX CRA VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ equal to MBA, holds CRA above VX
XNDA NGA NGA VX VX sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror diode, unity ratio
XNCA VOB NGA VX VX sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ equal to NDA
XMZA NGA BLK VX VX sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirror off during BLK
XR1A V2A VDDH VDDH sky130_fd_pr__res_high_po_0p35 l=30 $ about 30 kOhm, clears the tail
XQA VDDH VDDH V2A VDDH sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ turns on when V2A rises past VDDH
XD1A VX V2A sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4 $ 3 mA at 0.75 V

* MIRROR B
XP0B V2B V2B VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches P0A
XP1B PUB V2B VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=30 l=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matches P1A
XP2B CRB V2B VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=30 l=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matches P2A
XMBB VOB BLK PUB VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches MBA
XMCB NGB VX CRB VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches MCA
XNDB NGB NGB VX VX sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches NDA
XNCB VOA NGB VX VX sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches NCA
XMZB NGB BLK VX VX sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches MZA
XR1B V2B VDDH VDDH sky130_fd_pr__res_high_po_0p35 l=30 $ matches R1A
XQB VDDH VDDH V2B VDDH sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches QA
XD1B VX V2B sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4 $ matches D1A

* LATCH
* TAIL and HEAD starve the latch, so a 50 uA copy flips it while it still holds
* against the copies' leakage. The halves are equal: the power-up state comes from the
* hold in blk_gen and XRA, not from a skew that a weak copy at dead time could not beat.
XNA VOA VOB TAIL VX sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched pair with NB
XNB VOB VOA TAIL VX sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched pair with NA
XPA VOA VOB HEAD VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched pair with PB
XPB VOB VOA HEAD VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched pair with PA
XNT TAIL VDDH VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ limits the fight to a few uA
XPT HEAD VX VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as NT
XCH HEAD VDDH sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 8 fF, holds HEAD within VDR when the latch flips on an edge
XCT TAIL VX sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ as XCH, for TAIL

* POWER-UP RESET
XRA VOA HOLD VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ beats the copies' leakage, loses to a SET copy
XRB VOB VX VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal load on VOB

.ends hs_core
