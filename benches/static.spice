buck_hold static: supply current with IN held high and low, VX at 0 and at VIN
.include $ROOT/cells/buck_hold.spice
.include $ROOT/benches/lib/rig.spice
.param vdd=1.8 vdr=1.8 vin=5
.param slow_move={vin/0.2e9}

xdut in vdd vss ibias vddh vx out buck_hold

* LATCH START
* The latch starts from OUT low: an operating point with both supplies up
* has no power-up history, and ngspice may settle it either way.
.ic v(xdut.voa)=0 v(xdut.vob)={vdr}

* STATES
* IN low and VX 0 to 2 us, IN high and VX 0 to 4 us, IN high and VX at VIN
* to 6 us, IN low and VX at VIN to 8 us. Each is read over its last 0.5 us.
vcommand command 0 pwl(0 0 2u 0 2.0001u {vdd} 6u {vdd} 6.0001u 0)
vstandin standin_on 0 0
vhand vx_hand 0 pwl(0 0 4u 0 {4u+slow_move} {vin})

.save v(in) v(out) v(vx) v(vddh) i(vprobe_vdd) i(vprobe_vddh)
.tran 100p 8u 0 20n

.control
set num_threads=1
run
meas tran vddh_low_ground avg i(vprobe_vddh) from=1.5u to=2u
meas tran vddh_high_ground avg i(vprobe_vddh) from=3.5u to=4u
meas tran vddh_high_top avg i(vprobe_vddh) from=5.5u to=6u
meas tran vddh_low_top avg i(vprobe_vddh) from=7.5u to=8u
meas tran vdd_low_ground avg i(vprobe_vdd) from=1.5u to=2u
meas tran vdd_high_ground avg i(vprobe_vdd) from=3.5u to=4u
meas tran vdd_high_top avg i(vprobe_vdd) from=5.5u to=6u
meas tran vdd_low_top avg i(vprobe_vdd) from=7.5u to=8u
compose vddh_states values $&vddh_low_ground $&vddh_high_ground $&vddh_high_top $&vddh_low_top
compose vdd_states values $&vdd_low_ground $&vdd_high_ground $&vdd_high_top $&vdd_low_top
let ivddh_ua = 1e6*vecmax(vddh_states)
let ivdd_ua = 1e6*vecmax(vdd_states)
print ivddh_ua ivdd_ua
set filetype=binary
write static.raw v(in) v(out) v(vx) v(vddh)
.endc
.end
