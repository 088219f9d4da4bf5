* satbias loss of vdd_logic while enabled
.include ../circuits/satbias_analog.sp
.include lib/fixture.sp

.param vdd=3.3 vdd_logic=1.2
.option method=gear reltol=1e-4 trtol=1 warn=1

* Enabled at 4 us, vdd_logic falls to 0 at 20 us and stays there
vlogic vdd_logic 0 pwl(0 0 1u {vdd_logic} 20u {vdd_logic} 21u 0)
vsupply vdd 0 pwl(0 0 1u 0 3u {vdd})
ven en_source 0 pwl(0 0 4u 0 4.001u {vdd_logic})
xbuf_en en en_source vdd_logic 0 sg13g2_buf_1
xpins code4 code3 code2 code1 code0 search cmp_clk vdd_logic 0 code_pins code=16

* Meter the macro's own vdd_logic pin
vmeter vdd_logic vdd_logic_pin 0
xdut vdd vdd_logic_pin 0 en iref vtrim base_lna base_mixer base_lo base_pa
+ code4 code3 code2 code1 code0 search cmp_clk cmp_out satbias_analog
vtrim_source vtrim_pin 0 0.6
xtester iref vtrim vtrim_pin 0 tester
xloads base_lna base_mixer base_lo base_pa 0 four_loads

.tran 10n 60u 0 200n uic
.save v(iref) v(base_lna) v(base_mixer) v(base_lo) v(base_pa) i(vsupply) i(vmeter)
+ i(v.xloads.vc_lna) i(v.xloads.vc_mixer) i(v.xloads.vc_lo) i(v.xloads.vc_pa)

.control
run

* Enabled state, then the tail after the loss
meas tran iref_v avg v(iref) from=18u to=20u
meas tran supply avg i(vsupply) from=50u to=60u
meas tran logic_pin avg i(vmeter) from=50u to=60u
let iref_ua = iref_v / 30k * 1e6
print iref_ua
let idd_ua = abs(supply) * 1e6
print idd_ua
let ilogic_ua = abs(logic_pin) * 1e6
print ilogic_ua
foreach channel lna mixer lo pa
  meas tran base max v(base_$channel) from=50u to=60u
  meas tran load avg i(v.xloads.vc_$channel) from=50u to=60u
  let base_mv = base * 1000
  print base_mv
  let iload_ua = abs(load) * 1e6
  print iload_ua
end
.endc
