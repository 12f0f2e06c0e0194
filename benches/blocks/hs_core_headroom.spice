hs_core headroom: copy current against VX with SET held high, slow and cold
.include ../../build/kit/ss.spice
.include ../../cells/hs_core.spice
.include ../../cells/blk_gen.spice
.temp -40

.param vdd=1.62 vdr=1.62

* SUPPLIES
VXS vx 0 0
VDR vddh vx {vdr}
VDDS vdds 0 {vdd}

* COMMAND AND SINKS
VSET set 0 {vdd}
VRST rst 0 0
IREF vdds bias 30u
XREF bias bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKA sa bias 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSINKB sb bias 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* DEVICE UNDER TEST
* Latch nodes held at mid-rail, so that the copies see the flip's starting point.
XCORE set rst sa sb voa vob v2a v2b blk vddh vx 0 hs_core
XBLK v2a v2b blk vddh vx blk_gen
VOAS voa vx {vdr/2}
VOBS vob vx {vdr/2}

.save all @m.xcore.xp1a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xm1a.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set num_threads=1
dc VXS -0.7 5.6 0.05
let icopy = abs(@m.xcore.xp1a.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let ipush = abs(i(VOAS))*1e6
let isig = abs(@m.xcore.xm1a.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
foreach vx -0.7 0 5.5
  meas dc copy find icopy at=$vx
  meas dc push find ipush at=$vx
  meas dc sig find isig at=$vx
  echo "vx_$vx p1_copy_ua = $&copy push_into_voa_ua = $&push isig_ua = $&sig"
end
.endc
.end
