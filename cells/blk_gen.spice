.subckt blk_gen OUT V2A V2B BLK HOLD VOA VOB VDDH VX VSS

* EDGE SENSE
* A positive VX edge pulls SENSE down through its capacitor to the substrate and the diode
* holds it at VX - 0.7 V, so only thick devices touch it. The resistor sets the slew that
* counts as an edge: 50 V/ns at every corner, 15 V/ns at slow_cold only, never 5 V/ns, the
* ring after an edge, or the 2.2 V rise from VOUT 3.3 V (timing bench).
XCS SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, 1 mA at 50 V/ns; large against XSP's gate, so the dip holds with low passives
XRS SENSE VDDH VDDH sky130_fd_pr__res_high_po_0p35 l=5 $ about 5 kOhm, RC near 0.1 ns
XDS VX SENSE sky130_fd_pr__diode_pw2nd_05v5 area=0.5 perim=3 $ catches the edge current below VX
XSP EDGE SENSE VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ thick gate, SENSE swings past VDR; full EDGE in a 100 ps dip
* EDGE falls within 0.15 ns of the ramp's end at every corner (timing bench).
XSN EDGE VDDH VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-down
XEBN EDGEB EDGE VX VX sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast on a new edge
XEBP EDGEB EDGE VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ hvt for leakage

* RST DETECT
* A RST pulls V2B down alone, a VX edge pulls V2A and V2B together. RSTSEEN rises only when
* the B copy beats the A copy. After a short high a SET's tail holds V2A low for some ns,
* and one and a half A copies there cost 0.13 ns of the fall at slow_cold. V2B rises about
* 0.5 V past VDDH on a falling edge, so a thin cascode keeps the copy's drain off VX.
XKB KBDRAIN V2B VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about a seventh of P1B, long for leakage
XKCB RSTSEEN VX KBDRAIN VDDH sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cascode, KBDRAIN rests about 0.5 V above VX
XKBC VDDH KBDRAIN VDDH VDDH sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate as a 4 fF cap; without it a RST kicked KBDRAIN 0.8 V below VX
XKA KADRAIN V2A VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XKB, equal load on V2A
XKCA KMIRROR VX KADRAIN VDDH sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XKCB
XKAC VDDH KADRAIN VDDH VDDH sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XKBC
XKD KMIRROR KMIRROR VX VX sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ diode of the A copy
XKM1 RSTSEEN KMIRROR VX VX sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one A copy
XKW RSTSEEN VDDH VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps RSTSEEN low at rest

* HELD RST
* A RST seen while BLK is high is held while the detector still sees it, and OUT low
* clears it. HELD pulls V2B down and lifts V2A, so the detector keeps seeing a held RST
* until a later SET pulls V2A below V2B: the last command wins. HELD also resets the latch
* directly, and HELDB ends BLK unless an edge is being sensed.
XOBN OUTB OUT VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on OUT
XOBP OUTB OUT VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ hvt for leakage
XHSN1 HELDB RSTSEEN HSETMID VX sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set, in series with BLK
XHSN2 HSETMID BLK VX VX sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settable only while BLK is high
XHSC VX HSETMID VX VX sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate as an 8 fF cap; holds HSETMID when both are off
XHKN HELDB HELD HSETMID VX sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps HELDB low while the RST is still seen
XHKP HKMID HELD VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, loses to a set
XHSP1 HELDB RSTSEEN VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears once the RST is no longer seen
XHSP2 HELDB BLK HKMID VDDH sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-up, in series with XHKP
XHCN1 HELD OUTB VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clear, OUT low wins
XHCN2 HELD HELDB VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR pull-down
XHCP1 HCMID OUTB VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR pull-up, series
XHCP2 HELD HELDB HCMID VDDH sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR pull-up, series
XHV V2B HELD VX VX sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ held RST; thick, since V2B rises 0.5 V past VDDH
* After a short high the SET's tail keeps the A copies pushing OUT up against the RST; a
* held RST ends that tail. HELDB is high again before the converter's falling edge lifts V2A.
XHA V2A HELDB VDDH VDDH sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lifts V2A to VDDH while a RST is held
XHAD V2B VDDH VDDH VDDH sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ off, equal load on V2B

* DIRECT RESET
* Through the copies the held RST can flip the latch only once BLK ends, which waits while
* an edge is sensed, so a turn-off just before the converter's edge would be late. These
* act on the latch nodes at once, whatever BLK.
XDRA VOA HELD VX VX sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats the starved head and a SET's tail
XDRB VOB HELDB VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts VOB, so the latch has flipped before OUT clears HELD
XDRAD VOB VX VX VX sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off, equal load on VOB
XDRBD VOA VDDH VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off, equal load on VOA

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
* BLK is high while OUT is high until a RST is seen, and while a positive edge is sensed.
XBN1 BLKB OUT BLKN1 VX sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND, OUT nearest the output for speed
XBN2 BLKN1 HELDB VX VX sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND, in series
XBP1 BLKB OUT VDDH VDDH sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds BLKB while OUT is low; BLKB is low only during BLK, so standard Vt
XBP2 BLKB HELDB VDDH VDDH sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends BLK on a held RST; BLKB is low only during BLK, so standard Vt
* BLK = not (BLKB and EDGEB): a sensed positive edge blanks the copies while IN is held, too.
* A faster fall of BLK kicks the low latch node below VX through the MB gates while VDR
* still rings after the edge (stress at fast_hot), so the pull-down is kept at w 2.
XBDN1 BLK BLKB BLKDN VX sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds BLK at VX while the MB gates couple on VX edges
XBDN2 BLKDN EDGEB VX VX sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with XBDN1
XBDC VDDH BLKDN VDDH VDDH sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate as an 8 fF cap; holds BLKDN when EDGEB falls with BLKB high
XBDP1 BLK BLKB VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four blocking gates in about 50 ps
XBDP2 BLK EDGEB VDDH VDDH sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on a sensed edge; rises after the ramp anyway, so slower for less kick on BLKB

.ends blk_gen
