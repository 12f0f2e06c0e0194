buck_hold timing: the converter's own timing against the shifter's, one case every 40 ns
.include $ROOT/cells/buck_hold.spice
.include $ROOT/benches/lib/rig.spice
.param vdd=1.8 vdr=1.8 vin=5

xdut in vdd vss ibias vddh vx out buck_hold

* LATCH START
* The latch starts from OUT low: an operating point with both supplies up
* has no power-up history, and ngspice may settle it either way.
.ic v(xdut.voa)=0 v(xdut.vob)={vdr}

* CASES
* Each case starts with VX at 0 or at VOUT, IN rises 12 ns into it, and the converter's
* edge follows OUT after its own delay d at its own slew (falling edges at 20 V/ns, d after
* OUT falls). d runs from OUT crossing VDR/2 to the start of the ramp from 0; from VOUT the
* ramp starts at the same time and VX leaves VOUT when the ramp passes it.
*  1   20 ns  high 3 ns, edge 2 ns after OUT at 50 V/ns
*  2   60 ns  high 2 ns, edge 3 ns after OUT at 50 V/ns
*  3  100 ns  high 1.5 ns, edge 3 ns after OUT at 50 V/ns
*  4  140 ns  high 2.5 ns, edge 3 ns after OUT at 50 V/ns
*  5  180 ns  high 2 ns, no edge
*  6  220 ns  high 3 ns, no edge
*  7  260 ns  high 7 ns, no edge
*  8  300 ns  high 2 ns, edge 0.5 ns after OUT at 50 V/ns
*  9  340 ns  high 7 ns, edge 0.5 ns after OUT at 50 V/ns
* 10  380 ns  high 2 ns, edge 1 ns after OUT at 50 V/ns
* 11  420 ns  high 3 ns, edge 4.5 ns after OUT at 50 V/ns
* 12  460 ns  high 7 ns, edge 4.5 ns after OUT at 50 V/ns
* 13  500 ns  high 7 ns, edge 6 ns after OUT at 50 V/ns
* 14  540 ns  high 10 ns, edge 9 ns after OUT at 50 V/ns
* 15  580 ns  high 2 ns, edge 2 ns after OUT at 5 V/ns
* 16  620 ns  high 7 ns, edge 2 ns after OUT at 5 V/ns
* 17  660 ns  high 7 ns, edge 2 ns after OUT at 15 V/ns
* 18  700 ns  high 2 ns, edge 3 ns after OUT at 15 V/ns
* 19  740 ns  high 3 ns, edge 2 ns after OUT at 15 V/ns
* 20  780 ns  high 3 ns, edge 2 ns after OUT at 200 V/ns (fast_slew)
* 21  820 ns  high 3 ns, edge 2 ns after OUT at 50 V/ns, from VX at vout_low
* 22  860 ns  high 3 ns, edge 2 ns after OUT at 50 V/ns, from VX at vout_high
* 23  900 ns  high 5 ns, edge 2 ns after OUT at 50 V/ns, from VX at vout_high
* 24  940 ns  high 7 ns, edge 2 ns after OUT at 50 V/ns, from VX at vout_high
* 25-69  from 980 ns  edge 1.5, 1.75 or 2 ns after OUT at 50 V/ns (15 cases each), highs
*        from d - 0.05 to d + 0.65 ns in 0.05 ns steps
* The last 45 cases put the turn-off 1.3-2 ns before the converter's edge at slow_cold, where
* the fall delay peaks within a few tens of ps of high width.
* The discontinuous-conduction cases sit at VOUT 1.2 V and 3.3 V (VIN 5.5 V); at a low VIN
* the higher VOUT keeps 1.7 V below VIN. VX climbs to VOUT at 0.4 V/ns, too slow to count as
* an edge, and the low side takes it back to 0 after the turn-off.
.param vout_low=1.2 vout_high={min(3.3, vin-1.7)}
vcommand command_listed 0 pwl(0 0 32n 0 32.1n {vdd} 35n {vdd} 35.1n 0 72n 0 72.1n {vdd} 74n {vdd}
+ 74.1n 0 112n 0 112.1n {vdd} 113.5n {vdd} 113.6n 0 152n 0 152.1n {vdd} 154.5n {vdd}
+ 154.6n 0 192n 0 192.1n {vdd} 194n {vdd} 194.1n 0 232n 0 232.1n {vdd} 235n {vdd} 235.1n 0
+ 272n 0 272.1n {vdd} 279n {vdd} 279.1n 0 312n 0 312.1n {vdd} 314n {vdd} 314.1n 0 352n 0
+ 352.1n {vdd} 359n {vdd} 359.1n 0 392n 0 392.1n {vdd} 394n {vdd} 394.1n 0 432n 0
+ 432.1n {vdd} 435n {vdd} 435.1n 0 472n 0 472.1n {vdd} 479n {vdd} 479.1n 0 512n 0
+ 512.1n {vdd} 519n {vdd} 519.1n 0 552n 0 552.1n {vdd} 562n {vdd} 562.1n 0 592n 0
+ 592.1n {vdd} 594n {vdd} 594.1n 0 632n 0 632.1n {vdd} 639n {vdd} 639.1n 0 672n 0
+ 672.1n {vdd} 679n {vdd} 679.1n 0 712n 0 712.1n {vdd} 714n {vdd} 714.1n 0 752n 0
+ 752.1n {vdd} 755n {vdd} 755.1n 0 792n 0 792.1n {vdd} 795n {vdd} 795.1n 0 832n 0
+ 832.1n {vdd} 835n {vdd} 835.1n 0 872n 0 872.1n {vdd} 875n {vdd} 875.1n 0 912n 0
+ 912.1n {vdd} 917n {vdd} 917.1n 0 952n 0 952.1n {vdd} 959n {vdd} 959.1n 0)
vcase_delay case_delay_listed 0 pwl(0 -1 20n -1 20.1n 2 60n 2 60.1n 3 100n 3 100.1n 3 140n 3
+ 140.1n 3 180n 3 180.1n -1 220n -1 220.1n -1 260n -1 260.1n -1 300n -1 300.1n 0.5 340n 0.5
+ 340.1n 0.5 380n 0.5 380.1n 1 420n 1 420.1n 4.5 460n 4.5 460.1n 4.5 500n 4.5 500.1n 6
+ 540n 6 540.1n 9 580n 9 580.1n 2 620n 2 620.1n 2 660n 2 660.1n 2 700n 2 700.1n 3 740n 3
+ 740.1n 2 780n 2 780.1n 2 820n 2 820.1n 2 860n 2 860.1n 2 900n 2 900.1n 2 940n 2 940.1n 2)
* The sweep's case k runs from sweep_start + 40 ns k, with IN rising 12 ns into it.
.param sweep_start=980n sweep_cases=45
bsweep_case sweep_case 0 v=floor((time-sweep_start)/40n)
bsweep_phase sweep_phase 0 v=(time-sweep_start-40n*v(sweep_case)-12n)*1e9
bsweep_delay sweep_delay 0 v=1.5+0.25*floor(min(max(v(sweep_case),0),sweep_cases-1)/15)
bsweep_high sweep_high 0 v=v(sweep_delay)-0.05+0.05*(v(sweep_case)-15*floor(v(sweep_case)/15))
bcommand command 0 v=time < sweep_start ? v(command_listed) : (v(sweep_case) < sweep_cases ?
+ vdd*min(1, max(0, v(sweep_phase)/0.1))*min(1, max(0, (v(sweep_high)+0.1-v(sweep_phase))/0.1)) : 0)
bcase_delay case_delay 0 v=time < sweep_start ? v(case_delay_listed) : v(sweep_delay)
vcase_slew case_slew 0 pwl(0 50 20n 50 20.1n 50 60n 50 60.1n 50 100n 50 100.1n 50 140n 50
+ 140.1n 50 180n 50 180.1n 50 220n 50 220.1n 50 260n 50 260.1n 50 300n 50 300.1n 50 340n 50
+ 340.1n 50 380n 50 380.1n 50 420n 50 420.1n 50 460n 50 460.1n 50 500n 50 500.1n 50 540n 50
+ 540.1n 50 580n 50 580.1n 5 620n 5 620.1n 5 660n 5 660.1n 15 700n 15 700.1n 15 740n 15
+ 740.1n 15 780n 15 780.1n {fast_slew} 820n {fast_slew} 820.1n 50 860n 50 860.1n 50 900n 50 900.1n 50
+ 940n 50 940.1n 50)
vcase_base case_base 0 pwl(0 0 821n 0 {821n+vout_low/0.4e9} {vout_low} 836.6n {vout_low}
+ 836.7n 0 861n 0 {861n+vout_high/0.4e9} {vout_high} 876.6n {vout_high} 876.7n 0 901n 0
+ {901n+vout_high/0.4e9} {vout_high} 916.6n {vout_high} 916.7n 0 941n 0
+ {941n+vout_high/0.4e9} {vout_high} 956.6n {vout_high} 956.7n 0)

* CONVERTER
* The rig's own stand-in is off; this one starts the ramp d after OUT crosses VDR/2 and
* quenches the ring over the same wait. The case's delay and slew pick one path each.
vstandin standin_on 0 0
.param standin_quench=0
acase_d05 standin_command case_d05 case_delay_05
acase_d1 standin_command case_d1 case_delay_1
acase_d15 standin_command case_d15 case_delay_15
acase_d175 standin_command case_d175 case_delay_175
acase_d2 standin_command case_d2 case_delay_2
acase_d3 standin_command case_d3 case_delay_3
acase_d45 standin_command case_d45 case_delay_45
acase_d6 standin_command case_d6 case_delay_6
acase_d9 standin_command case_d9 case_delay_9
.model case_delay_05 d_buffer(rise_delay=0.5n fall_delay=0.5n input_load=1f)
.model case_delay_1 d_buffer(rise_delay=1n fall_delay=1n input_load=1f)
.model case_delay_15 d_buffer(rise_delay=1.5n fall_delay=1.5n input_load=1f)
.model case_delay_175 d_buffer(rise_delay=1.75n fall_delay=1.75n input_load=1f)
.model case_delay_2 d_buffer(rise_delay=2n fall_delay=2n input_load=1f)
.model case_delay_3 d_buffer(rise_delay=3n fall_delay=3n input_load=1f)
.model case_delay_45 d_buffer(rise_delay=4.5n fall_delay=4.5n input_load=1f)
.model case_delay_6 d_buffer(rise_delay=6n fall_delay=6n input_load=1f)
.model case_delay_9 d_buffer(rise_delay=9n fall_delay=9n input_load=1f)
acase_delayed [case_d05 case_d1 case_d15 case_d175 case_d2 case_d3 case_d45 case_d6 case_d9]
+ [delayed_05 delayed_1 delayed_15 delayed_175 delayed_2 delayed_3 delayed_45 delayed_6 delayed_9]
+ case_step
.model case_step dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f t_rise=1p t_fall=1p)
bcase_trigger case_trigger 0 v=(abs(v(case_delay)-0.5)<0.01)*v(delayed_05)
+ +(abs(v(case_delay)-1)<0.01)*v(delayed_1)+(abs(v(case_delay)-1.5)<0.01)*v(delayed_15)
+ +(abs(v(case_delay)-1.75)<0.01)*v(delayed_175)+(abs(v(case_delay)-2)<0.01)*v(delayed_2)
+ +(abs(v(case_delay)-3)<0.01)*v(delayed_3)+(abs(v(case_delay)-4.5)<0.01)*v(delayed_45)
+ +(abs(v(case_delay)-6)<0.01)*v(delayed_6)+(abs(v(case_delay)-9)<0.01)*v(delayed_9)
acase_switch [case_trigger] [case_switch] case_adc
.model case_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
acase_ramp_5 [case_switch] [ramp_5] case_ramp_5
acase_ramp_15 [case_switch] [ramp_15] case_ramp_15
acase_ramp_50 [case_switch] [ramp_50] case_ramp_50
acase_ramp_200 [case_switch] [ramp_200] case_ramp_200
* The loop's 10 ps cannot pass a 15 ps ramp: at a low VIN the fast case slows to 40 V/ns per
* volt of VIN (120 V/ns at 3.0 V), a ramp as long as 200 V/ns makes from 5 V.
.param fast_slew={min(200, 40*vin)}
.model case_ramp_5 dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f
+ t_rise={vin/5e9-3p} t_fall={ramp_fall})
.model case_ramp_15 dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f
+ t_rise={vin/15e9-3p} t_fall={ramp_fall})
.model case_ramp_50 dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f
+ t_rise={vin/50e9-3p} t_fall={ramp_fall})
.model case_ramp_200 dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f
+ t_rise={vin/(fast_slew*1e9)-3p} t_fall={ramp_fall})
bcase_drive vx_hand 0 v=max(v(case_base), {vin}*((abs(v(case_slew)-5)<0.5)*v(ramp_5)
+ +(abs(v(case_slew)-15)<0.5)*v(ramp_15)+(abs(v(case_slew)-50)<0.5)*v(ramp_50)
+ +(abs(v(case_slew)-fast_slew)<0.5)*v(ramp_200)))
acase_pending [standin_command case_switch] case_pending_digital standin_xor
acase_pending_dac [case_pending_digital] [case_pending] case_pending_dac
.model case_pending_dac dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f
+ t_rise=10p t_fall=10p)
bquench_case tank tank_quench_case i=v(tank, tank_quench_case)*quench_siemens(v(case_pending))
rquench_case tank_quench_case 0 {0.5/(ring_omega*ring_capacitance)}

.tran 10p 2780n 0 50p

.control
set num_threads=1
run
set filetype=binary
write timing.raw
.endc
.end
