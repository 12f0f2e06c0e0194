buck_hold delay_vx: IN rise and fall with VX held at one level, from -1.0 V to VIN
.include $ROOT/cells/buck_hold.spice
.include $ROOT/benches/lib/rig.spice
.param vdd=1.8 vdr=1.8 vin=5

* LEVEL
* VX is held at level_share*vin - level_below; `make datasheet` sweeps each with --at.
.param level_below=0 level_share=0
.param level={level_share*vin-level_below}
.param level_time={8n+abs(level)/0.2e9+1p}

xdut in vdd vss ibias vddh vx out buck_hold

* LATCH START
* The latch starts from OUT low: an operating point with both supplies up
* has no power-up history, and ngspice may settle it either way.
.ic v(xdut.voa)=0 v(xdut.vob)={vdr}

* COMMAND
vcommand command 0 pwl(0 0 45n 0 45.1n {vdd} 75n {vdd} 75.1n 0)
vstandin standin_on 0 0

* HELD PIN
* VDR starts charged at VX = 0. At 5 ns the low side turns off, so the drive follows
* the pin and the bootstrap switch opens, and a bench switch moves the pin to its
* level at 0.2 V/ns (too slow to count as an edge) and holds it there. Below about
* -0.75 V the pin is forced past the low side's body diode, as in the deadtime bench.
* No edge rings, so the ring's tank is held at rest.
vlow_off low_off 0 pwl(0 0 5n 0 6n 1)
bhand vx_hand 0 v=v(vx)*v(low_off)
squench_held tank 0 low_off 0 held_quench
.model held_quench sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
vtarget pin_target 0 pwl(0 0 8n 0 {level_time} {level})
vforce_on force_on 0 pwl(0 0 6.5n 0 6.6n 1)
sforce vx pin_target force_on 0 force_switch
.model force_switch sw(vt=0.5 vh=0.1 ron=1m roff=1e12)

.save v(in) v(out) v(vx) v(vddh)
.tran 10p 95n 0 50p

.control
set num_threads=1
run
set filetype=binary
write delay_vx.raw v(in) v(out) v(vx) v(vddh)
.endc
.end
