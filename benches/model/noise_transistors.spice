buck_hold model: common-mode noise current into the pair drains of the transistors
.include header.spice
.include cells.spice
.include stdcells.spice
.include $ROOT/cells/wire_loads.spice
.include noise.spice

* BOARD
* The bench board with the converter stand-in off, so VX stays at 0 and the bootstrap
* holds VDDH. IN rises at 5 ns and, unless held_high, falls at 20 ns, so the hold after
* power-up is released and BLK has ended long before the noise comes at noise_at.
.include $ROOT/benches/lib/rig.spice
vcommand command 0 pwl(0 0 5n 0 5.1n {vdd} 20n {vdd} 20.1n {held_high*vdd})
vhand vx_hand 0 0
vstandin standin_on 0 0

* NOISE
* A trapezoid of 0.1 ns edges and a 1 ns top drawn from each drain, as C_P1 draws it on a
* rising VDDH. noise_a and noise_b come from noise.spice.
inoise_a v2a vss pulse(0 {noise_a} {noise_at} 0.1n 0.1n 1n 1u)
inoise_b v2b vss pulse(0 {noise_b} {noise_at} 0.1n 0.1n 1n 1u)

* BLOCKS
xpulse in set rst nstv vdd vss pulse_gen
xbias ibias sa sb nstv vdd vss bias_mirror
xcore set rst sa sb voa vob v2a v2b blk hold vddh vx vss hs_core
xblank out v2a v2b blk hold voa vob vddh vx vss blk_gen
xbuffer voa vob out vddh vx out_buf
xdecap vddh vx decap
xwire_pulse set rst vss wires_pulse_gen
xwire_bias sa sb nstv vss wires_bias_mirror
xwire_blank v2a v2b blk voa vob vddh vx vss wires_blk_gen
xwire_buffer out vddh vx vss wires_out_buf

.ic v(voa)=0 v(vob)={vdr}
.csparam before={noise_at-0.1n}
.csparam pulse_end={noise_at+1.3n}
.csparam stop={noise_at+15n}
.save v(out) v(vx) v(vddh) v(v2a) v(v2b) v(blk) v(voa) v(vob)
.tran 5p {noise_at+15n} 0 20p

.control
set num_threads=1
run
let output = (v(out) - v(vx)) / (v(vddh) - v(vx))
let blank = (v(blk) - v(vx)) / (v(vddh) - v(vx))
let vsg_a = v(vddh) - v(v2a)
let vsg_b = v(vddh) - v(v2b)
meas tran out_before find output at=$&before
meas tran out_end find output at=$&stop
meas tran out_min min output from=$&before to=$&stop
meas tran out_max max output from=$&before to=$&stop
meas tran blk_max max blank from=$&before to=$&stop
meas tran vsg_a_max max vsg_a from=$&before to=$&pulse_end
meas tran vsg_b_max max vsg_b from=$&before to=$&pulse_end
echo "out_before_frac = $&out_before"
echo "out_end_frac = $&out_end"
echo "out_min_frac = $&out_min"
echo "out_max_frac = $&out_max"
echo "blk_max_frac = $&blk_max"
echo "vsg_a_max_v = $&vsg_a_max"
echo "vsg_b_max_v = $&vsg_b_max"
.endc
.end
