buck_hold restart: VDD returns with IN low while the bootstrap still holds OUT high
.include $ROOT/cells/buck_hold.spice
.include $ROOT/benches/lib/rig.spice
.param vdd=1.8 vdr=1.8 vin=5

* RAMPS
* The bootstrap stays charged and the latch starts high, as after a loss of VDD with OUT high.
.param ramp=100n
.param vdd_initial=0 vdd_ramp={ramp} vdd_delay=10n
.param boot_initial={vdr} boot_ramp=1n boot_delay=1n

xdut in vdd vss ibias vddh vx out buck_hold
.ic v(xdut.voa)={vdr} v(xdut.vob)=0

vcommand command 0 0
vstandin standin_on 0 0
vhand vx_hand 0 0

.save v(out) v(vx) v(vddh)
.tran 100p 400n

* out_end_frac is the worst (OUT - VX)/VDR at the end of a case, 2 us after VDD settles.
.control
set num_threads=1
let worst = 0
foreach ramp_value 100e-9 2e-6 1e-3
  alterparam ramp=$ramp_value
  reset
  let stop = 2.01e-6 + $ramp_value
  let largest_step = $ramp_value/100
  tran 100p $&stop 0 $&largest_step
  let last = length(v(out)) - 1
  let case_fraction = (v(out)[last] - v(vx)[last])/(v(vddh)[last] - v(vx)[last])
  let start_fraction = (v(out)[0] - v(vx)[0])/(v(vddh)[0] - v(vx)[0])
  echo "restart case: ramp $ramp_value s, OUT from $&start_fraction to $&case_fraction of VDR"
  let case_fraction = case_fraction*(case_fraction gt 0)
  * A case whose latch did not start high proves nothing, so it counts as a failure.
  if start_fraction < 0.9
    let case_fraction = 1
  end
  if case_fraction > const.worst
    let const.worst = case_fraction
  end
end
let out_end_frac = const.worst
print out_end_frac
.endc
.end
