comparator recovery from a full-scale trial step
.include comparator_fixture.inc

* CONTROLS
* az falls at 20 ns and track half a clock later, as in a conversion. Trial A runs from 145 ns and
* trial B from 270 ns, and the latch evaluates in the second half of each. The trial bits are
* grouped as the MSB (trial9) and the other nine, which is enough for codes 0, 512 and 1023.
* As in the logic, the bits hold code 512 through the sample phase, so that top starts each
* trial pattern from its small residue rather than from code 0.
.param msb=1 rest=0 level=0.9
vaz az_src 0 pwl(0 {vdd} 20n {vdd} 20.15n 0)
vrst rst_src 0 0
vtrack track_src 0 pwl(0 {vdd} 82.5n {vdd} 82.65n 0)
vlatch latch_src 0 pwl(0 0 207.5n 0 207.65n {vdd} 270n {vdd} 270.15n 0 332.5n 0 332.65n {vdd})
vmsb msb_src 0 pwl(0 {vdd} 145n {vdd} 145.15n {msb*vdd} 270n {msb*vdd} 270.15n {vdd})
vrest rest_src 0 pwl(0 0 145n 0 145.15n {rest*vdd} 270n {rest*vdd} 270.15n 0)
vpreset preset_src 0 0 $ preset low, as in cycles 1 to 13
XBP preset_src vss vss vdd vdd preset sky130_fd_sc_hd__buf_2
XBA az_src vss vss vdd vdd az sky130_fd_sc_hd__buf_2
XBR rst_src vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
XBT track_src vss vss vdd vdd track sky130_fd_sc_hd__buf_2
XBL latch_src vss vss vdd vdd latch sky130_fd_sc_hd__buf_2
XB9 msb_src vss vss vdd vdd trial9 sky130_fd_sc_hd__buf_2
XB8 rest_src vss vss vdd vdd trial8 sky130_fd_sc_hd__buf_2
XB7 rest_src vss vss vdd vdd trial7 sky130_fd_sc_hd__buf_2
XB6 rest_src vss vss vdd vdd trial6 sky130_fd_sc_hd__buf_2
XB5 rest_src vss vss vdd vdd trial5 sky130_fd_sc_hd__buf_2
XB4 rest_src vss vss vdd vdd trial4 sky130_fd_sc_hd__buf_2
XB3 rest_src vss vss vdd vdd trial3 sky130_fd_sc_hd__buf_2
XB2 rest_src vss vss vdd vdd trial2 sky130_fd_sc_hd__buf_2
XB1 rest_src vss vss vdd vdd trial1 sky130_fd_sc_hd__buf_2
XB0 rest_src vss vss vdd vdd trial0 sky130_fd_sc_hd__buf_2

* DAC
vinput vin_src 0 {level}
rinput vin_src vin 2k
XDAC top sub b7 b6 b5 b4 b3 b2 b1 b0 s1 s0 st vss dac_array
XSW vdd vss vrefp vrefn vin track rst trial9 trial8 trial7 trial6 trial5 trial4 trial3 trial2 trial1 trial0
+ b7 b6 b5 b4 b3 b2 b1 b0 s1 s0 st sub dac_switches

* COMPARATOR
XPRE vdd vss vrefn top outp outn az rst ibias preset preamp
XLAT vdd vss outp outn latch rst decision latch
cdecision_wire decision vss 10f
XBDECISION decision vss vss vdd vdd decision_l sky130_fd_sc_hd__buf_2 $ the logic's input port

.nodeset v(top)=0.85 v(xpre.cref)=0.85

.control
save v(vdd) v(top) v(xpre.cref) v(outp) v(outn) v(decision)
let lsb = 1/1020
let middle = 0.4 + 512*lsb
set residue = 0.2

* TRIP
* Two settled runs at code 512, with top 0.2 LSB either side of the ideal trip, give the
* preamplifier's own trip at the latch edge of trial B. The later runs are centred on it.
let level = middle - $residue*lsb
set level = "$&level"
alterparam level = $level
reset
tran 0.5n 345n
let output = v(outp) - v(outn)
meas tran probe find output at=332n
set probe_above = "$&probe"
let level = middle + $residue*lsb
set level = "$&level"
alterparam level = $level
reset
tran 0.5n 345n
let output = v(outp) - v(outn)
meas tran probe find output at=332n
let trip = $residue*(2*probe/(probe - $probe_above) - 1)
if abs(trip) gt 2
  echo "error: the preamplifier trips $&trip LSB from code 512, outside the bench's range"
  quit 1
end
set trip = "$&trip"
let level = middle - ($trip + $residue)*lsb
set above = "$&level"
let level = middle - ($trip - $residue)*lsb
set below = "$&level"

* SETTLED REFERENCE
* Code 512 throughout, with top 0.2 LSB above and below the trip.
alterparam level = $above
reset
tran 0.5n 345n
meas tran start find v(top) at=19n
meas tran top find v(top) at=320n
let input = v(top) - v(xpre.cref)
meas tran settled_input find input at=320n
let output = v(outp) - v(outn)
meas tran settled find output at=320n
meas tran latched find output at=332n
meas tran final find v(decision) at=344n
let decided = final gt v(vdd)[0]/2
if (start lt 0.5) | (start gt 1.2)
  echo "error: top starts at $&start V, outside the auto-zero state"
  quit 1
end
set top_above = "$&top"
set input_above = "$&settled_input"
set settled_above = "$&settled"
set latched_above = "$&latched"
set decision_above = "$&decided"

alterparam level = $below
reset
tran 0.5n 345n
meas tran top find v(top) at=320n
let input = v(top) - v(xpre.cref)
meas tran settled_input find input at=320n
let output = v(outp) - v(outn)
meas tran settled find output at=320n
meas tran latched find output at=332n
meas tran final find v(decision) at=344n
let decided = final gt v(vdd)[0]/2
let window = (time gt 280n)*(time lt 330n)
let common = (v(outp) + v(outn))/2
let swing = (vecmax(common*window) + vecmax(-common - 10*(1 - window)))*1000
set swing = "$&swing"
set top_below = "$&top"
set input_below = "$&settled_input"
set settled_below = "$&settled"
set latched_below = "$&latched"
set decision_below = "$&decided"

* UP, THEN DOWN TO BELOW THE TRIP
* Code 1023 in trial A puts top 511 LSB up, and code 512 in trial B brings it back to 0.2 LSB
* below the trip, the input of the second settled run.
alterparam level = $below
alterparam msb = 1
alterparam rest = 1
reset
tran 0.5n 345n
meas tran start find v(top) at=140n
meas tran peak find v(top) at=265n
let input = v(top) - v(xpre.cref)
meas tran recovered_input find input at=320n
let output = v(outp) - v(outn)
meas tran recovered find output at=320n
meas tran latched find output at=332n
meas tran first find v(decision) at=268n
meas tran final find v(decision) at=344n
let decided = first gt v(vdd)[0]/2
set decision_up_step = "$&decided"
let decided = final gt v(vdd)[0]/2
set decision_up_return = "$&decided"
let step = (peak - start)/(511*lsb)
set step_up = "$&step"
let halfway = (peak + $top_below)/2
let returned = (time gt 265n)*(v(top) lt halfway)
let edge = (vecmin(time + 1 - returned) - 270n)/1n
set return_up = "$&edge"
let early = (time gt 150n)*(time lt 265n)*(v(top) lt halfway)
let early = vecmax(early)
set early_up = "$&early"
set recovered_up = "$&recovered"
set input_up = "$&recovered_input"
set latched_up = "$&latched"

* DOWN, THEN UP TO ABOVE THE TRIP
alterparam level = $above
alterparam msb = 0
alterparam rest = 0
reset
tran 0.5n 345n
meas tran start find v(top) at=140n
meas tran peak find v(top) at=265n
let input = v(top) - v(xpre.cref)
meas tran recovered_input find input at=320n
let output = v(outp) - v(outn)
meas tran recovered find output at=320n
meas tran latched find output at=332n
meas tran first find v(decision) at=268n
meas tran final find v(decision) at=344n
let decided = first gt v(vdd)[0]/2
set decision_down_step = "$&decided"
let decided = final gt v(vdd)[0]/2
set decision_down_return = "$&decided"
let step = (start - peak)/(512*lsb)
set step_down = "$&step"
let halfway = (peak + $top_above)/2
let returned = (time gt 265n)*(v(top) gt halfway)
let edge = (vecmin(time + 1 - returned) - 270n)/1n
set return_down = "$&edge"
let early = (time gt 150n)*(time lt 265n)*(v(top) gt halfway)
let early = vecmax(early)
set early_down = "$&early"
set recovered_down = "$&recovered"
set input_down = "$&recovered_input"
set latched_down = "$&latched"

* CONSISTENCY
* Both full-scale steps and the 0.4 LSB between the settled runs must show the array's own
* attenuation, and top must return within 5 ns of the trial B edge and at no other time. A wrong
* residue, step or LSB scale, or a misplaced or swapped edge, stops the bench here.
let attenuation = ($input_above - $input_below)/(2*$residue*lsb)
echo "attenuation = $&attenuation"
echo "step_up_attenuation = $step_up"
echo "step_down_attenuation = $step_down"
echo "return_up_ns = $return_up"
echo "return_down_ns = $return_down"
if (attenuation lt 0.85) | (attenuation gt 1.02)
  echo "error: the settled runs differ at top by $&attenuation times their 0.4 LSB of input"
  quit 1
end
if (abs($step_up/attenuation - 1) gt 0.1) | (abs($step_down/attenuation - 1) gt 0.1)
  echo "error: the full-scale steps do not match the residue's attenuation"
  quit 1
end
if ($return_up lt 0) | ($return_up gt 5) | ($return_down lt 0) | ($return_down gt 5) | ($early_up gt 0) | ($early_down gt 0)
  echo "error: top did not return at the trial B edge"
  quit 1
end

* FIGURES
* Errors are input-referred and signed towards the preceding step, so a positive figure is an
* incomplete recovery and a negative one an overshoot. The input shift is charge that top or cref
* gained or lost during the step, and the rest is the preamplifier's own.
let gain = ($settled_above - $settled_below)/(2*$residue)
let trial_gain = abs(gain/(attenuation*lsb))
let gain_mv = abs(gain)*1000
let recovery_up = ($recovered_up - $settled_below)/gain
let recovery_down = ($settled_above - $recovered_down)/gain
let shift_up = ($input_up - $input_below)/(attenuation*lsb)
let shift_down = ($input_above - $input_down)/(attenuation*lsb)
let own_up = recovery_up - shift_up
let own_down = recovery_down - shift_down
let latch_up = ($latched_up - $latched_below)/gain
let latch_down = ($latched_above - $latched_down)/gain
let worst = (abs(recovery_up) + abs(recovery_down) + abs(abs(recovery_up) - abs(recovery_down)))/2
let right = ($decision_above eq 0)*($decision_below eq 1)*($decision_up_step eq 0)*($decision_up_return eq 1)*($decision_down_step eq 1)*($decision_down_return eq 0)
echo "trip_lsb = $trip"
echo "common_swing_mv = $swing"
echo "trial_gain = $&trial_gain"
echo "gain_mv_per_lsb = $&gain_mv"
echo "recovery_up_lsb = $&recovery_up"
echo "recovery_down_lsb = $&recovery_down"
echo "input_shift_up_lsb = $&shift_up"
echo "input_shift_down_lsb = $&shift_down"
echo "preamp_up_lsb = $&own_up"
echo "preamp_down_lsb = $&own_down"
echo "recovery_latch_up_lsb = $&latch_up"
echo "recovery_latch_down_lsb = $&latch_down"
echo "decision_above = $decision_above"
echo "decision_below = $decision_below"
echo "decision_up_step = $decision_up_step"
echo "decision_up_return = $decision_up_return"
echo "decision_down_step = $decision_down_step"
echo "decision_down_return = $decision_down_return"
echo "decisions_right = $&right"
echo "recovery_error_lsb = $&worst"
.endc
.end
