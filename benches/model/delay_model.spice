buck_hold model: the delay bench's edges on the Verilog-A model
.include header.spice
.include stdcells.spice
.include fit.spice
.include $ROOT/cells/wire_loads.spice
.include $ROOT/benches/lib/rig.spice

* MODEL
* BLK and NOISE are the sweeps' inputs: BLK low and no added noise current here, so
* the model blanks by itself from OUT and the VX edge, and C_P1 alone carries noise.
nmodel in vdd vss vddh vx out vx vss voa vob buck_hold_fit
xwire_buffer out vddh vx vss wires_out_buf

.ic v(voa)=0 v(vob)={vdr}
.include edges.spice

.control
pre_osdi $ROOT/build/model/buck_hold.osdi
set num_threads=1
run
set filetype=binary
write delay_model.raw v(in) v(out) v(vx) v(vddh)
.endc
.end
