buck_hold model: the delay bench's edges on the whole shifter
.include header.spice
.include stdcells.spice
.include cells.spice
.include $ROOT/cells/buck_hold.spice
.include $ROOT/benches/lib/rig.spice

xdut in vdd vss ibias vddh vx out buck_hold

.ic v(xdut.voa)=0 v(xdut.vob)={vdr}
.include edges.spice

.control
set num_threads=1
run
set filetype=binary
write delay_transistors.raw v(in) v(out) v(vx) v(vddh)
.endc
.end
