.subckt supply_decap vdd vss

* SERIES RESISTANCE
* The kit's MOS models carry no channel resistance, so the damping resistance is a poly
* resistor that the simulation sees. The channels add about 1.4 Ohm more on silicon.
XR1 vdd damp sky130_fd_pr__res_generic_po w=10 l=1 $ 4.8 Ohm, inside the flat optimum of 3 to 10 Ohm against the 4 nH of vdd and vss

* MOS CAPACITANCE
XC1 vss damp vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=241 ps=241 $ 51 pF in all at 1.8 V, in inversion; short L keeps the channel resistance low
XC2 vss damp vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=241 ps=241 $ as XC1
XC3 vss damp vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=241 ps=241 $ as XC1
XC4 vss damp vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=241 ps=241 $ as XC1
XC5 vss damp vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=241 ps=241 $ as XC1
XC6 vss damp vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=241 ps=241 $ as XC1
XC7 vss damp vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=241 ps=241 $ as XC1
XC8 vss damp vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=241 ps=241 $ as XC1
XC9 vss damp vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=241 ps=241 $ as XC1
.ends
