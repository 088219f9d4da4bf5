* trim comparator offset by bisection
.include lib/fixture.sp

.param vdd=3.3 vdd_logic=1.2

* A decision at the threshold needs tight node tolerance and many iterations
* ngspice holds trtol at 1 in a deck with XSPICE devices unless xtrtol is set
.option itl4=1000 vntol=1e-5 xtrtol=7

vlogic vdd_logic 0 {vdd_logic}
vsupply vdd 0 {vdd}

* Bias line as the bandgap gives it, one unit at 10 uA
xunit pbias pbias vdd vdd sg13_hv_pmos w=14u l=2u ng=2
ibias pbias 0 10u
xcw_pbias pbias 0 cparasitic c=1p

* One strobe of 250 ns at 5 ns, search held high
* The strobe comes through a digital bridge, because a source's edge breakpoint at the strobe
* stopped some runs with "timestep too small".
vclk clk_pulse 0 pulse(0 1 5n 1n 1n 249n 1u)
aclk_in [clk_pulse] [clk_digital] clock_in
aclk_out [clk_digital] [clk_source] clock_out
.model clock_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.model clock_out dac_bridge out_low=0 out_high={vdd_logic} t_rise=0.2n t_fall=0.2n
xbuf_clk cmp_clk clk_source vdd_logic 0 sg13g2_buf_1
xbuf_search search vdd_logic vdd_logic 0 sg13g2_buf_1
xshift_clk cmp_clk clk_h clk_hb vdd vdd_logic 0 level_shifter
xshift_search search search_h search_hb vdd vdd_logic 0 level_shifter

* Input difference set before each strobe, through the tester's impedances
vdiff diff_source 0 0.6
rtest diff_source inp 30k
ctest inp 0 5p
vtrim_source vtrim_pin 0 0.6
rtrim vtrim_pin inn 1k
ctrim inn 0 5p
xdut vdd 0 vdd_logic pbias search_h clk_h inp inn cmp_out trim_comparator

.save v(cmp_out) v(inp) v(inn) v(vdd_logic) v(xdut.sa_op) v(xdut.sa_on) v(xdut.pre_p) v(xdut.pre_n)

.control
* Every analysis opens a plot of its own, so the search state is kept in the const plot and
* each result is carried over in a variable.

* estimate the threshold from the preamplifier's balance
let probe = 1m
alter vdiff dc = 0.6
op
let balance = v(xdut.pre_p) - v(xdut.pre_n)
set balance_zero = "$&balance"
setplot const
let level = 0.6 + probe
alter vdiff dc = $&level
op
let balance = v(xdut.pre_p) - v(xdut.pre_n)
set balance_probe = "$&balance"
setplot const
let slope = ($balance_probe - $balance_zero) / probe
let undecided = abs(slope) lt 0.5
let estimate = 0 - $balance_zero / (slope + undecided)
let estimate = (estimate gt 16m) * 16m + (estimate lt -16m) * (-16m) + (abs(estimate) le 16m) * estimate

* Step away from the estimate with a doubling width until the decision flips, then bisect.
* Each step is one strobe from its own operating point, so the iref node starts settled.
let width = 0.5m
let resolution = 0.04m
let seen_low = 0
let seen_high = 0
let low = 0
let high = 0
let diff_low = 0
let diff_high = 0
let kick = 0
let step = 0
let searching = 1 - undecided
while searching gt 0
  let step = step + 1
  let both = seen_low * seen_high
  let mid = (1 - seen_low) * (1 - seen_high) * estimate + seen_high * (1 - seen_low) * (high - width)
  let mid = mid + seen_low * (1 - seen_high) * (low + width) + both * (low + high) / 2
  let level = 0.6 + mid
  alter vdiff dc = $&level
  tran 0.1n 30n 0 5n

  * decision once the strobe has passed the output latch
  meas tran logic find v(vdd_logic) at=4n
  meas tran decision find v(cmp_out) at=28n
  meas tran inp_before find v(inp) at=4n
  meas tran inn_before find v(inn) at=4n
  meas tran latch_p find v(xdut.sa_op) at=25n
  meas tran latch_n find v(xdut.sa_on) at=25n
  meas tran inp_top max v(inp) from=4n to=30n
  meas tran inp_bottom min v(inp) from=4n to=30n

  * a latch left unresolved, or an output between the logic levels, is no decision
  let up = decision gt 0.5 * logic
  let clear = (decision lt 0.2 * logic) + (decision gt 0.8 * logic)
  let missed = 1 - clear * (abs(latch_p - latch_n) gt 1)
  let diff = inp_before - inn_before
  let kick_up = inp_top - inp_before
  let kick_down = inp_before - inp_bottom
  let kick_step = (kick_up + kick_down + abs(kick_up - kick_down)) / 2
  set up = "$&up"
  set missed = "$&missed"
  set diff = "$&diff"
  set kick_step = "$&kick_step"
  echo comparator_offset: step $&step at $&mid V, decision $up, missed $missed

  setplot const
  let undecided = undecided + $missed
  let kick = (kick + $kick_step + abs(kick - $kick_step)) / 2
  let high = $up * mid + (1 - $up) * high
  let low = $up * low + (1 - $up) * mid
  let diff_high = $up * $diff + (1 - $up) * diff_high
  let diff_low = $up * diff_low + (1 - $up) * $diff
  let seen_high = seen_high + $up - seen_high * $up
  let seen_low = seen_low + (1 - $up) - seen_low * (1 - $up)
  let both = seen_low * seen_high
  let width = width * (1 + (step gt 1) * (1 - both))
  let open = (1 - both) + both * ((high - low) gt resolution)
  let searching = open * (undecided eq 0) * (step lt 24) * (abs(mid) lt 32m)
end

* Leave no figure when the comparator failed to decide, so the run fails.
if undecided + (1 - seen_low * seen_high) gt 0
  echo comparator_offset: no threshold found, $&undecided steps undecided
  quit 1
end

* Strobe once more at the threshold, through the falling edge, whose reset kicks inp as well
let level = 0.6 + (low + high) / 2
alter vdiff dc = $&level
tran 0.1n 320n 0 5n
meas tran inp_before find v(inp) at=4n
meas tran inp_top max v(inp) from=4n to=320n
meas tran inp_bottom min v(inp) from=4n to=320n
let kick_up = inp_top - inp_before
let kick_down = inp_before - inp_bottom
let kick_step = (kick_up + kick_down + abs(kick_up - kick_down)) / 2
set kick_step = "$&kick_step"
setplot const
let kick = (kick + $kick_step + abs(kick - $kick_step)) / 2
let offset_mv = (diff_low + diff_high) / 2 * 1000
let resolution_mv = (high - low) * 1000
let kickback_mv = kick * 1000
print offset_mv resolution_mv kickback_mv
.endc
