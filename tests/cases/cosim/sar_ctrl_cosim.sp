sar_ctrl co-simulation wrapper, port order through d_cosim

* DIGITAL INPUTS
* Rising clock edges at 100 ns + n * 125 ns. start is seen only at the edge of 225 ns,
* so cycle k of the conversion begins at 225 ns + k * 125 ns.
vclk clk_a 0 pulse(0 1.8 100n 100p 100p 62.4n 125n)
vrst rst_a 0 pwl(0 1.8 50n 1.8 50.1n 0)
vstart start_a 0 pwl(0 0 160n 0 160.1n 1.8 260n 1.8 260.1n 0)
* Low through the decision on bit 9 (taken at 850 ns) and high after it, so code = 0111111111.
vdecision decision_a 0 pwl(0 0 900n 0 900.1n 1.8)

.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=150p t_fall=150p)
ain [clk_a rst_a start_a decision_a] [clk rst start decision] to_digital

* CONTROLLER
acosim [clk rst start decision] [track az latch preset trial9 trial8 trial7 trial6 trial5 trial4 trial3 trial2 trial1 trial0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done] sar_ctrl_model
.model sar_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl_cosim.vvp"]

* OBSERVED OUTPUTS
aout [track az latch preset trial9 trial8 trial0 code9 code8 code0 done] [track_a az_a latch_a preset_a trial9_a trial8_a trial0_a code9_a code8_a code0_a done_a] to_analog

.control
save track_a az_a latch_a preset_a trial9_a trial8_a trial0_a code9_a code8_a code0_a done_a
tran 0.1n 2400n

* Expected times are the clock edges plus the default d_cosim output delay of 1 ns and
* about 0.15 ns of bridge delay and ramp. A measure that fails keeps its initial -1 and
* is counted as a failure.
let failures = 0
let lag = 1.15e-9

let expected = 100e-9
let track_rise = -1
meas tran track_rise when v(track_a)=0.9 rise=1
if abs(track_rise - expected - lag) > 0.3e-9
  let failures = failures + 1
  echo "FAIL track rise after reset"
end

let expected = 100e-9
let preset_rise = -1
meas tran preset_rise when v(preset_a)=0.9 rise=1
if abs(preset_rise - expected - lag) > 0.3e-9
  let failures = failures + 1
  echo "FAIL preset rise after reset"
end

let expected = 350e-9
let preset_fall = -1
meas tran preset_fall when v(preset_a)=0.9 fall=1
if abs(preset_fall - expected - lag) > 0.3e-9
  let failures = failures + 1
  echo "FAIL preset fall in cycle 1"
end

let expected = 600e-9
let az_fall = -1
meas tran az_fall when v(az_a)=0.9 fall=1
if abs(az_fall - expected - lag) > 0.3e-9
  let failures = failures + 1
  echo "FAIL az fall in cycle 3"
end

let expected = 662.5e-9
let track_fall = -1
meas tran track_fall when v(track_a)=0.9 fall=1
if abs(track_fall - expected - lag) > 0.3e-9
  let failures = failures + 1
  echo "FAIL track fall in cycle 3"
end

let expected = 600e-9
let trial9_rise = -1
meas tran trial9_rise when v(trial9_a)=0.9 rise=1
if abs(trial9_rise - expected - lag) > 0.3e-9
  let failures = failures + 1
  echo "FAIL trial9 rise with az fall in cycle 3"
end

let expected = 787.5e-9
let latch_rise = -1
meas tran latch_rise when v(latch_a)=0.9 rise=1
if abs(latch_rise - expected - lag) > 0.3e-9
  let failures = failures + 1
  echo "FAIL first latch evaluation"
end

let expected = 850e-9
let trial9_fall = -1
meas tran trial9_fall when v(trial9_a)=0.9 fall=1
if abs(trial9_fall - expected - lag) > 0.3e-9
  let failures = failures + 1
  echo "FAIL trial9 cleared by a low decision"
end

let expected = 850e-9
let trial8_rise = -1
meas tran trial8_rise when v(trial8_a)=0.9 rise=1
if abs(trial8_rise - expected - lag) > 0.3e-9
  let failures = failures + 1
  echo "FAIL trial8 rise in cycle 5"
end

let expected = 1850e-9
let trial0_rise = -1
meas tran trial0_rise when v(trial0_a)=0.9 rise=1
if abs(trial0_rise - expected - lag) > 0.3e-9
  let failures = failures + 1
  echo "FAIL trial0 rise in cycle 13"
end

let expected = 1912.5e-9
let latch_last = -1
meas tran latch_last when v(latch_a)=0.9 rise=10
if abs(latch_last - expected - lag) > 0.3e-9
  let failures = failures + 1
  echo "FAIL tenth latch evaluation"
end

let expected = 1975e-9
let code8_rise = -1
meas tran code8_rise when v(code8_a)=0.9 rise=1
if abs(code8_rise - expected - lag) > 0.3e-9
  let failures = failures + 1
  echo "FAIL code load in cycle 14"
end

let expected = 2100e-9
let done_rise = -1
meas tran done_rise when v(done_a)=0.9 rise=1
if abs(done_rise - expected - lag) > 0.3e-9
  let failures = failures + 1
  echo "FAIL done rise in cycle 15"
end

let expected = 1975e-9
let preset_return = -1
meas tran preset_return when v(preset_a)=0.9 rise=2
if abs(preset_return - expected - lag) > 0.3e-9
  let failures = failures + 1
  echo "FAIL preset rise with the last decision in cycle 14"
end

let expected = 2225e-9
let done_fall = -1
meas tran done_fall when v(done_a)=0.9 fall=1
if abs(done_fall - expected - lag) > 0.3e-9
  let failures = failures + 1
  echo "FAIL done fall after cycle 15"
end

* Final code 0111111111, and no eleventh evaluation once start is low
meas tran latch_peak max v(latch_a) from=1980n to=2400n
meas tran code9_level find v(code9_a) at=2350n
meas tran code0_level find v(code0_a) at=2350n
meas tran track_level find v(track_a) at=2350n
meas tran preset_level find v(preset_a) at=2350n
meas tran preset_dip min v(preset_a) from=1985n to=2400n
if latch_peak > 0.9
  let failures = failures + 1
  echo "FAIL latch evaluates while idle"
end
if code9_level > 0.9
  let failures = failures + 1
  echo "FAIL code9 high"
end
if code0_level < 0.9
  let failures = failures + 1
  echo "FAIL code0 low"
end
if track_level < 0.9
  let failures = failures + 1
  echo "FAIL not tracking while idle"
end
if preset_level < 0.9
  let failures = failures + 1
  echo "FAIL preset low while idle"
end
if preset_dip < 0.9
  let failures = failures + 1
  echo "FAIL preset falls after the conversion"
end

echo "cosim_failures = $&failures"
.endc
.end
