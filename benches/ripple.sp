* satbias load current under supply ripple
.include ../circuits/satbias_analog.sp
.include lib/fixture.sp

.param vdd=3.3 vdd_logic=1.2 ripple_freq=1e6
.param settle=10u
.csparam ripple_freq={ripple_freq}
.csparam settle={settle}
.option method=gear reltol=1e-4 trtol=1

* Supplies up and enabled, then 100 mV peak to peak on vdd
vlogic vdd_logic 0 pwl(0 0 1u {vdd_logic})
vsupply vdd_dc 0 pwl(0 0 1u 0 3u {vdd})
vripple vdd vdd_dc sin(0 0.05 {ripple_freq} {settle})
ven en_source 0 pwl(0 0 4u 0 4.001u {vdd_logic})
xbuf_en en en_source vdd_logic 0 sg13g2_buf_1
xpins code4 code3 code2 code1 code0 search cmp_clk vdd_logic 0 code_pins code=16

xdut vdd vdd_logic 0 en iref vtrim base_lna base_mixer base_lo base_pa
+ code4 code3 code2 code1 code0 search cmp_clk cmp_out satbias_analog
vtrim_source vtrim_pin 0 0.6
xtester iref vtrim vtrim_pin 0 tester
xloads base_lna base_mixer base_lo base_pa 0 four_loads

.control
save i(v.xloads.vc_lna) i(v.xloads.vc_mixer) i(v.xloads.vc_lo) i(v.xloads.vc_pa)

* Step at 1/40 of a period, two periods after the settled start
let period = 1 / ripple_freq
let stop_time = settle + 2 * period
let step = period / 40
if step gt 250n
  let step = 250n
end
tran 2n $&stop_time 0 $&step uic

* Judge the second period
let window_start = stop_time - period
foreach channel lna mixer lo pa
  meas tran high max i(v.xloads.vc_$channel) from=$&window_start to=$&stop_time
  meas tran low min i(v.xloads.vc_$channel) from=$&window_start to=$&stop_time
  meas tran mean avg i(v.xloads.vc_$channel) from=$&window_start to=$&stop_time
  let ripple_pct = (high - low) / abs(mean) * 100
  print ripple_pct
end
.endc
