bias_startup: bias settling after a supply ramp and after power-down release

* SUPPLY THROUGH THE PACKAGE
vsupply supply 0 pwl(0 0 1u {vdd})
rpkgp supply vdd_l 1
lpkgp vdd_l vdd 2n
cpadp vdd 0 1p
vground ground 0 0
rpkgn ground vss_l 1
lpkgn vss_l vss 2n
cpadn vss 0 1p

* POWER-DOWN PIN
vpd pd_in 0 pwl(0 0 6u 0 6.0002u {vdd} 12u {vdd} 12.0002u 0)
xpdbuf pd_in vss vss vdd vdd pd sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xbias vdd vss pd ibias bias

* PREAMP INPUT LOAD
cwire ibias vss 20f $ route from the bias block to the preamp, estimated
vprobe ibias ibias_load 0 $ current probe
xload ibias_load ibias_load vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ diode of the preamp mirror

.control
save time i(vprobe) v(pd) v(vdd)
tran 2n 18u

* FINAL VALUES
* The supply-ramp case settles to the value just before pd is raised, and the release
* case to the value at the end of the run.
let window1 = (time ge 5u) & (time le 5.9u)
let final1 = mean(i(vprobe) * window1) / mean(window1)
let window2 = (time ge 17u)
let final2 = mean(i(vprobe) * window2) / mean(window2)

* SUPPLY RAMP
* Settling counts from the end of the 1 us ramp.
let outside1 = (abs(i(vprobe) - final1) gt 0.02 * abs(final1)) & (time le 5.9u)
let settle1 = vecmax(time * outside1) - 1u

* POWER-DOWN RELEASE
let released = (time gt 11.9u) & (v(pd) lt v(vdd) / 2)
let release = vecmin(time + 1 * (1 - released))
let outside2 = (abs(i(vprobe) - final2) gt 0.02 * abs(final2)) & (time gt 11.9u)
let settle2 = vecmax(time * outside2) - release

* LARGER OF THE TWO
let startup = settle1
if settle2 gt settle1
  let startup = settle2
end
let startup_us = startup / 1u
if startup_us lt 0
  let startup_us = 0
end
echo "startup_us = $&startup_us"
.endc
.end
