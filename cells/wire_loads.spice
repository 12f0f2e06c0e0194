* METAL 2 OVER FIELD AT 0.1 FF/UM

.subckt wires_pulse_gen SET RST VSS
cset SET VSS 10f $ 100 um route to the input pair
crst RST VSS 10f $ the same length, matched
.ends

.subckt wires_bias_mirror SA SB NSTV VSS
csa SA VSS 4f $ sink to pair source, 40 um
csb SB VSS 4f
cnstv NSTV VSS 5f $ bias line along the delay cells
.ends

.subckt wires_blk_gen V2A V2B BLK VX
cv2a V2A VX 1f $ sense taps on the mirror nodes
cv2b V2B VX 1f
cblk BLK VX 4f $ BLK runs to four blocking gates
.ends

.subckt wires_out_buf OUT VX
cout OUT VX 10f $ 100 um to the gate driver
.ends
