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
+ 170n 0 170.1n {vdd} 290n {vdd} 290.1n 0)
vstandin standin_on 0 1

* HELD EDGES
* IN low: up at 90 ns, down at 130 ns. IN high: down at 210 ns, up at 250 ns.
* The converter's own edges follow IN at 20, 50, 170 and 290 ns. Edges are 40 ns apart: the
* ring decays in 5 ns and BLK ends within 6 ns of OUT rising. They were 100 ns apart, which
* took twice as long; at tt and slow_cold both schedules gave the same figures, stress within
* 1 mV (doc/design-notes.md, fifth round).
vhand vx_hand 0 pwl(0 0 90n 0 {90n+ramp_rise} {vin} 130n {vin} {130n+ramp_fall} 0
+ 210n 0 {210n+ramp_fall} {-vin} 250n {-vin} {250n+ramp_rise} 0)

.tran 10p 340n 0 50p

.control
set num_threads=1
run
set filetype=binary
write dvdt.raw
.endc
.end
