.subckt hs_core SET RST SA SB VOA VOB V2A V2B BLK HOLD VDDH VX VSS

* INPUT PAIR
XM1A V2A SET SA VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 300 uA at SET 1.62 V, ss -40 C, sink keeps 0.3 V
XM1B V2B RST SB VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ matches M1A, C_P1 matched

* MIRROR A
* In dead time VDDH sits only 0.79 V above VSS (VX -0.83 V, VDR 1.62 V, ss -40 C), so the
* copies' V_SG can never exceed that. P0 is kept narrow so that its current, through M1A and
* the sink in triode, costs little of it; the copies are wide for current at that V_SG.
* The copies are long lvt devices: at 125 C an lvt PMOS of l 0.7 leaks about 15 nA/um at
* V_SG = 0, which sets the static VDDH current. Of the 60 um, P1 takes 40 to the trip node
* and P2 20 to the mirror that cancels it, three times over, on the other side: at 125 C the
* leakage then holds each trip node at VX. The mirror is made of equal devices: a wider one
* copies a subthreshold current short by a third at 125 C.
XP0A V2A V2A VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ narrow, little current at the dead-time V_SG
XP1A PUA V2A VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=40 l=0.7 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 24 uA at V_SG 0.76 V, ss -40 C
XP2A CRA V2A VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half of P1A
XMBA TA BLK PUA VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ passes the copy, off during BLK; its cap holds PUA within 2.2 V at 200 V/ns
XMCA NGA VX CRA VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ equal to MBA, holds CRA above VX
XNDA NGA NGA VX VX sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode
XNCA1 TB NGA VX VX sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to NDA; three of them take half as much again as P1A gives out of TB
XNCA2 TB NGA VX VX sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as NCA1
XNCA3 TB NGA VX VX sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as NCA1
XR1A V2A VDDH VDDH sky130_fd_pr__res_high_po_0p35 l=30 $ about 30 kOhm, clears the tail
XQA VDDH VDDH V2A VDDH sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ turns on when V2A rises past VDDH
XD1A VX V2A sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4 $ 3 mA at 0.75 V

* MIRROR B
XP0B V2B V2B VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches P0A
XP1B PUB V2B VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=40 l=0.7 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches P1A
XP2B CRB V2B VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches P2A
XMBB TB BLK PUB VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches MBA
XMCB NGB VX CRB VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches MCA
XNDB NGB NGB VX VX sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches NDA
XNCB1 TA NGB VX VX sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches NCA1
XNCB2 TA NGB VX VX sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches NCA1
XNCB3 TA NGB VX VX sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches NCA1
XR1B V2B VDDH VDDH sky130_fd_pr__res_high_po_0p35 l=30 $ matches R1A
XQB VDDH VDDH V2B VDDH sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches QA
XD1B VX V2B sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4 $ matches D1A

* TRIP NODES
* TA gets side A's copy through MBA and loses side B's, mirrored, through NCB: a current
* common to both sides leaves TA at VX, and only the clear device loads it otherwise. A SET
* alone charges its few fF past one lvt threshold; TNA then pulls VOB down and, through
* the inverter, TPA pushes VOA up, both with the full VDR on their gates. The clear
* device turns on with VOA, so it never draws the copy's current while TA must trip.
XKA TA VOA VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears TA once VOA is high
XHA TA HOLD VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears TA during the power-up hold
XTNA VOB TA VX VX sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: beats the starved latch from TA 0.8 V, ss -40 C
XINA TIA TA VX VX sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ lvt against a weak p side: a low threshold
XIPA TIA TA VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, hvt for leakage
XTPA VOA TIA VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pushes VOA up past the starved latch; hvt, as a standard PMOS leaks 0.4 uA at 125 C
XKB TB VOB VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XKA
XHB TB HOLD VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XHA
XTNB VOA TB VX VX sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XTNA
XINB TIB TB VX VX sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XINA
XIPB TIB TB VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XIPA
XTPB VOB TIB VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XTPA

* LATCH
* TAIL and HEAD starve the latch, so the trip devices flip it while it still holds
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
