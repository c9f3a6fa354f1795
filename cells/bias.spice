.subckt bias vdd vss pd ibias

* POWER-DOWN BUFFER
XIP1 pdn pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long L for low leakage
XIN1 pdn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long L for low leakage
XIP2 pdi pdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ drives the nb clamp
XIN2 pdi pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ drives the nb clamp

* BETA MULTIPLIER CORE
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ unit, weak inversion at 0.4 uA
XMN2A pb nb rs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ K = 8 units
XMN2B pb nb rs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ K = 8 units
XMN2C pb nb rs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ K = 8 units
XMN2D pb nb rs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ K = 8 units
XMN2E pb nb rs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ K = 8 units
XMN2F pb nb rs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ K = 8 units
XMN2G pb nb rs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ K = 8 units
XMN2H pb nb rs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ K = 8 units
XMP1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ unit pfet, 0.4 uA
XMP2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ unit pfet, 0.4 uA

* RESISTOR
XR1 rs r1 vss sky130_fd_pr__res_high_po w=0.69 l=100 $ sets 0.4 uA from the delta Vgs
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.69 l=100 $ series segment
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.69 l=100 $ series segment
XR4 r3 vss vss sky130_fd_pr__res_high_po w=0.69 l=100 $ series segment

* OUTPUT MIRROR
XMO1 ibias pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 5 units give 2 uA
XMO2 ibias pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 5 units give 2 uA
XMO3 ibias pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 5 units give 2 uA
XMO4 ibias pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 5 units give 2 uA
XMO5 ibias pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 5 units give 2 uA

* START-UP
* x is rearmed high in power-down and follows vdd through its capacitor on a supply
* ramp, so the kick from pb to nb runs until the loop current pulls x low. Nothing
* pulls x up afterwards, so the start-up draws no standing current.
XMN3 x nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ unit copy of the loop current
XCX x vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 32 fF, couples x to the supply ramp
XMRX x pdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ rearms x high in power-down
XMSW pb pdn sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ opens the kick path in power-down
XMS sw x nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ kick from pb to nb

* POWER-DOWN CLAMPS
XMDN nb pdi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ nfet gates to vss
XMDP pb pdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ pfet gates to vdd
.ends
