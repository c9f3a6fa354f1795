wakeup: conversions started 2 us after power-down, with vin moved across the range in power-down

.include converter.inc
.include ../cells/luzdriftsar.spice

* LEVELS
* code 100 and code 920 at their code centres; vin crosses the range while pd is high, both ways
.func level(code) {vrefn + (code + 0.5) * (vrefp - vrefn) / 1020}
vvin vin_ext 0 pwl(0 {level(100)} 7.5u {level(100)} 8.5u {level(920)} 16.5u {level(920)} 17.5u {level(100)})

* SEQUENCE
* awake conversions from 3.0625 us, power-down from 7.2 us to 10 us and from 16.2 us to 19 us,
* and the first conversion after each release 2.0625 us later, with one more behind it for the settled code
vpd pd_in 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 7.2u 0 7.2001u {vdd} 10u {vdd} 10.0001u 0
+ 16.2u 0 16.2001u {vdd} 19u {vdd} 19.0001u 0)
vstart start_in 0 pwl(0 0 3u 0 3.0001u {vdd} 6.5u {vdd} 6.5001u 0 12u 0 12.0001u {vdd} 15.5u {vdd} 15.5001u 0
+ 21u 0 21.0001u {vdd} 24.5u {vdd} 24.5001u 0)

.tran 5n 25.1u 0 5n
.save v(vin_ext) v(vdd) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)

.control
run
compose edges values 3.0625u 5.0625u 12.0625u 14.0625u 21.0625u 23.0625u
.endc
.include read_codes.inc
.control
let rising = abs(codes[2] - codes[3])
let falling = abs(codes[4] - codes[5])
let error_lsb = (rising + falling + abs(rising - falling)) / 2
echo "error_lsb = $&error_lsb"

* highest level on code and done through the first power-down, after the pull-downs took over
let pd_outputs_v = 0
foreach pin code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done
  meas tran pin_high max v($pin) from=7.5u to=10u
  let pd_outputs_v = (pd_outputs_v + pin_high + abs(pd_outputs_v - pin_high)) / 2
end
echo "pd_outputs_v = $&pd_outputs_v"
.endc
.end
