levels: low and high levels alternating, converted back to back

.include converter.inc
.include ../cells/luzdriftsar.spice

* LEVELS
* code centres, so that an ideal converter is exact; vin changes as done rises
.func level(code) {vrefn + (code + 0.5) * (vrefp - vrefn) / 1020}
vvin vin_ext 0 pwl(0 {level(12)} 4.9375u {level(12)} 4.9425u {level(1008)} 6.9375u {level(1008)}
+ 6.9425u {level(140)} 8.9375u {level(140)} 8.9425u {level(880)} 10.9375u {level(880)}
+ 10.9425u {level(330)} 12.9375u {level(330)} 12.9425u {level(690)} 14.9375u {level(690)}
+ 14.9425u {level(505)} 16.9375u {level(505)} 16.9425u {level(518)})

* SEQUENCE
* pd released at 100 ns, start high from 3 us, so cycle 0 of the first conversion starts at 3.0625 us
vpd pd_in 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vstart start_in 0 pwl(0 0 3u 0 3.0001u {vdd})

.tran 5n 19.1125u 0 5n
.save v(vin_ext) v(vdd) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
run
let conversions = 8
let edges = 3.0625u + 2u * vector(conversions)
.endc
.include read_codes.inc
.end
