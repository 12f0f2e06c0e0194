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
* A real reference cannot push its pin above VDD, so from a cold start IBIAS arrives, within
* 1 us, once VDD has passed 70% of its ramp; the clamp keeps the pin within 0.1 V of VDD
* before that.
.param ibias_initial={ibias_on*10u*vdd_initial/vdd} ibias_arrival={vdd_delay+0.7*vdd_ramp}
ibias vdd ibias pwl(0 {ibias_initial} {ibias_arrival} {ibias_initial}
+ {ibias_arrival+1u} {ibias_on*10u})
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
rloop drive loop 0.2
lloop loop vx 1p
coss vx vss 50p
dlow_side vss vx body_diode
dhigh_side vx vin body_diode
.model body_diode d(is=1e-12 n=1 rs=0.02)

* CONVERTER STAND-IN
* The high side starts to switch 2 ns after OUT crosses VDR/2, as a driver and
* its Miller plateau would; the ramp sets the slew at the switching node.
bsense out_sense 0 v=v(out)-v(vx)
astandin_adc [out_sense] [standin_command] standin_adc
astandin_delay standin_command standin_delayed standin_delay
astandin_dac [standin_delayed] [standin_ramp] standin_dac
.model standin_adc adc_bridge(in_low={vdr/2} in_high={vdr/2} rise_delay=1p fall_delay=1p)
.model standin_delay d_buffer(rise_delay=2n fall_delay=2n input_load=1f)
.model standin_dac dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f
+ t_rise={ramp_rise} t_fall={ramp_fall})

* BOOTSTRAP
* The switch closes only while the low side is on (drive at 0), 1 ns after it
* settles, and opens at once, so VDDH never follows VX below 0.
vboot boot_supply 0 pwl(0 {boot_initial} {boot_delay} {boot_initial} {boot_delay+boot_ramp} {vdr})
dboot boot_supply boot_diode_out ideal_diode
sboot boot_diode_out vddh_bench boot_control 0 boot_switch
lbst vddh_bench bst_inner 0.5n
rbst bst_inner bst_plate 10m
cbst bst_plate vx 100n
vprobe_vddh vddh_bench vddh 0
bboot_low boot_low 0 v=1-min(1,abs(v(drive))*50)
rboot_delay boot_low boot_control 1k
cboot_delay boot_control 0 1p
dboot_open boot_control boot_low ideal_diode
.model boot_switch sw(vt=0.5 vh=0.1 ron=0.05 roff=1e10)
.model ideal_diode d(is=1e-6 n=0.05 eg=0 xti=0)

* GATE DRIVER FIRST STAGE
xdriver_p driver_stage out vddh_bench vddh_bench sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdriver_n driver_stage out vx vx sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdriver_stage driver_stage vx 20f
