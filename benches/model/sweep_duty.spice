buck_hold model: a 10 MHz command of one duty with the converter switching
.include header.spice
.include stdcells.spice
.include fit.spice
.include $ROOT/cells/wire_loads.spice
.include $ROOT/benches/lib/rig.spice
.include sweep.spice

nmodel in vdd vss vddh vx out vx vss voa vob buck_hold_fit
xwire_buffer out vddh vx vss wires_out_buf

.ic v(voa)=0 v(vob)={vdr}

.control
pre_osdi $ROOT/build/model/buck_hold.osdi
set num_threads=1
run
set filetype=binary
write sweep.raw v(in) v(out) v(vx) v(vddh)
.endc
.end
