buck_hold model: common-mode noise current into the NOISE pin of the model
.include header.spice
.include fit.spice
.include noise.spice

* SUPPLIES
* Fixed, as the transistors' bench board holds them with its stand-in off.
vvss vss 0 0
vvdd vdd 0 {vdd}
vvx vx 0 0
vvdr vddh vx {vdr}

* COMMANDS
* IN as on the transistors' bench: high at 5 ns, and low at 20 ns unless held_high.
vin in 0 pwl(0 0 5n 0 5.1n {vdd} 20n {vdd} 20.1n {held_high*vdd})
vblk blk vx 0
nmodel in vdd vss vddh vx out blk noise voa vob buck_hold_fit
cload out vx 30f $ driver's first stage and wire

* NOISE
* The pin's current is each side's pair current, shared as C_P1; noise_pin from noise.spice.
inoise vss noise pulse(0 {noise_pin} {noise_at} 0.1n 0.1n 1n 1u)

.ic v(voa)=0 v(vob)={vdr}
.csparam before={noise_at-0.1n}
.csparam stop={noise_at+15n}
.tran 5p {noise_at+15n} 0 20p

.control
pre_osdi $ROOT/build/model/buck_hold.osdi
set num_threads=1
run
let output = (v(out) - v(vx)) / (v(vddh) - v(vx))
meas tran out_before find output at=$&before
meas tran out_end find output at=$&stop
meas tran out_min min output from=$&before to=$&stop
meas tran out_max max output from=$&before to=$&stop
echo "out_before_frac = $&out_before"
echo "out_end_frac = $&out_end"
echo "out_min_frac = $&out_min"
echo "out_max_frac = $&out_max"
.endc
.end
