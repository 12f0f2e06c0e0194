.subckt blk_gen OUT V2A V2B BLK HOLD VDDH VX VSS

* EDGE SENSE
* A positive VX edge pulls SENSE down through its capacitor to the substrate and the diode
* holds it at VX - 0.7 V, so only thick devices touch it. The resistor sets the slew that
* counts as an edge (about 15 V/ns), above the ring that follows a converter edge.
XCS SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, 1 mA at 50 V/ns; large against XSP's gate, so the dip holds with low passives
XRS SENSE VDDH VDDH sky130_fd_pr__res_high_po_0p35 l=5 $ about 5 kOhm, RC near 0.1 ns
XDS VX SENSE sky130_fd_pr__diode_pw2nd_05v5 area=0.5 perim=3 $ catches the edge current below VX
XSP EDGE SENSE VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ thick gate, SENSE swings past VDR; full EDGE in a 100 ps dip
* The weak pull-down stretches EDGE, so an edge counts as ended 0.5 to 0.9 ns after the
* ramp stops.
XSN EDGE VDDH VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-down, sets the stretch
XEBN EDGEB EDGE VX VX sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast on a new edge
XEBP EDGEB EDGE VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ hvt for leakage
* A second, lightly loaded inverter with a high threshold tells the DONE gate that the
* edge is over as soon as EDGE starts to fall. EDGEB itself stays slow, since it also
* blanks the held edges.
XEDN EDGEDONE EDGE VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, high threshold
XEDP EDGEDONE EDGE VDDH VDDH sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on whenever the input is held, so standard Vt

* EDGE SEEN
* A NOR latch, set by an edge while OUT is high and cleared by OUT low.
XOBN OUTB OUT VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on OUT
XOBP OUTB OUT VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ hvt for leakage
XSEN1 SEEN OUTB VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR pull-down, clear
XSEN2 SEEN SEENB VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR pull-down, hold
XSEP1 SEENMID OUTB VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR pull-up, series
XSEP2 SEEN SEENB SEENMID VDDH sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR pull-up, series
XSEC VX SEENMID VX VX sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate as an 8 fF cap; holds SEENMID when both pull-ups are off
XSBN1 SEENB EDGE VX VX sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR pull-down, set
XSBN2 SEENB SEEN VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR pull-down, hold
XSBP1 SEENBMID EDGE VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR pull-up, series
XSBP2 SEENB SEEN SEENBMID VDDH sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR pull-up, series
XSBC VX SEENBMID VX VX sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate as an 8 fF cap; holds SEENBMID when both pull-ups are off

* EDGE DONE
* SEEN reaches the DONE gate two inverters late. When the edge is short (fast, hot) SEEN
* is the last input and the delay keeps BLK past the edge; when the edge is stretched
* (slow, cold) EDGEDONE comes later still and the delay is hidden.
XSDN1 SEENX SEEN VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, delay only
XSDP1 SEENX SEEN VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, hvt for leakage
XSDN2 SEENLATE SEENX VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, delay only
XSDP2 SEENLATE SEENX VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds SEENLATE when ENDB rises on a held edge
XDNN1 ENDB SEENLATE DONEMID VX sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND, series
XDNN2 DONEMID EDGEDONE VX VX sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND, series
XDNC VDDH DONEMID VDDH VDDH sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate as an 8 fF cap, inverted near VX; holds DONEMID when EDGEDONE falls with SEEN low
XDNP1 ENDB SEENLATE VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-up
XDNP2 ENDB EDGEDONE VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-up

* RST DURING BLK
* A RST pulls V2B down alone, a VX edge pulls V2A and V2B together. RSTSEEN rises only when
* the B copy beats one and a half A copies, so a RST that comes before the converter's edge,
* or without one, ends BLK and is carried.
XKB KBDRAIN V2B VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about a fifteenth of P1B, long for leakage
XKA KADRAIN V2A VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XKB, equal load on V2A
XKCB RSTSEEN VX KBDRAIN VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the copy's drain above VX while V2B rises past VDDH
XKCA KMIRROR VX KADRAIN VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XKCB
XKD KMIRROR KMIRROR VX VX sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ diode of the A copy
XKM1 RSTSEEN KMIRROR VX VX sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one A copy
XKM2 RSTSEEN KMIRROR KHALF VX sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half an A copy, two in series
XKM3 KHALF KMIRROR VX VX sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half an A copy, two in series
XKW RSTSEEN VDDH VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps RSTSEEN low at rest
XKIN RSTB RSTSEEN VX VX sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold
XKIP RSTB RSTSEEN VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, low threshold, hvt for leakage

* LONGEST TIME
* An RC on OUT ends BLK about 6 ns after OUT rises when no edge comes.
XTR OUT TIMER VDDH sky130_fd_pr__res_high_po_0p35 l=40 $ about 40 kOhm
XTC TIMER VX sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 210 fF, 0.7 RC near 6 ns
XTRS TIMER OUTB VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties the timer while OUT is low, for 10 ns lows
XTON TIMEB TIMER VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow input, small crowbar
XTOP TIMEB TIMER VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow input, small crowbar

* POWER-UP HOLD
* Comes up holding, since lvt pulls HOLD up and HOLDN down while hvt and long devices
* resist, and it copies none of the mirror leakage. While it holds, XRA in the core keeps
* VOA low against the copies' leakage but loses to a SET; the first OUT high releases it
* for good.
XHP HOLD HOLDN VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low threshold, leads at power-up, long for leakage at 125 C
XHN HOLD HOLDN VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standard Vt, trails at power-up
XHO HOLD OUT VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ release, beats XHP once OUT is high
XHNP HOLDN HOLD VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt, trails at power-up
XHNC HOLDN VX sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF to VX: takes XHNN's channel charge as HOLD falls, and holds HOLDN low while VDDH ramps
XHNN HOLDN HOLD VX VX sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, leads at power-up, long for leakage at 125 C

* BLK DRIVE
XBN1 BLKB OUT BLKN1 VX sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND4, OUT nearest the output for speed
XBN2 BLKN1 ENDB BLKN2 VX sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND4, four in series
XBN3 BLKN2 TIMEB BLKN3 VX sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND4, four in series
XBN4 BLKN3 RSTB VX VX sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND4, four in series
XBP1 BLKB OUT VDDH VDDH sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds BLKB when BLK rises on a held edge, IN low; BLKB is low only during BLK, so standard Vt
XBP2 BLKB ENDB VDDH VDDH sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends BLK after the edge; off only while BLKB is high, so standard Vt
XBP3 BLKB TIMEB VDDH VDDH sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds BLKB when BLK rises on a held edge, IN high; BLKB is low only during BLK, so standard Vt
XBP4 BLKB RSTB VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND4 pull-up
* BLK = not (BLKB and EDGEB): a sensed positive edge blanks the copies while IN is held, too.
* A faster fall of BLK kicks the low latch node below VX through the MB gates while VDR
* still rings after the edge (stress at fast_hot), so the pull-down is kept at w 2.
XBDN1 BLK BLKB BLKDN VX sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds BLK at VX while the MB gates couple on VX edges
XBDN2 BLKDN EDGEB VX VX sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with XBDN1
XBDC VDDH BLKDN VDDH VDDH sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate as an 8 fF cap; holds BLKDN when EDGEB falls with BLKB high
XBDP1 BLK BLKB VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four blocking gates in about 50 ps
XBDP2 BLK EDGEB VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on a sensed edge; rises after the ramp anyway, so slower for less kick on BLKB

.ends blk_gen
