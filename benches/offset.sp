comparator offset after auto-zero
.param mc_mm_switch=1
.include comparator_fixture.inc

* CONTROLS
* Every run starts from the preset operating point and makes one decision, timed as the first
* trial of a conversion: preset falls at 20 ns, az two clocks later (270 ns), the input steps as
* track falls (332.5 ns) and the latch evaluates at the falling edge of the next cycle
* (457.5 ns). Only first decisions are used, because at ff_hot a decision also depends on the
* ones before it.
vpreset preset_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
vaz az_src 0 pwl(0 {vdd} 270n {vdd} 270.2n 0)
vrst rst_src 0 0
vlatch latch_src 0 pwl(0 0 457.5n 0 457.7n {vdd})
XBP preset_src vss vss vdd vdd preset sky130_fd_sc_hd__buf_2
XBA az_src vss vss vdd vdd az sky130_fd_sc_hd__buf_2
XBR rst_src vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
XBL latch_src vss vss vdd vdd latch sky130_fd_sc_hd__buf_2

* TOP PLATE AND INPUT STEP
.param level=1m
XCT top bottom sky130_fd_pr__cap_mim_m3_1 w=50.9 l=50.9
ctopwire top 0 50f $ top-plate routing estimate
rsource bottom input 2k
vinput input 0 pwl(0 0.9 332.5n 0.9 333.5n {0.9 + level})

* COMPARATOR
XPRE vdd vss vrefn top outp outn az rst ibias preset preamp
XLAT vdd vss outp outn latch rst decision latch
cdecision_wire decision vss 10f
XBDECISION decision vss vss vdd vdd decision_l sky130_fd_sc_hd__buf_2 $ the logic's input port

* The operating point has a second solution with top and cref near 1.4 V and the input pair off.
.nodeset v(top)=0.85 v(xpre.cref)=0.85

.control
save v(vdd) v(top) v(outp) v(outn) v(decision)

* COUPLING AND TRIAL-PHASE GAIN
* A 1 mV step, read just before it and just before the latch edge.
tran 1n 485n
meas tran top0 find v(top) at=331.5n
meas tran top1 find v(top) at=457n
let output = v(outp) - v(outn)
meas tran out0 find output at=331.5n
meas tran out1 find output at=457n
let coupling = (top1 - top0)/1m
let trial_gain = abs((out1 - out0)/(top1 - top0))
set coupling = "$&coupling"
set trial_gain = "$&trial_gain"
if (top0 lt 0.5) | (top0 gt 1.2)
  echo "error: top starts at $&top0 V, outside the auto-zero state"
  quit 1
end

* WINDOW
* The decision is low above the trip and high below it. The first window is centred on the trip
* that the preamplifier's output before the step predicts, which leaves out the latch's own
* offset over the gain. Where that window holds no trip, the search falls back to +-12.8 mV at
* the bottom plate, and fails if that holds none either.
let predicted = out0/(trial_gain*coupling)
let low = predicted - 0.8m
let high = predicted + 0.8m
set low = "$&low"
set high = "$&high"
set halvings = 5
set wide = 0
repeat 2
  alterparam level = $high
  reset
  tran 1n 485n
  let decided = vecmax((v(decision) gt v(vdd)/2)*(time ge 470n))
  set above = "$&decided"
  alterparam level = $low
  reset
  tran 1n 485n
  let decided = vecmax((v(decision) gt v(vdd)/2)*(time ge 470n))
  set below = "$&decided"
  if ($above eq 0) & ($below eq 1)
    break
  end
  if $wide eq 1
    echo "error: no trip between -12.8 mV and +12.8 mV, decisions $above above and $below below"
    quit 1
  end
  set wide = 1
  set low = -12.8e-3
  set high = 12.8e-3
  set halvings = 9
end
echo "window from $low to $high, wide $wide"

* BISECTION
* The narrow window takes five halvings and the wide one nine, which both leave an interval of
* 0.05 mV, and the trip is taken at its middle.
set path = ( )
repeat $halvings
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam level = $middle
  reset
  tran 1n 485n
  let decided = vecmax((v(decision) gt v(vdd)/2)*(time ge 470n))
  if decided eq 1
    set low = $middle
  else
    set high = $middle
  end
  set path = ( $path $&decided )
end
echo "bisection decisions: $path"

let trip = ($low + $high)/2
let offset = $coupling*trip*1000
echo "offset_mv = $&offset"
echo "offset_gain = $trial_gain"
echo "offset_coupling = $coupling"
.endc
.end
