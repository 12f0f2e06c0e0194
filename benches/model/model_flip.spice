buck_hold model: latch flips of the Verilog-A model, for the fit
.include header.spice
.include fit.spice

* SUPPLIES
vvss vss 0 0
vvdd vdd 0 {vdd}
vvx vx 0 0
vvdr vddh vx {vdr}

* COMMANDS
* A SET whose copies are blocked by the BLK pin until release_at (from fit.spice), then a
* RST and a SET with BLK low. IN has 10 ps edges: the model times its pulses from IN's midpoint.
vin in 0 pwl(0 0 5n 0 5.01n {vdd} 20n {vdd} 20.01n 0 35n 0 35.01n {vdd})
vblk blk vx pwl(0 {vdr} {5n+release_at} {vdr} {5.01n+release_at} 0)
nmodel in vdd vss vddh vx out blk vss voa vob buck_hold_fit
cout out vx 10f

.ic v(voa)=0 v(vob)={vdr}
.csparam half={vdd/2}
.csparam vdr_half={vdr/2}
.tran 2p 50n 0 5p

.control
pre_osdi $ROOT/build/model/buck_hold.osdi
set num_threads=1
run
let latch = v(voa) - v(vx)
let blank = v(blk) - v(vx)
meas tran release_flip trig blank val=$&vdr_half fall=1 targ latch val=$&vdr_half rise=1
meas tran rst_delay trig v(in) val=$&half fall=1 targ latch val=$&vdr_half fall=1
meas tran set_delay trig v(in) val=$&half rise=2 targ latch val=$&vdr_half rise=2
let t_release_flip_ns = release_flip*1e9
let t_in_rst_flip_ns = rst_delay*1e9
let t_in_set_flip_ns = set_delay*1e9
echo "t_release_flip_ns = $&t_release_flip_ns"
echo "t_in_rst_flip_ns = $&t_in_rst_flip_ns"
echo "t_in_set_flip_ns = $&t_in_set_flip_ns"
.endc
.end
