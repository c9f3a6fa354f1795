comparator offset after auto-zero
.param mc_mm_switch=1
.include comparator_fixture.inc

* CONTROLS
* The run starts in reset, as after power-down, because the operating point has a second
* solution with top and cref near 1.4 V and the input pair off.
* The input ramp moves the top plate from +3 mV to -3 mV in 60 latch cycles of 50 ns,
* so one cycle is 0.1 mV. The trip is taken halfway between the last low and the first high decision.
vaz az_src 0 pwl(0 {vdd} 1.2u {vdd} 1.2002u 0)
vrst rst_src 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
vlatch latch_src 0 pulse(0 {vdd} 1.425u 0.2n 0.2n 24.8n 50n)
XBA az_src vss vss vdd vdd az sky130_fd_sc_hd__buf_2
XBR rst_src vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
XBL latch_src vss vss vdd vdd latch sky130_fd_sc_hd__buf_2

* TOP PLATE AND INPUT RAMP
XCT top bottom sky130_fd_pr__cap_mim_m3_1 w=50.9 l=50.9
ctopwire top 0 50f $ top-plate routing estimate
rsource bottom ramp 2k
vramp ramp 0 pwl(0 0.9 1.25u 0.9 1.27u 0.90303 1.4u 0.90303 4.4u 0.89697)

* COMPARATOR
XPRE vdd vss vrefn top outp outn az rst ibias preamp
XLAT vdd vss outp outn latch rst decision latch
cdecision decision 0 10f

.control
save v(top) v(decision)
tran 2n 4.4u
meas tran top0 find v(top) at=1.24u
meas tran top1 find v(top) at=1.39u
let gain = (top1 - top0)/3.03m
meas tran tflip when v(decision)=0.9 rise=1 from=1.4u
let edge = 1.425u + 50n*floor((tflip - 1.425u)/50n) - 25n
let trip = gain*3.03m*(1 - 2*(edge - 1.4u)/3u)
let offset = trip*1000
echo "offset_mv = $&offset"
.endc
.end
