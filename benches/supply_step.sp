* satbias load current across supply steps with en high
.include ../circuits/satbias_analog.sp
.include lib/fixture.sp

.param vdd_logic=1.2
.option warn=1
.option method=gear reltol=1e-4 trtol=1

* Power up to 3.0 V with en high, then step to 3.6 V and back, then dip to 2.6 V for 2 us and back
* The levels are the specification's supply range and the dip, so they are the same at every corner.
vlogic vdd_logic 0 pwl(0 0 1u {vdd_logic})
vsupply vdd 0 pwl(0 0 1u 0 3u 3.0
+ 12u 3.0 12.1u 3.6 15.1u 3.6 15.2u 3.0
+ 18.2u 3.0 18.3u 2.6 20.3u 2.6 20.4u 3.0)
xbuf_en en vdd_logic vdd_logic 0 sg13g2_buf_1
xpins code4 code3 code2 code1 code0 search cmp_clk vdd_logic 0 code_pins code=16

xdut vdd vdd_logic 0 en iref vtrim base_lna base_mixer base_lo base_pa
+ code4 code3 code2 code1 code0 search cmp_clk cmp_out satbias_analog
vtrim_source vtrim_pin 0 0.6
xtester iref vtrim vtrim_pin 0 tester
xloads base_lna base_mixer base_lo base_pa 0 four_loads

* Keep the record from 11 us, so the power-up ramp is not taken for an edge
.tran 2n 23.4u 11u 10n uic
.save v(vdd) v(xdut.ready) i(v.xloads.vc_lna) i(v.xloads.vc_mixer) i(v.xloads.vc_lo) i(v.xloads.vc_pa)

.control
run

* Measure how far core-ready drops below vdd through both cases
let ready_gap = v(vdd) - v(xdut.ready)
meas tran ready_gap_max max ready_gap from=11u to=23.4u
let ready_drop_mv = ready_gap_max * 1000
print ready_drop_mv

* Write the record for tools/supply.py
let iload_lna = i(v.xloads.vc_lna)
let iload_mixer = i(v.xloads.vc_mixer)
let iload_lo = i(v.xloads.vc_lo)
let iload_pa = i(v.xloads.vc_pa)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata steps.txt vdd iload_lna iload_mixer iload_lo iload_pa
.endc
