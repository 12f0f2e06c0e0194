hs_core headroom: copy current against VX with SET held high, slow and cold
.include ../../build/kit/ss.spice
.include ../../cells/hs_core.spice
.include ../../cells/blk_gen.spice
.include ../../cells/bias_mirror.spice
.temp -40

.param vdd=1.62 vdr=1.62

* SUPPLIES
VXS vx 0 0
VDR vddh vx {vdr}
VDDS vdds 0 {vdd}

* COMMAND AND SINKS
VSET set 0 {vdd}
VRST rst 0 0
IREF vdds ibias 10u
XBIAS ibias sa sb nstv vdds 0 bias_mirror

* DEVICE UNDER TEST
* Latch nodes held at mid-rail, so that the copies see the flip's starting point.
XCORE set rst sa sb voa vob v2a v2b blk hold vddh vx 0 hs_core
XBLK out v2a v2b blk hold voa vob vddh vx 0 blk_gen
VOUTS out vx 0
VOAS voa vx {vdr/2}
VOBS vob vx {vdr/2}

.save all @m.xcore.xp1a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xm1a.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set num_threads=1
dc VXS -1 5.6 0.01
let icopy = abs(@m.xcore.xp1a.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let ipush = abs(i(VOAS))*1e6
let isig = abs(@m.xcore.xm1a.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
let vsg = v(vddh)-v(v2a)
foreach vx -1 -0.81 -0.7 0 5.5
  meas dc copy find icopy at=$vx
  meas dc push find ipush at=$vx
  meas dc sig find isig at=$vx
  meas dc gate find vsg at=$vx
  echo "vx_$vx p1_copy_ua = $&copy push_into_voa_ua = $&push isig_ua = $&sig copy_vsg_v = $&gate"
end
.endc
.end
