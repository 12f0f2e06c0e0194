buck_hold deadtime: rising IN edges with VX on the low side's body diode and at -1.0 V
.include $ROOT/cells/buck_hold.spice
.include $ROOT/benches/lib/rig.spice
.param vdd=1.8 vdr=1.8 vin=5
.param load_low=0.5

xdut in vdd vss ibias vddh vx out buck_hold

* LATCH START
* The latch starts from OUT low: an operating point with both supplies up
* has no power-up history, and ngspice may settle it either way.
.ic v(xdut.voa)=0 v(xdut.vob)={vdr}

* COMMAND
* One short high at VX = 0 (10 ns) releases the power-up hold, as the cycles
* before any turn-on in continuous conduction have. Then rising edges in dead
* time alone (60, 140 ns), each followed by a fall at VX = 0 (90, 170 ns).
* Edges at VX = 0 and at VIN are the delay bench's.
vcommand command 0 pwl(0 0 10n 0 10.1n {vdd} 25n {vdd} 25.1n 0
+ 60n 0 60.1n {vdd} 90n {vdd} 90.1n 0
+ 140n 0 140.1n {vdd} 170n {vdd} 170.1n 0)

* SWITCHING NODE
vlevel hand_level 0 0

* DEAD TIME
* With the low side off the drive follows the pin, so the loop carries no
* current and the load current flows in the low side's body diode, as the
* inductor's does. The bootstrap switch opens with the low side, so VDR keeps
* the charge it had at VX = 0. The diode sets the pin: 0.5 A gives -0.71 V at
* 27 C, -0.81 V at -40 C and -0.54 V at 125 C.
vlow_off low_off 0 pwl(0 0 30n 0 31n 1 80n 1 82n 0
+ 110n 0 111n 1 160n 1 162n 0)
bhand vx_hand 0 v=v(hand_level)*(1-v(low_off))+v(vx)*v(low_off)
* No edge rings in dead time, and a following drive would feed the rig's ring back into the
* pin until the time step collapsed, so the ring's tank is held at rest while the low side is off.
sdead_quench tank 0 low_off 0 dead_quench
.model dead_quench sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
iload vx 0 pwl(0 0 35n 0 37n {load_low} 75n {load_low} 77n 0)

* FORCED PIN
* The second edge is taken with the pin forced to -1.0 V, the diode's drop at
* high current when cold: the rig's diode would need 7 A at -40 C and 18 A at
* 125 C. The switch closes with its source at 0 V, so it makes no step.
vforce pin_target 0 pwl(0 0 115n 0 117n -1 155n -1 157n 0)
vforce_on force_on 0 pwl(0 0 112n 0 112.1n 1 158n 1 158.1n 0)
sforce vx pin_target force_on 0 force_switch
.model force_switch sw(vt=0.5 vh=0.1 ron=1m roff=1e12)
vstandin standin_on 0 0

.save v(in) v(out) v(vx) v(vddh)
.tran 10p 200n 0 50p

.control
set num_threads=1
run
set filetype=binary
write deadtime.raw v(in) v(out) v(vx) v(vddh)
.endc
.end
