drawn DAC array: sub-DAC step, gain and bit weights from the extracted array

* Five copies of the array at 10 kHz, where the switches' resistance no longer matters. Two copies
* drive top or sub through 1 kohm, which gives the whole capacitance of the node from the phase of
* its voltage, and sense the current into each other line through 1 ohm. Three copies drive b0, s1
* or s0 alone and read top, which gives the step at every fourth code with the sub-DAC loaded as in
* a conversion. Idle lines sit on the references, which are ground here, and so does vss.

* CAPACITANCE AT TOP
vtop_t drive_t 0 dc 0 ac 1
rtop_t drive_t top_t 1k $ switch and reference
xtop top_t sub_t b7_t b6_t b5_t b4_t b3_t b2_t b1_t b0_t s1_t s0_t st_t 0 dac_array
rsub_t sub_t 0 1 $ current sense
rb7_t b7_t 0 1 $ current sense
rb6_t b6_t 0 1 $ current sense
rb5_t b5_t 0 1 $ current sense
rb4_t b4_t 0 1 $ current sense
rb3_t b3_t 0 1 $ current sense
rb2_t b2_t 0 1 $ current sense
rb1_t b1_t 0 1 $ current sense
rb0_t b0_t 0 1 $ current sense
rs1_t s1_t 0 1 $ current sense
rs0_t s0_t 0 1 $ current sense
rst_t st_t 0 1 $ current sense

* CAPACITANCE AT SUB
vsub_s drive_s 0 dc 0 ac 1
rsub_s drive_s sub_s 1k $ switch and reference
xsub top_s sub_s bits_s bits_s bits_s bits_s bits_s bits_s bits_s bits_s s1_s s0_s st_s 0 dac_array
rtop_s top_s 0 1 $ current sense
rbits_s bits_s 0 1 $ current sense
rs1_s s1_s 0 1 $ current sense
rs0_s s0_s 0 1 $ current sense
rst_s st_s 0 1 $ current sense

* STEPS AT TOP
* a copy per driven line, top and sub left floating as in a trial
vb0_v drive_b0 0 dc 0 ac 1
rb0_v drive_b0 b0_v 1k $ switch and reference
xb0 top_b0 sub_b0 0 0 0 0 0 0 0 b0_v 0 0 0 0 dac_array
vs1_v drive_s1 0 dc 0 ac 1
rs1_v drive_s1 s1_v 1k $ switch and reference
xs1 top_s1 sub_s1 0 0 0 0 0 0 0 0 s1_v 0 0 0 dac_array
vs0_v drive_s0 0 dc 0 ac 1
rs0_v drive_s0 s0_v 1k $ switch and reference
xs0 top_s0 sub_s0 0 0 0 0 0 0 0 0 0 s0_v 0 0 dac_array

* top and sub have no DC path of their own
.option rshunt=1e12
.ac lin 3 5k 15k
.save v(top_t) v(sub_t) v(b7_t) v(b6_t) v(b5_t) v(b4_t) v(b3_t) v(b2_t) v(b1_t) v(b0_t) v(s1_t) v(s0_t) v(st_t)
.save v(top_s) v(sub_s) v(bits_s) v(s1_s) v(s0_s) v(st_s) v(top_b0) v(top_s1) v(top_s0)

* CAPACITANCES IN FF
* current through 1 ohm over 2 pi f; a driven node's whole capacitance from its lag behind 1 kohm
.param fscale = '1e15 / (2 * 3.141592653589793 * 10e3)'
.meas ac lag_top find vi(top_t) at=10e3
.meas ac lag_sub find vi(sub_s) at=10e3
.meas ac i_top_sub find vm(sub_t) at=10e3
.meas ac i_top_b7 find vm(b7_t) at=10e3
.meas ac i_top_b6 find vm(b6_t) at=10e3
.meas ac i_top_b5 find vm(b5_t) at=10e3
.meas ac i_top_b4 find vm(b4_t) at=10e3
.meas ac i_top_b3 find vm(b3_t) at=10e3
.meas ac i_top_b2 find vm(b2_t) at=10e3
.meas ac i_top_b1 find vm(b1_t) at=10e3
.meas ac i_top_b0 find vm(b0_t) at=10e3
.meas ac i_top_s1 find vm(s1_t) at=10e3
.meas ac i_top_s0 find vm(s0_t) at=10e3
.meas ac i_top_st find vm(st_t) at=10e3
.meas ac i_sub_top find vm(top_s) at=10e3
.meas ac i_sub_bits find vm(bits_s) at=10e3
.meas ac i_sub_s1 find vm(s1_s) at=10e3
.meas ac i_sub_s0 find vm(s0_s) at=10e3
.meas ac i_sub_st find vm(st_s) at=10e3

* The parasitic of top is all that does not move with a main bit line or with sub, and that of sub
* all that moves with neither a sub-DAC line nor top.
.meas ac c_main param='(i_top_b7 + i_top_b6 + i_top_b5 + i_top_b4 + i_top_b3 + i_top_b2 + i_top_b1 + i_top_b0) * fscale'
.meas ac unit_ff param='c_main / 255'
.meas ac top_total_ff param='-lag_top * fscale / 1k'
.meas ac top_parasitic_ff param='top_total_ff - c_main - i_top_sub * fscale'
.meas ac gain_error_pct param='100 * top_parasitic_ff / top_total_ff'
.meas ac sub_total_ff param='-lag_sub * fscale / 1k'
.meas ac sub_parasitic_ff param='sub_total_ff - (i_sub_top + i_sub_s1 + i_sub_s0 + i_sub_st) * fscale'
.meas ac sub_to_top_ff param='i_sub_top * fscale'
* weights against the mean main unit
.meas ac weight_error_b7_pct param='100 * (i_top_b7 * fscale / (128 * unit_ff) - 1)'
.meas ac weight_error_b6_pct param='100 * (i_top_b6 * fscale / (64 * unit_ff) - 1)'
.meas ac weight_error_b5_pct param='100 * (i_top_b5 * fscale / (32 * unit_ff) - 1)'
.meas ac weight_error_b4_pct param='100 * (i_top_b4 * fscale / (16 * unit_ff) - 1)'
.meas ac weight_error_b3_pct param='100 * (i_top_b3 * fscale / (8 * unit_ff) - 1)'
.meas ac weight_error_b2_pct param='100 * (i_top_b2 * fscale / (4 * unit_ff) - 1)'
.meas ac weight_error_b1_pct param='100 * (i_top_b1 * fscale / (2 * unit_ff) - 1)'
.meas ac weight_error_b0_pct param='100 * (i_top_b0 * fscale / unit_ff - 1)'

* STEP AT EVERY FOURTH CODE
* code 3 to 4: b0 rises while s1 and s0 fall, against a quarter of b0's step
.meas ac v_b0 find vr(top_b0) at=10e3
.meas ac v_s1 find vr(top_s1) at=10e3
.meas ac v_s0 find vr(top_s0) at=10e3
.meas ac weight_error_s1_pct param='100 * (2 * v_s1 / v_b0 - 1)'
.meas ac weight_error_s0_pct param='100 * (4 * v_s0 / v_b0 - 1)'
.meas ac step_error_lsb param='abs((v_b0 - v_s1 - v_s0) / (v_b0 / 4) - 1)'

* STEP AT MID-SCALE
* code 511 to 512: b7 against b6 to b0 and three sub-DAC steps, from the capacitances above,
* against a quarter of b0 as the step above
.meas ac msb_over_rest param='i_top_b7 - i_top_b6 - i_top_b5 - i_top_b4 - i_top_b3 - i_top_b2 - i_top_b1 - i_top_b0'
.meas ac sub_three param='(v_s1 + v_s0) / v_b0 * i_top_b0'
.meas ac msb_step_error_lsb param='abs((msb_over_rest - sub_three) / (i_top_b0 / 4) - 1)'
.end
