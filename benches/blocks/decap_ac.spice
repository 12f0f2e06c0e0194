buck_hold floating supply impedance: VDDH to VX with the decap block, the core and the bootstrap loop
.include ../../build/kit/tt.spice
.include ../../cells/hs_core.spice
.include ../../cells/decap.spice
.temp 27

* BOOTSTRAP LOOP
lbst vddh bst_inner 1n
rbst bst_inner bst_plate 10m
cbst bst_plate 0 100n

* CORE AT REST
vvx vx 0 0
xcore 0 0 0 0 voa vob v2a v2b 0 0 vddh vx 0 hs_core
xdecap vddh vx decap
vbias bias 0 1.8
lfeed bias vddh 1
itest 0 vddh dc 0 ac 1

.ac dec 50 1meg 10g

.control
set num_threads=1
run
let impedance = abs(v(vddh))
meas ac z_peak_ohm max impedance
meas ac f_peak_hz when impedance=z_peak_ohm
let f_peak_mhz = f_peak_hz/1e6
echo "zpeak_ohm = $&z_peak_ohm"
echo "fpeak_mhz = $&f_peak_mhz"
.endc
.end
