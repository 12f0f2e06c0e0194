buck_hold startup: VDD and the bootstrap ramped in both orders, IN low, IBIAS present and absent
.include $ROOT/cells/buck_hold.spice
.include $ROOT/benches/lib/rig.spice
.param vdd=1.8 vdr=1.8 vin=5

* RAMPS
* order 0 ramps VDD first, order 1 the bootstrap first; the second ramp starts
* a fifth of a ramp after the first ends.
.param ramp=100n order=0
.param vdd_initial=0 vdd_ramp={ramp} vdd_delay={10n+order*1.2*ramp}
.param boot_initial=0 boot_ramp={ramp} boot_delay={10n+(1-order)*1.2*ramp}

xdut in vdd vss ibias vddh vx out buck_hold

vcommand command 0 0
vstandin standin_on 0 0
vhand vx_hand 0 0

* No VX edge rings here. The rig's ring tank is held at rest: after a reset between cases it
* started from a state that slowed a 2 us case from seconds to more than 30 minutes.
vquiet quiet 0 1
squiet tank 0 quiet 0 quiet_switch
.model quiet_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

.save v(out) v(vx) v(boot_supply)
* With VDDH still at VX the mirror nodes float on junction leakage, and at -40 C the time
* step collapsed on PUB (P1B's drain, with MBB off) as a power-up RST ended. 10 GOhm from every
* node to ground (0.2 nA at most) and more Newton iterations a time point settle it. With steps
* of a hundredth of the ramp the latch jumped state in one step at the end of that RST (1 ms
* ramps, fast_hot, two mismatch samples that hold with steps five times shorter), so the
* longest step is a thousandth of the ramp, but never under 0.5 ns: on the 100 ns ramps a 100 ps
* limit tripled the run time, and moved the figure by 0.1% (tt, one sample).
.option rshunt=1e10 itl4=200
.tran 100p 400n

* out_max_frac is the worst (OUT - VX)/vdr over every case; IN never rises.
.control
set num_threads=1
let worst = 0
foreach ramp_value 100e-9 2e-6 1e-3
  foreach order_value 0 1
    foreach bias_value 1 0
      alterparam ramp=$ramp_value
      alterparam order=$order_value
      alterparam ibias_on=$bias_value
      reset
      let stop = 300e-9 + 2.4*$ramp_value
      let largest_step = $ramp_value/1000
      if largest_step < 0.5e-9
        let largest_step = 0.5e-9
      end
      tran 100p $&stop 0 $&largest_step
      let corner_vdr = v(boot_supply)[length(v(boot_supply))-1]
      let case_fraction = vecmax(v(out)-v(vx))/corner_vdr
      echo "startup case: ramp $ramp_value s, order $order_value, ibias $bias_value, fraction $&case_fraction"
      if case_fraction > const.worst
        let const.worst = case_fraction
      end
    end
  end
end
let out_max_frac = const.worst
print out_max_frac
.endc
.end
