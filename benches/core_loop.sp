* satbias bandgap core loop margin with a Tian probe
.include ../circuits/trim_dac.sp
.include ../circuits/level_shifter.sp
.include lib/fixture.sp

.param vdd=3.3 vdd_logic=1.2
.option trtol=1
* Hand the nodesets of each npn13G2's terminals on to its internal nodes. Without them Newton's first step
* puts the internal nodes far off, and at 125 C the self-heating limiter then stops with NaN.
.option copynodesets

vlogic vdd_logic 0 dc {vdd_logic} pwl(0 0 1u {vdd_logic})
vsupply vdd 0 dc {vdd} pwl(0 0 1u 0 3u {vdd})
xbuf_en en vdd_logic vdd_logic 0 sg13g2_buf_1
xshift en en_h en_hb vdd vdd_logic 0 level_shifter
xpins code4 code3 code2 code1 code0 search cmp_clk vdd_logic 0 code_pins code=16

* Probe between the OTA output and the gate line
xdut vdd 0 en_h en_hb loop_a loop_b icore bandgap
vprobe loop_b loop_a dc 0 ac 1
iprobe 0 loop_a dc 0 ac 0

* Core output into the trim DAC's input branch
xdac vdd 0 vdd_logic icore imaster code4 code3 code2 code1 code0 search trim_dac

* DAC output into a copy of the mirror's input branch
* The meter in its source reads the current that the mirror copies 1:1 to iref.
vmaster vdd master_top 0
xmaster_bias master_gate imaster 0 rppd w=1u l=58u
xmaster_src master_d master_gate master_top vdd sg13_hv_pmos w=8u l=0.6u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xmaster_cas master_gate imaster master_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u

* Gate line loads of the macro
* One unit in each output channel, two in the comparator and two and a fifth in the core-ready gate, each into a
* diode, the decoupling capacitor beside the bandgap and the top-level wire
xlna_cas lna_cas loop_b vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xmixer_cas mixer_cas loop_b vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xlo_cas lo_cas loop_b vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xpa_cas pa_cas loop_b vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xcmp_tail cmp_tail loop_b vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xcmp_sink cmp_sink loop_b vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xready_reference ready_reference loop_b vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xready_tail ready_tail loop_b vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xready_delay ready_delay loop_b vdd vdd sg13_hv_pmos w=2.8u l=2u as=0.952p ad=0.952p ps=6.28u pd=6.28u
xlna_cas_diode lna_cas lna_cas 0 0 sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmixer_cas_diode mixer_cas mixer_cas 0 0 sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlo_cas_diode lo_cas lo_cas 0 0 sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpa_cas_diode pa_cas pa_cas 0 0 sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcmp_tail_diode cmp_tail cmp_tail 0 0 sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcmp_sink_diode cmp_sink cmp_sink 0 0 sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xready_reference_diode ready_reference ready_reference 0 0 sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xready_tail_diode ready_tail ready_tail 0 0 sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xready_delay_diode ready_delay ready_delay 0 0 sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcgate vdd loop_b cap_cmim w=26u l=26u
cwire loop_b 0 60f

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
let iref_ua = abs(i(vmaster)) * 1e6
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
