preamplifier started in its second operating point

* PACKAGE AND SUPPLIES
vsupply vdd_pin 0 {vdd}
rpkgdd vdd_pin vdd_l 1
lpkgdd vdd_l vdd 2n
cpaddd vdd 0 1p
vground vss_pin 0 0
rpkgss vss_pin vss_l 1
lpkgss vss_l vss 2n
cpadss vss 0 1p
vreference vrefn_pin 0 {vrefn}
rpkgrn vrefn_pin vrefn_l 1
lpkgrn vrefn_l vrefn 2n
cpadrn vrefn 0 1p
vreferencep vrefp_pin 0 {vrefp}
rpkgrp vrefp_pin vrefp_l 1
lpkgrp vrefp_l vrefp 2n
cpadrp vrefp 0 1p
XDECAP vrefp vrefn vss ref_decap
XSUPPLY vdd vss supply_decap

* POWER-DOWN PIN, BIAS AND LOGIC RAIL
* pd is released at 100 ns, or is low from the start in the third run (pdstart = 0).
.param pdstart={vdd}
vpd pd_src 0 pwl(0 {pdstart} 100n {pdstart} 100.2n 0)
XBPD pd_src vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
XBIAS vdd vss pd ibias bias
XHEAD vdd vss pd vddl rst code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done logic_header
ccode9 code9 0 10f
ccode8 code8 0 10f
ccode7 code7 0 10f
ccode6 code6 0 10f
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cdone done 0 10f

* LOGIC OUTPUTS IN THEIR RESET STATE
* The logic idles in track with az high and the latch in precharge. Its port buffers sit on
* vddl, so these nets collapse with the rail in power-down, as in the top level.
vtrack track_src 0 {vdd}
vaz az_src 0 {vdd}
vtrial trial_src 0 0
vlatch latch_src 0 0
XBT track_src vss vss vddl vddl track sky130_fd_sc_hd__buf_2
XBA az_src vss vss vddl vddl az sky130_fd_sc_hd__buf_2
* The idle logic raises preset at its first clock edge, which would pull top and cref to vres.
* It is held low here, so that the preamplifier must leave the state by itself.
vpreset preset_src 0 0
XBP preset_src vss vss vddl vddl preset sky130_fd_sc_hd__buf_2
XBD trial_src vss vss vddl vddl trial sky130_fd_sc_hd__buf_2
XBL latch_src vss vss vddl vddl latch sky130_fd_sc_hd__buf_2
ctrack_wire track vss 25f
caz_wire az vss 15f
clatch_wire latch vss 15f
ctrial_wire trial vss 20f
crst_wire rst vss 30f

* DAC IN TRACK
vinput vin_src 0 0.9
rinput vin_src vin 2k
XDAC top sub b7 b6 b5 b4 b3 b2 b1 b0 s1 s0 st vss dac_array
XSW vdd vss vrefp vrefn vin track rst trial trial trial trial trial trial trial trial trial trial
+ b7 b6 b5 b4 b3 b2 b1 b0 s1 s0 st sub dac_switches

* COMPARATOR
XPRE vdd vss vrefn top outp outn az rst ibias preset preamp
XLAT vdd vss outp outn latch rst decision latch
cdecision_wire decision vss 10f
XBDECISION decision vss vss vddl vddl decision_l sky130_fd_sc_hd__buf_2 $ the logic's input port

* STARTING STATE
* The second operating point: top and cref near 1.4 V, both outputs high and the input pair
* off. The second run starts from the ordinary power-down state instead, for the level that
* the first run must reach.
.param second=1
.ic v(top)={vrefn + second} v(xpre.cref)={vrefn + second}
+ v(outp)={vrefn + second*(vdd - 0.56)} v(outn)={vrefn + second*(vdd - 0.56)}

.control
save v(top) v(rst) v(vdd)
let settle = 1.5u

* SECOND STATE THROUGH THE POWER-DOWN SEQUENCE
tran 5n 2u
let half = v(vdd)[0]/2
meas tran rst_fall when v(rst)=$&half fall=1
let rst_fall_us = (rst_fall - 100n)/1u
set rst_fall_us = "$&rst_fall_us"
let sample = rst_fall + settle
meas tran top_second find v(top) at=$&sample
set sample = "$&sample"
set top_second = "$&top_second"

* ORDINARY POWER-DOWN STATE
alterparam second = 0
reset
tran 5n 2u
meas tran top_ordinary find v(top) at=$sample
set top_ordinary = "$&top_ordinary"

* SECOND STATE WITH THE CONVERTER AWAKE
* pd and rst are low from the start, so only the preamplifier itself can leave the state.
alterparam second = 1
alterparam pdstart = 0
reset
tran 5n 2u
meas tran top_awake find v(top) at=$sample

* FIGURES
* The two states lie 0.4 V to 0.6 V apart on top.
let shift_mv = ($top_second - $top_ordinary)*1000
let awake_shift_mv = (top_awake - $top_ordinary)*1000
echo "rst_fall_us = $rst_fall_us"
echo "top_v = $top_second"
echo "top_ordinary_v = $top_ordinary"
echo "top_awake_v = $&top_awake"
echo "shift_mv = $&shift_mv"
echo "awake_shift_mv = $&awake_shift_mv"
.endc
.end
