pulse_gen block bench
.include ../../build/kit/tt.spice
.include ../../build/kit/stdcells.spice
.include ../../cells/bias_mirror.spice
.include ../../cells/pulse_gen.spice
.temp 27
.param vdd=1.8

* RIG
* One pulse generator with its bias, the input pair as its load and a kit inverter driving IN.
* The reference is an ideal 10 uA that loses compliance within 0.2 V of its own supply.
.subckt rig stim in set rst pairda pairdb ienable vpulse vbias vdrive
XDRIVE stim 0 0 vdrive vdrive in sky130_fd_sc_hd__inv_2
XPULSE in set rst nstv vpulse 0 pulse_gen
XBIAS ibias sa sb nstv vbias 0 bias_mirror
BREFERENCE vbias ibias I=10u*v(ienable)*max(0, min(1, (v(vbias)-v(ibias))/0.2))
XPAIRA pairda set sa 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIRB pairdb rst sb 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
CWIRESET set 0 22f
CWIRERST rst 0 22f
.ends

* PULSE PATTERN
* IN highs of 10, 3, 1 and 10 ns with lows of 10, 3 and 1 ns between them, idle low, then idle high
VSUPPLY vsupply 0 {vdd}
VPULSE vpulse 0 {vdd}
VENABLE enable 0 1
VSTIM stim 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 28n 0 28.1n {vdd}
+ 31n {vdd} 31.1n 0 32n 0 32.1n {vdd} 33n {vdd} 33.1n 0 43n 0 43.1n {vdd} 90n {vdd} 90.1n 0)
VPAIRA pairda 0 5
VPAIRB pairdb 0 5
XPATTERN stim in set rst pairda pairdb enable vpulse vsupply vsupply rig
BOVERLAP overlap 0 V=min(v(set), v(rst)) > {vdd/2} ? 1 : 0

* POWER-UP
* IN held low. VDD ramps in 100 ns and in 1 ms with the reference present, and in 100 ns with the
* reference arriving 1 us later or rising over 1 ms from 1 us, and in 100 ns with the reference
* falling from 10 uA to zero over 1 ms from 10 us.
VFAST vfast 0 PWL(0 0 100n 0 200n {vdd})
VSLOW vslow 0 PWL(0 0 100n 0 1.0001m {vdd})
VLATE vlate 0 PWL(0 0 100n 0 200n {vdd})
VLATEON lateon 0 PWL(0 0 1.2u 0 1.21u 1)
VRAMP vramp 0 PWL(0 0 100n 0 200n {vdd})
VRAMPON rampon 0 PWL(0 0 1u 0 1.001m 1)
VDROOP vdroop 0 PWL(0 0 100n 0 200n {vdd})
VDROOPON droopon 0 PWL(0 0 1u 0 2u 1 10u 1 1.01m 0)
VRAMPA rampda 0 5
VRAMPB rampdb 0 5
VDROOPA droopda 0 5
VDROOPB droopdb 0 5
VFASTA fastda 0 5
VFASTB fastdb 0 5
VSLOWA slowda 0 5
VSLOWB slowdb 0 5
VLATEA lateda 0 5
VLATEB latedb 0 5
XFAST vfast fastin fastset fastrst fastda fastdb enable vfast vfast vfast rig
XSLOW vslow slowin slowset slowrst slowda slowdb enable vslow vslow vslow rig
XLATE vlate latein lateset laterst lateda latedb lateon vlate vlate vlate rig
XRAMP vramp rampin rampset ramprst rampda rampdb rampon vramp vramp vramp rig
XDROOP vdroop droopin droopset drooprst droopda droopdb droopon vdroop vdroop vdroop rig
BFASTRST fastrsthigh 0 V=v(fastrst) > {vdd/2} ? 1 : 0
BSLOWRST slowrsthigh 0 V=v(slowrst) > {vdd/2} ? 1 : 0
BLATERST latersthigh 0 V=v(laterst) > {vdd/2} ? 1 : 0
BFASTON fastison 0 V=-i(vfastb) > 150u ? 1 : 0
BSLOWON slowison 0 V=-i(vslowb) > 150u ? 1 : 0
BLATEON lateison 0 V=-i(vlateb) > 150u ? 1 : 0
BFASTSET fastsetison 0 V=-i(vfasta) > 150u ? 1 : 0
BSLOWSET slowsetison 0 V=-i(vslowa) > 150u ? 1 : 0
BLATESET latesetison 0 V=-i(vlatea) > 150u ? 1 : 0

.save vsupply in set rst overlap i(vpulse) fastrst slowrst laterst fastrsthigh slowrsthigh latersthigh
+ fastison slowison lateison fastsetison slowsetison latesetison i(vlateb) ramprst drooprst

.control
set num_threads=1

* Short steps for the pulses and the fast power-up cases; the 1 ms ramp is measured in a second
* run with long steps.
tran 10p 1.6u 0 20p
let half = v(vsupply)[0]/2

* DELAY AND WIDTH
meas tran t_in_set trig v(in) val=$&half rise=1 targ v(set) val=$&half rise=1
meas tran t_in_rst trig v(in) val=$&half fall=1 targ v(rst) val=$&half rise=1
meas tran tp_set trig v(set) val=$&half rise=1 targ v(set) val=$&half fall=1
meas tran tp_rst trig v(rst) val=$&half rise=1 targ v(rst) val=$&half fall=1
meas tran tp_set_3ns trig v(set) val=$&half rise=2 targ v(set) val=$&half fall=2
meas tran tp_rst_3ns trig v(rst) val=$&half rise=2 targ v(rst) val=$&half fall=2
meas tran tp_set_1ns trig v(set) val=$&half rise=3 targ v(set) val=$&half fall=3
meas tran tp_rst_1ns trig v(rst) val=$&half rise=3 targ v(rst) val=$&half fall=3
meas tran tp_set_after_1ns trig v(set) val=$&half rise=4 targ v(set) val=$&half fall=4
meas tran tp_rst_after_10ns trig v(rst) val=$&half rise=4 targ v(rst) val=$&half fall=4
meas tran overlap integ v(overlap) from=0 to=160n
let rst_upper = 0.8*v(vsupply)[0]
let rst_lower = 0.2*v(vsupply)[0]
meas tran rst_fall trig v(rst) val=$&rst_upper fall=1 targ v(rst) val=$&rst_lower fall=1
meas tran ivdd_low avg i(vpulse) from=60n to=80n
meas tran ivdd_high avg i(vpulse) from=130n to=150n
let t_in_set_ns = t_in_set*1e9
let t_in_rst_ns = t_in_rst*1e9
let tp_set_ns = tp_set*1e9
let tp_rst_ns = tp_rst*1e9
let tp_set_3ns_high_ns = tp_set_3ns*1e9
let tp_rst_3ns_low_ns = tp_rst_3ns*1e9
let tp_set_1ns_high_ns = tp_set_1ns*1e9
let tp_rst_1ns_low_ns = tp_rst_1ns*1e9
let tp_set_after_1ns_low_ns = tp_set_after_1ns*1e9
let tp_rst_after_10ns_high_ns = tp_rst_after_10ns*1e9
let overlap_ns = overlap*1e9
let rst_fall_ns = rst_fall*1e9
let ivdd_static_in_low_ua = -ivdd_low*1e6
let ivdd_static_in_high_ua = -ivdd_high*1e6
print t_in_set_ns t_in_rst_ns tp_set_ns tp_rst_ns
print tp_set_3ns_high_ns tp_rst_3ns_low_ns tp_set_1ns_high_ns tp_rst_1ns_low_ns
print tp_set_after_1ns_low_ns tp_rst_after_10ns_high_ns overlap_ns rst_fall_ns
print ivdd_static_in_low_ua ivdd_static_in_high_ua

* POWER-UP RESET
meas tran fast_rst integ v(fastrsthigh) from=0 to=1.6u
meas tran fast_isig integ v(fastison) from=0 to=1.6u
meas tran fast_set integ v(fastsetison) from=0 to=1.6u
meas tran late_rst integ v(latersthigh) from=0 to=1.6u
meas tran late_isig integ v(lateison) from=0 to=1.6u
meas tran late_set integ v(latesetison) from=0 to=1.6u
meas tran late_absent min i(vlateb) from=300n to=1.2u
let rst_width_ramp_100ns_ns = fast_rst*1e9
let rst_isig_ramp_100ns_ns = fast_isig*1e9
let set_isig_ramp_100ns_ns = fast_set*1e9
let rst_width_bias_late_ns = late_rst*1e9
let rst_isig_bias_late_ns = late_isig*1e9
let set_isig_bias_late_ns = late_set*1e9
let isig_bias_absent_ua = -late_absent*1e6
print rst_width_ramp_100ns_ns rst_isig_ramp_100ns_ns set_isig_ramp_100ns_ns
print rst_width_bias_late_ns rst_isig_bias_late_ns set_isig_bias_late_ns isig_bias_absent_ua

tran 10p 1.01m 0 10n
meas tran slow_rst integ v(slowrsthigh) from=0 to=1.01m
meas tran slow_isig integ v(slowison) from=0 to=1.01m
meas tran slow_set integ v(slowsetison) from=0 to=1.01m
let rst_width_ramp_1ms_ns = slow_rst*1e9
let rst_isig_ramp_1ms_ns = slow_isig*1e9
let set_isig_ramp_1ms_ns = slow_set*1e9
print rst_width_ramp_1ms_ns rst_isig_ramp_1ms_ns set_isig_ramp_1ms_ns

* RELEASE ON A SLOW REFERENCE
* The reference rises at 10 uA a millisecond; the power-up RST must last until a few uA.
let half = v(vsupply)[0]/2
meas tran ramp_release when v(ramprst)=$&half fall=1
let rst_release_ibias_ua = (ramp_release - 1e-6)/1e-3*10
print rst_release_ibias_ua

* HOLD AGAIN ON A FALLING REFERENCE
* The hold comes back below the release level by the check's hysteresis.
meas tran droop_hold when v(drooprst)=$&half rise=1 td=20u
let rst_hold_again_ibias_ua = (1 - (droop_hold - 10e-6)/1e-3)*10
print rst_hold_again_ibias_ua
.endc
.end
