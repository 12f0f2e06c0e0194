bias_mirror block bench
.include ../../build/kit/tt.spice
.include ../../cells/bias_mirror.spice
.temp 27
.param vdd=1.8

* RIG
* The input pair conducts as during a pulse (gate at VDD, drain at 5 V). The reference is an ideal
* 10 uA that loses compliance within 0.2 V of its supply, switched by ienable.
.subckt rig pairda pairdb nstv ienable vbias
XBIAS ibias sa sb nstv vbias 0 bias_mirror
BREFERENCE vbias ibias I=10u*v(ienable)*max(0, min(1, (v(vbias)-v(ibias))/0.2))
XPAIRA pairda vbias sa 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIRB pairdb vbias sb 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
CSTARVE nstv 0 20f
.ends

* CASES
* Reference present throughout, absent throughout, and arriving at 1 us
VSUPPLY vsupply 0 {vdd}
VABSENTSUPPLY vabsentsupply 0 {vdd}
VLATESUPPLY vlatesupply 0 {vdd}
VON on 0 1
VOFF off 0 0
VLATEON lateon 0 PWL(0 0 1u 0 1.01u 1)
VPAIRA pairda 0 5
VPAIRB pairdb 0 5
VABSENTA absentda 0 5
VABSENTB absentdb 0 5
VLATEA lateda 0 5
VLATEB latedb 0 5
XPRESENT pairda pairdb nstv on vsupply rig
XABSENT absentda absentdb absentnstv off vabsentsupply rig
XLATE lateda latedb latenstv lateon vlatesupply rig

.save nstv absentnstv latenstv i(vsupply) i(vabsentsupply) i(vpaira) i(vpairb) i(vabsenta) i(vabsentb)
+ i(vlateb)
.tran 1n 3u 0 5n

.control
set num_threads=1
run
meas tran present_sa avg i(vpaira) from=2u to=3u
meas tran present_sb avg i(vpairb) from=2u to=3u
meas tran present_nstv avg v(nstv) from=2u to=3u
meas tran present_ivdd avg i(vsupply) from=2u to=3u
meas tran absent_sa avg i(vabsenta) from=2u to=3u
meas tran absent_sb avg i(vabsentb) from=2u to=3u
meas tran absent_nstv max v(absentnstv) from=2u to=3u
meas tran absent_ivdd avg i(vabsentsupply) from=2u to=3u
meas tran late_final avg i(vlateb) from=2.5u to=3u
let settled = 0.95*late_final
meas tran late_settle trig at=1u targ i(vlateb) val=$&settled fall=1
let isig_sa_ua = -present_sa*1e6
let isig_sb_ua = -present_sb*1e6
let nstv_v = present_nstv
let ivdd_static_ua = -present_ivdd*1e6
let isig_sa_bias_absent_ua = -absent_sa*1e6
let isig_sb_bias_absent_ua = -absent_sb*1e6
let nstv_bias_absent_v = absent_nstv
let ivdd_bias_absent_ua = -absent_ivdd*1e6
let isig_settle_95pct_ns = late_settle*1e9
print isig_sa_ua isig_sb_ua nstv_v ivdd_static_ua
print isig_sa_bias_absent_ua isig_sb_bias_absent_ua nstv_bias_absent_v ivdd_bias_absent_ua
print isig_settle_95pct_ns
.endc
.end
