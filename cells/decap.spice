.subckt decap VDDH VX

* DECOUPLING
* Each unit stacks a metal 4 to metal 5 MIM on a metal 3 to metal 4 MIM. The middle plate
* (metal 4) carries VDDH or SNUB, and the outer plates carry VX, so the metal 3 plate shields
* the floating node from the substrate and every plate that faces it sits on VX, which the
* power stage drives. MOS capacitors would need a p-well in deep n-well, whose 0.12 fF/um2
* to the substrate adds to the noise charge that the decap must hold.
XCD1A VDDH VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.4 pF, four stacks give 11 pF, twice the first cut
XCD1B VX VDDH sky130_fd_pr__cap_mim_m3_2 w=28 l=28 $ stacked on XCD1A
XCD2A VDDH VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCD1A
XCD2B VX VDDH sky130_fd_pr__cap_mim_m3_2 w=28 l=28 $ stacked on XCD2A
XCD3A VDDH VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCD1A
XCD3B VX VDDH sky130_fd_pr__cap_mim_m3_2 w=28 l=28 $ stacked on XCD3A
XCD4A VDDH VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCD1A
XCD4B VX VDDH sky130_fd_pr__cap_mim_m3_2 w=28 l=28 $ stacked on XCD4A

* DAMPING
* The decap rings with the bootstrap loop's 1 nH after every VX edge, and the rig's 1 GHz
* ring of the switching node drives that loop near its resonance. A series RC of about
* 3.5 times the decap with 5 Ohm holds VDR within 2.09 V at fast_hot, where 11 pF of RC
* with 10 Ohm let it ring to 2.21 V (dvdt, fast_hot, schematic what-ifs on ideal parts).
XCS1A SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ fourteen stacks, 39 pF
XCS1B VX SNUB sky130_fd_pr__cap_mim_m3_2 w=28 l=28 $ stacked on XCS1A
XCS2A SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCS1A
XCS2B VX SNUB sky130_fd_pr__cap_mim_m3_2 w=28 l=28 $ stacked on XCS2A
XCS3A SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCS1A
XCS3B VX SNUB sky130_fd_pr__cap_mim_m3_2 w=28 l=28 $ stacked on XCS3A
XCS4A SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCS1A
XCS4B VX SNUB sky130_fd_pr__cap_mim_m3_2 w=28 l=28 $ stacked on XCS4A
XCS5A SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCS1A
XCS5B VX SNUB sky130_fd_pr__cap_mim_m3_2 w=28 l=28 $ stacked on XCS5A
XCS6A SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCS1A
XCS6B VX SNUB sky130_fd_pr__cap_mim_m3_2 w=28 l=28 $ stacked on XCS6A
XCS7A SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCS1A
XCS7B VX SNUB sky130_fd_pr__cap_mim_m3_2 w=28 l=28 $ stacked on XCS7A
XCS8A SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCS1A
XCS8B VX SNUB sky130_fd_pr__cap_mim_m3_2 w=28 l=28 $ stacked on XCS8A
XCS9A SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCS1A
XCS9B VX SNUB sky130_fd_pr__cap_mim_m3_2 w=28 l=28 $ stacked on XCS9A
XCS10A SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCS1A
XCS10B VX SNUB sky130_fd_pr__cap_mim_m3_2 w=28 l=28 $ stacked on XCS10A
XCS11A SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCS1A
XCS11B VX SNUB sky130_fd_pr__cap_mim_m3_2 w=28 l=28 $ stacked on XCS11A
XCS12A SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCS1A
XCS12B VX SNUB sky130_fd_pr__cap_mim_m3_2 w=28 l=28 $ stacked on XCS12A
XCS13A SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCS1A
XCS13B VX SNUB sky130_fd_pr__cap_mim_m3_2 w=28 l=28 $ stacked on XCS13A
XCS14A SNUB VX sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as XCS1A
XCS14B VX SNUB sky130_fd_pr__cap_mim_m3_2 w=28 l=28 $ stacked on XCS14A
XRS VDDH SNUB sky130_fd_pr__res_generic_po w=10 l=1 $ about 5 Ohm with its contacts

.ends decap
