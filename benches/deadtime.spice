buck_hold deadtime: rising IN edges with VX on the low side's body diode and at -1.0 V
.include $ROOT/cells/buck_hold.spice
.include $ROOT/benches/lib/rig.spice
.param vdd=1.8 vdr=1.8 vin=5
.param slow_move={vin/0.2e9}
.param load_low=0.5

xdut in vdd vss ibias vddh vx out buck_hold

* LATCH START
* The latch starts from OUT low: an operating point with both supplies up
* has no power-up history, and ngspice may settle it either way.
.ic v(xdut.voa)=0 v(xdut.vob)={vdr}

* COMMAND
* Edges at VX = 0 (20, 60 ns) and at VIN (140, 180 ns); rising edges in dead
* time (270, 350 ns), each followed by a fall at VX = 0 (300, 380 ns). The
* short highs with the converter switching are the delay bench's.
vcommand command 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0
+ 140n 0 140.1n {vdd} 180n {vdd} 180.1n 0
+ 270n 0 270.1n {vdd} 300n {vdd} 300.1n 0
+ 350n 0 350.1n {vdd} 380n {vdd} 380.1n 0)

* SWITCHING NODE
* VX moves at 0.2 V/ns between the static edges, too slow to count as an edge.
vlevel hand_level 0 pwl(0 0 80n 0 {80n+slow_move} {vin} 200n {vin} {200n+slow_move} 0)

* DEAD TIME
* With the low side off the drive follows the pin, so the loop carries no
* current and the load current flows in the low side's body diode, as the
* inductor's does. The bootstrap switch opens with the low side, so VDR keeps
* the charge it had at VX = 0. The diode sets the pin: 0.5 A gives -0.71 V at
* 27 C, -0.81 V at -40 C and -0.54 V at 125 C.
vlow_off low_off 0 pwl(0 0 240n 0 241n 1 290n 1 292n 0
+ 320n 0 321n 1 370n 1 372n 0)
bhand vx_hand 0 v=v(hand_level)*(1-v(low_off))+v(vx)*v(low_off)
* No edge rings in dead time, and a following drive would feed the rig's ring back into the
* pin until the time step collapsed, so the ring's tank is held at rest while the low side is off.
sdead_quench tank 0 low_off 0 dead_quench
.model dead_quench sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
iload vx 0 pwl(0 0 245n 0 247n {load_low} 285n {load_low} 287n 0)

* FORCED PIN
* The second edge is taken with the pin forced to -1.0 V, the diode's drop at
* high current when cold: the rig's diode would need 7 A at -40 C and 18 A at
* 125 C. The switch closes with its source at 0 V, so it makes no step.
vforce pin_target 0 pwl(0 0 325n 0 327n -1 365n -1 367n 0)
vforce_on force_on 0 pwl(0 0 322n 0 322.1n 1 368n 1 368.1n 0)
sforce vx pin_target force_on 0 force_switch
.model force_switch sw(vt=0.5 vh=0.1 ron=1m roff=1e12)
vstandin standin_on 0 0

.save v(in) v(out) v(vx) v(vddh)
.tran 10p 420n 0 50p

.control
set num_threads=1
run
set filetype=binary
write deadtime.raw v(in) v(out) v(vx) v(vddh)
.endc
.end
