* satbias output noise with the loads
.include ../../circuits/satbias_analog.sp
.include ../lib/fixture.sp

.param vdd=3.3 vdd_logic=1.2 code=16
.option trtol=1
.option copynodesets

* Ask for the sparse solver, because KLU breaks noise analysis
.option sparse

vlogic vdd_logic 0 dc {vdd_logic} pwl(0 0 1u {vdd_logic})
* The noise analysis refers its input to vsupply, which must have an AC value for it to run
vsupply vdd 0 dc {vdd} ac 1 pwl(0 0 1u 0 3u {vdd})
xbuf_en en vdd_logic vdd_logic 0 sg13g2_buf_1

* Put the corner's trim code on the pins and hold search and cmp_clk low, so the comparator is off
xpins code4 code3 code2 code1 code0 search cmp_clk vdd_logic 0 code_pins code={code}

* Macro with both loops closed
* The mirror and channels take en_h in place of the core-ready gate, as in the loop benches, because a DC
* solve through the gate does not converge at the fast corner. Once enabled the gate's output is a static rail.
xdut vdd vdd_logic 0 en iref vtrim base_lna base_mixer base_lo base_pa
+ code4 code3 code2 code1 code0 search cmp_clk cmp_out
+ pgate pgate x_lna x_lna x_mixer x_mixer x_lo x_lo x_pa x_pa
+ en_h en_hb ready ready_b en_h en_hb satbias_open

vtrim_source vtrim_pin 0 0.6
xtester iref vtrim vtrim_pin 0 tester

* Loads, each collector on its own 1.5 V source
* Each H source turns its collector current into a noiseless voltage (1 V per A), because .noise only takes a
* voltage as its output.
xload_lna base_lna coll_lna 0 hbt_load
xload_mixer base_mixer coll_mixer 0 hbt_load
xload_lo base_lo coll_lo 0 hbt_load
xload_pa base_pa coll_pa 0 hbt_load
vc_lna coll_lna 0 1.5
vc_mixer coll_mixer 0 1.5
vc_lo coll_lo 0 1.5
vc_pa coll_pa 0 1.5
hsense_lna sense_lna 0 vc_lna 1
hsense_mixer sense_mixer 0 vc_mixer 1
hsense_lo sense_lo 0 vc_lo 1
hsense_pa sense_pa 0 vc_pa 1

.control
* Settle from power-up, then solve the operating point from that state
* Seeded as in the loop benches: nodesets from the settled state in a re-read deck whose supplies hold their
* DC values, with no nodeset on an npn13G2 base that is not tied to its collector.
tran 10n 15u 0 100n uic
wrnodev settled.ic
shell 'sed -e "/^\.control/,/^\.endc/d" -e "/^vsupply /s/ pwl(.*//" -e "/^vlogic /s/ pwl(.*//" run.sp | grep -v -x -F .end > noise_op.sp'
shell 'python3 $ROOT/tools/measure.py nodesets settled.ic --netlist cells.spice --netlist run.sp >> noise_op.sp || echo Error: no nodesets from the settled state'
shell 'echo .end >> noise_op.sp'
source noise_op.sp
op
let iref_ua = v(iref) / 30k * 1e6
print iref_ua

* Take each output's density at 10 kHz and 1 MHz, points 10 and 30 of the sweep
* Each noise analysis leaves its integrated plot current, so step back to the spectra with setplot previous.
* The LNA sweep also keeps each device's share, so that the channel's 2 kohm base resistor and one of its ten
* output strips (rppd) can be read at the LNA base, beside the input sources of the mirror and the DAC.
noise v(base_lna) vsupply dec 10 1k 10meg 1
setplot previous
if abs(frequency[10] / 10k - 1) gt 1e-6 or abs(frequency[30] / 1meg - 1) gt 1e-6
  echo Error: the noise sweep misses 10 kHz or 1 MHz
end
let lna_base_10k_nv = onoise_spectrum[10] * 1e9
let lna_base_1meg_nv = onoise_spectrum[30] * 1e9
let lna_rbase_10k_nv = onoise_n.xdut.xlna.xrbase.nr1[10] * 1e9
let lna_rbase_1meg_nv = onoise_n.xdut.xlna.xrbase.nr1[30] * 1e9
let lna_rout_10k_nv = onoise_n.xdut.xlna.xrout0.nr1[10] * 1e9
let lna_rout_1meg_nv = onoise_n.xdut.xlna.xrout0.nr1[30] * 1e9
let lna_mirror_in_10k_nv = onoise_n.xdut.xmirror.xin_src.nsg13_hv_pmos[10] * 1e9
let lna_mirror_in_1meg_nv = onoise_n.xdut.xmirror.xin_src.nsg13_hv_pmos[30] * 1e9
let lna_dac_in_10k_nv = onoise_n.xdut.xdac.xin_src.nsg13_hv_nmos[10] * 1e9
let lna_dac_in_1meg_nv = onoise_n.xdut.xdac.xin_src.nsg13_hv_nmos[30] * 1e9
print lna_base_10k_nv lna_base_1meg_nv lna_rbase_10k_nv lna_rbase_1meg_nv lna_rout_10k_nv lna_rout_1meg_nv
print lna_mirror_in_10k_nv lna_mirror_in_1meg_nv lna_dac_in_10k_nv lna_dac_in_1meg_nv
noise v(sense_lna) vsupply dec 10 1k 10meg
setplot previous
let lna_load_10k_pa = onoise_spectrum[10] * 1e12
let lna_load_1meg_pa = onoise_spectrum[30] * 1e12
print lna_load_10k_pa lna_load_1meg_pa

noise v(base_mixer) vsupply dec 10 1k 10meg
setplot previous
let mixer_base_10k_nv = onoise_spectrum[10] * 1e9
let mixer_base_1meg_nv = onoise_spectrum[30] * 1e9
print mixer_base_10k_nv mixer_base_1meg_nv
noise v(sense_mixer) vsupply dec 10 1k 10meg
setplot previous
let mixer_load_10k_pa = onoise_spectrum[10] * 1e12
let mixer_load_1meg_pa = onoise_spectrum[30] * 1e12
print mixer_load_10k_pa mixer_load_1meg_pa

noise v(base_lo) vsupply dec 10 1k 10meg
setplot previous
let lo_base_10k_nv = onoise_spectrum[10] * 1e9
let lo_base_1meg_nv = onoise_spectrum[30] * 1e9
print lo_base_10k_nv lo_base_1meg_nv
noise v(sense_lo) vsupply dec 10 1k 10meg
setplot previous
let lo_load_10k_pa = onoise_spectrum[10] * 1e12
let lo_load_1meg_pa = onoise_spectrum[30] * 1e12
print lo_load_10k_pa lo_load_1meg_pa

noise v(base_pa) vsupply dec 10 1k 10meg
setplot previous
let pa_base_10k_nv = onoise_spectrum[10] * 1e9
let pa_base_1meg_nv = onoise_spectrum[30] * 1e9
print pa_base_10k_nv pa_base_1meg_nv
noise v(sense_pa) vsupply dec 10 1k 10meg
setplot previous
let pa_load_10k_pa = onoise_spectrum[10] * 1e12
let pa_load_1meg_pa = onoise_spectrum[30] * 1e12
print pa_load_10k_pa pa_load_1meg_pa
.endc
