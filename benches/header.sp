header: logic header after a power-down release and through supply ramps with pd high and low

* SUPPLY THROUGH THE PACKAGE
* ramp = 1 ramps the supply from 0 over rise, hold = 1 keeps pd high until release
.param ramp=0 rise=0.5u hold=1 release=1u
.csparam supply_v={vdd}
vsupply supply 0 pwl(0 {vdd * (1 - ramp)} {rise} {vdd})
rpkgp supply vdd_l 1
lpkgp vdd_l vdd 2n
cpadp vdd 0 1p
vground ground 0 0
rpkgn ground vss_l 1
lpkgn vss_l vss 2n
cpadn vss 0 1p

* POWER-DOWN PIN
* The driver's supply ramps with the converter's, as a user holding pd at the supply would.
vdrive vdd_drive 0 pwl(0 {vdd * (1 - ramp)} {rise} {vdd})
vpd pd_in 0 pwl(0 {hold * vdd * (1 - ramp)} {rise} {hold * vdd} {release} {hold * vdd} {release + 0.2n} 0)
xbpd pd_in 0 0 vdd_drive vdd_drive pd sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xheader vdd vss pd vddl rst code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done logic_header
xsupply vdd vss supply_decap

* LOGIC ON VDDL
* Port buffers as in the converter, with the logic's outputs low as in reset. The logic itself
* is its leakage as a resistor, as the power-down bench represents it (1.55 uW at 1.95 V).
xclk_pad vss vss vss vddl vddl clk_pad sky130_fd_sc_hd__buf_2
xin_clk vss vss vss vddl vddl clk_l sky130_fd_sc_hd__buf_2
xin_start vss vss vss vddl vddl start_l sky130_fd_sc_hd__buf_2
xin_rst rst vss vss vddl vddl rst_l sky130_fd_sc_hd__buf_2
xin_decision vss vss vss vddl vddl decision_l sky130_fd_sc_hd__buf_2
xout_track vss vss vss vddl vddl track sky130_fd_sc_hd__buf_2
xout_az vss vss vss vddl vddl az sky130_fd_sc_hd__buf_2
xout_latch vss vss vss vddl vddl latch sky130_fd_sc_hd__buf_2
xout_preset vss vss vss vddl vddl preset sky130_fd_sc_hd__buf_2
xout_trial9 vss vss vss vddl vddl trial9 sky130_fd_sc_hd__buf_2
xout_trial8 vss vss vss vddl vddl trial8 sky130_fd_sc_hd__buf_2
xout_trial7 vss vss vss vddl vddl trial7 sky130_fd_sc_hd__buf_2
xout_trial6 vss vss vss vddl vddl trial6 sky130_fd_sc_hd__buf_2
xout_trial5 vss vss vss vddl vddl trial5 sky130_fd_sc_hd__buf_2
xout_trial4 vss vss vss vddl vddl trial4 sky130_fd_sc_hd__buf_2
xout_trial3 vss vss vss vddl vddl trial3 sky130_fd_sc_hd__buf_2
xout_trial2 vss vss vss vddl vddl trial2 sky130_fd_sc_hd__buf_2
xout_trial1 vss vss vss vddl vddl trial1 sky130_fd_sc_hd__buf_2
xout_trial0 vss vss vss vddl vddl trial0 sky130_fd_sc_hd__buf_2
xout_code9 vss vss vss vddl vddl code9 sky130_fd_sc_hd__buf_2
xout_code8 vss vss vss vddl vddl code8 sky130_fd_sc_hd__buf_2
xout_code7 vss vss vss vddl vddl code7 sky130_fd_sc_hd__buf_2
xout_code6 vss vss vss vddl vddl code6 sky130_fd_sc_hd__buf_2
xout_code5 vss vss vss vddl vddl code5 sky130_fd_sc_hd__buf_2
xout_code4 vss vss vss vddl vddl code4 sky130_fd_sc_hd__buf_2
xout_code3 vss vss vss vddl vddl code3 sky130_fd_sc_hd__buf_2
xout_code2 vss vss vss vddl vddl code2 sky130_fd_sc_hd__buf_2
xout_code1 vss vss vss vddl vddl code1 sky130_fd_sc_hd__buf_2
xout_code0 vss vss vss vddl vddl code0 sky130_fd_sc_hd__buf_2
xout_done vss vss vss vddl vddl done sky130_fd_sc_hd__buf_2
rlogic_leakage vddl vss 2.46meg $ synthesised logic, leakage at ff_100C_1v95

* RST LOADS
* wire and first gates as drawn in dac_switches (rst inverter, sample NOR), preamp and latch
crst_wire rst vss 30f
xswitches_n switches_rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xswitches_p switches_rst_b rst vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xsample_n sample rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_p sample_mid rst vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpreamp_n preamp_rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpreamp_p preamp_rst_b rst vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_n latch_rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlatch_p latch_rst_b rst vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT LOADS
cl9 code9 0 10f
cl8 code8 0 10f
cl7 code7 0 10f
cl6 code6 0 10f
cl5 code5 0 10f
cl4 code4 0 10f
cl3 code3 0 10f
cl2 code2 0 10f
cl1 code1 0 10f
cl0 code0 0 10f
cldone done 0 10f

.control
save time v(vdd) v(vddl) v(rst) v(pd)
let half = supply_v / 2

* RELEASE WITH THE SUPPLY SETTLED
* pd is high in the operating point, which is the long power-down state.
tran 0.2n 1.6u 0 1n
let rst_level = v(rst) - v(vdd) / 2
meas tran pd_fall when v(pd)=$&half fall=1
meas tran rst_fall when rst_level=0 fall=1 td=$&pd_fall
meas tran vddl_rst find v(vddl) at=$&rst_fall
let rst_delay_ns = (rst_fall - pd_fall) / 1n
let vddl_at_rst_fall_fraction = vddl_rst / supply_v
echo "vddl_at_rst_fall_v = $&vddl_rst"
echo "vddl_at_rst_fall_fraction = $&vddl_at_rst_fall_fraction"
echo "rst_delay_ns = $&rst_delay_ns"

* SUPPLY RAMPS WITH PD HIGH
* Every node starts at 0 V. Below 0.9 V of supply the logic can't act, so the
* excursion counts from there. pd is not released in these runs.
alterparam ramp=1
alterparam rise=10u
alterparam release=20u
reset
tran 0.2n 11u 0 2n
let acting = v(vdd) gt 0.9
let slow_low = vecmax((v(vdd) - v(rst)) * acting)
set slow_low = "$&slow_low"
alterparam rise=1u
reset
tran 0.2n 2u 0 1n
let acting = v(vdd) gt 0.9
let ramp_rst_low_v = vecmax((v(vdd) - v(rst)) * acting)
if $slow_low gt ramp_rst_low_v
  let ramp_rst_low_v = $slow_low
end
echo "ramp_rst_low_v = $&ramp_rst_low_v"

* SUPPLY RAMPS WITH PD LOW
alterparam hold=0
alterparam rise=10u
reset
tran 0.2n 11u 0 2n
let rst_level = v(rst) - v(vdd) / 2
meas tran slow_vdd_rst find v(vdd) when rst_level=0 fall=last
echo "pd_low_vdd_at_rst_fall_v = $&slow_vdd_rst"
alterparam rise=1u
reset
tran 0.2n 2u 0 1n
let rst_level = v(rst) - v(vdd) / 2
meas tran fast_vdd_rst find v(vdd) when rst_level=0 fall=last
echo "pd_low_fast_vdd_at_rst_fall_v = $&fast_vdd_rst"
.endc
.end
