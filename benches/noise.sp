comparator input-referred noise with auto-zero
.include comparator_fixture.inc

* ngspice has no periodic noise analysis, so three parts are added in power: the open-loop
* preamplifier output noise in the trial phase divided by its gain, the noise on top minus cref
* from a .noise run of the closed auto-zero loop, and kT/C of the top plate and of cref.
* Noise below 100 kHz is left out because the stored offset cancels it within the 2 us hold.

* CONTROLS
vaz az_src 0 {vdd}
vrst rst_src 0 0
vlatch latch_src 0 0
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
XPRE vdd vss vrefn top outp outn az rst ibias preamp
XLAT vdd vss outp outn latch rst decision latch
cdecision decision 0 10f

.nodeset v(top)=0.85 v(xpre.cref)=0.85

.control
* AUTO-ZERO SAMPLED NOISE
op
let levtop = v(top)
let levref = v(xpre.cref)
alter vholdtop dc = levtop
alter vholdref dc = levref
noise v(top, xpre.cref) vinput dec 20 100k 10g
set sampledplot = $curplot
echo $curplot

* TRIAL-PHASE NOISE
alter vaz dc = 0
op
print v(top) v(xpre.cref) v(outp) v(outn)
ac lin 1 1meg 1meg
let gain = abs(v(outp) - v(outn))
set acplot = $curplot
echo $curplot
noise v(outp, outn) vinput dec 20 100k 10g
echo $curplot
let trial = onoise_total/{$acplot}.gain
let sampled = {$sampledplot}.onoise_total

* KT/C
let ktc = sqrt(1.380649e-23*(273.15 + $temp)*(2/5.2e-12))

let total = sqrt(sampled^2 + trial^2 + ktc^2)*1000
print sampled trial ktc {$acplot}.gain
echo "noise_mv = $&total"
.endc
.end
