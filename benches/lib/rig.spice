* RIG DEFAULTS
* A deck sets its own values after the include, since the last .param wins.
* The corner gives vdd, vdr and vin. A deck drives three nodes of its own:
* command (the level wanted at IN, 0 or vdd), standin_on (1 lets the converter
* follow OUT) and vx_hand (volts added to the switching node's drive).
.param slew_rise=50e9 slew_fall=20e9
* The loop rounds the foot of a rising edge by about 3 ps; the trim keeps
* +200 V/ns edges within 2% at the pin.
.param ramp_rise={vin/slew_rise-3p} ramp_fall={vin/slew_fall}
.param ibias_on=1
.param vdd_initial={vdd} vdd_delay=1n vdd_ramp=1n
.param boot_initial={vdr} boot_delay=1n boot_ramp=1n

* SUPPLIES AND PROBES
vvss vss 0 0
vvdd vdd_bench 0 pwl(0 {vdd_initial} {vdd_delay} {vdd_initial} {vdd_delay+vdd_ramp} {vdd})
vprobe_vdd vdd_bench vdd 0
* A real reference cannot push its pin above VDD, so from a cold start IBIAS arrives once
* VDD has passed 70% of its ramp, ibias_late after that, and rises over ibias_rise; the
* clamp keeps the pin within 0.1 V of VDD before that.
.param ibias_rise=1u ibias_late=0
.param ibias_initial={ibias_on*10u*vdd_initial/vdd} ibias_arrival={vdd_delay+0.7*vdd_ramp+ibias_late}
ibias vdd ibias pwl(0 {ibias_initial} {ibias_arrival} {ibias_initial}
+ {ibias_arrival+ibias_rise} {ibias_on*10u})
dibias_clamp ibias vdd ibias_clamp
.model ibias_clamp d(is=1e-12 n=0.2 eg=0 xti=0)
vvin vin 0 {vin}

* IN DRIVER
ecommand command_bar 0 vdd_bench command 1
xin_driver command_bar vss vss vdd_bench vdd_bench in sky130_fd_sc_hd__inv_2

* SWITCHING NODE
* The power stage's own node: its Coss swamps the shifter's capacitance, so the
* edge does not depend on the device under test. The loop is on-chip (1 pH); a
* 0.2 nH loop into 50 pF cannot pass a 27 ps edge. 0.2 Ohm damps it to zeta 0.7.
bdrive drive 0 v={vin}*v(standin_ramp)*v(standin_on)+v(vx_hand)
ering drive_ringing drive ring 0 1
rloop drive_ringing loop 0.2
lloop loop vx 1p
coss vx vss 50p
* The power stage's die rails ring with its loop, so the body diodes ride on the ring.
ebody_low body_low 0 ring 0 1
ebody_high body_high vin ring 0 1
dlow_side body_low vx body_diode
dhigh_side vx body_high body_diode
.model body_diode d(is=1e-12 n=1 rs=0.02)

* RINGING
* A 0.2-1 nH power loop rings with the 50 pF node at about 1 GHz, 20% of VIN, 5 ns decay.
* Only the last tenth of an edge's swing kicks the tank, and only in the edge's own sense,
* and the ring is read from the tank inductor's current, which starts from zero, so the
* ring starts where the edge ends and leaves its 20-80% slope alone. Each kick is sensed
* through 20 ps of RC: a bare capacitor's trapezoidal current alternates, and rectified it
* left a standing offset.
.param ring_share=0.2 ring_frequency=1e9 ring_decay=5n
.param ring_capacitance=1p ring_kick=1p ring_omega={2*3.14159265*ring_frequency}
* A deck that drives its own converter through vx_hand sets standin_quench to 0 and quenches
* the tank on its own timing.
.param standin_quench=1
bedge_top edge_top 0 v=max(v(drive), 0.9*{vin})
bedge_bottom edge_bottom 0 v=min(v(drive), 0.1*{vin})
ckick_top edge_top kick_top_rc {ring_kick}
rkick_top kick_top_rc kick_top 20
vkick_top kick_top 0 0
ckick_bottom edge_bottom kick_bottom_rc {ring_kick}
rkick_bottom kick_bottom_rc kick_bottom 20
vkick_bottom kick_bottom 0 0
bkick 0 tank i=max(i(vkick_top), 0)+min(i(vkick_bottom), 0)
ctank tank 0 {ring_capacitance}
rtank tank 0 {ring_decay/(2*ring_capacitance)}
ltank tank tank_current {1/(ring_omega*ring_omega*ring_capacitance)}
vtank tank_current 0 0
hring ring 0 vtank {ring_share*10*exp(0.25/(ring_frequency*ring_decay))/(ring_omega*ring_kick)}
* A converter command damps the ring over the 2 ns before its edge, as the switch that
* carries the loop's current leaves full conduction. Left on, the ring of a 3 ns pulse
* moves the next edge's slope by up to 12%.
* A smooth conductance, since a hard switch here stopped ngspice with a time step too small
* at an OUT fall on the slow_hot crossing.
.func quench_siemens(pending) {5*(1+tanh(50*(pending-0.5)))}
bquench tank tank_quench i=v(tank, tank_quench)*quench_siemens(v(standin_pending))
rquench tank_quench 0 {0.5/(ring_omega*ring_capacitance)}

* CONVERTER STAND-IN
* The high side starts to switch 2 ns after OUT crosses VDR/2, as a driver and
* its Miller plateau would; the ramp sets the slew at the switching node.
bsense out_sense 0 v=v(out)-v(vx)
astandin_adc [out_sense] [standin_command] standin_adc
astandin_delay standin_command standin_delayed standin_delay
astandin_dac [standin_delayed] [standin_ramp] standin_dac
astandin_pending [standin_command standin_delayed] standin_pending_digital standin_xor
astandin_pending_dac [standin_pending_digital] [standin_pending] standin_pending_dac
.model standin_adc adc_bridge(in_low={vdr/2} in_high={vdr/2} rise_delay=1p fall_delay=1p)
.model standin_delay d_buffer(rise_delay=2n fall_delay=2n input_load=1f)
.model standin_dac dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f
+ t_rise={ramp_rise} t_fall={ramp_fall})
.model standin_xor d_xor(rise_delay=1p fall_delay=1p input_load=1f)
.model standin_pending_dac dac_bridge(out_low=0 out_high={standin_quench} out_undef=0 input_load=1f
+ t_rise=10p t_fall=10p)

* BOOTSTRAP
* The switch closes only while the low side is on (drive at 0), 20 ns after it
* settles, and opens at once, so VDDH never follows VX below 0. The 20 ns let the
* ring die out first: the bench switch and diode are near ideal, so closed on a ring
* below VSS they would pin VDDH to the bench supply and swing VDR from 1.05 to 2.5 V.
vboot boot_supply 0 pwl(0 {boot_initial} {boot_delay} {boot_initial} {boot_delay+boot_ramp} {vdr})
dboot boot_supply boot_diode_out ideal_diode
sboot boot_diode_out vddh_bench boot_control 0 boot_switch
lbst vddh_bench bst_inner 1n
rbst bst_inner bst_plate 10m
cbst bst_plate vx 100n
vprobe_vddh vddh_bench vddh 0
bboot_low boot_low 0 v=1-min(1,abs(v(drive))*50)
rboot_delay boot_low boot_control 1k
cboot_delay boot_control 0 30p
dboot_open boot_control boot_low ideal_diode
.model boot_switch sw(vt=0.5 vh=0.1 ron=0.05 roff=1e10)
.model ideal_diode d(is=1e-3 n=0.3 eg=0 xti=0)
* The bench diode drops under 20 mV up to 10 mA; a sharper one (n 0.05) stopped the startup
* bench with a time step too small on boot_diode_out (slow_cold, one mismatch sample).

* GATE DRIVER FIRST STAGE
xdriver_p driver_stage out vddh_bench vddh_bench sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdriver_n driver_stage out vx vx sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdriver_stage driver_stage vx 20f
