* satbias wake-up from power-down with the code on pins
.include ../circuits/satbias_analog.sp
.include lib/fixture.sp

.param vdd=3.3 vdd_logic=1.2
.option warn=1
.option method=gear reltol=1e-4

* Supplies up, enable at 10 us
vlogic vdd_logic 0 pwl(0 0 1u {vdd_logic})
vsupply vdd 0 pwl(0 0 1u 0 3u {vdd})
ven en_source 0 pwl(0 0 10u 0 10.001u {vdd_logic})
xbuf_en en en_source vdd_logic 0 sg13g2_buf_1
xpins code4 code3 code2 code1 code0 search cmp_clk vdd_logic 0 code_pins code=16

xdut vdd vdd_logic 0 en iref vtrim base_lna base_mixer base_lo base_pa
+ code4 code3 code2 code1 code0 search cmp_clk cmp_out satbias_analog
vtrim_source vtrim_pin 0 0.6
xtester iref vtrim vtrim_pin 0 tester
xloads base_lna base_mixer base_lo base_pa 0 four_loads

.tran 2n 20u 0 5n uic
.save v(en) v(iref) i(v.xloads.vc_lna) i(v.xloads.vc_mixer) i(v.xloads.vc_lo) i(v.xloads.vc_pa)

.control
run
meas tran iref_v avg v(iref) from=19u to=20u
let iref_ua = iref_v / 30k * 1e6
print iref_ua
let iload_lna = i(v.xloads.vc_lna)
let iload_mixer = i(v.xloads.vc_mixer)
let iload_lo = i(v.xloads.vc_lo)
let iload_pa = i(v.xloads.vc_pa)
let en = v(en)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wakeup.txt en iload_lna iload_mixer iload_lo iload_pa
.endc
