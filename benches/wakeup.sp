wakeup: conversions started 2 us after power-down, with vin moved across the range in power-down

.include converter.inc
.include ../cells/luzdriftsar.spice

* LEVELS
* code 100 and code 920 at their code centres; vin crosses the range while pd is high, both ways
.func level(code) {vrefn + (code + 0.5) * (vrefp - vrefn) / 1020}
vvin vin_ext 0 pwl(0 {level(100)} 5.5u {level(100)} 6.5u {level(920)} 14.5u {level(920)} 15.5u {level(100)})

* SEQUENCE
* an awake conversion at 3.0625 us, power-down from 5.2 us to 8 us and from 14.2 us to 17 us,
* and the first conversion after each release 2.0625 us later, with one more behind it for the settled code
vpd pd_in 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 5.2u 0 5.2001u {vdd} 8u {vdd} 8.0001u 0
+ 14.2u 0 14.2001u {vdd} 17u {vdd} 17.0001u 0)
vstart start_in 0 pwl(0 0 3u 0 3.0001u {vdd} 4.5u {vdd} 4.5001u 0 10u 0 10.0001u {vdd} 13.5u {vdd} 13.5001u 0
+ 19u 0 19.0001u {vdd} 22.5u {vdd} 22.5001u 0)

* KLU takes a fifth less CPU than the default solver here
.option klu
.tran 5n 23.1u 0 5n
.save v(vin_ext) v(vdd) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
.save i(vvdd) v(pd_in)

.control
run
* supply current and pd for the datasheet's plot
let supply_current = -i(vvdd)
wrdata supply.txt supply_current v(pd_in)
compose edges values 3.0625u 10.0625u 12.0625u 19.0625u 21.0625u
.endc
.include read_codes.inc
.control
let rising = abs(codes[1] - codes[2])
let falling = abs(codes[3] - codes[4])
let error_lsb = (rising + falling + abs(rising - falling)) / 2
echo "error_lsb = $&error_lsb"

* highest level on code and done through the first power-down, after the pull-downs took over
let pd_outputs_v = 0
foreach pin code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done
  meas tran pin_high max v($pin) from=5.5u to=8u
  let pd_outputs_v = (pd_outputs_v + pin_high + abs(pd_outputs_v - pin_high)) / 2
end
echo "pd_outputs_v = $&pd_outputs_v"
.endc
.end
