* METAL 2 OVER FIELD AT 0.1 FF/UM
* Deep n-well to substrate at 120 aF/um2, the area capacitance of the kit's Magic
* technology file (sky130A.tech, extract section, dnwell); the drawn core's 5850 um2
* extract to 0.73 pF at that rate.

.subckt wires_pulse_gen SET RST VSS
cset SET VSS 10f $ 100 um route to the input pair
crst RST VSS 10f $ the same length, matched
.ends

.subckt wires_bias_mirror SA SB NSTV VSS
csa SA VSS 4f $ sink to pair source, 40 um
csb SB VSS 4f
cnstv NSTV VSS 5f $ bias line along the delay cells
.ends

.subckt wires_blk_gen V2A V2B BLK VOA VOB VDDH VX VSS
cv2a V2A VX 1f $ sense taps on the mirror nodes
cv2b V2B VX 1f
cvoa VOA VX 3f $ reset taps from the core's latch pins, 30 um
cvob VOB VX 3f
cblk BLK VX 4f $ BLK runs to four blocking gates
cwell VDDH VSS 170f $ deep n-well of about 40 x 35 um with its ring
.ends

.subckt wires_out_buf OUT VDDH VX VSS
cout OUT VX 10f $ 100 um to the gate driver
cwell VDDH VSS 45f $ deep n-well of about 20 x 18 um with its ring
.ends

* DECOUPLING OVER FIELD
* The MIM array needs no well. Each bottom plate is metal 3 of about 30 x 30 um over the
* substrate, 12.4 aF/um2 and 41 aF/um of edge (sky130A.tech, metal3).
.subckt wires_decap VX VSS
cplates VX VSS 290f $ eighteen plates, all on VX
.ends
