.subckt latch vdd vss inp inn latch rst decision

* Digital devices are hvt pfets and 0.35 um nfets, which hold their state through power-down with a
* fraction of the leakage of 0.15 um regular devices at ff_hot.

* CLOCK BUFFER WITH RESET CLAMP
XIR1 rstb rst vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, rst arrives from the gated rail
XIR2 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter, rst arrives from the gated rail
XIR3 rstp rstb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores rst polarity
XIR4 rstp rstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restores rst polarity
XIL1 latchb latch vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, latch arrives from the gated rail
XIL2 latchb latch vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter, latch arrives from the gated rail
XNR1 nor1 latchb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR pull-up, series pair sized up
XNR2 clk rstp nor1 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR pull-up, series pair sized up
XNR3 clk latchb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down
XNR4 clk rstp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down, holds the clock low in reset
XIC1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock buffer
XIC2 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clock buffer
XIC3 clkd clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives tail and precharge gates
XIC4 clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives tail and precharge gates

* STRONGARM LATCH
XM0 tail clkd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch, 0.35 um against leakage in power-down
XM1 xa inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, l=0.3 for matching
XM2 xb inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, l=0.3 for matching
XM3 outa outb xa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled nfet
XM4 outb outa xb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled nfet
XM5 outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pfet
XM6 outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pfet
XM7 outa clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
XM8 outb clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
XM9 xa clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge of the pair drain
XM10 xb clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge of the pair drain

* SR LATCH
XSA1 q outa vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NAND set side
XSA2 q qb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NAND set side
XSA3 q outa sa vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NAND set side
XSA4 sa qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NAND set side
XSB1 qb outb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NAND reset side
XSB2 qb q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NAND reset side
XSB3 qb outb sb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NAND reset side
XSB4 sb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NAND reset side

* OUTPUT BUFFER
XIO1 decision qb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output buffer
XIO2 decision qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output buffer
cwirea outa vss 2f $ latch output wiring
cwireb outb vss 2f $ latch output wiring
.ends
