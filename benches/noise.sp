comparator input-referred noise with auto-zero
.include comparator_fixture.inc

* ngspice has no periodic noise analysis, so four parts are added in power: the open-loop
* preamplifier output noise in the trial phase divided by its gain, the noise on top minus cref
* from a .noise run of the closed auto-zero loop, kT/C of the top plate and of cref, and the
* latch's input pair divided by the trial-phase gain.
* Noise below 100 kHz is left out because the stored offset cancels it within the 2 us hold.

* CONTROLS
* The latch clock steps high at 1 ns for the transient that times the latch's integration.
* Its level at time zero holds the latch in precharge for the .op, .ac and .noise runs.
vaz az_src 0 {vdd}
vrst rst_src 0 0
vlatch latch_src 0 pwl(0 0 1n 0 1.1n {vdd})
vpreset preset_src 0 0 $ preset low, as in cycles 1 to 13
XBP preset_src vss vss vdd vdd preset sky130_fd_sc_hd__buf_2
XBA az_src vss vss vdd vdd az sky130_fd_sc_hd__buf_2
XBR rst_src vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
XBL latch_src vss vss vdd vdd latch sky130_fd_sc_hd__buf_2

* TOP PLATE AND INPUT
XCT top bottom sky130_fd_pr__cap_mim_m3_1 w=50.9 l=50.9
ctopwire top 0 50f $ top-plate routing estimate
rsource bottom input 2k
vinput input 0 dc 0.9 ac 1

* DC HOLD FOR THE OPEN-LOOP RUN
* Keeps top and cref at their auto-zero levels once az is low, with a corner far below 100 kHz.
vholdtop holdtop 0 0.9
vholdref holdref 0 0.9
rholdtop holdtop top 1g
rholdref holdref xpre.cref 1g

* COMPARATOR
XPRE vdd vss vrefn top outp outn az rst ibias preset preamp
XLAT vdd vss outp outn latch rst decision latch
cdecision decision 0 10f

* LATCH INPUT PAIR AT THE START OF EVALUATION
* Same devices as the latch's tail switch and input pair, with the clock high, the gates at the
* preamplifier's trial-phase output levels and the drains near the precharge level. The
* noiseless loads only turn the drain currents into a voltage for .noise.
vpairgatea pairgatea 0 dc 0.9 ac 1
vpairgateb pairgateb 0 dc 0.9
vpairdrain pairdrain 0 {vdd}
rpairloada pairdrain paira 1k noisy=0
rpairloadb pairdrain pairb 1k noisy=0
XPT pairtail vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the latch tail switch
XPA paira pairgatea pairtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the latch input pair
XPB pairb pairgateb pairtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the latch input pair

.nodeset v(top)=0.85 v(xpre.cref)=0.85

.control
* AUTO-ZERO SAMPLED NOISE
op
let levtop = v(top)
let levref = v(xpre.cref)
alter vholdtop dc = levtop
alter vholdref dc = levref
noise v(top, xpre.cref) vinput dec 20 100k 10g
let sampled = onoise_total
set sampled = "$&sampled"

* TRIAL-PHASE NOISE
alter vaz dc = 0
op
print v(top) v(xpre.cref) v(outp) v(outn)
let levoutp = v(outp)
let levoutn = v(outn)
set levoutp = "$&levoutp"
set levoutn = "$&levoutn"
ac lin 1 1meg 1meg
let gain = abs(v(outp) - v(outn))
set gain = "$&gain"
noise v(outp, outn) vinput dec 20 100k 10g
let trial = onoise_total/$gain
set trial = "$&trial"

* KT/C
let ktc = sqrt(1.380649e-23*(273.15 + $temp)*(2/5.2e-12))
set ktc = "$&ktc"

* LATCH INTEGRATION TIME
* Bounded estimate: the pair's white and flicker noise, referred to its input, integrated up
* to 1/(2 T), where T runs from the latch clock's edge until the lower of outa and outb has
* fallen 0.3 V. Regeneration starts later, once the pfets turn on, so this short T bounds the
* latch's noise from above.
tran 5p 3n
let half = v(vdd)[0]/2
let fallen = v(vdd)[0] - 0.3
let lower = (v(xlat.outa) + v(xlat.outb) - abs(v(xlat.outa) - v(xlat.outb)))/2
meas tran clockedge when v(xlat.clkd)=$&half rise=1
meas tran lowerfall when lower=$&fallen fall=1
let integration = lowerfall - clockedge
set integration = "$&integration"
let bandwidth = 1/(2*integration)

* LATCH INPUT PAIR NOISE
alter vpairgatea dc = $levoutp
alter vpairgateb dc = $levoutn
noise v(paira, pairb) vpairgatea dec 20 100k $&bandwidth
let latch_input = inoise_total
let latch = latch_input/$gain

* FIGURES
let total = sqrt($sampled^2 + $trial^2 + $ktc^2 + latch^2)*1000
let trial_mv = $trial*1000
let sampled_mv = $sampled*1000
let ktc_mv = $ktc*1000
let latch_mv = latch*1000
let latch_input_mv = latch_input*1000
let integration_ps = $integration/1p
echo "noise_trial_mv = $&trial_mv"
echo "noise_sampled_mv = $&sampled_mv"
echo "noise_ktc_mv = $&ktc_mv"
echo "noise_latch_mv = $&latch_mv"
echo "latch_input_noise_mv = $&latch_input_mv"
echo "latch_integration_ps = $&integration_ps"
echo "trial_gain = $gain"
echo "noise_mv = $&total"
.endc
.end
