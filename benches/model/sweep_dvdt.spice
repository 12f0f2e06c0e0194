buck_hold model: VX edges of one slew, IN held low, held high and at the converter's edges
.include header.spice
.include fit.spice
.include sweep.spice

* The sweep gives IN, BLK and VX as sources in sweep.spice. VDDH rides on VX, both
* ideal, so that the edge at the pins keeps its slew up to 5000 V/ns.
vvss vss 0 0
vvdd vdd 0 {vdd}
vvdr vddh vx {vdr}
nmodel in vdd vss vddh vx out blk vss voa vob buck_hold_fit
cload out vx 30f $ driver's first stage and wire

.ic v(voa)=0 v(vob)={vdr}

.control
pre_osdi $ROOT/build/model/buck_hold.osdi
set num_threads=1
run
set filetype=binary
write sweep.raw v(in) v(out) v(vx) v(vddh) v(voa) v(vob)
.endc
.end
