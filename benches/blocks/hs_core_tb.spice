hs_core and blk_gen: flip delay, held state under VX edges, stress, static current, start-up
.include ../../build/kit/tt.spice
.include ../../cells/hs_core.spice
.include ../../cells/blk_gen.spice
.temp 27

.param vdd=1.8 vdr=1.8 vin=5.5
.param cwire=10f
.param act=1 vdrstart={vdr} tramp=1n
.csparam vdrv={vdr}

* FLOATING SUPPLY
VXS vx 0 PWL(0 0
+ 12n 0 12.11n {act*vin} 17n {act*vin} 17.275n 0
+ 22n 0 22.0275n {act*vin} 27n {act*vin} 27.275n 0
+ 36n 0 36.11n {act*vin} 41n {act*vin} 41.275n 0
+ 46n 0 46.0275n {act*vin} 51n {act*vin} 51.275n 0)
VDR vddh vx PWL(0 {vdrstart} {tramp} {vdr})

* COMMANDS
VSET set 0 PWL(0 0 4n 0 4.1n {act*vdd} 5.5n {act*vdd} 5.6n 0
+ 32n 0 32.1n {act*vdd} 33.5n {act*vdd} 33.6n 0)
VRST rst 0 PWL(0 0 1n 0 1.1n {act*vdd} 2.5n {act*vdd} 2.6n 0
+ 8n 0 8.1n {act*vdd} 9.5n {act*vdd} 9.6n 0
+ 64n 0 64.1n {act*vdd} 65.5n {act*vdd} 65.6n 0)

* SINKS
VDDS vdds 0 {vdd}
IREF vdds bias 30u
XREF bias bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKA sa bias 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSINKB sb bias 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* DEVICE UNDER TEST
XCORE set rst sa sb voa vob v2a v2b blk hold vddh vx 0 hs_core
XBLK outv v2a v2b blk hold voa vob vddh vx 0 blk_gen
* wire from the pair into the deep n-well, estimate
CWA v2a 0 {cwire}
CWB v2b 0 {cwire}

* OUTPUT BUFFER INPUTS
* own supply source, so that the static figure is the core and blk_gen alone
VLOAD vddl vx PWL(0 {vdrstart} {tramp} {vdr})
XLAP outa voa vddl vddh sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLAN outa voa vx vx sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLBP outb vob vddl vddh sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBN outb vob vx vx sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* OUT for blk_gen, VOA's polarity
XLVP outv outa vddl vddh sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLVN outv outa vx vx sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.save v(vx) v(vddh) v(set) v(rst) v(voa) v(vob) v(v2a) v(v2b) v(blk) i(VDR)
+ v(xcore.pua) v(xcore.pub) v(xcore.cra) v(xcore.crb) v(xcore.nga) v(xcore.ngb)
+ v(xblk.sense) v(xblk.edge) v(hold) v(outv) v(xcore.head) v(xcore.tail)

* The default charge tolerance stalls the step at the second positive edge.
.option method=gear abstol=1e-10 chgtol=1e-16

.control
set num_threads=1
tran 2p 80n 0 5p
let ra = v(voa)-v(vx)
let p0a = v(vddh)-v(v2a)
let blkr = v(blk)-v(vx)

* FLIP DELAY
meas tran tset trig v(set) val=0.9 rise=1 targ ra val=0.9 rise=1 td=4n
meas tran trst trig v(rst) val=0.9 rise=2 targ ra val=0.9 fall=1 td=8n
let t_set_flip_ns = tset*1e9
let t_rst_flip_ns = trst*1e9
echo "t_set_flip_ns = $&t_set_flip_ns"
echo "t_rst_flip_ns = $&t_rst_flip_ns"

* HELD LOW
meas tran lo50 max ra from=11.9n to=16.9n
meas tran lo20 max ra from=16.9n to=21.9n
meas tran lo200 max ra from=21.9n to=26.9n
meas tran lo20b max ra from=26.9n to=31.9n
let glitch_low_p50_frac = lo50/vdrv
let glitch_low_m20_frac = max(lo20, lo20b)/vdrv
let glitch_low_p200_frac = lo200/vdrv
echo "glitch_low_p50_frac = $&glitch_low_p50_frac"
echo "glitch_low_m20_frac = $&glitch_low_m20_frac"
echo "glitch_low_p200_frac = $&glitch_low_p200_frac"

* HELD HIGH
meas tran hi50 min ra from=35.9n to=40.9n
meas tran hi20 min ra from=40.9n to=45.9n
meas tran hi200 min ra from=45.9n to=50.9n
meas tran hi20b min ra from=50.9n to=55.9n
let glitch_high_p50_frac = 1-hi50/vdrv
let glitch_high_m20_frac = 1-min(hi20, hi20b)/vdrv
let glitch_high_p200_frac = 1-hi200/vdrv
echo "glitch_high_p50_frac = $&glitch_high_p50_frac"
echo "glitch_high_m20_frac = $&glitch_high_m20_frac"
echo "glitch_high_p200_frac = $&glitch_high_p200_frac"

* P0 AND BLK
meas tran p0p50 max p0a from=11.9n to=16.9n
meas tran p0p200 max p0a from=21.9n to=26.9n
meas tran blkset max blkr from=3.9n to=7.9n
meas tran blkp50 max blkr from=11.9n to=16.9n
meas tran blkp50h max blkr from=35.9n to=40.9n
let p0a_vsg_p50_v = p0p50
let p0a_vsg_p200_v = p0p200
let blk_lone_set_v = blkset
let blk_p50_v = max(blkp50, blkp50h)
echo "p0a_vsg_p50_v = $&p0a_vsg_p50_v"
echo "p0a_vsg_p200_v = $&p0a_vsg_p200_v"
echo "blk_lone_set_v = $&blk_lone_set_v"
echo "blk_p50_v = $&blk_p50_v"

* The dvdt bench judges stress on every 1.8 V device of the whole shifter.
let v2a_rise = v(v2a)-v(vddh)
meas tran v2over max v2a_rise from=11.9n to=60n
let v2a_over_vddh_v = v2over
echo "v2a_over_vddh_v = $&v2a_over_vddh_v"

* STATIC CURRENT
meas tran iqhigh avg i(VDR) from=58n to=63n
meas tran iqlow avg i(VDR) from=74n to=79n
let static_vddh_high_ua = abs(iqhigh)*1e6
let static_vddh_low_ua = abs(iqlow)*1e6
echo "static_vddh_high_ua = $&static_vddh_high_ua"
echo "static_vddh_low_ua = $&static_vddh_low_ua"
meas tran endhigh find ra at=63n
meas tran endlow find ra at=79n
let state_high_end_frac = endhigh/vdrv
let state_low_end_frac = endlow/vdrv
echo "state_high_end_frac = $&state_high_end_frac"
echo "state_low_end_frac = $&state_low_end_frac"

* START-UP, VDR RAMPS WITH VX LOW AND NO COMMAND
alterparam act=0
alterparam vdrstart=0
foreach ramp 100n 2u 1m
  alterparam tramp=$ramp
  reset
  let tstop = $ramp*1.2 + 50n
  let tstep = $ramp/1000
  set stopv = "$&tstop"
  set stepv = "$&tstep"
  tran $stepv $stopv
  let ra = v(voa)-v(vx)
  meas tran upmax max ra
  meas tran upend find ra at=$stopv
  let startup_max_frac = upmax/vdrv
  let startup_end_frac = upend/vdrv
  echo "startup_$ramp max_frac = $&startup_max_frac end_frac = $&startup_end_frac"
end
.endc
.end
