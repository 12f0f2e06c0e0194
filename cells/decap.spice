.subckt decap VDDH VX

* DECOUPLING
XCD1 VDDH VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ four of 1.4 pF, 5 pF at low cap
XCD2 VDDH VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCD1
XCD3 VDDH VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCD1
XCD4 VDDH VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCD1

* DAMPING
* The decap rings with the bootstrap capacitor's ESL after every VX edge; a series RC of about
* twice its capacitance and near its characteristic impedance takes the Q out of that loop.
* The resistor sits at VDDH, so every bottom plate of the cell is on VX, which the power
* stage drives, and none adds to the floating domain's capacitance to the substrate.
XCS1 SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ eight of 1.4 pF, twice the decap
XCS2 SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCS1
XCS3 SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCS1
XCS4 SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCS1
XCS5 SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCS1
XCS6 SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCS1
XCS7 SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCS1
XCS8 SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCS1
XRS VDDH SNUB sky130_fd_pr__res_generic_po w=5 l=1 $ about 10 Ohm, near sqrt(ESL/C) of the loop

.ends decap
