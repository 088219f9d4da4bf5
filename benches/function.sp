* satbias function after power-up and trim search
.include ../circuits/satbias_analog.sp
.include lib/fixture.sp
.include lib/logic_cosim.sp

.param vdd=3.3 vdd_logic=1.2 tester_r=30k tester_c=5p
* ngspice holds trtol at 1 in a deck with XSPICE devices unless xtrtol is set
.option method=gear reltol=1e-4 xtrtol=7

* Supplies ramp, logic first
vlogic vdd_logic 0 pwl(0 0 1u {vdd_logic})
vsupply vdd 0 pwl(0 0 2u 0 5u {vdd})

* Pin sources with 1 ns edges
* The tester clock gives only the 24 cycles from the start's synchroniser to trim_done, because every edge
* costs the run tens of time steps. It drives the logic's input bridge without a kit buffer, because trim_clk
* reaches nothing else and the buffer's switching cost about 33 steps at each edge.
vclk trim_clk 0 pulse(0 {vdd_logic} 13u 1n 1n 499n 1u 24)
vrst rst_source 0 pwl(0 0 6u 0 6.001u {vdd_logic})
ven en_source 0 pwl(0 0 6u 0 6.001u {vdd_logic})
vstart start_source 0 pwl(0 0 12u 0 12.001u {vdd_logic} 14u {vdd_logic} 14.001u 0)
vlow low 0 0

* Pin drivers on vdd_logic
xbuf_rst rst_n rst_source vdd_logic 0 sg13g2_buf_1
xbuf_en en en_source vdd_logic 0 sg13g2_buf_1
xbuf_start trim_start start_source vdd_logic 0 sg13g2_buf_1
xbuf_load code_load low vdd_logic 0 sg13g2_buf_1

xlogic trim_clk rst_n trim_start code_load low low low low low cmp_out low low low low low
+ code4 code3 code2 code1 code0 search cmp_clk trim_done trim_error logic_cosim

xdut vdd vdd_logic 0 en iref vtrim base_lna base_mixer base_lo base_pa
+ code4 code3 code2 code1 code0 search cmp_clk cmp_out satbias_analog
vtrim_source vtrim_pin 0 0.6
xtester iref vtrim vtrim_pin 0 tester r={tester_r} c={tester_c}
xloads base_lna base_mixer base_lo base_pa 0 four_loads

.tran 10n 46u 0 100n uic
.save v(iref) v(code4) v(code3) v(code2) v(code1) v(code0) v(trim_done) v(trim_error) v(search)
+ i(vsupply) i(v.xloads.vc_lna) i(v.xloads.vc_mixer) i(v.xloads.vc_lo) i(v.xloads.vc_pa)

.control
run
* Load currents once the search is done
meas tran lna avg i(v.xloads.vc_lna) from=44u to=46u
meas tran mixer avg i(v.xloads.vc_mixer) from=44u to=46u
meas tran lo avg i(v.xloads.vc_lo) from=44u to=46u
meas tran pa avg i(v.xloads.vc_pa) from=44u to=46u
meas tran iref_v avg v(iref) from=44u to=46u
meas tran done find v(trim_done) at=45u
meas tran error find v(trim_error) at=45u
meas tran bit4 find v(code4) at=45u
meas tran bit3 find v(code3) at=45u
meas tran bit2 find v(code2) at=45u
meas tran bit1 find v(code1) at=45u
meas tran bit0 find v(code0) at=45u
let iload_ma = abs(lna) * 1000
print iload_ma
let iload_ma = abs(mixer) * 1000
print iload_ma
let iload_ma = abs(lo) * 1000
print iload_ma
let iload_ma = abs(pa) * 1000
print iload_ma
let iref_ua = iref_v / 30k * 1e6
print iref_ua
let code = 16 * (bit4 gt 0.5) + 8 * (bit3 gt 0.5) + 4 * (bit2 gt 0.5) + 2 * (bit1 gt 0.5) + (bit0 gt 0.5)
print code
let trim_done = done gt 0.5
let trim_error = error gt 0.5
print trim_done trim_error
.endc
