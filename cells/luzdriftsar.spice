.subckt luzdriftsar vdd vss vrefp vrefn vin clk start pd code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done

* ANALOG
xdac top sub b7 b6 b5 b4 b3 b2 b1 b0 s1 s0 st vss dac_array
xswitches vdd vss vrefp vrefn vin track rst trial9 trial8 trial7 trial6 trial5 trial4 trial3 trial2 trial1 trial0
+ b7 b6 b5 b4 b3 b2 b1 b0 s1 s0 st sub dac_switches
xpreamp vdd vss vrefn top outp outn az rst ibias preset preamp
xlatch vdd vss outp outn latch rst decision latch
xbias vdd vss pd ibias bias
xheader vdd vss pd vddl rst code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done logic_header
xdecap vrefp vrefn vss ref_decap
xsupply vdd vss supply_decap

* CLOCK RECEIVER
* A buf_2 at the pin drives the clock wire from the chip's own rail. Charged from the pin, the
* wire's 30 fF set the whole chip ringing against the board after every clock edge, in the
* package's common mode (about 3.4 GHz), which nothing on chip can damp. The receiver's 1.7 fF
* excite about a twentieth of that.
xclk_pad clk vss vss vddl vddl clk_pad sky130_fd_sc_hd__buf_2

* LOGIC INPUT PORTS
* port buffers of the logic on vddl, where the flow places none of its own
xin_clk clk_pad vss vss vddl vddl clk_l sky130_fd_sc_hd__buf_2
xin_start start vss vss vddl vddl start_l sky130_fd_sc_hd__buf_2
xin_rst rst vss vss vddl vddl rst_l sky130_fd_sc_hd__buf_2
xin_decision decision vss vss vddl vddl decision_l sky130_fd_sc_hd__buf_2
cclk_wire clk_pad vss 30f $ clock receiver to the logic

* CONVERSION LOGIC
* sar_ctrl in Icarus; bridges only meet the port buffers, never an analog net
abridge_in [clk_l rst_l start_l decision_l] [clk_d rst_d start_d decision_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
acosim [clk_d rst_d start_d decision_d] [track_d az_d latch_d preset_d trial9_d trial8_d trial7_d trial6_d trial5_d
+ trial4_d trial3_d trial2_d trial1_d trial0_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d
+ code0_d done_d] sar_ctrl_model
.model sar_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl_cosim.vvp"] delay=100p
abridge_out [track_d az_d latch_d preset_d trial9_d trial8_d trial7_d trial6_d trial5_d trial4_d trial3_d trial2_d
+ trial1_d trial0_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d]
+ [track_o az_o latch_o preset_o trial9_o trial8_o trial7_o trial6_o trial5_o trial4_o trial3_o trial2_o trial1_o
+ trial0_o code9_o code8_o code7_o code6_o code5_o code4_o code3_o code2_o code1_o code0_o done_o] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=150p t_fall=150p)

* LOGIC OUTPUT PORTS
xout_track track_o vss vss vddl vddl track sky130_fd_sc_hd__buf_2
xout_az az_o vss vss vddl vddl az sky130_fd_sc_hd__buf_2
xout_latch latch_o vss vss vddl vddl latch sky130_fd_sc_hd__buf_2
xout_preset preset_o vss vss vddl vddl preset sky130_fd_sc_hd__buf_2
xout_trial9 trial9_o vss vss vddl vddl trial9 sky130_fd_sc_hd__buf_2
xout_trial8 trial8_o vss vss vddl vddl trial8 sky130_fd_sc_hd__buf_2
xout_trial7 trial7_o vss vss vddl vddl trial7 sky130_fd_sc_hd__buf_2
xout_trial6 trial6_o vss vss vddl vddl trial6 sky130_fd_sc_hd__buf_2
xout_trial5 trial5_o vss vss vddl vddl trial5 sky130_fd_sc_hd__buf_2
xout_trial4 trial4_o vss vss vddl vddl trial4 sky130_fd_sc_hd__buf_2
xout_trial3 trial3_o vss vss vddl vddl trial3 sky130_fd_sc_hd__buf_2
xout_trial2 trial2_o vss vss vddl vddl trial2 sky130_fd_sc_hd__buf_2
xout_trial1 trial1_o vss vss vddl vddl trial1 sky130_fd_sc_hd__buf_2
xout_trial0 trial0_o vss vss vddl vddl trial0 sky130_fd_sc_hd__buf_2
xout_code9 code9_o vss vss vddl vddl code9 sky130_fd_sc_hd__buf_2
xout_code8 code8_o vss vss vddl vddl code8 sky130_fd_sc_hd__buf_2
xout_code7 code7_o vss vss vddl vddl code7 sky130_fd_sc_hd__buf_2
xout_code6 code6_o vss vss vddl vddl code6 sky130_fd_sc_hd__buf_2
xout_code5 code5_o vss vss vddl vddl code5 sky130_fd_sc_hd__buf_2
xout_code4 code4_o vss vss vddl vddl code4 sky130_fd_sc_hd__buf_2
xout_code3 code3_o vss vss vddl vddl code3 sky130_fd_sc_hd__buf_2
xout_code2 code2_o vss vss vddl vddl code2 sky130_fd_sc_hd__buf_2
xout_code1 code1_o vss vss vddl vddl code1 sky130_fd_sc_hd__buf_2
xout_code0 code0_o vss vss vddl vddl code0 sky130_fd_sc_hd__buf_2
xout_done done_o vss vss vddl vddl done sky130_fd_sc_hd__buf_2

* ESTIMATED WIRE LOADS
* control lines from the logic to the switch row and the comparator
ctrack_wire track vss 25f
caz_wire az vss 15f
clatch_wire latch vss 15f
cpreset_wire preset vss 15f
ctrial9_wire trial9 vss 20f
ctrial8_wire trial8 vss 20f
ctrial7_wire trial7 vss 20f
ctrial6_wire trial6 vss 20f
ctrial5_wire trial5 vss 20f
ctrial4_wire trial4 vss 20f
ctrial3_wire trial3 vss 20f
ctrial2_wire trial2 vss 20f
ctrial1_wire trial1 vss 20f
ctrial0_wire trial0 vss 20f
cdecision_wire decision vss 10f
crst_wire rst vss 30f $ to every block's clamp
cibias_wire ibias vss 10f
.ends luzdriftsar
