buck_hold model: pulse generator delay and width into the drawn pair
.include header.spice
.include cells.spice
.include stdcells.spice
.include $ROOT/cells/wire_loads.spice

* SUPPLIES
vvss vss 0 0
vvdd vdd 0 {vdd}
vvx vx 0 0
vvdr vddh vx {vdr}
ibias vdd ibias 10u

* IN DRIVER
* A kit inverter with 100 ps edges at its input, as the bench board drives IN.
vcommand command_bar 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd})
xdriver command_bar vss vss vdd vdd in sky130_fd_sc_hd__inv_2

* BLOCKS
* The pulse generator drives the drawn pair's gates, fed by its own bias.
xpulse in set rst nstv vdd vss pulse_gen
xbias ibias sa sb nstv vdd vss bias_mirror
xcore set rst sa sb voa vob v2a v2b blk hold vddh vx vss hs_core
vblk blk vx 0
vhold hold vx 0
xwire_pulse set rst vss wires_pulse_gen
xwire_bias sa sb nstv vss wires_bias_mirror

.ic v(voa)=0 v(vob)={vdr}
.csparam half={vdd/2}
.save v(in) v(set) v(rst)
.tran 10p 60n 0 20p

.control
set num_threads=1
run
meas tran t_in_set trig v(in) val=$&half rise=1 td=15n targ v(set) val=$&half rise=1 td=15n
meas tran t_in_rst trig v(in) val=$&half fall=1 td=15n targ v(rst) val=$&half rise=1 td=35n
meas tran tp_set trig v(set) val=$&half rise=1 td=15n targ v(set) val=$&half fall=1 td=15n
meas tran tp_rst trig v(rst) val=$&half rise=1 td=35n targ v(rst) val=$&half fall=1 td=35n
let t_set_ns = t_in_set*1e9
let t_rst_ns = t_in_rst*1e9
let t_pulse_set_ns = tp_set*1e9
let t_pulse_rst_ns = tp_rst*1e9
echo "t_set_ns = $&t_set_ns"
echo "t_rst_ns = $&t_rst_ns"
echo "t_pulse_set_ns = $&t_pulse_set_ns"
echo "t_pulse_rst_ns = $&t_pulse_rst_ns"
.endc
.end
