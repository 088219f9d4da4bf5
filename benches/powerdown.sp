* satbias power-down from an enabled start
.include ../circuits/satbias_analog.sp
.include lib/fixture.sp

.param vdd=3.3 vdd_logic=1.2
.option warn=1
.option method=gear reltol=1e-4
* Hold the truncation error tight, because with the extracted bandgap the slow corner stopped with timestep
* too small in a load npn13G2 at 1.68 us, on the supply ramp from zero.
.option trtol=1

* Enabled at 2 us, power-down at 20 us
vlogic vdd_logic 0 pwl(0 0 1u {vdd_logic})
vsupply vdd 0 pwl(0 0 1u 0 3u {vdd})
ven en_source 0 pwl(0 0 2u 0 2.001u {vdd_logic} 20u {vdd_logic} 20.001u 0)
xbuf_en en en_source vdd_logic 0 sg13g2_buf_1
xpins code4 code3 code2 code1 code0 search cmp_clk vdd_logic 0 code_pins code=16

xdut vdd vdd_logic 0 en iref vtrim base_lna base_mixer base_lo base_pa
+ code4 code3 code2 code1 code0 search cmp_clk cmp_out satbias_analog
vtrim_source vtrim_pin 0 0.6
xtester iref vtrim vtrim_pin 0 tester
xloads base_lna base_mixer base_lo base_pa 0 four_loads

* Cap the step at 50 ns, because with larger steps a cold load npn13G2 stalls while vdd_logic
* ramps alone (slow process at 3.6 V)
.tran 10n 80u 0 50n uic
.save v(iref) v(base_lna) v(base_mixer) v(base_lo) v(base_pa) i(vsupply)
+ i(v.xloads.vc_lna) i(v.xloads.vc_mixer) i(v.xloads.vc_lo) i(v.xloads.vc_pa)


.control
run
* Enabled state, then the tail of power-down
meas tran iref_v avg v(iref) from=18u to=20u
meas tran supply avg i(vsupply) from=60u to=80u
meas tran lna max v(base_lna) from=70u to=80u
meas tran mixer max v(base_mixer) from=70u to=80u
meas tran lo max v(base_lo) from=70u to=80u
meas tran pa max v(base_pa) from=70u to=80u
meas tran load_lna avg i(v.xloads.vc_lna) from=70u to=80u
meas tran load_mixer avg i(v.xloads.vc_mixer) from=70u to=80u
meas tran load_lo avg i(v.xloads.vc_lo) from=70u to=80u
meas tran load_pa avg i(v.xloads.vc_pa) from=70u to=80u
let iref_ua = iref_v / 30k * 1e6
print iref_ua
let idd_ua = abs(supply) * 1e6
print idd_ua
let base_mv = lna * 1000
print base_mv
let base_mv = mixer * 1000
print base_mv
let base_mv = lo * 1000
print base_mv
let base_mv = pa * 1000
print base_mv
let iload_ua = abs(load_lna) * 1e6
print iload_ua
let iload_ua = abs(load_mixer) * 1e6
print iload_ua
let iload_ua = abs(load_lo) * 1e6
print iload_ua
let iload_ua = abs(load_pa) * 1e6
print iload_ua
.endc
