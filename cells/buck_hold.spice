.include wire_loads.spice

.subckt buck_hold IN VDD VSS IBIAS VDDH VX OUT

* CONTROL DOMAIN
xpulse IN SET RST NSTV VDD VSS pulse_gen
xbias IBIAS SA SB NSTV VDD VSS bias_mirror

* FLOATING DOMAIN
xcore SET RST SA SB VOA VOB V2A V2B BLK HOLD VDDH VX VSS hs_core
xblank OUT V2A V2B BLK HOLD VOA VOB VDDH VX VSS blk_gen
xbuffer VOA VOB OUT VDDH VX out_buf
xdecap VDDH VX decap

* ESTIMATED WIRING
xwire_pulse SET RST VSS wires_pulse_gen
xwire_bias SA SB NSTV VSS wires_bias_mirror
xwire_blank V2A V2B BLK VOA VOB VDDH VX VSS wires_blk_gen
xwire_buffer OUT VDDH VX VSS wires_out_buf
xwire_decap VX VSS wires_decap
.ends
