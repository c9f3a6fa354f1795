sampling switches: gate resistance in track, vin current in the trials and in power-down

.include comparator_fixture.inc

* CONTROLS
vrst rst_src 0 0
vtrack track_src 0 {vdd}
vtrial trial_src 0 0
XBR rst_src vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
XBT track_src vss vss vdd vdd track sky130_fd_sc_hd__buf_2
XBD trial_src vss vss vdd vdd trial sky130_fd_sc_hd__buf_2

* SWITCHES
* vin is swept straight at the switch row. In track a test current of 1 uA into each main plate,
* then -1 uA, gives the gate's resistance at that level from the plate's two voltages.
vsweep vin 0 dc 0.9
XSW vdd vss vrefp vrefn vin track rst trial trial trial trial trial trial trial trial trial trial
+ b7 b6 b5 b4 b3 b2 b1 b0 s1 s0 st sub dac_switches
XDAC top sub b7 b6 b5 b4 b3 b2 b1 b0 s1 s0 st vss dac_array
rtop top vss 1g $ no DC path of its own
rsub sub vss 1g $ floats in the trials
iprobe7 0 b7 dc 1u
iprobe6 0 b6 dc 1u
iprobe5 0 b5 dc 1u
iprobe4 0 b4 dc 1u
iprobe3 0 b3 dc 1u
iprobe2 0 b2 dc 1u
iprobe1 0 b1 dc 1u
iprobe0 0 b0 dc 1u

* the plates' drops under the test current are millivolts
.csparam lsb = {(vrefp - vrefn) / 1020}
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
* GATE RESISTANCE
* both signs, so that the off reference switches' leakage drops out
dc vsweep 0.39 1.41 0.02
foreach bit 7 6 5 4 3 2 1 0
  alter iprobe$bit dc = -1u
end
dc vsweep 0.39 1.41 0.02
let level = dc2.v(vin)
let r7 = (dc1.v(b7) - dc2.v(b7)) / 2u
let r6 = (dc1.v(b6) - dc2.v(b6)) / 2u
let r5 = (dc1.v(b5) - dc2.v(b5)) / 2u
let r4 = (dc1.v(b4) - dc2.v(b4)) / 2u
let r3 = (dc1.v(b3) - dc2.v(b3)) / 2u
let r2 = (dc1.v(b2) - dc2.v(b2)) / 2u
let r1 = (dc1.v(b1) - dc2.v(b1)) / 2u
let r0 = (dc1.v(b0) - dc2.v(b0)) / 2u
set wr_singlescale
set wr_vecnames
wrdata gate_resistance.txt level r7 r6 r5 r4 r3 r2 r1 r0
foreach bit 7 6 5 4 3 2 1 0
  let values = r$bit
  let rmax = 0
  let where = 0
  let index = 0
  while index < length(level)
    if values[index] > rmax
      let rmax = values[index]
      let where = level[index]
    end
    let index = index + 1
  end
  echo "r_b{$bit}_max_ohm = $&rmax"
  echo "r_b{$bit}_max_at_v = $&where"
end

* Each plate's time constant against its own units, largest over the bits and the range
let tau = 0
let units = 128
foreach bit 7 6 5 4 3 2 1 0
  let bit_tau = maximum(r$bit) * units * 20f
  if bit_tau > tau
    let tau = bit_tau
  end
  let units = units / 2
end
let tau = tau * 1e9
echo "tau_max_ns = $&tau"

* HOLD LEAKAGE
* vin's current in the trials through the off gates, every plate on vrefp and then on vrefn
foreach bit 7 6 5 4 3 2 1 0
  alter iprobe$bit dc = 0
end
alter vtrack dc = 0
alter vtrial dc = $&vdd
dc vsweep 0.39 1.41 0.02
let leak_high = abs(i(vsweep))
alter vtrial dc = 0
dc vsweep 0.39 1.41 0.02
let leak_low = abs(i(vsweep))
let leak = maximum(dc3.leak_high)
let leak_low_max = maximum(leak_low)
if leak_low_max > leak
  let leak = leak_low_max
end
let leak = leak * 1e9
echo "leak_na = $&leak"

* INPUT CURRENT IN POWER-DOWN
* rst high clamps every plate on vrefn and holds the gates off; the current into the vin pin at
* both ends of the range is what the memory's read buffer must supply
alter vrst dc = $&vdd
dc vsweep 0.39 1.41 1.02
let pd_in = -i(vsweep) * 1e9
let pd_low = pd_in[0]
let pd_high = pd_in[1]
echo "vin_pd_low_na = $&pd_low"
echo "vin_pd_high_na = $&pd_high"
.endc
.end
