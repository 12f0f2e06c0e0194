buck_hold model: the decoupling cell's capacitance and damping
.include header.spice
.include cells.spice

* The cell sits between VDDH and VX; VX is held and VDDH is driven by a 1 V AC source.
vvx vx 0 0
vvdr vddh vx dc {vdr} ac 1
xdecap vddh vx decap

.control
set num_threads=1
ac dec 1 1e6 1e11
let admittance = -i(vvdr)
let conductance_high = real(admittance[5])
let capacitance_high = imag(admittance[5])/(2*pi*1e11)
let capacitance_low = imag(admittance[0])/(2*pi*1e6)
let r_snubber_ohm = 1/conductance_high
let c_decap_pf = capacitance_high*1e12
let c_snubber_pf = (capacitance_low - capacitance_high)*1e12
echo "r_snubber_ohm = $&r_snubber_ohm"
echo "c_decap_pf = $&c_decap_pf"
echo "c_snubber_pf = $&c_snubber_pf"
.endc
.end
