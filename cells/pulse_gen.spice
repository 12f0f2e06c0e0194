.subckt pulse_gen IN SET RST NSTV VDD VSS

* INPUT
XINPN INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives one NOR input and one delay stage
XINPP INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the NMOS for equal edges

* SET DELAY
* Each delay stage is starved on its falling output only, so it times one edge and resets fast.
* The two stages run side by side rather than in series: a high shorter than Tp still arms the
* reset stage, so its falling edge still gets a pulse.
* The reference runs in triode under its thick cascode. Behind a thin enable the starving
* devices sat in saturation and carried three times their share at ss, 125 C, where Tp fell to
* 0.65 ns against 1.8 ns at ss, -40 C. A thick enable like that cascode keeps them near the
* reference's Vds.
XSETPU SETSLOW IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast reset when IN falls
XSETSW SETSLOW IN SETENABLE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ switch, small against the starving device
XSETEN SETENABLE VDD SETFOOT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the reference's cascode, for tracking
XSETST SETFOOT NSTV VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ sets Tp with the cap
XSETCAP SETSLOW VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 8 fF, sets Tp with the starving current
XSETDUMMY SETSLOW VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the hold device on the reset side
XSETSQN SETDONE SETSLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ squares the slow ramp, light load
XSETSQP SETDONE SETSLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS for a mid-rail threshold

* RESET DELAY
XRSTPU RSTSLOW INB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast reset when IN rises
XRSTSW RSTSLOW INB RSTENABLE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ switch, small against the starving device
XRSTEN RSTENABLE HOLDB RSTFOOT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XSETEN; opens the delay while the hold is on
XRSTST RSTFOOT NSTV VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ as XSETST
XRSTCAP RSTSLOW VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 8 fF, sets Tp with the starving current
XRSTSQN RSTDONE RSTSLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ squares the slow ramp, light load
XRSTSQP RSTDONE RSTSLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS for a mid-rail threshold

* POWER-UP HOLD
* Until the bias can carry the pair's current, RSTSLOW is held high, so with IN low RST stays
* asserted and ends one Tp after the bias is good. A scaled replica of the pair and its sink
* (gate at VDD, gate at the filtered bias ABSBIAS) must outrun a mirrored load of about 70% of
* its full current. NSTV rises when VDD is too low for the reference cascode, which raises the
* load, so the release also waits for VDD.
XGOODUNIT GOODMIRROR ABSBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one unit, about 0.7 uA
XGOODDIODE GOODMIRROR GOODMIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ low threshold, mirrors from VDD of 0.8 V
XGOODLOAD BIASLOW GOODMIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=1 ad=0.3 as=0.3 pd=2.68 ps=2.68 $ 1.25 units, about 70% of the replica with its Vds
XGOODLEAK BIASLOW ABSBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tens of nA biased, about 1 uA with NSTV at VSS
XGOODPAIR BIASLOW VDD GOODFOOT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ near pair density at two units; at l 3.5 it never released at ss, 125 C, VDD 1.62
XGOODSINKA GOODFOOT ABSBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit, narrow devices only
XGOODSINKB GOODFOOT ABSBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit, narrow devices only

* ABSOLUTE BIAS CHECK
* The replica is ratiometric, so on a slow IBIAS it lets go at a few percent of the full
* current, and its one RST is too weak to flip the latch. The hold also waits until four
* units drop one PMOS threshold across 700 kOhm, about 4.3 uA of IBIAS at tt.
* The check's gates load NSTV by about 90 fF, which changed Tp and slowed the fall after a
* 3 ns high by 13 ps; a filter keeps them off it.
XABSFILTER NSTV ABSBIAS VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm, about 100 ns with XABSCAP
* Each end of a SET or RST kicks IBIAS and NSTV by about 40 mV for 5 ns through the sinks'
* overlap. With IBIAS rising over 1 ms the replica sat near its verdict at fast_hot, and the
* kick of the RST that its own release ends flipped it back: the hold released and returned
* every 50 ns for microseconds. The replica and the check now take their gates from ABSBIAS,
* filtered well past a kick's length; a step of IBIAS reaches them about 100 ns late.
XABSCAP VSS ABSBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate capacitor, about 0.85 pF in inversion
XABSSINKA ABSDROP ABSBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XABSSINKB ABSDROP ABSBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XABSSINKC ABSDROP ABSBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XABSSINKD ABSDROP ABSBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XABSRESA VDD ABSRESB VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm, shorted until good
XABSRESB ABSRESB ABSRESC VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm
XABSRESC ABSRESC ABSRESD VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm
XABSRESD ABSRESD ABSRESE VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm
XABSRESE ABSRESE ABSRESF VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm
XABSRESF ABSRESF ABSRESG VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm
XABSRESG ABSRESG ABSRESH VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm
XABSRESH ABSRESH ABSDROP VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm
XABSSENSE ABSGOOD ABSDROP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold of the check
XABSPULL ABSGOOD ABSBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half a unit
* Without hysteresis this crossing made the start-up bench crawl in mismatch samples. Until
* the check passes, a switch shorts one eighth of the string, so a pass adds
* 100 kOhm of drop and snaps; the hold returns below about 3.8 uA.
XABSHYST ABSRESB ABSGOOD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few kOhm on, against 100 kOhm
* Without bias ABSGOOD has no pull-down but leakage, so the replica's verdict clears it.
XABSCLEAR ABSGOOD BIASLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ threshold near 1 V, as XGOODN
XABSBADN ABSBAD ABSGOOD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, small crowbar on a slow input
XABSBADP ABSBAD ABSGOOD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, small crowbar on a slow input

* HOLD
* BIASGOOD = NOR(BIASLOW, ABSBAD). BIASLOW only falls to the replica pair's source, about 0.5 V,
* so its NMOS is thick.
XGOODN BIASGOOD BIASLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ threshold near 1 V
XABSN BIASGOOD ABSBAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR pull-down
XABSP HOLDTOP ABSBAD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, twice as wide
XGOODP BIASGOOD BIASLOW HOLDTOP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, twice as wide
* The replica's verdict also crosses slowly, and the start-up bench crawled at that release on
* a 2 us VDD ramp, so the hold comes from a Schmitt trigger.
XSCHMITTPA SCHMITTP BIASGOOD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ Schmitt stack
XSCHMITTPB POWERHOLD BIASGOOD SCHMITTP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ Schmitt stack
XSCHMITTPF VSS POWERHOLD SCHMITTP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback, sets the lower threshold
XSCHMITTNA SCHMITTN BIASGOOD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ Schmitt stack
XSCHMITTNB POWERHOLD BIASGOOD SCHMITTN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ Schmitt stack
XSCHMITTNF VDD POWERHOLD SCHMITTN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback, sets the upper threshold
XHOLDBN HOLDB POWERHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XHOLDBP HOLDB POWERHOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS
* A low VDD raises NSTV and the starving current with it, so the hold also opens the delay's foot.
XHOLDCAP HOLDB VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 8 fF, keeps RSTEN's drain from kicking HOLDB above VDD
XHOLD RSTSLOW HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only fights leakage

* PULSE GATES
* SET = IN and not SETDONE, RST = not IN and not RSTDONE. Each NOR also takes the other's output,
* so one pulse must end before the other starts.
XSETNA SETGATE INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR pull-down
XSETNB SETGATE SETDONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR pull-down
XSETNC SETGATE RSTGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR pull-down
XSETPC SETTOPC RSTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ three in series, interlock input at the rail
XSETPB SETTOPB SETDONE SETTOPC VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ three in series
XSETPA SETGATE INB SETTOPB VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ three in series, edge input at the output
XRSTNA RSTGATE IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR pull-down
XRSTNB RSTGATE RSTDONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR pull-down
XRSTNC RSTGATE SETGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR pull-down
XRSTPC RSTTOPC SETGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ three in series, interlock input at the rail
XRSTPB RSTTOPB RSTDONE RSTTOPC VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ three in series
XRSTPA RSTGATE IN RSTTOPB VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ three in series, edge input at the output

* SET DRIVER
XSETD1N SETDRIVE SETGATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper of three
XSETD1P SETDRIVE SETGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of three
XSETD2N SET SETDRIVE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 30 fF pair gate in about 50 ps
XSETD2P SET SETDRIVE VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 30 fF pair gate in about 50 ps

* RST DRIVER
XRSTD1N RSTDRIVE RSTGATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper of three
XRSTD1P RSTDRIVE RSTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of three
* The power-up RST can end while VDDH is still at VX, and a fast fall kicked V2B below VX
* through M1B's overlap and stopped the start-up bench on a too small time step. A weaker
* pull-down ends RST in about 90 ps; only its rise sets the delay.
XRSTD2N RST RSTDRIVE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow fall, see above
XRSTD2P RST RSTDRIVE VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 30 fF pair gate in about 50 ps

.ends pulse_gen
