sub-DAC step error at every fourth code

* SUPPLIES AND REFERENCES THROUGH THE PACKAGE
vvdd vdd_ext 0 {vdd}
rvdd vdd_ext vdd_l 1
lvdd vdd_l vdd 2n
cvdd vdd 0 1p
vvss vss_ext 0 0
rvss vss_ext vss_l 1
lvss vss_l vss 2n
cvss vss 0 1p
vvrefp vrefp_ext 0 {vrefp}
rvrefp vrefp_ext vrefp_l 1
lvrefp vrefp_l vrefp 2n
cvrefp vrefp 0 1p
vvrefn vrefn_ext 0 {vrefn}
rvrefn vrefn_ext vrefn_l 1
lvrefn vrefn_l vrefn 2n
cvrefn vrefn 0 1p

* INPUT THROUGH THE READ BUFFER'S 2 KOHM
vvin vin_ext 0 0.9
rvin vin_ext vin 2k

* CONTROL
* 0.6 to 2.4 us: codes 0, 3, 4, 508, 511, 512, 300 ns each
vrst rst_in 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
vtrack track_in 0 pwl(0 {vdd} 560n {vdd} 560.1n 0)
vhold hold_in 0 pwl(0 {vdd} 500n {vdd} 500.1n 0)
vt9 t9_in 0 pwl(0 0 2.1u 0 2.1001u {vdd})
vt8 t8_in 0 pwl(0 0 1.5u 0 1.5001u {vdd} 2.1u {vdd} 2.1001u 0)
vt2 t2_in 0 pwl(0 0 1.2u 0 1.2001u {vdd} 2.1u {vdd} 2.1001u 0)
vt1 t1_in 0 pwl(0 0 0.9u 0 0.9001u {vdd} 1.2u {vdd} 1.2001u 0 1.8u 0 1.8001u {vdd} 2.1u {vdd} 2.1001u 0)
xbrst rst_in vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
xbtrack track_in vss vss vdd vdd track sky130_fd_sc_hd__buf_2
xbhold hold_in vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xbt9 t9_in vss vss vdd vdd trial9 sky130_fd_sc_hd__buf_2
xbt8 t8_in vss vss vdd vdd trial8 sky130_fd_sc_hd__buf_2
xbt7 t8_in vss vss vdd vdd trial7 sky130_fd_sc_hd__buf_2
xbt6 t8_in vss vss vdd vdd trial6 sky130_fd_sc_hd__buf_2
xbt5 t8_in vss vss vdd vdd trial5 sky130_fd_sc_hd__buf_2
xbt4 t8_in vss vss vdd vdd trial4 sky130_fd_sc_hd__buf_2
xbt3 t8_in vss vss vdd vdd trial3 sky130_fd_sc_hd__buf_2
xbt2 t2_in vss vss vdd vdd trial2 sky130_fd_sc_hd__buf_2
xbt1 t1_in vss vss vdd vdd trial1 sky130_fd_sc_hd__buf_2
xbt0 t1_in vss vss vdd vdd trial0 sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdac top sub b7 b6 b5 b4 b3 b2 b1 b0 s1 s0 st vss dac_array
xswitches vdd vss vrefp vrefn vin track rst trial9 trial8 trial7 trial6 trial5 trial4 trial3 trial2 trial1 trial0
+ b7 b6 b5 b4 b3 b2 b1 b0 s1 s0 st sub dac_switches
xdecap vrefp vrefn vss ref_decap
xsupply vdd vss supply_decap

* TOP-PLATE HOLD
* stands in for the auto-zero loop, which only sets the level that top starts from
vlevel level 0 0.9
xhold top hold level vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
cpreamp_in top vss 20f $ preamplifier input pair and its switches

.option reltol=1e-5 vntol=1e-8
.tran 1n 2.4u
.save v(top)

.meas tran v0 find v(top) at=0.89u
.meas tran v3 find v(top) at=1.19u
.meas tran v4 find v(top) at=1.49u
.meas tran v508 find v(top) at=1.79u
.meas tran v511 find v(top) at=2.09u
.meas tran v512 find v(top) at=2.39u
.meas tran error_low param='abs((v4 - v3) / ((v4 - v0) / 4) - 1)'
.meas tran error_mid param='abs((v512 - v511) / ((v512 - v508) / 4) - 1)'
.meas tran step_error_lsb param='max(error_low, error_mid)'
.end
