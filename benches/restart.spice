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

* No VX edge rings here. The rig's ring tank is held at rest: after a reset between cases it
* started from a state that slowed a 2 us case from seconds to more than 30 minutes.
vquiet quiet 0 1
squiet tank 0 quiet 0 quiet_switch
.model quiet_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

.save v(out) v(vx) v(vddh)
.tran 100p 400n

* CASES
* VDD ramps over 100 ns, 2 us and 1 ms. IBIAS arrives at 70% of the ramp and rises over 1 us,
* 100 us or 1 ms, or arrives 20 us after VDD has settled and rises over 1 us.
* out_end_frac is the worst (OUT - VX)/VDR at the end of a case, 2 us after VDD and IBIAS
* have both settled.
.control
set num_threads=1
compose case_ramp values 100e-9 2e-6 1e-3 100e-9 2e-6 1e-3 100e-9 2e-6 1e-3 100e-9 2e-6 1e-3
compose case_rise values 1e-6 1e-6 1e-6 100e-6 100e-6 100e-6 1e-3 1e-3 1e-3 1e-6 1e-6 1e-6
compose case_late values 0 0 0 0 0 0 0 0 0 1 1 1
let worst = 0
foreach case 0 1 2 3 4 5 6 7 8 9 10 11
  let ramp_value = case_ramp[$case]
  let rise_value = case_rise[$case]
  let late_value = case_late[$case]*(0.3*ramp_value + 20e-6)
  alterparam ramp = $&ramp_value
  alterparam ibias_rise = $&rise_value
  alterparam ibias_late = $&late_value
  reset
  let settled = 10e-9 + ramp_value
  let biased = 10e-9 + 0.7*ramp_value + late_value + rise_value
  let stop = 2.01e-6 + settled
  if biased > settled
    let stop = 2.01e-6 + biased
  end
  * At a hundredth of the case a 100 us IBIAS flipped the latch that finer steps left high.
  let largest_step = (stop - 2e-6)/1000
  tran 100p $&stop 0 $&largest_step
  let last = length(v(out)) - 1
  let case_fraction = (v(out)[last] - v(vx)[last])/(v(vddh)[last] - v(vx)[last])
  let start_fraction = (v(out)[0] - v(vx)[0])/(v(vddh)[0] - v(vx)[0])
  echo "restart case: VDD ramp $&ramp_value s, IBIAS rise $&rise_value s, late $&late_value s, OUT from $&start_fraction to $&case_fraction of VDR"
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
