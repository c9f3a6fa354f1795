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

* BIAS
vpd pd_src 0 0
XBPD pd_src vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
XBIAS vdd vss pd ibias bias
