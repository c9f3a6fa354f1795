.subckt preamp vdd vss vrefn top outp outn az rst ibias preset

* CONTROL BUFFERS
XIA1 azb az vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, az arrives from the gated rail
XIA2 azb az vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter, az arrives from the gated rail
XIA3 azp azb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the nfet switch gates
XIA4 azp azb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the nfet switch gates
XIA5 azn azp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pfet switch gates
XIA6 azn azp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pfet switch gates
XIR1 rstb rst vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, rst arrives from the gated rail
XIR2 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter, rst arrives from the gated rail
XIR3 rstp rstb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the clamps
XIR4 rstp rstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the clamps
XIP1 presetb preset mid_preset vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of preset and rstb, so rst keeps the preset off
XIP2 mid_preset rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series half of the NAND
XIP3 presetb preset vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up half of the NAND
XIP4 presetb rstb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up half of the NAND
XIP5 presetp presetb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the nfet preset gates
XIP6 presetp presetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the nfet preset gates

* BIAS
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit, moderate inversion at 2 uA
XMB1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 2 uA for the pfet bias
XMB2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet mirror unit, w=4 for a low Vdsat in the tail at ss_cold
XMB3 ibias rstp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls ibias to vss in reset
XMB4 pbias rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the pfet tail off in reset

* FIRST STAGE
XM1T0 tail1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the 16 uA tail, w=4 keeps it saturated at ss_cold
XM1T1 tail1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the 16 uA tail, w=4 keeps it saturated at ss_cold
XM1T2 tail1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the 16 uA tail, w=4 keeps it saturated at ss_cold
XM1T3 tail1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the 16 uA tail, w=4 keeps it saturated at ss_cold
XM1T4 tail1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the 16 uA tail, w=4 keeps it saturated at ss_cold
XM1T5 tail1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the 16 uA tail, w=4 keeps it saturated at ss_cold
XM1T6 tail1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the 16 uA tail, w=4 keeps it saturated at ss_cold
XM1T7 tail1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the 16 uA tail, w=4 keeps it saturated at ss_cold
XM1A o1p top tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ lvt in weak inversion (gm/Id near 17), 0.65 V |Vgs| leaves the tail saturated at ss_cold
XM1B o1n cref tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ lvt in weak inversion (gm/Id near 17), 0.65 V |Vgs| leaves the tail saturated at ss_cold
XR1A o1n dioden vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kOhm on the diode, lower level keeps the pair out of triode at ff and 1.7 V
XR1B o1p diodep vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kOhm on the diode, lower level keeps the pair out of triode at ff and 1.7 V
XD1A0 dioden dioden vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the load diode, tracks the second-stage Vgs, so tail2 keeps 0.2 V or more
XD1A1 dioden dioden vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the load diode, tracks the second-stage Vgs, so tail2 keeps 0.2 V or more
XD1A2 dioden dioden vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the load diode, tracks the second-stage Vgs, so tail2 keeps 0.2 V or more
XD1A3 dioden dioden vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the load diode, tracks the second-stage Vgs, so tail2 keeps 0.2 V or more
XD1B0 diodep diodep vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the load diode, tracks the second-stage Vgs, so tail2 keeps 0.2 V or more
XD1B1 diodep diodep vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the load diode, tracks the second-stage Vgs, so tail2 keeps 0.2 V or more
XD1B2 diodep diodep vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the load diode, tracks the second-stage Vgs, so tail2 keeps 0.2 V or more
XD1B3 diodep diodep vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the load diode, tracks the second-stage Vgs, so tail2 keeps 0.2 V or more
XSHP o1p azn shunt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ shunt switch, pfet half
XSHN o1p azp shunt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ shunt switch, nfet half
XRSH shunt o1n vss sky130_fd_pr__res_high_po w=0.35 l=300 $ 300 kOhm, lowers the first-stage gain in auto-zero for phase margin at ss_cold
C1A o1n vss 15f $ wire to second stage
C1B o1p vss 15f $ wire to second stage

* SECOND STAGE
XM2T00 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 24 uA tail
XM2T01 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 24 uA tail
XM2T02 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 24 uA tail
XM2T03 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 24 uA tail
XM2T04 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 24 uA tail
XM2T05 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 24 uA tail
XM2T06 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 24 uA tail
XM2T07 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 24 uA tail
XM2T08 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 24 uA tail
XM2T09 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 24 uA tail
XM2T10 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 24 uA tail
XM2T11 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 24 uA tail
XM2A outn o1p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, l=1.25 keeps 60 degrees at ss_cold with the DAC source resistance in the loop
XM2B outp o1n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, l=1.25 keeps 60 degrees at ss_cold with the DAC source resistance in the loop
XM2C0 outn cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load unit
XM2C1 outn cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load unit
XM2C2 outn cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load unit
XM2C3 outn cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load unit
XM2C4 outn cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load unit
XM2C5 outn cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load unit
XM2C6 outn cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load unit
XM2D0 outp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load unit
XM2D1 outp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load unit
XM2D2 outp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load unit
XM2D3 outp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load unit
XM2D4 outp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load unit
XM2D5 outp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load unit
XM2D6 outp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load unit
* Bleeders give the common-mode loop something to regulate against when the input pair is cut
* off (top far above its auto-zero level), which otherwise left both outputs high and top held up.
XM2BP outp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 2 uA
XM2BN outn ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 2 uA
XR2A outp sense vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kOhm, output load and common-mode sense
XR2B outn sense vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kOhm, output load and common-mode sense

* COMMON-MODE FEEDBACK
* Seven load units a side carry the 24 uA tail and the 4 uA of the bleeders at 2 uA each, as do
* the three diode units on the 6 uA of one CMFB half, so the pair sits balanced and the output
* common mode lands on vcm. Three diode units put the cmfb pole above the loop's crossing in
* auto-zero.
XMCD0 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CMFB diode, load unit
XMCD1 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CMFB diode, load unit
XMCD2 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CMFB diode, load unit
XMCA cmfb vcm tailca vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ CMFB pair, w=6 keeps Vgs near Vth so the half tails keep 0.23 V at ss_cold
XMCB vdd sense tailcb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMCA
XMCTA0 tailca ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of a 6 uA CMFB half tail
XMCTA1 tailca ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of a 6 uA CMFB half tail
XMCTA2 tailca ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of a 6 uA CMFB half tail
XMCTB0 tailcb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of a 6 uA CMFB half tail
XMCTB1 tailcb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of a 6 uA CMFB half tail
XMCTB2 tailcb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of a 6 uA CMFB half tail
XRCD tailca tailcb vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 10 kOhm, trades the loop's margin in the trials against its settling in auto-zero
XMV0 vtopd rstp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the divider in reset
XMV1 vcm vcm vtopd vtopd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, 0.4 uA at ss_cold and 1.3 uA at tt, where regular 2/1 devices starved to 2.5 nA and a step of top kicked vcm by 95 mV
XMV2 vss vss vcm vcm sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own well, matches XMV1

* COMMON-MODE COMPENSATION
* In the trial phase the outputs carry about 50 fF of common-mode load against 10 pF in auto-zero,
* so the loop cannot rely on the output pole. The Miller capacitor closes a local loop around the
* load pfets that sets the trial-phase crossing near 30 MHz. Both capacitors sit on nodes that
* the differential signal leaves still.
XCMC sense cmfb sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, bottom plate on cmfb
XCMB vdd cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.85 pF on cmfb, keeps 60 degrees in the trials with the 10 kOhm

* OUTPUT CLAMP
* In a full-scale trial one output would rise to within 0.1 V of vdd, where the off lvt pfet of
* its auto-zero switch leaks onto top or cref. The pair holds the outputs' difference to about
* one threshold and is off for signals the latch resolves.
XKP outp outp outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, off below one threshold
XKN outn outn outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XKP

* PRESET
* While the logic idles and in cycles 14, 15 and 0, top and cref are held at vres, so the replica
* takes the charge of vin's step and the loop is left only the few millivolts between vres and
* the auto-zero level. vres copies the vcm divider at 32 times its width and is biased only while
* preset is high. Between presets the keeper holds vres near mid-rail, because a floating vres fell
* to 0.08 V at ff_hot and the off switches then leaked onto top and cref in the trials.
XQE vres_top presetb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ enable, hvt for the power-down leakage, wide so it drops little of the replica's 40 uA
XQU vres vres vres_top vres_top sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 32 times XMV1, so vres sits where vcm does; 16 times left vres 7 mV off at release at ss_cold
XQD vss vss vres vres sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 32 times XMV2, own well as XMV2
XKE vres_keep rstp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper enable, off in reset as XMV0
XKU vres vres vres_keep vres_keep sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, the size of XMV1, about 1 uA
XKD vss vss vres vres sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, matches XKU
XPTN top presetp vres vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt to conduct at mid-rail at ss_cold; at l=0.15 its leakage in the trials moved top - cref by 0.095 LSB at ff_hot
XPTP top presetb vres vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the auto-zero pfet, longer for the same reason
XPCN cref presetp vres vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XPTN, so both sides take the same charge at release
XPCP cref presetb vres vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XPTP

* AUTO-ZERO SWITCHES
XSPN top azp outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, conducts at mid-rail at ss_cold, w=4 for the 400 ns restore
XSPP top azn outp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, conducts at mid-rail at ss_cold, w=8 for the 400 ns restore
XSNN cref azp outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the top-side switch
XSNP cref azn outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the top-side switch

* RESET CLAMPS
XRT top rstp vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset clamp
XRC cref rstp vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset clamp, same as XRT

* REFERENCE CAPACITOR
* 261 units and the wire match the extracted top plate (5.28 pF at 1 MHz) within 0.1%, so that
* the switches' charge and the common-mode settling land equally on both sides.
XC000 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC001 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC002 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC003 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC004 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC005 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC006 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC007 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC008 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC009 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC010 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC011 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC012 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC013 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC014 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC015 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC016 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC017 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC018 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC019 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC020 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC021 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC022 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC023 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC024 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC025 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC026 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC027 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC028 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC029 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC030 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC031 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC032 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC033 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC034 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC035 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC036 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC037 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC038 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC039 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC040 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC041 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC042 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC043 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC044 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC045 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC046 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC047 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC048 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC049 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC050 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC051 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC052 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC053 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC054 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC055 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC056 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC057 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC058 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC059 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC060 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC061 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC062 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC063 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC064 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC065 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC066 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC067 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC068 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC069 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC070 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC071 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC072 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC073 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC074 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC075 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC076 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC077 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC078 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC079 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC080 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC081 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC082 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC083 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC084 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC085 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC086 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC087 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC088 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC089 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC090 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC091 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC092 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC093 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC094 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC095 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC096 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC097 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC098 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC099 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC100 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC101 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC102 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC103 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC104 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC105 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC106 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC107 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC108 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC109 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC110 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC111 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC112 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC113 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC114 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC115 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC116 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC117 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC118 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC119 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC120 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC121 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC122 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC123 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC124 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC125 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC126 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC127 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC128 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC129 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC130 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC131 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC132 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC133 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC134 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC135 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC136 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC137 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC138 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC139 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC140 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC141 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC142 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC143 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC144 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC145 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC146 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC147 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC148 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC149 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC150 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC151 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC152 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC153 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC154 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC155 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC156 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC157 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC158 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC159 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC160 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC161 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC162 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC163 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC164 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC165 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC166 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC167 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC168 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC169 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC170 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC171 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC172 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC173 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC174 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC175 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC176 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC177 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC178 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC179 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC180 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC181 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC182 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC183 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC184 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC185 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC186 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC187 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC188 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC189 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC190 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC191 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC192 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC193 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC194 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC195 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC196 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC197 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC198 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC199 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC200 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC201 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC202 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC203 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC204 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC205 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC206 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC207 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC208 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC209 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC210 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC211 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC212 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC213 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC214 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC215 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC216 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC217 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC218 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC219 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC220 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC221 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC222 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC223 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC224 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC225 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC226 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC227 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC228 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC229 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC230 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC231 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC232 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC233 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC234 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC235 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC236 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC237 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC238 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC239 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC240 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC241 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC242 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC243 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC244 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC245 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC246 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC247 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC248 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC249 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC250 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC251 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC252 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC253 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC254 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC255 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC256 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC257 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC258 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC259 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
XC260 cref vrefn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ DAC unit size
C2 cref vss 40f $ wire across the capacitor array
.ends
