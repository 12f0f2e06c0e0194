buck_hold dvdt: VX edges with IN held low and high, and the converter's own edges
.include $ROOT/cells/buck_hold.spice
.include $ROOT/benches/lib/rig.spice
.param vdd=1.8 vdr=1.8 vin=5

xdut in vdd vss ibias vddh vx out buck_hold

* C_P1 MARGIN
* make cp1-margin adds capacitance on each pair drain; sign-off runs with none.
.param cp1_extra=0
ccp1a xdut.v2a vss {cp1_extra}
ccp1b xdut.v2b vss {cp1_extra}

* LATCH START
* The latch starts from OUT low: an operating point with both supplies up
* has no power-up history, and ngspice may settle it either way.
.ic v(xdut.voa)=0 v(xdut.vob)={vdr}

* COMMAND
* A first command at 20 ns releases the power-up hold, so the held edges meet the
* latch as in operation.
vcommand command 0 pwl(0 0 20n 0 20.1n {vdd} 50n {vdd} 50.1n 0
+ 300n 0 300.1n {vdd} 600n {vdd} 600.1n 0)
vstandin standin_on 0 1

* HELD EDGES
* IN low: up at 100 ns, down at 200 ns. IN high: down at 400 ns, up at 500 ns.
* The converter's own edges follow IN at 20, 50, 300 and 600 ns.
vhand vx_hand 0 pwl(0 0 100n 0 {100n+ramp_rise} {vin} 200n {vin} {200n+ramp_fall} 0
+ 400n 0 {400n+ramp_fall} {-vin} 500n {-vin} {500n+ramp_rise} 0)

.tran 10p 700n 0 50p

.control
set num_threads=1
run
set filetype=binary
write dvdt.raw
.endc
.end
