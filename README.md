# satbias

satbias is a trimmed bias-current reference for the IHP SG13G2 BiCMOS process. It sets the collector current of
four npn13G2 stages of an automotive pulsed-radar front end (LNA, mixer, LO buffer and PA driver) to 1 mA each,
and holds it within 6% from -40 to 125 C after one trim at 27 C. Each output drives its stage's base through
200 ohm, so the stage's breakdown is BVCER rather than the 1.6 V BVCEO, and no two stages share a bias line.
Power-down pulls every base to vss, so the radar can gate its front-end bias between bursts. The macro is a hard
block, with its trim register on the always-on 1.2 V supply.

## Block diagram

```
                 vdd (3.0-3.6 V)
 en ---[level_shifter]--- en_h to the bandgap, DAC and comparator
                              \--[core_ready]--- ready to every channel (pgate, vdd divider)
 +---------------------------+  icore  +-----------+ imaster +----------------+--> iref (20 uA)
 | bandgap                   |-------->| trim_dac  |-------->| bias_mirror    |--> 100 uA --> bias_channel x4 --> base_lna
 | core + OTA + start-up     |  10 uA  | 5 bit     |  20 uA  | 1:1 and 1:5,   |                                   base_mixer
 +---------------------------+         +-----------+         | cascoded       |                                   base_lo
            | pgate (bias line)         ^ code[4:0], search   +----------------+                                   base_pa
 trim_clk, trim_start, rst_n,   +------------------+ cmp_clk +------------------+ <-- iref node, vtrim (0.6 V)
 code_load, code_in[4:0] -----> | trim_logic (1.2V)|-------->| trim_comparator  |
 code_out, trim_done,     <---- | SAR and register |<--------| preamp, StrongARM|
 trim_error                     +------------------+ cmp_out +------------------+
```

A current-mode (Banba) bandgap makes 10 uA per branch from npn13G2 delta-VBE and VBE over rppd, with a two-stage
OTA closing its loop. The OTA's second stage drives its current into PMOS diodes on the gate line, so the gate
line follows vdd at every frequency and ripple on vdd stays out of the current sources. The 5-bit DAC scales that current by (64 + code)/40, so code 16 gives 20 uA and one
LSB is 1.25%. A cascoded PMOS mirror hands 20 uA to the iref pin and 100 uA to each channel. Each channel forces a
one-unit npn13G2 replica to carry its 100 uA with the collector held at 1.5 V, and the source follower that
closes this loop drives the load's base. The load is ten units of the same device at the same collector voltage,
so it carries ten times the replica's current.

## Power sequencing

The four channels wait for a core-ready gate. It compares a divider of vdd with a copy of the core current
through rppd (the bandgap voltage scaled by a resistor ratio), so it releases once vdd is above about 2.5 to
2.6 V (2.8 V at most under mismatch at the slow process and 125 C) and the core is not surging. The bases
therefore stay at vss on any supply ramp until the reference has settled. The mirror starts with en, so its
lines settle while the core does, and the channels' power-down clamps sink its outputs until ready rises. A
wake-up from en adds about 0.25 us for the gate's delay.

The gate falls again about 5% under its release level, between 2.40 and 2.45 V at the slow corner. A dip that
stays above that level leaves the channels running: a dip from 3.0 to 2.6 V and back with 100 ns edges keeps
every load within 95.9 to 104.2% of its value, and within 2% again at most 0.26 us after each edge (CI 0b9092d).
A deeper dip turns the loads off. When vdd returns they come back with a small overshoot, because the core and the
mirror kept running through the dip: at slow with the found code 24 they peaked at 102.46% of their final value and
were within 2% again 0.69 to 0.71 us after the return edge starts (0.56 us with code 16), and at typical and fast
with their found codes they peaked at 101.91% at most. Over dips to 2.0 to 2.4 V lasting 0.5 to 10 us and codes 0
to 31 at slow, the peak was 102.90% at most (code 31) and the loads were within 2% again at most 0.76 us after the
return edge starts (design notes, Integration of the margins step).

When vdd_logic is lost, each level shifter forces its output low, so the macro powers down and draws leakage
only, whatever en did. The register then loses its code, so keep en low after vdd_logic returns until the stored
code has been written back with code_load.

## Results

The figures come from the `signoff run` of both configurations that `.ci/run` made on a clean clone of commit
0b9092d with an empty HOME, at the three corners of the specification: typical (tt, 3.3 V, 27 C), slow (ss,
3.0 V, -40 C) and fast (ff, 3.6 V, 125 C). Both configurations ended SIGNOFF PASS. Every testbench of the macro
simulates the bandgap from its extracted layout and the other blocks from their schematics with estimated wire
loads (signoff prints such a mix as "on the schematic"). The table shortens `build/signoff/satbias/spec/table.md`
and `build/signoff/bandgap/spec/table.md` of that run.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical and function, load current after power-up, search and enable | 0.94 to 1.06 mA | 0.9970 mA (up to 1.0005) | typical | met |
| load_trimmed, load current after one trim, -40 to 125 C, 3.0 and 3.6 V | 0.94 to 1.06 mA | 0.9918 mA (up to 1.0062) | typical | met |
| reference_trimmed, iref after one trim, extracted bandgap | 19.2 to 20.8 uA | 19.848 uA (up to 20.119) | typical | met |
| reference_trimmed_mismatch (stretch), the same over 20 samples at slow | 19.6 to 20.4 uA | 19.665 uA (up to 20.165) | slow sample 13 | met |
| wakeup_settling, to 2% after en | 2 us | 1.755 us | slow | met |
| wakeup_overshoot | 105% | 100.06% | slow | met |
| powerdown_current, vdd in power-down | 1 uA | 0.036 uA | fast | met |
| active_current, vdd when enabled | 1.2 mA | 0.961 mA | typical | met |
| trim_search, code against the best code | 1 LSB | 0 LSB | every corner | met |
| startup, untrimmed iref after a ramp of 1 us or 1 ms | 16.2 to 23.8 uA | 18.15 to 21.95 uA | slow, fast | met |
| startup_release, kick current after start-up | 10 nA | 0.0100 nA | fast | met |
| startup_mismatch, 10 samples at the slow corner, both ramps | 16.2 to 23.8 uA | 17.51 to 18.69 uA | slow | met |
| bandgap_stability, phase margin | 50 degrees | 74.85 degrees (up to 76.85) | fast | met |
| channel_stability, phase margin | 50 degrees | 89.89 degrees | slow | met |
| comparator_offset, sigma of 30 samples | 2.5 mV | 1.00 mV (0.79 at best) | fast | met |
| model_agreement, Verilog-A model against the transistors over temperature | 1.5% | 0.171% (0.080 at typical) | slow | met |
| logic_failures and logic_cases, testbench around the model | 0 failures, 200 searches | 0 failures in 248 searches | RTL | met |
| logic_reset, unknown outputs after reset | 0 | 0 | RTL | met |
| logic_setup_slack and logic_hold_slack, 5% derate | 0 ns | 797.9 ns and 0.088 ns | slow and fast libraries | met |
| logic_routing, router violations | 0 | 0 | | met |
| core_stability, drawn core alone, extracted | 50 degrees | 75.13 degrees (up to 77.08) | fast | met |
| DRC, LVS and area of the drawn core | 0 errors, match | 0, match, 24462 um2 | | met |

The project's own rows, from the same run:

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| powerdown_bases and powerdown_loads | 50 mV, 1 uA | 0.00041 mV, 0.0009 uA | fast | met |
| powerdown_bases_cold_high, ss and -40 C at 3.6 V | 50 mV | 0.00002 mV | slow, vdd 3.6 V | met |
| active_current_cold_high, ss and -40 C at 3.6 V | 1.2 mA | 0.912 mA | slow, vdd 3.6 V | met |
| iref_open_error, trim_error with iref open | 1 | 1 | typical | met |
| startup_hold, core current when the kick lets go | at least 60% | 99.80% | slow, 1 ms ramp | met |
| startup_overshoot, load peak on a supply ramp with en high | 105% | 101.42% | fast, 1 ms ramp | met |
| startup_mismatch_fast, 10 samples at the fast corner, both ramps | 16.2 to 23.8 uA | 21.32 to 22.41 uA | fast | met |
| untrimmed_reach, iref at code 16, 27 C and 3.3 V, 10 samples at slow and fast | 16.93 to 24.81 uA | 17.65 to 22.55 uA | slow, fast | met |
| supply_ripple, worst point of a small-signal sweep from 10 kHz to 10 MHz, 100 mV on vdd | 2% | 0.933% at 2.51 MHz | slow | met |
| supply_ripple_transient, transient at the sweep's worst frequency | 2% | 0.893% | slow | met |
| supply_ripple_mismatch, 10 samples at slow, each at its own worst frequency | 2% | 0.924% | slow sample 3 | met |
| supply_step_high and supply_step_low, vdd 3.0 to 3.6 V and back, a dip to 2.6 V, 100 ns edges | 95 to 105% | 95.91 to 104.15% | slow | met |
| supply_step_settling, back within 2% after each edge | 1 us | 0.258 us | fast | met |
| supply_step_ready, core-ready's drop below vdd through the dip | 100 mV | 0.54 mV | slow | met |
| logic_loss_bases, logic_loss_current, logic_loss_pin | 50 mV, 1 uA, 0.1 uA | 0.00041 mV, 0.044 uA, 0.0023 uA | fast, fast, typical | met |
| startup_soa, powerdown_soa, wakeup_soa, logic_loss_soa, supply_step_soa | 0 warnings | 0 | every corner | met |
| comparator_kickback on iref | 0.9 mV | 0.48 mV | fast | met |

The SOA rows count the substrate warning of the npn13G2 ("substrate juntion is forward biased", in ngspice's
spelling) with the device maxima. The start-up detector's collector clamp, which left that node under vss for
0.5 us after every enable, is gone.

The load ripple peaks near the bandgap loop's crossover, at 2.0 to 2.5 MHz, so the ripple testbench sweeps vdd
in a small-signal run from 10 kHz to 100 MHz and confirms the worst point with a transient. The first
release's bench judged only 10 kHz, 1 MHz and 10 MHz and reported 1.28%, while the same circuits gave 1.84% at
4 MHz at slow. The channel's follower is now a long-channel device with four times the output resistance, the
cascode's isolation well is fed from vdd through an RC filter, and the DAC input has 2 pF to vss, so the worst
point reads 0.889 to 0.933% over the three corners.

The reference's spread under mismatch was traced one device group at a time (design notes, Reference spread
under mismatch). Q1 is now four separate npn13G2 units and Q2 32, and the mirror's input, iref leg and channel
units have four times their earlier gate area, so the untrimmed reference spreads by 1.6% (one sigma over 10
samples) instead of 5.4%, and the search reaches every sample at slow and fast with more than 4 sigma to spare.

Under mismatch the load current still spreads widely, although no row of the specification judges it there.
Over the 20 mismatch samples of the trimmed bench at the slow corner of the same run the load currents ran from
0.806 to 1.332 mA, and 22 of the 80 channels stayed within 6% at all six points, because the kit draws each
npn13G2 unit's emitter area with a sigma of 10%, and the one-unit replica's error passes straight into its
channel. The trimmed reference of the same samples ran from 19.665 to 20.165 uA, so the stretch row of 19.6 to
20.4 uA under mismatch is met at all 120 points.

The four planted faults are caught in the same run: the core-ready gate's supply divider tied past its switch
(powerdown_current), a unit of the PA channel's 1:5 mirror leg wired to the LO leg (model_agreement), trim_error
tested on the stored register value instead of the code (logic testbench failures) and a missed R1 strap in the
layout (LVS). `signoff/pending` is empty.

The Verilog-A model (`model/satbias.va`), its parameters at each corner and its long records are described in
the datasheet.

## Bandgap layout

The bandgap cell is drawn by `layout/bandgap.py` from the kit's PCells, placed one at a time, with wiring drawn
by the script. Q1 is four separate npn13G2 units at the centre of a 6 x 6 array, with Q2's 32 units around them,
inside a substrate ring. R1, R2a and R2b are one row of 134 rppd unit strips (12.66 um long) with a dummy at each
end. R1 is 17 groups of four strips in parallel and R2a and R2b are 33 strips each, spread and mirrored along the
row. The pgate units, the OTA input pair, the first-stage mirror and the detector mirror are single fingers,
interdigitated with dummies inside guard rings, and the input pair has its own well on the tail. The four fingers
of the second stage's PMOS diode (xmdio) are placed among the pgate units, one inside each end dummy and one on
each side of the surge sense in the middle, so the gate line gets no longer. The NMOS driver (xmdrv) is four
8 um fingers next to the mirror load, and the bottom plate of the compensation capacitor is on vss.

Each net has one Metal3 track in the channel above its row, with a Metal2 stub from every terminal, and Metal4
trunks on the left join the channels. The trunk and tracks of o1 run between those of vss and vdd, because o1
reaches its compensation capacitor only through the 12 kohm zero resistor, so any wire next to it moves the
driver's gate. The ports are labelled on Metal3, with ota_out and pgate as separate pins.

![Bandgap layout](doc/plots/bandgap_layout.png)

The `signoff run signoff/bandgap.toml` of the clean-clone `.ci/run` of commit 0b9092d gave these figures for the
cell, on its extracted netlist, and ended SIGNOFF PASS.

| Check | Limit | Figure |
|---|---|---|
| DRC, kit deck | 0 errors | 0 |
| LVS against `circuits/bandgap.sp` | match | match |
| Area | | 187.35 x 130.57 um (24462 um2) |
| core_stability, typical | 50 degrees | 76.84 degrees (unity gain 2.95 MHz) |
| core_stability, slow | 50 degrees | 77.08 degrees (unity gain 3.78 MHz) |
| core_stability, fast | 50 degrees | 75.13 degrees (unity gain 2.14 MHz) |
| fault_layout, short R1 strap | caught by LVS | caught |

The loop testbenches seed the operating point with the settled node voltages of a power-up transient, copied to
the npn13G2 internal nodes (`.option copynodesets`), and leave the base of every npn13G2 that is not tied to its
collector without a nodeset, so Newton converges directly at 125 C (see the design notes, Bandgap layout).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vdd_logic | supply | 1.08 to 1.32 V | always-on logic supply |
| vss | ground | 0 V | common ground |
| en | input | 1.2 V logic | high enables the bias, low is power-down |
| rst_n | input | 1.2 V logic | asynchronous reset of the logic, active low; the register resets to code 16 |
| trim_clk | input | 1.2 V logic | search and register clock, 1 MHz |
| trim_start | input | 1.2 V logic | a rising edge starts a search |
| code_load, code_in[4:0] | input | 1.2 V logic | writes code_in into the register; sampled on trim_clk |
| code_out[4:0], trim_done | output | 1.2 V logic | register contents, search finished |
| trim_error | output | 1.2 V logic | the search ended at code 0 or 31, or every decision was the same |
| iref | output | 0 to 1 V | 20 uA reference current, into 30 kohm to vss at trim |
| vtrim | input | 0.6 V | comparison voltage at trim, with a weak pull-down on chip |
| base_lna, base_mixer, base_lo, base_pa | output | 0.6 to 1 V | base bias through 200 ohm, one load each |

code_load is synchronous. Hold code_load high and code_in steady for at least three rising edges of trim_clk,
because the pin passes a two-stage synchroniser before the register takes the code. With trim_clk stopped the
register keeps its code, and after a reset that is code 16, the untrimmed mid-scale current.

## Trim at wafer test

The trim runs at 27 C and 3.3 V. You put 30 kohm (and the probe's capacitance, about 5 pF) from iref to vss and
0.6 V on vtrim, set en, release rst_n, run trim_clk at 1 MHz and give trim_start a rising edge. The search sets
each bit from the MSB, waits three clock cycles for the iref node to settle, strobes the comparator in the fourth
and clears the bit when iref is above vtrim. During the search a half-unit DAC cell is off, so the search rounds
to the nearest code. After 21 cycles trim_done rises.

A comparator offset shifts the rounding window, so do not reject a part whose iref misses 0.6 V by more than
half an LSB. Instead, load the found code and its two neighbours with code_load, measure iref at each, and record
the nearest. Reject the part when trim_error is high, or when the recorded code misses the reference limit of
19.2 to 20.8 uA. The system writes the recorded code back with code_load whenever vdd_logic has been lost.

## Using the repository

You need the tools of the chip machine (ngspice 45 with d_cosim and Icarus, OpenVAF, the IHP SG13G2 PDK in `$PDK_ROOT`)
and `signoff`. `signoff` is the project's sign-off tool, installed on the machine, not part of this repository.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed
is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | compiles the trim logic for co-simulation, builds the gm/ID tables and runs the function testbench at the typical corner, printing the four load currents |
| `make test` | runs the unit tests of the project's measurement code, then `signoff run` on each configuration in `signoff/` |
| `make gmid` | sweeps the four MOS devices and writes the gm/ID tables to `build/gmid/` |
| `make layout` | draws the bandgap cell from the kit's PCells into `build/gds/bandgap.gds` |
| `make model` | compiles the Verilog-A model `model/satbias.va` with OpenVAF into `build/model/satbias.osdi` |
| `make model-trim` | runs the model over all 32 codes at 27 C and 3.3 V at each corner, with parameters from that corner's block runs (outside CI) |
| `make model-temperature` | runs the model from -40 to 125 C in 5 C steps at each corner (outside CI) |
| `make plots` | redraws the datasheet plots from the last `signoff run` (or the run folder in `PLOT_RUN`), and the layout plot |
| `make noise` | runs .noise at each base output at the three corners (outside CI) |
| `make area` | estimates the macro's area from the drawn core's and the logic flow's reports of the last `make test` |
| `make startup-mismatch` | runs the slow start-up on the 1 ms ramp with 50 mismatch samples (outside CI) |
| `make crossed` | runs each block's shortest testbench at six crossed corners (outside CI), see the design notes |

`make test` is the test command. `.ci/run` installs what it needs (make, git and GNU time from Debian's
packages where they are missing, pytest and matplotlib from PyPI), checks the chip machine's tools, and calls it.
On this machine (8 cores, otherwise idle) `.ci/run` on a clean clone of commit 0b9092d, in a folder whose path
has capital letters and with an empty HOME, took 1929 s of wall time and 190.1 CPU-minutes of user time (with
1.8 minutes of system time), as printed at its end, and both configurations ended SIGNOFF PASS. An earlier
clean-clone run of the same commit, which shared the machine with another sign-off for its first 10 minutes,
took 2001 s and 198.3 CPU-minutes with the same figures. The function testbench at typical took 126 s in the
first of these runs. On the same circuits, a clean-clone run of commit 678825d (its changes after 0b9092d are in
the documents only), made the same way with nothing else on the machine, took 1381 s of wall time and 141.7
CPU-minutes of user time (1.6 minutes of system time), with the function testbench at typical taking 76 s, so
the machine ran faster that day. Each of these runs is over the 100 CPU-minutes that a machine with two cores
can spend within CI's 2 hours, so the sign-off must get cheaper before it runs on such a machine (see the design
notes, Sign-off CPU time of the margins step).

The time of each testbench below is the span of its run folders' files added up over its runs in the run of
0b9092d, with eight simulations at a time.

| Testbench | Runs | Time per run | Total |
|---|---|---|---|
| trimmed | 23 (3 corners, 20 slow samples) | 161 s | 61.6 min |
| startup | 66 (2 ramps at 3 corners, 2 ramps x 10 samples at slow and at fast, 10 samples at slow and at fast at 27 C and 3.3 V) | 39 s | 42.9 min |
| logic_loss | 3 | 367 s | 18.3 min |
| comparator_offset | 90 (30 samples at 3 corners) | 11 s | 16.6 min |
| ripple | 13 (3 corners, 10 slow samples) | 53 s | 11.5 min |
| trim_search | 3 | 165 s | 8.3 min |
| function and function_iref_open | 4 | 124 s | 8.2 min |
| model | 3 | 152 s | 7.6 min |
| powerdown, wakeup, active | 9 | 66 s | 9.9 min |
| bandgap_loop and channel_loop | 6 | 79 s | 7.9 min |
| supply_step | 3 | 67 s | 3.3 min |
| logic_flow | 1 | 311 s | 5.2 min |
| planted faults (three in the macro, one in the drawn core) | 4 | | 4.1 min of wall time |

The trimmed testbench takes a third of it, because each of its runs makes a co-simulated search with the 27 C
points in the same deck, and two point decks. The startup testbench has grown from 26 to 66 runs with the rows
under mismatch at the fast corner and at 27 C. The logic_loss testbench took 28 s a run in the first release and
now takes about 360 s, with 18 Newton iterations for each of its time points (55805 iterations for 3074 points
at typical). The drawn core's configuration took about 40 s of wall time.

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and `satbias_analog.sp`, the analog top level that the testbenches include |
| rtl/, tb/ | the trim logic in SystemVerilog, its self-checking testbench, reset test and pin wrapper for co-simulation |
| flow/ | the trim logic's configuration and constraints for the stock OpenROAD flow, and its timing script |
| benches/ | ngspice testbenches, one for each row, and the crossed-corner configuration in benches/crossed/ |
| layout/ | the script that draws the bandgap cell and plots it |
| tools/ | gm/ID sweeps, the trimmed command bench, the measurements that the benches leave to Python, and the plots |
| signoff/ | the sign-off configurations (the macro, of kind models, and the drawn bandgap, of kind analog), the specification's limits (locked copies) and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | unit tests of the measurement code, their inputs in tests/cases/ and the planted faults in tests/faults/ |

The datasheet is `doc/datasheet.md`. The design review is `doc/design_review.rst`, and `doc/design_notes.md`
keeps every design failure met on the way.
