buck_hold delay: IN edges at VX 0 and VIN, and short highs with VX switching
.include $ROOT/cells/buck_hold.spice
.include $ROOT/benches/lib/rig.spice
.param vdd=1.8 vdr=1.8 vin=5
.param slow_move={vin/0.2e9}

xdut in vdd vss ibias vddh vx out buck_hold

* LATCH START
* The latch starts from OUT low: an operating point with both supplies up
* has no power-up history, and ngspice may settle it either way.
.ic v(xdut.voa)=0 v(xdut.vob)={vdr}

* COMMAND
* Edges at VX = 0 (20, 60 ns) and at VIN (140, 180 ns), then highs of 3 ns
* and 10 ns with the converter switching. The deadtime bench takes the turn-ons
* with VX below 0.
vcommand command 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0
+ 140n 0 140.1n {vdd} 180n {vdd} 180.1n 0
+ 460n 0 460.1n {vdd} 463n {vdd} 463.1n 0
+ 560n 0 560.1n {vdd} 570n {vdd} 570.1n 0)

* SWITCHING NODE
* VX moves at 0.2 V/ns between the static edges, too slow to count as an edge.
vhand vx_hand 0 pwl(0 0 80n 0 {80n+slow_move} {vin} 200n {vin} {200n+slow_move} 0)

vstandin standin_on 0 pwl(0 0 420n 0 420.1n 1)

.save v(in) v(out) v(vx) v(vddh)
.tran 10p 660n 0 50p

.control
set num_threads=1
run
set filetype=binary
write delay.raw v(in) v(out) v(vx) v(vddh)
.endc
.end
