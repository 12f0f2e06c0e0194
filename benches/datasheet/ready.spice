buck_hold ready: the first IN rise at times around the moment VDD and IBIAS are both valid
.include $ROOT/cells/buck_hold.spice
.include $ROOT/benches/lib/rig.spice
.param vdd=1.8 vdr=1.8 vin=5

* RAMPS
* The bootstrap is charged from the start. VDD ramps over 100 ns from 10 ns; IBIAS
* arrives at 70% of that ramp and rises over the rig's 1 us. Both are valid at
* valid_time, and the first IN rise comes offset after it (negative: during the
* bias's rise).
.param vdd_initial=0 vdd_delay=10n vdd_ramp=100n
.param boot_initial={vdr} boot_delay=1n boot_ramp=1n
.param valid_time={max(ibias_arrival+ibias_rise, vdd_delay+vdd_ramp)}
.param offset=0
.param first_rise={valid_time+offset}

xdut in vdd vss ibias vddh vx out buck_hold

* LATCH START
* OUT starts low, as the power-up hold leaves it (startup bench).
.ic v(xdut.voa)=0 v(xdut.vob)={vdr}

* COMMAND
* A 30 ns high. The node valid reads the time since valid_time for the post, 1 V a
* microsecond.
vcommand command 0 pwl(0 0 {first_rise} 0 {first_rise+0.1n} {vdd}
+ {first_rise+30n} {vdd} {first_rise+30.1n} 0)
vvalid valid 0 pwl(0 {-valid_time*1e6} 10u {(10u-valid_time)*1e6})
vstandin standin_on 0 0
vhand vx_hand 0 0

* No VX edge rings here. The rig's ring tank is held at rest between cases, as in the
* startup bench.
vquiet quiet 0 1
squiet tank 0 quiet 0 quiet_switch
.model quiet_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

.save v(in) v(out) v(vx) v(vddh) v(valid)
.tran 10p 1.2u 0 0.2n

* One raw file a case, ready_N.raw, read by the post in order. Each case runs
* 120 ns past valid_time (1.08 us) and its offset.
.control
set num_threads=1
set filetype=binary
* compose reads a list of negative numbers as one difference, so the list holds the
* offset plus 800 ns.
compose case_shifted values 0 100e-9 200e-9 300e-9 400e-9 500e-9 600e-9 800e-9 1000e-9
foreach case 0 1 2 3 4 5 6 7 8
  let offset_value = case_shifted[$case] - 800e-9
  alterparam offset = $&offset_value
  reset
  let stop = 1.2e-6 + offset_value
  tran 10p $&stop 0 0.2n
  set rawname = "ready_{$case}.raw"
  write $rawname v(in) v(out) v(vx) v(vddh) v(valid)
end
.endc
.end
