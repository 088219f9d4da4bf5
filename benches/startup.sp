* satbias start-up on a supply ramp from zero
.include ../circuits/satbias_analog.sp
.include lib/fixture.sp

.param vdd=3.3 vdd_logic=1.2 ramp_time=1u
.option warn=1
.option method=gear reltol=1e-4 itl4=200 trtol=1

* Logic supply and enable already up
vlogic vdd_logic 0 {vdd_logic}
vsupply vdd 0 pwl(0 0 {ramp_time} {vdd})
xbuf_en en vdd_logic vdd_logic 0 sg13g2_buf_1
xpins code4 code3 code2 code1 code0 search cmp_clk vdd_logic 0 code_pins code=16

xdut vdd vdd_logic 0 en iref vtrim base_lna base_mixer base_lo base_pa
+ code4 code3 code2 code1 code0 search cmp_clk cmp_out satbias_analog
vtrim_source vtrim_pin 0 0.6
xtester iref vtrim vtrim_pin 0 tester
xloads base_lna base_mixer base_lo base_pa 0 four_loads

* Scale the largest step with the ramp, 100 ns at least
.tran 10n {ramp_time + 30u} 0 {ramp_time / 500 + 100n} uic

.control
* Find the kick and branch devices by the nets that their channels join
* Extraction renumbers the bandgap's devices and splits their fingers, so the probes come from the run's own netlist.
* ngspice lowers the case of a command in backquotes, so the project's path goes only into shell lines, and the
* backquotes read the lists back from the run folder.
shell 'python3 $ROOT/tools/measure.py devices cells.spice --cell bandgap --instance xdut.xopen.xbandgap --gate sg --channel vdd a --channel vdd tail > kick_probes.txt || echo Error: no kick devices'
shell 'python3 $ROOT/tools/measure.py devices cells.spice --cell bandgap --instance xdut.xopen.xbandgap --gate pgate --channel vdd a > branch_a_probes.txt || echo Error: no branch a devices'
shell 'python3 $ROOT/tools/measure.py devices cells.spice --cell bandgap --instance xdut.xopen.xbandgap --gate pgate --channel vdd b > branch_b_probes.txt || echo Error: no branch b devices'
set kick_probes = ( `cat kick_probes.txt` )
set branch_a_probes = ( `cat branch_a_probes.txt` )
set branch_b_probes = ( `cat branch_b_probes.txt` )
strcmp no_kick "$kick_probes[0]" ""
strcmp no_branch_a "$branch_a_probes[0]" ""
strcmp no_branch_b "$branch_b_probes[0]" ""
if $no_kick eq 0 or $no_branch_a eq 0 or $no_branch_b eq 0
  echo Error: the bandgap netlist gave no kick or branch device
end
save v(iref) $kick_probes $branch_a_probes $branch_b_probes
+ i(v.xloads.vc_lna) i(v.xloads.vc_mixer) i(v.xloads.vc_lo) i(v.xloads.vc_pa)
run

* Sum the fingers of each device group
let kick = 0 * time
foreach probe $kick_probes
  let kick = kick + abs($probe)
end
let branch_a = 0 * time
foreach probe $branch_a_probes
  let branch_a = branch_a + abs($probe)
end
let branch_b = 0 * time
foreach probe $branch_b_probes
  let branch_b = branch_b + abs($probe)
end

* Settled window at the end of the run
let window_end = time[length(time) - 1]
let window_start = window_end - 5u
meas tran iref_v avg v(iref) from=$&window_start to=$&window_end
let iref_ua = iref_v / 30k * 1e6
print iref_ua
meas tran kick_end avg kick from=$&window_start to=$&window_end
let release_na = kick_end * 1e9
print release_na

* Branch currents when the kick falls to a tenth of its peak
meas tran kick_peak max kick
let kick_floor = kick_peak / 10
meas tran release_time when kick=$&kick_floor fall=last
meas tran hold_a find branch_a at=$&release_time
meas tran hold_b find branch_b at=$&release_time
meas tran final_a avg branch_a from=$&window_start to=$&window_end
meas tran final_b avg branch_b from=$&window_start to=$&window_end
let hold_pct = hold_a / final_a * 100
if hold_b / final_b lt hold_a / final_a
  let hold_pct = hold_b / final_b * 100
end
print hold_pct

* Highest load current of the whole ramp against its settled value
foreach channel lna mixer lo pa
  let load = abs(i(v.xloads.vc_$channel))
  meas tran load_peak max load
  meas tran load_end avg load from=$&window_start to=$&window_end
  let load_peak_pct = load_peak / load_end * 100
  print load_peak_pct
end
.endc
