* satbias active supply current
.include ../circuits/satbias_analog.sp
.include lib/fixture.sp

.param vdd=3.3 vdd_logic=1.2
.option method=gear reltol=1e-4

vlogic vdd_logic 0 pwl(0 0 1u {vdd_logic})
vsupply vdd 0 pwl(0 0 1u 0 3u {vdd})
ven en_source 0 pwl(0 0 2u 0 2.001u {vdd_logic})
xbuf_en en en_source vdd_logic 0 sg13g2_buf_1
xpins code4 code3 code2 code1 code0 search cmp_clk vdd_logic 0 code_pins code=16

xdut vdd vdd_logic 0 en iref vtrim base_lna base_mixer base_lo base_pa
+ code4 code3 code2 code1 code0 search cmp_clk cmp_out satbias_analog
vtrim_source vtrim_pin 0 0.6
xtester iref vtrim vtrim_pin 0 tester
xloads base_lna base_mixer base_lo base_pa 0 four_loads

* Cap the step at 50 ns, because with larger steps a cold load npn13G2 stalls while vdd_logic
* ramps alone (slow process at 3.6 V)
.tran 10n 30u 0 50n uic
.save v(iref) i(vsupply)

.control
run
meas tran iref_v avg v(iref) from=25u to=30u
meas tran supply avg i(vsupply) from=25u to=30u
let iref_ua = iref_v / 30k * 1e6
print iref_ua
let idd_ma = abs(supply) * 1e3
print idd_ma
.endc
