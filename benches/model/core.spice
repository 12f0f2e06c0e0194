buck_hold model: floating core flip, output buffer, blanking and pulse current
.include header.spice
.include cells.spice
.include stdcells.spice
.include $ROOT/cells/wire_loads.spice

* BOARD
* The bench board supplies VDDH from its bootstrap and moves VX as the converter does,
* 2 ns after OUT rises, once standin_on is high. IN stays low: SET and RST come from
* bench sources in place of the pulse generator.
.include $ROOT/benches/lib/rig.spice
vcommand command 0 0
vhand vx_hand 0 0
vstandin standin_on 0 pwl(0 0 20n 0 20.1n 1)

* COMMANDS
* A SET with no VX edge after it, a RST, then a SET whose RST comes inside BLK, at
* the time of the delay bench's 3 ns high, around the converter's edge. That RST is
* long, so that the latch flips when BLK ends.
vset set 0 pwl(0 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0 25n 0 25.1n {vdd} 27n {vdd} 27.1n 0)
vrst rst 0 pwl(0 0 15n 0 15.1n {vdd} 17n {vdd} 17.1n 0 27.9n 0 28n {vdd} 32n {vdd} 32.1n 0)

* BLOCKS
xbias ibias sa_sink sb nstv vdd vss bias_mirror
xdecap vddh vx decap
vprobe_sa sa_sink sa 0
xcore set rst sa sb voa vob v2a v2b blk hold vddh vx vss hs_core
xblank out v2a v2b blk hold voa vob vddh vx vss blk_gen
xbuffer voa vob out vddh vx out_buf
xwire_bias sa sb nstv vss wires_bias_mirror
xwire_blank v2a v2b blk voa vob vddh vx vss wires_blk_gen
xwire_buffer out vddh vx vss wires_out_buf

.ic v(voa)=0 v(vob)={vdr}
.csparam half={vdd/2}
.csparam vdr_half={vdr/2}
.csparam vx_top={0.9*vin}
.save v(set) v(rst) v(voa) v(out) v(blk) v(vx) i(vprobe_sa)
.tran 5p 45n 0 10p

.control
set num_threads=1
run
let latch = v(voa) - v(vx)
let output = v(out) - v(vx)
let blank = v(blk) - v(vx)
meas tran set_flip trig v(set) val=$&half rise=1 targ latch val=$&vdr_half rise=1
meas tran rst_flip trig v(rst) val=$&half rise=1 targ latch val=$&vdr_half fall=1
meas tran buffer_rise trig latch val=$&vdr_half rise=1 targ output val=$&vdr_half rise=1
meas tran buffer_fall trig latch val=$&vdr_half fall=1 targ output val=$&vdr_half fall=1
meas tran blank_lag trig v(vx) val=$&vx_top rise=1 targ blank val=$&vdr_half fall=2
meas tran release_flip trig blank val=$&vdr_half fall=2 targ latch val=$&vdr_half fall=2
meas tran rst_lead trig v(rst) val=$&half rise=2 targ blank val=$&vdr_half fall=2
meas tran pair_current avg i(vprobe_sa) from=6.2n to=7n
let t_set_flip_ns = set_flip*1e9
let t_rst_flip_ns = rst_flip*1e9
let t_buffer_rise_ns = buffer_rise*1e9
let t_buffer_fall_ns = buffer_fall*1e9
let t_blank_lag_ns = blank_lag*1e9
let t_release_flip_ns = release_flip*1e9
let i_signal_ua = -pair_current*1e6
echo "t_set_flip_ns = $&t_set_flip_ns"
echo "t_rst_flip_ns = $&t_rst_flip_ns"
echo "t_buffer_rise_ns = $&t_buffer_rise_ns"
echo "t_buffer_fall_ns = $&t_buffer_fall_ns"
echo "t_blank_lag_ns = $&t_blank_lag_ns"
echo "t_release_flip_ns = $&t_release_flip_ns"
echo "i_signal_ua = $&i_signal_ua"
let t_rst_before_release_ns = rst_lead*1e9
echo "t_rst_before_release_ns = $&t_rst_before_release_ns"
.endc
.end
