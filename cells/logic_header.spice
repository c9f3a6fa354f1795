.subckt logic_header vdd vss pd vddl rst code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done

* POWER-DOWN BUFFER
XIP1 pdn pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 $ hvt, off in power-down
XIN1 pdn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XIP2 pdi pdn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ eleven 2 um pull-down gates
XIN2 pdi pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ eleven 2 um pull-down gates

* HEADER
* The gate is pulled low by a long nfet. vddl reaches 95% about 20 ns after pd falls, with
* 1.7 mA of peak inrush and under 5 mV of droop on vdd. Turn-off is fast.
XGP hg pdn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ fast turn-off
XGN hg pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ slow turn-on
XH1 vddl hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 20 um in all, inside the 20 nA leakage budget at ff_hot
XH2 vddl hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ as XH1
XH3 vddl hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ as XH1
XH4 vddl hg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ as XH1

* RAIL DECOUPLING
XD1 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=50 l=6 ad=14.5 as=14.5 pd=101 ps=101 $ 19 pF in all, about 50 mV for 1 pC clock edges
XD2 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=50 l=6 ad=14.5 as=14.5 pd=101 ps=101 $ as XD1
XD3 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=50 l=6 ad=14.5 as=14.5 pd=101 ps=101 $ as XD1
XD4 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=50 l=6 ad=14.5 as=14.5 pd=101 ps=101 $ as XD1
XD5 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=50 l=6 ad=14.5 as=14.5 pd=101 ps=101 $ as XD1
XD6 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=50 l=6 ad=14.5 as=14.5 pd=101 ps=101 $ as XD1
XD7 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=50 l=6 ad=14.5 as=14.5 pd=101 ps=101 $ as XD1
XD8 vss vddl vss vss sky130_fd_pr__nfet_01v8 w=50 l=6 ad=14.5 as=14.5 pd=101 ps=101 $ as XD1

* RAIL DETECTOR
* A strong low-Vt pfet against a weak nfet puts the trip point 0.2 to 0.5 V below vdd. The
* nfet path is opened in power-down, so a partly discharged vddl draws nothing.
XRP det vddl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ strong, sets the trip point
XRN1 det vddl rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ weak
XRN2 rn pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ opens the path in power-down

* RESET DELAY
* The capacitor returns to vdd, so the delay node rises with a supply ramp and rst
* starts high.
XRD det dly vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kOhm
XCD vdd dly vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ about 0.8 pF, 60 ns with XRD
XOP ok dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long L limits crowbar on the slow edge
XON ok dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long L limits crowbar on the slow edge

* RESET OUTPUT
* rst = not (pdn and ok)
XAP1 rsti pdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XAP2 rsti ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XAN1 rsti pdn an vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XAN2 an ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XBP1 rstb rsti vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ hvt, off in power-down
XBN1 rstb rsti vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ taper
XBP2 rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6 $ rst runs to every block
XBN2 rst rstb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6 $ rst runs to every block

* OUTPUT PULL-DOWNS
* Each must overpower the port buf_2 while vddl collapses after pd rises.
XP9 code9 pdi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ stronger than the 2 um hvt pull-up of buf_2
XP8 code8 pdi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ as XP9
XP7 code7 pdi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ as XP9
XP6 code6 pdi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ as XP9
XP5 code5 pdi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ as XP9
XP4 code4 pdi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ as XP9
XP3 code3 pdi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ as XP9
XP2 code2 pdi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ as XP9
XP1 code1 pdi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ as XP9
XP0 code0 pdi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ as XP9
XPD done pdi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ as XP9
.ends
