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
every load within 95 to 105% of its value, and within 2% again about 0.25 us after each edge. A deeper dip
turns the loads off, and when vdd returns they come back as after an enable, without overshoot.

When vdd_logic is lost, each level shifter forces its output low, so the macro powers down and draws leakage
only, whatever en did. The register then loses its code, so keep en low after vdd_logic returns until the stored
code has been written back with code_load.

## Results

The figures come from the `signoff run` of both configurations that `.ci/run` made on a clean clone of commit
facea09 with an empty HOME, at the three corners of the specification: typical (tt, 3.3 V, 27 C), slow (ss,
3.0 V, -40 C) and fast (ff, 3.6 V, 125 C). Both configurations ended SIGNOFF PASS. Every testbench of the macro
simulates the bandgap from its extracted layout and the other blocks from their schematics with estimated wire
loads (signoff prints such a mix as "on the schematic"). The table shortens `build/signoff/satbias/spec/table.md`
and `build/signoff/bandgap/spec/table.md` of that run.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical and function, load current after power-up, search and enable | 0.94 to 1.06 mA | 1.0046 mA (0.9979 at least) | typical | met |
| load_trimmed, load current after one trim, -40 to 125 C, 3.0 and 3.6 V | 0.94 to 1.06 mA | 0.9929 mA (up to 1.0051) | slow | met |
| reference_trimmed, iref after one trim, extracted bandgap | 19.2 to 20.8 uA | 19.853 uA (up to 20.136) | slow | met |
| wakeup_settling, to 2% after en | 2 us | 1.828 us | slow | met |
| wakeup_overshoot | 105% | 100.17% | fast | met |
| powerdown_current, vdd in power-down | 1 uA | 0.035 uA | fast | met |
| active_current, vdd when enabled | 1.2 mA | 0.966 mA | typical | met |
| trim_search, code against the best code | 1 LSB | 0 LSB | every corner | met |
| startup, untrimmed iref after a ramp of 1 us or 1 ms | 16.2 to 23.8 uA | 18.26 to 22.25 uA | slow, fast | met |
| startup_release, kick current after start-up | 10 nA | 0.0098 nA | fast | met |
| startup_mismatch, 10 samples at the slow corner, both ramps | 16.2 to 23.8 uA | 17.46 to 19.95 uA | slow | met |
| bandgap_stability, phase margin | 50 degrees | 73.03 degrees (up to 74.08) | fast | met |
| channel_stability, phase margin | 50 degrees | 89.59 degrees | slow | met |
| comparator_offset, sigma of 30 samples | 2.5 mV | 1.00 mV (0.79 at best) | fast | met |
| model_agreement, Verilog-A model against the transistors over temperature | 1.5% | 0.135% (0.085 at typical) | slow | met |
| logic_failures and logic_cases, testbench around the model | 0 failures, 200 searches | 0 failures in 248 searches | RTL | met |
| logic_reset, unknown outputs after reset | 0 | 0 | RTL | met |
| logic_setup_slack and logic_hold_slack, 5% derate | 0 ns | 797.9 ns and 0.088 ns | slow and fast libraries | met |
| logic_routing, router violations | 0 | 0 | | met |
| core_stability, drawn core alone, extracted | 50 degrees | 73.31 degrees (up to 74.37) | fast | met |
| DRC, LVS and area of the drawn core | 0 errors, match | 0, match, 23565 um2 | | met |

The project's own rows, from the same run:

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| powerdown_bases and powerdown_loads | 50 mV, 1 uA | 0.00025 mV, 0.0009 uA | fast | met |
| powerdown_bases_cold_high, ss and -40 C at 3.6 V | 50 mV | 0.00002 mV | slow, vdd 3.6 V | met |
| active_current_cold_high, ss and -40 C at 3.6 V | 1.2 mA | 0.915 mA | slow, vdd 3.6 V | met |
| iref_open_error, trim_error with iref open | 1 | 1 | typical | met |
| startup_hold, core current when the kick lets go | at least 60% | 99.88% | slow, 1 ms ramp | met |
| startup_overshoot, load peak on a supply ramp with en high | 105% | 100.21% | fast, 1 us ramp | met |
| logic_loss_bases, logic_loss_current, logic_loss_pin | 50 mV, 1 uA, 0.1 uA | 0.00025 mV, 0.036 uA, 0.00005 uA | fast, fast, slow | met |
| startup_soa, powerdown_soa, wakeup_soa, logic_loss_soa | 0 warnings | 0 | every corner | met |
| comparator_kickback on iref | 0.9 mV | 0.48 mV | fast | met |
| supply_ripple, 100 mV on vdd at 10 kHz, 1 MHz and 10 MHz | 2% | 1.28% | slow, 10 MHz | met |

The OTA's second stage returns its current through PMOS diodes on the gate line, so the gate line follows vdd at
every frequency, and every load moves by 0.02% peak to peak for 100 mV of ripple at 10 kHz and by 1.28% at most
at 10 MHz. The three attempts at supply rejection are in the design notes.

Under mismatch the load current spreads widely, although no row of the specification judges it there. Over the
20 mismatch samples of the trimmed bench at the slow corner of the same run the load currents ran from 0.787 to
1.305 mA, and 35 of the 80 channels stayed within 6% at all six points, because the kit draws each npn13G2
unit's emitter area with a sigma of 10%, and the one-unit replica's error passes straight into its channel. The
trimmed reference of the same samples ran from 19.36 to 20.44 uA, so the stretch row of 19.6 to 20.4 uA under
mismatch is missed in 5 of its 120 points.

The four planted faults are caught in the same run: the core-ready gate's supply divider tied past its switch
(powerdown_current reads 10.0 uA at fast), a unit of the PA channel's 1:5 mirror leg wired to the LO leg
(model_agreement reads 24.3 to 24.4% at every corner), trim_error tested on the stored register value instead of
the code (13 failures of the logic testbench) and a missed R1 strap in the layout (LVS). The stretch row under
mismatch is printed as missed and gates nothing, and `signoff/pending` keeps it as the project's own row
(reference_mismatch_stretch), which `.ci/run` prints.

The Verilog-A model (`model/satbias.va`), its parameters at each corner and its long records are described in
the datasheet.

`signoff run signoff/satbias.toml --release` on the tree of commit 570a8c1 (facea09 with the datasheet, the sign-off on
every core again and one model-deck helper that writes the same decks) ended SIGNOFF PASS, with 38 of 38 rows met and the three
faults caught. The release bars name no open item, because none is left. The stretch row under mismatch was
printed as missed (19.359 uA in slow sample 17) and gates nothing.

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

The `signoff run signoff/bandgap.toml` of the clean-clone `.ci/run` of commit facea09 gave these figures for the
cell, on its extracted netlist, and ended SIGNOFF PASS.

| Check | Limit | Figure |
|---|---|---|
| DRC, kit deck | 0 errors | 0 |
| LVS against `circuits/bandgap.sp` | match | match |
| Area | | 188.65 x 124.92 um (23565 um2) |
| core_stability, typical | 50 degrees | 74.37 degrees (unity gain 3.14 MHz) |
| core_stability, slow | 50 degrees | 73.46 degrees (unity gain 4.04 MHz) |
| core_stability, fast | 50 degrees | 73.31 degrees (unity gain 2.27 MHz) |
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

`make test` is the test command, and `.ci/run` installs what it needs (pytest and matplotlib from PyPI) and
calls it. On this machine (8 cores, otherwise idle) `.ci/run` on a clean clone of commit 9b748da with an empty
HOME took 856 s of wall time and 94.1 CPU-minutes of user time (with 0.6 minutes of system time), as printed at its
end, and both configurations ended SIGNOFF PASS. The run of commit 89bc7ac, which changes only the pending list,
the docs and one deck helper of the model that writes the same decks, took 784 s and 91.9 CPU-minutes. A
machine with two cores would need about 50 minutes. The same
script varies from run to run on this machine, which shares its host: the run of commit 333d459, with the same
testbenches, took 967 s and 110.4 CPU-minutes while other simulations ran beside it, and the run of commit
facea09 with six simulations at a time took 1166 s and 105.8 CPU-minutes. The time of each testbench below is the
span of its run folders' files added up over its runs in the run of 9b748da (the link to the compiled logic is
timed by itself, not by its target). Under eight simulations at once each run takes longer than alone (the
trimmed run at typical took 94 s alone).

| Testbench | Runs | Time per run | Total |
|---|---|---|---|
| trimmed | 23 (3 corners, 20 slow samples) | 117 s | 45.0 min |
| startup | 26 (2 ramps at 3 corners, 2 ramps x 10 slow samples) | 20 s | 8.5 min |
| comparator_offset | 90 (30 samples at 3 corners) | 5 s | 8.1 min |
| trim_search | 3 | 116 s | 5.8 min |
| function and function_iref_open | 4 | 92 s | 6.1 min |
| ripple | 9 (3 frequencies at 3 corners) | 25 s | 3.8 min |
| model | 3 | 56 s | 2.8 min |
| wakeup, powerdown, logic_loss, active | 12 | 28 s | 5.6 min |
| bandgap_loop and channel_loop | 6 | 20 s | 2.0 min |
| logic_flow | 1 | 107 s | 1.8 min |
| planted faults (three in the macro, one in the drawn core) | 4 | | 2.7 min of wall time |

The trimmed testbench takes half of it, because each of its runs makes a co-simulated search at the sign-off's
tolerance, with the 27 C points in the same deck, and two point decks. Each edge of the tester clock and each
strobe costs the search tens to hundreds of time steps of the whole macro, and the design notes (CI at 1310ee3
and the cheaper runs) give what was tried. The drawn core's configuration took about 25 s of wall time.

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
