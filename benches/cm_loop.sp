preamplifier output common-mode loop in auto-zero and in the trial phase
.include comparator_fixture.inc

* CONTROLS
vaz az_src 0 {vdd}
vrst rst_src 0 0
vtrack track_src 0 {vdd}
vtrial trial_src 0 0
vlatch latch_src 0 0
vpreset preset_src 0 0 $ preset low, as in cycles 1 to 13
XBP preset_src vss vss vdd vdd preset sky130_fd_sc_hd__buf_2
XBA az_src vss vss vdd vdd az sky130_fd_sc_hd__buf_2
XBR rst_src vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
XBT track_src vss vss vdd vdd track sky130_fd_sc_hd__buf_2
XBD trial_src vss vss vdd vdd trial sky130_fd_sc_hd__buf_2
XBL latch_src vss vss vdd vdd latch sky130_fd_sc_hd__buf_2

* DAC
vinput vin_src 0 0.9
rinput vin_src vin 2k
XDAC top sub b7 b6 b5 b4 b3 b2 b1 b0 s1 s0 st vss dac_array
XSW vdd vss vrefp vrefn vin track rst trial trial trial trial trial trial trial trial trial trial
+ b7 b6 b5 b4 b3 b2 b1 b0 s1 s0 st sub dac_switches

* COMPARATOR
XPRE vdd vss vrefn top outp outn az rst ibias preset preamp
XLAT vdd vss outp outn latch rst decision latch
cdecision_wire decision vss 10f
XBDECISION decision vss vss vdd vdd decision_l sky130_fd_sc_hd__buf_2 $ the logic's input port

* DC HOLD FOR THE TRIAL PHASE
* Keeps top and cref at their auto-zero levels once az is low, with a corner far below 1 kHz.
vholdtop holdtop 0 0.9
vholdref holdref 0 0.9
rholdtop holdtop top 1g
rholdref holdref xpre.cref 1g

* LOOP PROBES
* The loop has no series element outside the preamplifier to break it at. Two AC runs inject a
* common-mode current into outp and outn, then a current into cmfb, and the return ratio of the
* load pfets' transconductance is solved from the 2x2 admittance matrix of the output common mode
* and cmfb. That transconductance is the real part of the cmfb-to-output admittance at 1 kHz, and
* the rest of that admittance (overlap and transcapacitance) stays in the passive network. Every
* path of the loop, the Miller capacitor's included, passes through the load pfets.
ioutp 0 outp dc 0 ac 0.5
ioutn 0 outn dc 0 ac 0.5
icmfb 0 xpre.cmfb dc 0 ac 0

.nodeset v(top)=0.85 v(xpre.cref)=0.85

.control
save v(top) v(xpre.cref) v(outp) v(outn) v(xpre.cmfb)

* AUTO-ZERO PHASE
op
print v(top) v(xpre.cref) v(outp) v(outn) v(xpre.cmfb)
let levtop = v(top)
let levref = v(xpre.cref)
alter vholdtop dc = levtop
alter vholdref dc = levref
ac dec 40 1k 10g
let zoo = (v(outp) + v(outn))/2
let zco = v(xpre.cmfb)
alter ioutp acmag = 0
alter ioutn acmag = 0
alter icmfb acmag = 1
ac dec 40 1k 10g
let zoc = (v(outp) + v(outn))/2
let zcc = v(xpre.cmfb)
let zoo = ac1.zoo
let zco = ac1.zco
let det = zoo*zcc - zoc*zco
let yoo = zcc/det
let ycc = zoo/det
let yoc = -zoc/det
let yco = -zco/det
let load_gm = real(yoc[0])
let reverse = yoc - load_gm
let ratio = -load_gm*yco/(yoo*ycc - reverse*yco)
let ratiodb = db(ratio)
let ratioph = 180/pi*cph(ratio)
meas ac az_dc_db find ratiodb at=1k
meas ac az_unity when ratiodb=0 fall=1
meas ac az_phase find ratioph when ratiodb=0 fall=1
let margin = 180 + az_phase
let margin = margin - 360*floor((margin + 180)/360)
let unity_mhz = az_unity/1e6
let load_gm_us = load_gm*1e6
set cm_pm_az_deg = "$&margin"
set cm_unity_az_mhz = "$&unity_mhz"
set cm_load_gm_us = "$&load_gm_us"

* TRIAL PHASE
* az low with the latch in precharge, and the DAC bottom plates off vin.
alter vaz dc = 0
alter vtrack dc = 0
alter icmfb acmag = 0
alter ioutp acmag = 0.5
alter ioutn acmag = 0.5
op
print v(top) v(xpre.cref) v(outp) v(outn) v(xpre.cmfb)
ac dec 40 1k 10g
let zoo = (v(outp) + v(outn))/2
let zco = v(xpre.cmfb)
alter ioutp acmag = 0
alter ioutn acmag = 0
alter icmfb acmag = 1
ac dec 40 1k 10g
let zoc = (v(outp) + v(outn))/2
let zcc = v(xpre.cmfb)
let zoo = ac3.zoo
let zco = ac3.zco
let det = zoo*zcc - zoc*zco
let yoo = zcc/det
let ycc = zoo/det
let yoc = -zoc/det
let yco = -zco/det
let load_gm = real(yoc[0])
let reverse = yoc - load_gm
let ratio = -load_gm*yco/(yoo*ycc - reverse*yco)
let ratiodb = db(ratio)
let ratioph = 180/pi*cph(ratio)
meas ac trial_dc_db find ratiodb at=1k
meas ac trial_unity when ratiodb=0 fall=1
meas ac trial_phase find ratioph when ratiodb=0 fall=1
let margin = 180 + trial_phase
let margin = margin - 360*floor((margin + 180)/360)
let unity_mhz = trial_unity/1e6
set cm_pm_trial_deg = "$&margin"
set cm_unity_trial_mhz = "$&unity_mhz"

* FIGURES
echo "cm_load_gm_us = $cm_load_gm_us"
echo "cm_unity_az_mhz = $cm_unity_az_mhz"
echo "cm_pm_az_deg = $cm_pm_az_deg"
echo "cm_unity_trial_mhz = $cm_unity_trial_mhz"
echo "cm_pm_trial_deg = $cm_pm_trial_deg"
.endc
.end
