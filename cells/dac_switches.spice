.subckt dac_switches vdd vss vrefp vrefn vin track rst trial9 trial8 trial7 trial6 trial5 trial4 trial3 trial2 trial1 trial0
+ b7 b6 b5 b4 b3 b2 b1 b0 s1 s0 st sub

* CONTROL
* track and rst come from port buffers on the gated rail, so they are buffered again on vdd
xtrack_inv track track_b vdd vss dac_switches_inv wn=0.84 wp=1.68 $ drives 11 gates across the array
xrst_inv rst rst_b vdd vss dac_switches_inv wn=0.84 wp=1.68 $ drives 11 gates across the array
xsample_nor track_b rst sample vdd vss dac_switches_nor2 wn=1 wp=4 $ TG nfets, 9.3 um of gate
xsample_inv sample sample_b vdd vss dac_switches_inv wn=1 wp=2 $ TG pfets, 16.7 um of gate
xreset_nand track_b rst_b reset vdd vss dac_switches_nand2 wn=0.42 wp=0.42 $ one small switch on sub
ctrack_wire track_b vss 20f $ across the switch row
crst_wire rst_b vss 20f $ across the switch row
csample_wire sample vss 20f $ across the switch row
csample_b_wire sample_b vss 20f $ across the switch row

* MAIN BITS
* one slice a bit, switches scaled with the bit's capacitance to keep equal time constants
xbit7 vdd vss vrefp vrefn vin trial9 track_b rst_b sample sample_b b7 dac_switches_bit wn=4 wp=8 wd=1
xbit6 vdd vss vrefp vrefn vin trial8 track_b rst_b sample sample_b b6 dac_switches_bit wn=2 wp=4 wd=0.5
xbit5 vdd vss vrefp vrefn vin trial7 track_b rst_b sample sample_b b5 dac_switches_bit wn=1 wp=2 wd=0.42
xbit4 vdd vss vrefp vrefn vin trial6 track_b rst_b sample sample_b b4 dac_switches_bit wn=0.5 wp=1 wd=0.42
xbit3 vdd vss vrefp vrefn vin trial5 track_b rst_b sample sample_b b3 dac_switches_bit wn=0.42 wp=0.6 wd=0.42
xbit2 vdd vss vrefp vrefn vin trial4 track_b rst_b sample sample_b b2 dac_switches_bit wn=0.42 wp=0.6 wd=0.42
xbit1 vdd vss vrefp vrefn vin trial3 track_b rst_b sample sample_b b1 dac_switches_bit wn=0.42 wp=0.6 wd=0.42
xbit0 vdd vss vrefp vrefn vin trial2 track_b rst_b sample sample_b b0 dac_switches_bit wn=0.42 wp=0.6 wd=0.42

* SUB-DAC BITS
xsub1 vdd vss vrefp vrefn trial1 track_b rst_b s1 dac_switches_subbit wn=1 wp=2
xsub0 vdd vss vrefp vrefn trial0 track_b rst_b s0 dac_switches_subbit wn=0.5 wp=1
xst_on st vdd vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as s0's switch, so st settles with it

* SUB RESET
* minimum size: its junction is part of the 10 fF budget on sub
xsub_reset sub reset vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends dac_switches

.subckt dac_switches_bit vdd vss vrefp vrefn vin trial track_b rst_b sample sample_b plate wn=1 wp=2 wd=0.42
xtrial_inv trial trial_b vdd vss dac_switches_inv wn=0.42 wp=0.84 $ minimum, one gate load from the vddl buffer
xtrial_buf trial_b trial_v vdd vss dac_switches_inv wn=0.42 wp=0.84 $ minimum, drives one NAND input
xup_nand track_b rst_b trial_v up_b vdd vss dac_switches_nand3 wn={wd} wp={wd} $ pfet to vrefp on while low
xhold_nand track_b trial_b hold vdd vss dac_switches_nand2 wn=0.42 wp=0.42 $ minimum, drives one NAND input
xdown_nand rst_b hold down vdd vss dac_switches_nand2 wn={wd} wp={2*wd} $ nfet to vrefn on while high, also in rst
xup plate up_b vrefp vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ 1.4 V of drive from vrefp
xdown plate down vrefn vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ 1.4 V of drive to vrefn
xpass_n plate sample vin vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ lvt, regular devices all but turn off at mid-rail at ss_cold
xpass_p plate sample_b vin vdd sky130_fd_pr__pfet_01v8_lvt w={2.3*wp} l=0.35 ad={2.3*wp*0.29} as={2.3*wp*0.29} pd={4.6*wp+0.58} ps={4.6*wp+0.58} $ lvt at its shortest length, 2.3 times wider for the same drive
.ends dac_switches_bit

.subckt dac_switches_subbit vdd vss vrefp vrefn trial track_b rst_b plate wn=1 wp=2
xtrial_inv trial trial_b vdd vss dac_switches_inv wn=0.42 wp=0.84 $ minimum, one gate load from the vddl buffer
xtrial_buf trial_b trial_v vdd vss dac_switches_inv wn=0.42 wp=0.84 $ minimum, drives one NAND input
xup_nand track_b rst_b trial_v up_b vdd vss dac_switches_nand3 wn=0.42 wp=0.42 $ vrefp only in a trial that sets the bit, vrefn otherwise
xup plate up_b vrefp vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ as the main bit of equal capacitance
xdown plate up_b vrefn vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ as the main bit of equal capacitance
.ends dac_switches_subbit

* GATES
* hvt pfets and 0.35 um nfets: these gates hold the clamps through power-down, where 0.15 um
* regular devices leaked 250 nA at ff_hot
.subckt dac_switches_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.35 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ wn from the instance
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ wp from the instance
.ends dac_switches_inv

.subckt dac_switches_nand2 a b y vdd vss wn=0.42 wp=0.42
xna y a mid vss sky130_fd_pr__nfet_01v8 w={2*wn} l=0.35 ad={2*wn*0.29} as={2*wn*0.29} pd={4*wn+0.58} ps={4*wn+0.58} $ series pair, twice wn
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={2*wn} l=0.35 ad={2*wn*0.29} as={2*wn*0.29} pd={4*wn+0.58} ps={4*wn+0.58} $ series pair, twice wn
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ wp from the instance
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ wp from the instance
.ends dac_switches_nand2

.subckt dac_switches_nand3 a b c y vdd vss wn=0.42 wp=0.42
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w={3*wn} l=0.35 ad={3*wn*0.29} as={3*wn*0.29} pd={6*wn+0.58} ps={6*wn+0.58} $ series stack, three times wn
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={3*wn} l=0.35 ad={3*wn*0.29} as={3*wn*0.29} pd={6*wn+0.58} ps={6*wn+0.58} $ series stack, three times wn
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={3*wn} l=0.35 ad={3*wn*0.29} as={3*wn*0.29} pd={6*wn+0.58} ps={6*wn+0.58} $ series stack, three times wn
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ wp from the instance
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ wp from the instance
xpc y c vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ wp from the instance
.ends dac_switches_nand3

.subckt dac_switches_nor2 a b y vdd vss wn=0.42 wp=1.68
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.35 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ wn from the instance
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.35 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ wn from the instance
xpa y a mid vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ series pair, wp given at four times wn
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ series pair, wp given at four times wn
.ends dac_switches_nor2
