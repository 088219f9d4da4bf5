* satbias channel loop margin with a Tian probe
.include ../circuits/satbias_analog.sp
.include lib/fixture.sp

.param vdd=3.3 vdd_logic=1.2
.option trtol=1
* Hand the nodesets of each npn13G2's terminals on to its internal nodes. Without them Newton's first step
* puts the internal nodes far off, and at 125 C the self-heating limiter then stops with NaN.
.option copynodesets

vlogic vdd_logic 0 dc {vdd_logic} pwl(0 0 1u {vdd_logic})
vsupply vdd 0 dc {vdd} pwl(0 0 1u 0 3u {vdd})
xbuf_en en vdd_logic vdd_logic 0 sg13g2_buf_1
xpins code4 code3 code2 code1 code0 search cmp_clk vdd_logic 0 code_pins code=16

* Probe between the lna channel's node X and follower gate
* The mirror and channels take en_h in place of the core-ready gate, whose output is a static rail once
* enabled, because a DC solve through the gate does not converge at the fast corner.
xdut vdd vdd_logic 0 en iref vtrim base_lna base_mixer base_lo base_pa
+ code4 code3 code2 code1 code0 search cmp_clk cmp_out
+ pgate pgate loop_a loop_b x_mixer x_mixer x_lo x_lo x_pa x_pa
+ en_h en_hb ready ready_b en_h en_hb satbias_open
vprobe loop_b loop_a dc 0 ac 1
iprobe 0 loop_a dc 0 ac 0

vtrim_source vtrim_pin 0 0.6
xtester iref vtrim vtrim_pin 0 tester
xloads base_lna base_mixer base_lo base_pa 0 four_loads

.control
* Settle from power-up, then solve the operating point from that state
* The settled node voltages seed Newton as nodesets, in a re-read deck whose supplies hold their DC
* values. An npn13G2 base that is not tied to its collector gets no nodeset, because at 125 C Newton
* stalls in a unit that starts with base and collector both held.
tran 10n 15u 0 100n uic
wrnodev settled.ic
shell 'sed -e "/^\.control/,/^\.endc/d" -e "/^vsupply /s/ pwl(.*//" -e "/^vlogic /s/ pwl(.*//" run.sp | grep -v -x -F .end > loop_op.sp'
shell 'python3 $ROOT/tools/measure.py nodesets settled.ic --netlist cells.spice --netlist run.sp >> loop_op.sp || echo Error: no nodesets from the settled state'
shell 'echo .end >> loop_op.sp'
source loop_op.sp
op
let iref_ua = v(iref) / 30k * 1e6
print iref_ua
ac dec 40 10 1g
let va = v(loop_a)
let vb = v(loop_b)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
let ip = i(vprobe)
let va_re = real(ac1.va)
let va_im = imag(ac1.va)
let vb_re = real(ac1.vb)
let vb_im = imag(ac1.vb)
let ip_re = real(ip)
let ip_im = imag(ip)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata probe.txt va_re va_im vb_re vb_im ip_re ip_im
.endc
