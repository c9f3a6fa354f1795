top-plate restore in track after steps of vin

.include comparator_fixture.inc

* CONTROLS
* Released from reset at 0.2 us into track with az closed; vin steps by +0.98 V at 2 us
* and by -0.98 V at 3 us, as done would allow between conversions.
vaz az_src 0 {vdd}
vrst rst_src 0 pwl(0 {vdd} 0.2u {vdd} 0.2001u 0)
vtrack track_src 0 {vdd}
vtrial trial_src 0 0
vlatch latch_src 0 0
vpreset preset_src 0 0 $ preset low, as in cycles 1 to 14
XBP preset_src vss vss vdd vdd preset sky130_fd_sc_hd__buf_2
XBA az_src vss vss vdd vdd az sky130_fd_sc_hd__buf_2
XBR rst_src vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
XBT track_src vss vss vdd vdd track sky130_fd_sc_hd__buf_2
XBD trial_src vss vss vdd vdd trial sky130_fd_sc_hd__buf_2
XBL latch_src vss vss vdd vdd latch sky130_fd_sc_hd__buf_2

* DAC IN TRACK
vinput vin_src 0 pwl(0 0.41 2u 0.41 2.005u 1.39 3u 1.39 3.005u 0.41)
rinput vin_src vin 2k
XDAC top sub b7 b6 b5 b4 b3 b2 b1 b0 s1 s0 st vss dac_array
XSW vdd vss vrefp vrefn vin track rst trial trial trial trial trial trial trial trial trial trial
+ b7 b6 b5 b4 b3 b2 b1 b0 s1 s0 st sub dac_switches

* COMPARATOR
XPRE vdd vss vrefn top outp outn az rst ibias preset preamp
XLAT vdd vss outp outn latch rst decision latch
cdecision decision 0 10f

.tran 5n 4u 0 5n
.save v(top) v(xpre.cref) v(outp) v(outn)

* Settled differences before each step, and the error 400 ns after each step
.meas tran settled_up find par('v(top) - v(xpre.cref)') at=1.99u
.meas tran settled_down find par('v(top) - v(xpre.cref)') at=2.99u
.meas tran settled_final find par('v(top) - v(xpre.cref)') at=3.99u
.meas tran after_up find par('v(top) - v(xpre.cref)') at=2.4u
.meas tran after_down find par('v(top) - v(xpre.cref)') at=3.4u
.meas tran top_level find v(top) at=1.99u
.meas tran error_up_mv param='abs(after_up - settled_down) * 1000'
.meas tran error_down_mv param='abs(after_down - settled_final) * 1000'
.end
