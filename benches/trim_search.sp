* satbias trim search against a code sweep
.include ../circuits/satbias_analog.sp
.include lib/fixture.sp
.include lib/logic_cosim.sp

.param vdd=3.3 vdd_logic=1.2
* ngspice holds trtol at 1 in a deck with XSPICE devices unless xtrtol is set
.option method=gear reltol=1e-4 xtrtol=7

vlogic vdd_logic 0 pwl(0 0 1u {vdd_logic})
vsupply vdd 0 pwl(0 0 2u 0 5u {vdd})

* Search from 12 us, code 0 loaded at 41 us, sweep from 46 us
* The tester clock stops after the load, because every edge costs the run tens of time steps. It drives the
* logic's input bridge without a kit buffer, because trim_clk reaches nothing else.
vclk trim_clk 0 pulse(0 {vdd_logic} 13u 1n 1n 499n 1u 33)
vrst rst_source 0 pwl(0 0 6u 0 6.001u {vdd_logic})
ven en_source 0 pwl(0 0 6u 0 6.001u {vdd_logic})
vstart start_source 0 pwl(0 0 12u 0 12.001u {vdd_logic} 14u {vdd_logic} 14.001u 0)
vload load_source 0 pwl(0 0 41u 0 41.001u {vdd_logic} 45u {vdd_logic} 45.001u 0)
vlow low 0 0

* Sweep steps of 1.5 us as a binary count on the forced bits
vf0 f0 0 pulse(0 {vdd_logic} 47.5u 1n 1n 1.499u 3u)
vf1 f1 0 pulse(0 {vdd_logic} 49u 1n 1n 2.999u 6u)
vf2 f2 0 pulse(0 {vdd_logic} 52u 1n 1n 5.999u 12u)
vf3 f3 0 pulse(0 {vdd_logic} 58u 1n 1n 11.999u 24u)
vf4 f4 0 pulse(0 {vdd_logic} 70u 1n 1n 23.999u 48u)

xbuf_rst rst_n rst_source vdd_logic 0 sg13g2_buf_1
xbuf_en en en_source vdd_logic 0 sg13g2_buf_1
xbuf_start trim_start start_source vdd_logic 0 sg13g2_buf_1
xbuf_load code_load load_source vdd_logic 0 sg13g2_buf_1

xlogic trim_clk rst_n trim_start code_load low low low low low cmp_out f4 f3 f2 f1 f0
+ code4 code3 code2 code1 code0 search cmp_clk trim_done trim_error logic_cosim

xdut vdd vdd_logic 0 en iref vtrim base_lna base_mixer base_lo base_pa
+ code4 code3 code2 code1 code0 search cmp_clk cmp_out satbias_analog
vtrim_source vtrim_pin 0 0.6
xtester iref vtrim vtrim_pin 0 tester
xloads base_lna base_mixer base_lo base_pa 0 four_loads

.tran 10n 94u 0 100n uic
.save v(iref) v(vtrim) v(code4) v(code3) v(code2) v(code1) v(code0) v(trim_done)

.control
run
meas tran bit4 find v(code4) at=40u
meas tran bit3 find v(code3) at=40u
meas tran bit2 find v(code2) at=40u
meas tran bit1 find v(code1) at=40u
meas tran bit0 find v(code0) at=40u
meas tran done find v(trim_done) at=40u
meas tran vtarget find v(vtrim) at=45u
let found_code = 16 * (bit4 gt 0.5) + 8 * (bit3 gt 0.5) + 4 * (bit2 gt 0.5) + 2 * (bit1 gt 0.5) + (bit0 gt 0.5)
print found_code
let trim_done = done gt 0.5
print trim_done
let iref_ua = vtarget / 30k * 1e6
let step = 0
while step < 32
  let moment = 46u + 1.5u * (step + 1) - 50n
  meas tran vsweep find v(iref) at=$&moment
  let step = step + 1
end
let iref_ua = vsweep / 30k * 1e6
print iref_ua
.endc
