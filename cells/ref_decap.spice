.subckt ref_decap vrefp vrefn vss

* VREFP
XP1 vss vrefp vss vss sky130_fd_pr__nfet_01v8 w=60 l=12 ad=17.4 as=17.4 pd=121 ps=121 $ 56 pF in all, short L keeps the channel ESR near 7 Ohm
XP2 vss vrefp vss vss sky130_fd_pr__nfet_01v8 w=60 l=12 ad=17.4 as=17.4 pd=121 ps=121 $ as XP1
XP3 vss vrefp vss vss sky130_fd_pr__nfet_01v8 w=60 l=12 ad=17.4 as=17.4 pd=121 ps=121 $ as XP1
XP4 vss vrefp vss vss sky130_fd_pr__nfet_01v8 w=60 l=12 ad=17.4 as=17.4 pd=121 ps=121 $ as XP1
XP5 vss vrefp vss vss sky130_fd_pr__nfet_01v8 w=60 l=12 ad=17.4 as=17.4 pd=121 ps=121 $ as XP1
XP6 vss vrefp vss vss sky130_fd_pr__nfet_01v8 w=60 l=12 ad=17.4 as=17.4 pd=121 ps=121 $ as XP1
XP7 vss vrefp vss vss sky130_fd_pr__nfet_01v8 w=60 l=12 ad=17.4 as=17.4 pd=121 ps=121 $ as XP1
XP8 vss vrefp vss vss sky130_fd_pr__nfet_01v8 w=60 l=12 ad=17.4 as=17.4 pd=121 ps=121 $ as XP1
XP9 vss vrefp vss vss sky130_fd_pr__nfet_01v8 w=60 l=12 ad=17.4 as=17.4 pd=121 ps=121 $ as XP1
XP10 vss vrefp vss vss sky130_fd_pr__nfet_01v8 w=60 l=12 ad=17.4 as=17.4 pd=121 ps=121 $ as XP1

* VREFN
* An nfet gate at 0.4 V is barely inverted and gives about half its oxide
* capacitance, so pfets with the well on vss are used in accumulation instead.
XN1 vss vrefn vss vss sky130_fd_pr__pfet_01v8 w=60 l=13 ad=17.4 as=17.4 pd=121 ps=121 $ 55 pF in all, accumulation at 0.4 V
XN2 vss vrefn vss vss sky130_fd_pr__pfet_01v8 w=60 l=13 ad=17.4 as=17.4 pd=121 ps=121 $ as XN1
XN3 vss vrefn vss vss sky130_fd_pr__pfet_01v8 w=60 l=13 ad=17.4 as=17.4 pd=121 ps=121 $ as XN1
XN4 vss vrefn vss vss sky130_fd_pr__pfet_01v8 w=60 l=13 ad=17.4 as=17.4 pd=121 ps=121 $ as XN1
XN5 vss vrefn vss vss sky130_fd_pr__pfet_01v8 w=60 l=13 ad=17.4 as=17.4 pd=121 ps=121 $ as XN1
XN6 vss vrefn vss vss sky130_fd_pr__pfet_01v8 w=60 l=13 ad=17.4 as=17.4 pd=121 ps=121 $ as XN1
XN7 vss vrefn vss vss sky130_fd_pr__pfet_01v8 w=60 l=13 ad=17.4 as=17.4 pd=121 ps=121 $ as XN1
XN8 vss vrefn vss vss sky130_fd_pr__pfet_01v8 w=60 l=13 ad=17.4 as=17.4 pd=121 ps=121 $ as XN1
XN9 vss vrefn vss vss sky130_fd_pr__pfet_01v8 w=60 l=13 ad=17.4 as=17.4 pd=121 ps=121 $ as XN1
XN10 vss vrefn vss vss sky130_fd_pr__pfet_01v8 w=60 l=13 ad=17.4 as=17.4 pd=121 ps=121 $ as XN1
.ends
