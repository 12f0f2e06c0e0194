out_buf delay into the gate driver's first stage
.include ../../build/kit/tt.spice
.include ../../cells/out_buf.spice
.param vdr=1.8 vx_level=5
.temp 27

* FLOATING SUPPLY
vvx vx 0 {vx_level}
vvdr vddh vx {vdr}

* LATCH NODES
* A latch flips in about 150 ps, so the nodes are driven with edges of that length.
vvoa voa vx pwl(0 0 1n 0 1.15n {vdr} 4n {vdr} 4.15n 0)
vvob vob vx pwl(0 {vdr} 1n {vdr} 1.15n 0 4n 0 4.15n {vdr})

xbuf voa vob out vddh vx out_buf

* DRIVER FIRST STAGE
xpd stage out vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd stage out vx vx sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cstage stage vx 10f

.tran 1p 7n

.control
set num_threads=1
run
let vdr_run = v(vddh)[0] - v(vx)[0]
let half = vdr_run/2
let low = 0.2*vdr_run
let high = 0.8*vdr_run
let latch = v(voa) - v(vx)
let output = v(out) - v(vx)
meas tran rise_delay trig latch val=$&half rise=1 targ output val=$&half rise=1
meas tran fall_delay trig latch val=$&half fall=1 targ output val=$&half fall=1
meas tran rise_time trig output val=$&low rise=1 targ output val=$&high rise=1
meas tran fall_time trig output val=$&high fall=1 targ output val=$&low fall=1
let buffer_rise_ps = rise_delay*1e12
let buffer_fall_ps = fall_delay*1e12
let out_rise_ps = rise_time*1e12
let out_fall_ps = fall_time*1e12
print buffer_rise_ps buffer_fall_ps out_rise_ps out_fall_ps
.endc
.end
