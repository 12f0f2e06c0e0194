hs_core alone: SET and RST to latch flip, bench sources and sinks
.param vdd=1.8 vdr=1.8

* SUPPLIES
VXS vx 0 0
VDR vddh vx {vdr}
VDDS vdds 0 {vdd}

* COMMANDS
* RST first sets VOA low, then SET flips it high and RST back low.
VSET set 0 PWL(0 0 10n 0 10.1n {vdd} 11.5n {vdd} 11.6n 0)
VRST rst 0 PWL(0 0 2n 0 2.1n {vdd} 3.5n {vdd} 3.6n 0 20n 0 20.1n {vdd} 21.5n {vdd} 21.6n 0)

* SINKS
IREF vdds bias 30u
XREF bias bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKA sa bias 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSINKB sb bias 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* LOADS
* BLK low passes the copies; HOLD low leaves the reset off. Each latch node drives
* the output buffer's input, about 5 fF.
VBLK blk vx 0
VHOLD hold vx 0
CLA voa vx 5f
CLB vob vx 5f

XCORE set rst sa sb voa vob v2a v2b blk hold vddh vx 0 hs_core

.csparam vdd_half={vdd/2}
.csparam vdr_half={vdr/2}

.ic v(voa)=0 v(vob)={vdr}
.save v(set) v(rst) v(voa) v(vob) v(vx)

.control
set num_threads=1
tran 2p 25n
let ra = v(voa) - v(vx)
let rb = v(vob) - v(vx)
meas tran tset trig v(set) val=$&vdd_half rise=1 targ ra val=$&vdr_half rise=1
meas tran trst trig v(rst) val=$&vdd_half rise=2 targ ra val=$&vdr_half fall=1
let set_flip_ns = tset*1e9
let rst_flip_ns = trst*1e9
let flip_ns = set_flip_ns
if rst_flip_ns > flip_ns
  let flip_ns = rst_flip_ns
end
echo "set_flip_ns = $&set_flip_ns"
echo "rst_flip_ns = $&rst_flip_ns"
echo "flip_ns = $&flip_ns"
.endc
.end
