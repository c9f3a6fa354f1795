* SUPPLIES AND REFERENCES THROUGH THE PACKAGE
* 1 ohm and 2 nH a pin, 1 pF of pad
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
rvin vin_ext vin 2k

* CLOCK, START AND POWER-DOWN FROM STANDARD CELLS
* 8 MHz, rising edges at 62.5 ns + n * 125 ns; the drivers have a supply of their own, so that
* their current stays out of the converter's
vclk clk_in 0 pulse(0 {vdd} 62.5n 100p 100p 62.4n 125n)
vdrive vdd_drive 0 {vdd}
xbclk clk_in 0 0 vdd_drive vdd_drive clk sky130_fd_sc_hd__buf_2
xbstart start_in 0 0 vdd_drive vdd_drive start sky130_fd_sc_hd__buf_2
xbpd pd_in 0 0 vdd_drive vdd_drive pd sky130_fd_sc_hd__buf_2

* CONVERTER
xdut vdd vss vrefp vrefn vin clk start pd code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done luzdriftsar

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
