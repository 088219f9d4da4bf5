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
                              \--[core_ready]--- ready to the mirror and every channel (pgate, vdd divider)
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
Miller OTA closing its loop. The 5-bit DAC scales that current by (64 + code)/40, so code 16 gives 20 uA and one
LSB is 1.25%. A cascoded PMOS mirror hands 20 uA to the iref pin and 100 uA to each channel. Each channel forces a
one-unit npn13G2 replica to carry its 100 uA with the collector held at 1.5 V, and the source follower that
closes this loop drives the load's base. The load is ten units of the same device at the same collector voltage,
so it carries ten times the replica's current.

## Power sequencing

The mirror and the four channels wait for a core-ready gate. It compares a divider of vdd with a copy of the
core current through rppd (the bandgap voltage scaled by a resistor ratio), so it releases once vdd is above
about 2.7 to 2.85 V and the core is not surging, and it drops with 5% hysteresis when vdd sags. The bases
therefore stay at vss on any supply ramp until the reference has settled, and the return from a dip is a ramp
like any other. A wake-up from en adds about 0.25 us for the gate's delay.

When vdd_logic is lost, each level shifter forces its output low, so the macro powers down and draws leakage
only, whatever en did. The register then loses its code, so keep en low after vdd_logic returns until the stored
code has been written back with code_load.

## Results

The figures come from the `signoff run signoff/satbias.toml` that `.ci/run` made on a clean clone of commit
03a6686 on this machine, on the schematics (no block is drawn yet), at the three corners of the specification:
typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C) and fast (ff, 3.6 V, 125 C). The run's last line was SIGNOFF
OPEN, with every failing item on the pending list. The table shortens that run's
`build/signoff/satbias/spec/table.md`. The two comparator rows come from later runs of `signoff sim
signoff/satbias.toml comparator_offset` at each corner, after the comparator was redesigned.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical, load current after power-up, search and enable | 0.94 to 1.06 mA | 0.9926 mA | typical | met |
| function, the same at every corner | 0.94 to 1.06 mA | 0.9926 mA (up to 1.0053) | typical | met |
| load_trimmed, load current after one trim, -40 to 125 C, 3.0 and 3.6 V | 0.94 to 1.06 mA | 0.9867 mA (up to 1.0024) | typical, 125 C and 3.6 V | met |
| reference_trimmed, iref after one trim | 19.2 to 20.8 uA | 19.77 to 20.09 uA on the schematic | | open: binds the extracted bandgap |
| wakeup_settling, to 2% after en | 2 us | 1.195 us | slow | met |
| wakeup_overshoot | 105% | 100.44% | fast | met |
| powerdown_current, vdd in power-down | 1 uA | 0.034 uA | fast | met |
| active_current, vdd when enabled | 1.2 mA | 0.921 mA | typical | met |
| trim_search, code against the best code | 1 LSB | 0 LSB | every corner | met |
| startup, untrimmed iref after a ramp of 1 us or 1 ms | 16.2 to 23.8 uA | 18.27 to 22.17 uA | slow, fast | met |
| startup_release, kick current after start-up | 10 nA | 0.0048 nA | fast | met |
| startup_mismatch, 10 samples at the slow corner | 16.2 to 23.8 uA | 17.00 to 20.02 uA | slow | met |
| bandgap_stability, phase margin | 50 degrees | 67.9 degrees (unity gain 2.0 to 3.2 MHz) | fast | met |
| channel_stability, phase margin | 50 degrees | 86.6 degrees (unity gain 99 to 112 MHz) | fast | met |
| comparator_offset, sigma of 30 samples | 2.5 mV | 0.94 mV (typical 0.76, slow 0.70) | fast | met, from `signoff sim` |
| comparator_kickback, largest move of inp at a strobe | 0.9 mV | 0.48 mV (typical 0.31, slow 0.18) | fast | met, from `signoff sim` |
| model_agreement | 1.5% | | | open: model not built |
| logic_failures and logic_cases | 0 failures, 200 searches | 0 failures in 250 searches | RTL | met |
| logic_reset, unknown outputs after reset | 0 | 0 | RTL | met |
| logic_setup_slack and logic_hold_slack, 5% derate | 0 ns | 797.9 ns and 0.088 ns | slow and fast libraries | met |
| logic_routing, router violations | 0 | 0 | | met |
| powerdown_bases, every base after en falls | 50 mV | under 0.001 mV | every corner | met |
| powerdown_loads, every load after en falls | 1 uA | 0.0009 uA | fast | met |
| iref_open_error, trim_error with iref open | 1 | 1 (code 0) | typical | met |

Under mismatch the load current spreads widely, although no row of the specification judges it there. In the 20
mismatch samples of the trimmed bench at the slow corner, the load currents ran from 0.81 to 1.31 mA, because the
kit draws each npn13G2 unit's emitter area with a sigma of 10%, and the one-unit replica's error passes straight
into its channel. The pending list keeps this as an open design item.

Not built yet, and listed in `signoff/pending`: the Verilog-A model and its agreement row, and two of the four
planted faults.

## Bandgap layout

The bandgap cell is drawn by `layout/bandgap.py` from the kit's PCells, placed one at a time, with wiring drawn
by the script. Q1 sits in the middle of a 3 x 3 npn13G2 array with the eight Q2 units around it, inside a
substrate ring. R1, R2a and R2b are one row of 135 rppd unit strips (16.865 um long) with a dummy at each end. R1
is 17 groups of five strips in parallel and R2a and R2b are 25 strips each, spread and mirrored along the row. The
pgate units, the OTA input pair, the first-stage mirror and the detector mirror are single fingers, interdigitated
with dummies inside guard rings, and the input pair has its own well on the tail. Each net has one Metal3 track in
the channel above its row, with a Metal2 stub from every terminal, and Metal4 trunks on the left join the
channels. The ports are labelled on Metal3, with ota_out and pgate as separate pins.

![Bandgap layout](doc/plots/bandgap_layout.png)

`signoff run signoff/bandgap.toml` gave these figures for the cell:

| Check | Limit | Figure |
|---|---|---|
| DRC, kit deck | 0 errors | 0 |
| LVS against `circuits/bandgap.sp` | match | match |
| Area | | 211.82 x 123.92 um (26248 um2) |
| core_stability, typical, extracted | 50 degrees | 62.89 degrees (unity gain 2.67 MHz) |
| core_stability, slow, extracted | 50 degrees | 65.25 degrees (unity gain 3.22 MHz) |
| core_stability, fast, extracted | 50 degrees | no value, the operating point does not converge |
| fault_layout, short R1 strap | caught by LVS | caught |

On the schematic the same testbench (`core_loop`) gives 71.96, 75.0 and 66.79 degrees at typical, slow and fast,
and the macro's `bandgap_loop` gives 66.46 degrees at fast, so the core alone agrees with the macro within
0.4 degrees. The wiring costs about 9 degrees at typical and 10 at slow.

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

You need the tools of the chip machine (ngspice 45 with d_cosim and Icarus, the IHP SG13G2 PDK in `$PDK_ROOT`)
and `signoff`. `signoff` is the project's sign-off tool, installed on the machine, not part of this repository.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed
is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | compiles the trim logic for co-simulation, builds the gm/ID tables and runs the function testbench at the typical corner, printing the four load currents |
| `make test` | runs the unit tests of the project's measurement code, then `signoff run` on each configuration in `signoff/` |
| `make gmid` | sweeps the four MOS devices and writes the gm/ID tables to `build/gmid/` |
| `make layout` | draws the bandgap cell from the kit's PCells into `build/gds/bandgap.gds` |
| `make plots` | redraws the datasheet plots from the last `signoff run` |

`make test` is the test command, and `.ci/run` installs what it needs (pytest from PyPI) and calls it. On this
machine (8 cores) `.ci/run` on a clean clone with an empty HOME took 1788 s for commit 03a6686, 1569 s for
commit 82b35a0 and 1640 s for commit 041bce3, which changed documents and a testbench fixture and gave the same
table. The sign-off run takes nearly all of it. In those runs most of it went to three testbenches: the comparator
offset (90 runs of about 45 s), the trimmed bench (23 runs of 2.5 to 4 minutes, each with seven ngspice
simulations) and the start-up (26 runs). The offset testbench now takes about 11 CPU-seconds a run instead of up
to 152, and the trimmed bench about 240 instead of 312 (both at typical, with `signoff sim`), so the trimmed
bench, at about 90 CPU-minutes in all, is now the longest.

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and `satbias_analog.sp`, the analog top level that the testbenches include |
| rtl/, tb/ | the trim logic in SystemVerilog, its self-checking testbench, reset test and pin wrapper for co-simulation |
| flow/ | the trim logic's configuration and constraints for the stock OpenROAD flow, and its timing script |
| benches/ | ngspice testbenches, one for each row of the specification |
| layout/ | the script that draws the bandgap cell and plots it |
| tools/ | gm/ID sweeps, the trimmed command bench, the measurements that the benches leave to Python, and the plots |
| signoff/ | the sign-off configuration, the specification's limits (a locked copy) and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | unit tests of the measurement code |

The datasheet is `doc/datasheet.md`. The design review is `doc/design_review.rst`, and `doc/design_notes.md`
keeps every design failure met on the way.
