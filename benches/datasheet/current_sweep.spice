buck_hold current_sweep: supply current against switching frequency and duty, VX switching
.include $ROOT/cells/buck_hold.spice
.include $ROOT/benches/lib/rig.spice
.param vdd=1.8 vdr=1.8 vin=5
.param period=100n duty=0.5

xdut in vdd vss ibias vddh vx out buck_hold

* LATCH START
* The latch starts from OUT low: an operating point with both supplies up
* has no power-up history, and ngspice may settle it either way.
.ic v(xdut.voa)=0 v(xdut.vob)={vdr}

* COMMAND
* Rising edges from 50 ns, one a period; the post averages over the three periods
* after the first.
vcommand command 0 pulse(0 {vdd} 50n 100p 100p {duty*period-100p} {period})
vstandin standin_on 0 1
vhand vx_hand 0 0

.save v(in) v(out) v(vx) v(vddh) i(vprobe_vdd) i(vprobe_vddh)
.tran 10p 460n 0 50p

* One raw file a case, current_N.raw: 1, 5, 10 and 20 MHz, each at 10, 50 and 90%.
* The longest step is a two-thousandth of the period.
.control
set num_threads=1
set filetype=binary
compose case_period values 1e-6 1e-6 1e-6 200e-9 200e-9 200e-9 100e-9 100e-9 100e-9 50e-9 50e-9 50e-9
compose case_duty values 0.1 0.5 0.9 0.1 0.5 0.9 0.1 0.5 0.9 0.1 0.5 0.9
foreach case 0 1 2 3 4 5 6 7 8 9 10 11
  let period_value = case_period[$case]
  let duty_value = case_duty[$case]
  alterparam period = $&period_value
  alterparam duty = $&duty_value
  reset
  let stop = 60e-9 + 4*period_value
  let largest_step = period_value/2000
  tran 10p $&stop 0 $&largest_step
  set rawname = "current_{$case}.raw"
  write $rawname v(in) v(out) v(vx) v(vddh) i(vprobe_vdd) i(vprobe_vddh)
end
.endc
.end
