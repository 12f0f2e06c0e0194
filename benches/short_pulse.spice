buck_hold short_pulse: short IN lows and highs between long states, VX following OUT
.include $ROOT/cells/buck_hold.spice
.include $ROOT/benches/lib/rig.spice
.param vdd=1.8 vdr=1.8 vin=5

xdut in vdd vss ibias vddh vx out buck_hold

* LATCH START
* The latch starts from OUT low: an operating point with both supplies up
* has no power-up history, and ngspice may settle it either way.
.ic v(xdut.voa)=0 v(xdut.vob)={vdr}

* COMMAND
* Lows of 0.4-1.4 ns between two 25 ns highs, one case every 90 ns from 20 ns, then
* highs of 0.4-1.4 ns between long lows, one every 40 ns from 560 ns.
vcommand command 0 pwl(0 0 20n 0 20.1n {vdd} 45n {vdd} 45.1n 0 45.4n 0 45.5n {vdd} 70.4n {vdd}
+ 70.5n 0 110n 0 110.1n {vdd} 135n {vdd} 135.1n 0 135.6n 0 135.7n {vdd} 160.6n {vdd} 160.7n 0
+ 200n 0 200.1n {vdd} 225n {vdd} 225.1n 0 225.8n 0 225.9n {vdd} 250.8n {vdd} 250.9n 0 290n 0
+ 290.1n {vdd} 315n {vdd} 315.1n 0 316n 0 316.1n {vdd} 341n {vdd} 341.1n 0 380n 0 380.1n {vdd}
+ 405n {vdd} 405.1n 0 406.2n 0 406.3n {vdd} 431.2n {vdd} 431.3n 0 470n 0 470.1n {vdd}
+ 495n {vdd} 495.1n 0 496.4n 0 496.5n {vdd} 521.4n {vdd} 521.5n 0 560n 0 560.1n {vdd}
+ 560.4n {vdd} 560.5n 0 600n 0 600.1n {vdd} 600.6n {vdd} 600.7n 0 640n 0 640.1n {vdd}
+ 640.8n {vdd} 640.9n 0 680n 0 680.1n {vdd} 681n {vdd} 681.1n 0 720n 0 720.1n {vdd}
+ 721.2n {vdd} 721.3n 0 760n 0 760.1n {vdd} 761.4n {vdd} 761.5n 0)
vstandin standin_on 0 1
vhand vx_hand 0 0

.save v(in) v(out) v(vx) v(vddh)
.tran 10p 800n 0 50p

.control
set num_threads=1
run
set filetype=binary
write short_pulse.raw v(in) v(out) v(vx) v(vddh)
.endc
.end
