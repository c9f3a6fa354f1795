.subckt ref_decap vrefp vrefn vss

* SERIES RESISTANCE
* The kit's MOS models carry no channel resistance, so each reference's damping resistance is
* a poly resistor that the simulation sees, and the channels are kept short.
XRP vrefp dampp sky130_fd_pr__res_generic_po w=12 l=1 $ 4 Ohm, near the impedance minimum of the vrefp mode; the channels add about 1.8 Ohm on silicon
XRN vrefn dampn sky130_fd_pr__res_generic_po w=12 l=1 $ 4 Ohm, near the impedance minimum of the vrefn mode

* VREFP
XP1 vss dampp vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=241 ps=241 $ 57 pF in all
XP2 vss dampp vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=241 ps=241 $ as XP1
XP3 vss dampp vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=241 ps=241 $ as XP1
XP4 vss dampp vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=241 ps=241 $ as XP1
XP5 vss dampp vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=241 ps=241 $ as XP1
XP6 vss dampp vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=241 ps=241 $ as XP1
XP7 vss dampp vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=241 ps=241 $ as XP1
XP8 vss dampp vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=241 ps=241 $ as XP1
XP9 vss dampp vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=241 ps=241 $ as XP1
XP10 vss dampp vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=241 ps=241 $ as XP1

* VREFN
* An nfet gate at 0.4 V is barely inverted and gives about half its oxide
* capacitance, so pfets with the well on vss are used in accumulation instead.
XN1 vss dampn vss vss sky130_fd_pr__pfet_01v8 w=120 l=6.5 ad=34.8 as=34.8 pd=241 ps=241 $ 56 pF in all, accumulation at 0.4 V
XN2 vss dampn vss vss sky130_fd_pr__pfet_01v8 w=120 l=6.5 ad=34.8 as=34.8 pd=241 ps=241 $ as XN1
XN3 vss dampn vss vss sky130_fd_pr__pfet_01v8 w=120 l=6.5 ad=34.8 as=34.8 pd=241 ps=241 $ as XN1
XN4 vss dampn vss vss sky130_fd_pr__pfet_01v8 w=120 l=6.5 ad=34.8 as=34.8 pd=241 ps=241 $ as XN1
XN5 vss dampn vss vss sky130_fd_pr__pfet_01v8 w=120 l=6.5 ad=34.8 as=34.8 pd=241 ps=241 $ as XN1
XN6 vss dampn vss vss sky130_fd_pr__pfet_01v8 w=120 l=6.5 ad=34.8 as=34.8 pd=241 ps=241 $ as XN1
XN7 vss dampn vss vss sky130_fd_pr__pfet_01v8 w=120 l=6.5 ad=34.8 as=34.8 pd=241 ps=241 $ as XN1
XN8 vss dampn vss vss sky130_fd_pr__pfet_01v8 w=120 l=6.5 ad=34.8 as=34.8 pd=241 ps=241 $ as XN1
XN9 vss dampn vss vss sky130_fd_pr__pfet_01v8 w=120 l=6.5 ad=34.8 as=34.8 pd=241 ps=241 $ as XN1
XN10 vss dampn vss vss sky130_fd_pr__pfet_01v8 w=120 l=6.5 ad=34.8 as=34.8 pd=241 ps=241 $ as XN1
.ends
