* satbias load current under supply ripple
.include ../circuits/satbias_analog.sp
.include lib/fixture.sp

.param vdd=3.3 vdd_logic=1.2
.option method=gear reltol=1e-4 trtol=1
* Hand the nodesets of each npn13G2's terminals on to its internal nodes, as in the loop benches
.option copynodesets
* Allow Newton more than the default 100 iterations, because at the fast corner it has needed 200 to 400 from the
* settled state, and gmin and source stepping then ended in the zero state.
.option itl1=1000

* Supplies up with en high
vlogic vdd_logic 0 dc {vdd_logic} pwl(0 0 1u {vdd_logic})
vsupply vdd 0 dc {vdd} ac 1 pwl(0 0 1u 0 3u {vdd})
xbuf_en en vdd_logic vdd_logic 0 sg13g2_buf_1
xpins code4 code3 code2 code1 code0 search cmp_clk vdd_logic 0 code_pins code=16

xdut vdd vdd_logic 0 en iref vtrim base_lna base_mixer base_lo base_pa
+ code4 code3 code2 code1 code0 search cmp_clk cmp_out satbias_analog
vtrim_source vtrim_pin 0 0.6
xtester iref vtrim vtrim_pin 0 tester
xloads base_lna base_mixer base_lo base_pa 0 four_loads

.control
* Settle from power-up, then solve the operating point from that state
* The re-read deck holds vdd_logic at its DC value and gives vdd an idle sine for the last transient, seeded as
* in the loop benches.
save v(iref) i(v.xloads.vc_lna) i(v.xloads.vc_mixer) i(v.xloads.vc_lo) i(v.xloads.vc_pa)
tran 10n 10u 0 100n uic
wrnodev settled.ic
shell 'sed -e "/^\.control/,/^\.endc/d" -e "/^vsupply /s/ pwl(.*/ sin(0 0 1e6)/" -e "/^vlogic /s/ pwl(.*//" run.sp | grep -v -x -F .end > ripple_op.sp'
shell 'python3 $ROOT/tools/measure.py nodesets settled.ic --netlist cells.spice --netlist run.sp >> ripple_op.sp || echo Error: no nodesets from the settled state'
shell 'echo .end >> ripple_op.sp'
source ripple_op.sp
save v(iref) v(vdd) i(v.xloads.vc_lna) i(v.xloads.vc_mixer) i(v.xloads.vc_lo) i(v.xloads.vc_pa)
op

* Show that the core conducts and keep each load's current
* Values that later plots need are kept in variables, because each analysis opens a plot of its own.
let iref_ua = v(iref) / 30k * 1e6
print iref_ua
set conducting = 1
if iref_ua lt 15
  set conducting = 0
end
foreach channel lna mixer lo pa
  let current = abs(i(v.xloads.vc_$channel))
  if current lt 0.5m
    set conducting = 0
  end
  set idc_$channel = "$&current"
end
if $conducting eq 0
  echo Error: the operating point has the core or a load off
end
let supply = v(vdd)
set supply = "$&supply"

* Sweep vdd, share of 100 mV peak to peak
ac dec 10 1e4 1e8
let share_lna = 10 * abs(i(v.xloads.vc_lna)) / $idc_lna
let share_mixer = 10 * abs(i(v.xloads.vc_mixer)) / $idc_mixer
let share_lo = 10 * abs(i(v.xloads.vc_lo)) / $idc_lo
let share_pa = 10 * abs(i(v.xloads.vc_pa)) / $idc_pa
let worst = share_lna
foreach channel mixer lo pa
  let worst = worst + (share_$channel - worst) * (share_$channel gt worst)
end

* Pick the worst point from 10 kHz to 10 MHz
let band = worst * (real(frequency) lt 1.0001e7)
let ripple_pct = vecmax(band)
let index = 0
let found = -1
while index < length(band)
  if band[index] eq ripple_pct
    let found = index
  end
  let index = index + 1
end
let ripple_freq = real(frequency[found])
let ripple_freq_mhz = ripple_freq / 1e6
let above_band_pct = vecmax(worst)
if $conducting eq 1
  print ripple_pct
  print ripple_freq_mhz
  print above_band_pct
end

* Confirm at that frequency with 100 mV peak to peak, third period judged
let period = 1 / ripple_freq
let stop_time = 3 * period
let window_start = 2 * period
let step = period / 40
if step gt 250n
  let step = 250n
end
set stop_time = "$&stop_time"
set window_start = "$&window_start"
alter @vsupply[sin] = [ $supply 0.05 $&ripple_freq 0 ]
tran 1n $stop_time 0 $&step
meas tran supply_low min v(vdd) from=$window_start to=$stop_time
meas tran supply_high max v(vdd) from=$window_start to=$stop_time
let supply_mv = (supply_high - supply_low) * 1000
print supply_mv
foreach channel lna mixer lo pa
  meas tran high max i(v.xloads.vc_$channel) from=$window_start to=$stop_time
  meas tran low min i(v.xloads.vc_$channel) from=$window_start to=$stop_time
  meas tran mean avg i(v.xloads.vc_$channel) from=$window_start to=$stop_time
  let ripple_transient_pct = (high - low) / abs(mean) * 100
  if $conducting eq 1
    print ripple_transient_pct
  end
end
.endc
