buck_hold current: supply current at 10 MHz and 50% duty, VX switching
.include $ROOT/cells/buck_hold.spice
.include $ROOT/benches/lib/rig.spice
.param vdd=1.8 vdr=1.8 vin=5

xdut in vdd vss ibias vddh vx out buck_hold

* LATCH START
* The latch starts from OUT low: an operating point with both supplies up
* has no power-up history, and ngspice may settle it either way.
.ic v(xdut.voa)=0 v(xdut.vob)={vdr}

* COMMAND
vcommand command 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
vstandin standin_on 0 1
vhand vx_hand 0 0

.save v(in) v(out) v(vx) v(vddh) i(vprobe_vdd) i(vprobe_vddh)
.tran 10p 760n 0 50p

* The average runs over five periods after the first two.
.control
set num_threads=1
run
let supply = i(vprobe_vdd) + i(vprobe_vddh)
meas tran supply_average avg supply from=250n to=750n
let iavg_ua = supply_average*1e6
print iavg_ua
set filetype=binary
write current.raw v(in) v(out) v(vx) v(vddh)
.endc
.end
