buck_hold function: 10 MHz PWM at 10%, 50% and 90% duty and a 3 ns pulse, VX following OUT
.include $ROOT/cells/buck_hold.spice
.include $ROOT/benches/lib/rig.spice
.param vdd=1.8 vdr=1.8 vin=5

xdut in vdd vss ibias vddh vx out buck_hold

* LATCH START
* The latch starts from OUT low: an operating point with both supplies up
* has no power-up history, and ngspice may settle it either way.
.ic v(xdut.voa)=0 v(xdut.vob)={vdr}

* COMMAND
vcommand command 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0
+ 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0
+ 220n 0 220.1n {vdd} 270n {vdd} 270.1n 0
+ 320n 0 320.1n {vdd} 370n {vdd} 370.1n 0
+ 420n 0 420.1n {vdd} 510n {vdd} 510.1n 0
+ 520n 0 520.1n {vdd} 610n {vdd} 610.1n 0
+ 620n 0 620.1n {vdd} 623n {vdd} 623.1n 0)
vstandin standin_on 0 1
vhand vx_hand 0 0

.save v(in) v(out) v(vx) v(vddh)
.tran 10p 720n 0 50p

.control
set num_threads=1
run
set filetype=binary
write function.raw v(in) v(out) v(vx) v(vddh)
.endc
.end
