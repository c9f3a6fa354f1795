.subckt supply_decap vdd vss

* SERIES RESISTANCE
* The kit's MOS models carry no channel resistance, so the damping resistance is a poly
* resistor that the simulation sees. The channels add about 1.4 Ohm more on silicon.
XR1 vdd damp sky130_fd_pr__res_generic_po w=10 l=1 $ 4.8 Ohm, near the flat optimum of 3 to 10 Ohm against 4 nH of pins

* MOS CAPACITANCE
XC1 vss damp vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=121 ps=121 $ 51 pF in all at 1.8 V, inversion; short L keeps the channel ESR low
XC2 vss damp vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=121 ps=121 $ as XC1
XC3 vss damp vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=121 ps=121 $ as XC1
XC4 vss damp vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=121 ps=121 $ as XC1
XC5 vss damp vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=121 ps=121 $ as XC1
XC6 vss damp vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=121 ps=121 $ as XC1
XC7 vss damp vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=121 ps=121 $ as XC1
XC8 vss damp vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=121 ps=121 $ as XC1
XC9 vss damp vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=121 ps=121 $ as XC1
XC10 vss damp vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=121 ps=121 $ as XC1
XC11 vss damp vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=121 ps=121 $ as XC1
XC12 vss damp vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=121 ps=121 $ as XC1
XC13 vss damp vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=121 ps=121 $ as XC1
XC14 vss damp vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=121 ps=121 $ as XC1
XC15 vss damp vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=121 ps=121 $ as XC1
XC16 vss damp vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=121 ps=121 $ as XC1
XC17 vss damp vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=121 ps=121 $ as XC1
XC18 vss damp vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=121 ps=121 $ as XC1
.ends
