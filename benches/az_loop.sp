auto-zero loop phase margin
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

* DAC IN TRACK
vinput vin_src 0 0.9
rinput vin_src vin 2k
XDAC top sub b7 b6 b5 b4 b3 b2 b1 b0 s1 s0 st vss dac_array
XSW vdd vss vrefp vrefn vin track rst trial trial trial trial trial trial trial trial trial trial
+ b7 b6 b5 b4 b3 b2 b1 b0 s1 s0 st sub dac_switches

* COMPARATOR
XPRE vdd vss vrefn top outp outn az rst ibias preset preamp
XLAT vdd vss outp outn latch rst decision latch
cdecision decision 0 10f

* LOOP PROBES
* The auto-zero switches sit inside the preamplifier, so the loop cannot be broken in series.
* Two AC runs inject a differential test current, first into top and cref, then into outp
* and outn, and the return ratio of the forward path is solved from the 2x2 impedance
* matrix of the two differential nodes.
itop 0 top dc 0 ac 0.5
icref xpre.cref 0 dc 0 ac 0.5
ioutp 0 outp dc 0 ac 0
ioutn outn 0 dc 0 ac 0

.nodeset v(top)=0.85 v(xpre.cref)=0.85

.control
save v(top) v(xpre.cref) v(outp) v(outn)
op
print v(top) v(xpre.cref) v(outp) v(outn)
ac dec 40 1k 10g
let zt1 = v(top) - v(xpre.cref)
let zp1 = v(outp) - v(outn)
alter itop acmag = 0
alter icref acmag = 0
alter ioutp acmag = 0.5
alter ioutn acmag = 0.5
ac dec 40 1k 10g
let zt2 = v(top) - v(xpre.cref)
let zp2 = v(outp) - v(outn)
let zt1 = ac1.zt1
let zp1 = ac1.zp1
let det = zt1*zp2 - zt2*zp1
let ytp = -zt2/det
let ypt = -zp1/det
let ytt = zp2/det
let ypp = zt1/det
let forward = ypt - ytp
let loop = -forward*ytp/(ytt*ypp - ytp*ytp)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac dc_gain_db find loopdb at=1k
meas ac unity when loopdb=0 fall=1
meas ac phase_at_unity find loopph when loopdb=0 fall=1
let pm = 180 + phase_at_unity
echo "phase_margin_deg = $&pm"
.endc
.end
