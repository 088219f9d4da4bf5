# satbias datasheet

satbias biases four npn13G2 stages of a radar front end at 1 mA of collector current each. A current-mode
bandgap makes a 10 uA reference, a 5-bit DAC trims it to 20 uA, and a cascoded PMOS mirror hands 100 uA to each
of four output channels. Each channel forces a one-unit npn13G2 replica to carry that current, and the source
follower that closes the replica loop drives your stage's base through 200 ohm. Your stage is ten units of the
same device at the same collector voltage, so it carries ten times the replica current, and its base sees a low
resistance, so its breakdown is BVCER rather than the 1.6 V BVCEO. At the specification's corners one trim at
27 C and 3.3 V holds every load current within 6% from -40 to 125 C and from 3.0 to 3.6 V. Device mismatch
spreads the load current much further (see Load current under mismatch). Power-down pulls every base to vss and
draws under 1 uA from vdd.

The figures in this datasheet come from the runs named beside them. Most come from the clean-clone `.ci/run` of
commit facea09 (called CI facea09 in the tables), which ran `signoff run` on both configurations in ngspice 45
with the IHP SG13G2 PDK.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 3.0 | 3.3 | 3.6 | V |
| vdd_logic | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| Load per output | | ten npn13G2 units (Nx=1), collector at 1.5 V, 0.5 pF of wire | | |
| iref load at trim | | 30 kohm and 5 pF to vss | | |
| vtrim source at trim | | 0.6 V through 1 kohm, 5 pF | | |
| trim_clk | | 1 | | MHz |

The specification's corners are used throughout: typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, resistors,
capacitors and bipolars at their worst case) and fast (ff, 3.6 V, 125 C, best case).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply of the bandgap, DAC, mirror, channels and comparator |
| vdd_logic | supply | 1.08 to 1.32 V | always-on supply of the trim logic and its register |
| vss | ground | 0 V | common ground |
| en | input | 1.2 V logic | high enables the bias, low powers it down and pulls every base to vss |
| rst_n | input | 1.2 V logic | asynchronous reset of the trim logic, active low, which sets the register to code 16 |
| trim_clk | input | 1.2 V logic | clock of the search and of the register, 1 MHz |
| trim_start | input | 1.2 V logic | a rising edge starts a trim search |
| code_load | input | 1.2 V logic | writes code_in into the register, sampled on trim_clk |
| code_in[4:0] | input | 1.2 V logic | stored trim code to be written back |
| code_out[4:0] | output | 1.2 V logic | contents of the trim register |
| trim_done | output | 1.2 V logic | the search has finished |
| trim_error | output | 1.2 V logic | the search ended at code 0 or 31, or the comparator never changed its decision |
| iref | output | 0 to 1 V | 20 uA reference current, into the tester's 30 kohm at trim |
| vtrim | input | 0.6 V | comparison voltage at trim, with a weak pull-down on chip |
| base_lna, base_mixer, base_lo, base_pa | output | 0.6 to 1 V | base bias through 200 ohm, one stage each |

code_load passes a two-stage synchroniser, so hold it high with code_in steady for at least three rising edges of
trim_clk. With trim_clk stopped the register keeps its code.

## Trim at wafer test

Trim at 27 C and 3.3 V. Put 30 kohm from iref to vss and 0.6 V on vtrim, set en, release rst_n, run trim_clk at
1 MHz and give trim_start a rising edge. The search sets each bit from the MSB, waits three clock cycles for the
iref node to settle, strobes the comparator in the fourth and clears the bit when iref is above vtrim. A half-unit
DAC cell is off during the search, so the search rounds to the nearest code. After 21 cycles trim_done rises.

A comparator offset shifts the rounding window, so do not reject a part only because iref misses 0.6 V by more
than half an LSB. Load the found code and its two neighbours with code_load, measure iref at each, and record the
nearest. Reject the part when trim_error is high, or when the recorded code misses 19.2 to 20.8 uA.

## Power sequencing

The mirror and the four channels wait for a core-ready gate. It compares a divider of vdd with a copy of the core
current through rppd, so it releases at about 2.5 to 2.6 V of vdd and falls again 5% lower, and the bases stay
at vss on every supply ramp until the reference has settled. A return from a supply dip is therefore a ramp like
any other. The gate's delay adds about 0.25 us to a wake-up from en.

When vdd_logic is absent the level shifters force power-down, so the macro draws leakage only, whatever en does.
The register is on vdd_logic and loses its code with it. After vdd_logic returns, keep en low until you have
written the stored code back with code_load.

## Characteristics

Every row of the specification's limits for the macro and for the drawn core is listed below, followed by the
project's own rows. Every testbench of the macro simulates the bandgap from its extracted layout and the other
blocks from their schematics with estimated wire loads (origin "macro" below). signoff prints such a mix as "on
the schematic". The worst figure is the one furthest toward the limit over every corner and condition of the row,
and the range over the same runs follows in parentheses where it helps.

In CI facea09 both configurations ended SIGNOFF PASS, with every row met and every planted fault caught. The one
row missed is the stretch row under mismatch, which gates nothing.

| Row | Limit | Worst figure | Corner | Origin | Run | Status |
|---|---|---|---|---|---|---|
| function_typical, load current after power-up, search and enable | 0.94 to 1.06 mA | 1.0046 mA | typical | macro | CI facea09 | met |
| function, the same at every corner | 0.94 to 1.06 mA | 1.0046 mA (0.9979 to 1.0046) | typical | macro | CI facea09 | met |
| reference_trimmed, iref after one trim, -40 to 125 C, 3.0 and 3.6 V | 19.2 to 20.8 uA | 19.853 uA (19.853 to 20.136) | slow | macro | CI facea09 | met |
| load_trimmed, load current after one trim, same points | 0.94 to 1.06 mA | 0.9929 mA (0.9929 to 1.0051) | slow | macro | CI facea09 | met |
| reference_trimmed_mismatch, 20 samples (stretch) | 19.6 to 20.4 uA | 19.359 uA (19.359 to 20.441) | slow, sample 17 | macro | CI facea09 | missed, 5 of 120 values outside |
| wakeup_settling, to 2% after en | at most 2 us | 1.828 us (1.100 to 1.828) | slow | macro | CI facea09 | met |
| wakeup_overshoot, highest load after en | at most 105% | 100.17% | fast | macro | CI facea09 | met |
| powerdown_current, vdd in power-down, loads excluded | at most 1 uA | 0.035 uA | fast | macro | CI facea09 | met |
| active_current, vdd when enabled, load collectors excluded | at most 1.2 mA | 0.966 mA | typical | macro | CI facea09 | met |
| trim_search, found code against the best code | at most 1 LSB | 0 LSB | every corner | macro | CI facea09 | met |
| startup, untrimmed iref after a 1 us or 1 ms ramp | 16.2 to 23.8 uA | 22.249 uA (18.259 to 22.249) | fast | macro | CI facea09 | met |
| startup_release, kick current once settled | at most 10 nA | 0.0098 nA | fast | macro | CI facea09 | met |
| startup_mismatch, 10 samples, both ramps | 16.2 to 23.8 uA | 17.459 uA (17.459 to 19.950) | slow, sample 6 | macro | CI facea09 | met |
| bandgap_stability, phase margin | at least 50 degrees | 73.03 degrees (73.03 to 74.08) | fast | macro | CI facea09 | met |
| channel_stability, phase margin | at least 50 degrees | 89.59 degrees (89.59 to 90.60) | slow | macro | CI facea09 | met |
| comparator_offset, sigma of 30 samples | at most 2.5 mV | 0.999 mV (0.792 to 0.999) | fast | macro | CI facea09 | met |
| model_agreement, model against transistors over temperature | at most 1.5% | 0.135% (0.085 to 0.135) | slow | model and macro | CI facea09 | met |
| logic_failures, self-checking testbench | 0 | 0 | | RTL around the model | CI facea09 | met |
| logic_cases, searches checked against the model's best code | at least 200 | 248 | | RTL around the model | CI facea09 | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | RTL | CI facea09 | met |
| logic_setup_slack, 5% derate | at least 0 ns | 797.93 ns | slow library | routed logic | CI facea09 | met |
| logic_hold_slack, 5% derate | at least 0 ns | 0.088 ns | fast library | routed logic | CI facea09 | met |
| logic_routing, router violations | 0 | 0 | | routed logic | CI facea09 | met |
| core_stability, drawn core alone | at least 50 degrees | 73.31 degrees (73.31 to 74.37) | fast | extracted layout | CI facea09 | met |
| DRC and LVS of the drawn core | 0 errors, match | 0 errors, match | | layout | CI facea09 | met |

The project's own rows, from the same run:

| Row | Limit | Worst figure | Corner | Origin | Run | Status |
|---|---|---|---|---|---|---|
| powerdown_bases, base voltage after en falls | at most 50 mV | 0.00025 mV | fast | macro | CI facea09 | met |
| powerdown_loads, load current after en falls | at most 1 uA | 0.0009 uA | fast | macro | CI facea09 | met |
| powerdown_bases_cold_high, ss and -40 C at 3.6 V | at most 50 mV | 0.00002 mV | slow, 3.6 V | macro | CI facea09 | met |
| active_current_cold_high, ss and -40 C at 3.6 V | at most 1.2 mA | 0.915 mA | slow, 3.6 V | macro | CI facea09 | met |
| iref_open_error, trim_error with iref open | at least 1 | 1 | typical | macro | CI facea09 | met |
| startup_hold, core current when the kick lets go | at least 60% | 99.88% (99.88 to 178.99) | slow, 1 ms ramp | macro | CI facea09 | met |
| startup_overshoot, load peak on a supply ramp with en high | at most 105% | 100.21% | fast, 1 us ramp | macro | CI facea09 | met |
| supply_ripple, 100 mV p-p on vdd at 10 kHz, 1 MHz and 10 MHz | at most 2% p-p | 1.275% | slow, 10 MHz | macro | CI facea09 | met |
| logic_loss_bases, base voltage after vdd_logic is lost | at most 50 mV | 0.00025 mV | fast | macro | CI facea09 | met |
| logic_loss_current, vdd current after vdd_logic is lost | at most 1 uA | 0.036 uA | fast | macro | CI facea09 | met |
| logic_loss_pin, current into the lost vdd_logic pin | at most 0.1 uA | 0.00005 uA | slow | macro | CI facea09 | met |
| startup_soa, powerdown_soa, wakeup_soa, logic_loss_soa | 0 warnings | 0 | every corner | macro | CI facea09 | met |
| comparator_kickback on iref, 30 samples | at most 0.9 mV | 0.483 mV (0.179 to 0.483) | fast, sample 2 | macro | CI facea09 | met |

The supply ripple reaches the loads as 0.022 to 0.027% p-p at 10 kHz, 0.90 to 1.05% at 1 MHz and 0.93 to 1.28% at
10 MHz over the three corners (CI facea09). The phase margins were found at unity-gain frequencies of 2.3 to
4.0 MHz for the bandgap loop and 102 to 114 MHz for the channel loops, and of 2.3 to 3.1 MHz for the drawn core
alone (CI facea09).

## Errors before and after trim

Before trim the macro runs at mid-scale code 16. The reference is taken from the start-up testbench and the load
current from the end of the wake-up testbench, both at code 16 and at each corner's own temperature and supply.
After trim the range is that of the trimmed testbench at the corner's process, over -40, 27 and 125 C and 3.0
and 3.6 V, with the code that the co-simulated search found at 27 C and 3.3 V. Every figure is from CI facea09.

| Corner | Found code | iref before trim | Error | iref after trim | Error | Load before trim | Error | Load after trim | Error |
|---|---|---|---|---|---|---|---|---|---|
| typical | 16 | 20.117 uA | +0.6% | 19.982 to 20.136 uA | -0.1 to +0.7% | 1.0046 mA | +0.5% | 0.9994 to 1.0051 mA | -0.1 to +0.5% |
| slow | 23 | 18.259 uA | -8.7% | 19.853 to 20.050 uA | -0.7 to +0.3% | 0.9126 mA | -8.7% | 0.9929 to 0.9995 mA | -0.7 to -0.1% |
| fast | 8 | 22.249 uA | +11.2% | 19.908 to 20.048 uA | -0.5 to +0.2% | 1.1093 mA | +10.9% | 0.9954 to 1.0008 mA | -0.5 to +0.1% |

## Load current under mismatch

No row of the specification judges the load current under mismatch, and the spread is wide. The trimmed testbench
ran 20 mismatch samples at the slow corner in CI facea09, and all 20 gave figures. Over their 480 load currents
(4 channels, 6 points, 20 samples) the load ran from 0.787 to 1.305 mA, with a sigma of 10.4% over the 80
channels at each point. 248 of the 480 values, and 45 of the 80 channels at one point or more, lie outside
0.94 to 1.06 mA. The trimmed reference of the same samples ran from 19.36 to 20.44 uA.

The cause is the bipolar mismatch. The kit draws each npn13G2 instance's area with a sigma of 10%, whatever its
Nx, and each channel's replica is a single instance, so its error passes into the channel unaveraged. The load's
ten separate instances average to about 3%. The trim sets the reference, not the channels, so it cannot remove a
replica error. The specification prescribes a one-unit replica, so the replica stays a single instance. A 6-bit
bias code for each output, planned for the second release and not yet built, is set at wafer test to correct
that output's own replica error.

## Noise

The noise figures come from ngspice's small-signal `.noise` analysis of the whole macro, with the bandgap
extracted and the other blocks from their schematics. ngspice has no periodic noise analysis, and the clocked
comparator is off during the analysis (search and cmp_clk low), as it is in normal operation after trim. Each
corner runs trimmed, with the code that its trimmed testbench found in CI facea09. The operating point is seeded
from a settled power-up transient, as in the loop testbenches, and the mirror and channels are enabled by en
directly in place of the core-ready gate, whose output is a static rail once enabled. The load current noise is
that of each load's collector current (ten units at 1.5 V).

The figures below come from `make noise` at commit 85a55b6 (the testbench in `benches/records/`, outside CI).
The four outputs gave the same figures to five digits at every corner, as they should without mismatch.

| Corner | Base voltage at 10 kHz | at 1 MHz | Load current at 10 kHz | at 1 MHz |
|---|---|---|---|---|
| typical | 30.0 nV/rtHz | 12.7 nV/rtHz | 938 pA/rtHz | 396 pA/rtHz |
| slow | 25.1 nV/rtHz | 10.2 nV/rtHz | 929 pA/rtHz | 380 pA/rtHz |
| fast | 37.3 nV/rtHz | 16.4 nV/rtHz | 911 pA/rtHz | 401 pA/rtHz |

The kit's poly resistors (rppd) make noise in `.noise`. In the same run the channel's 2 kohm base resistor put
5.72 nV/rtHz onto the LNA base at typical (5.25 at slow and 6.34 at fast), close to the 5.76 nV/rtHz of a
2 kohm resistor's thermal noise at 27 C, because the replica loop holds the replica's base, so the resistor's
noise appears at the follower output that drives your base. One
of the ten 2 kohm strips of the 200 ohm output resistor put a tenth of that on the base (0.572 nV/rtHz at
typical). At 10 kHz most of the noise is the flicker noise of the MOS current sources. The input source of the
mirror gave 15.3 nV/rtHz and that of the DAC 12.1 nV/rtHz at the LNA base at typical, and at 1 MHz 2.3 and
4.1 nV/rtHz.

## Area

The drawn bandgap core, with its OTA and start-up, measures 188.65 x 124.92 um (23565 um2, from the
signoff report of the drawn core's configuration in CI facea09). The other blocks are not drawn, so the macro's
area is an estimate made by `tools/area.py` (`make area`) from the same run's reports. Each block's device area
is the sum of MOS W x L (W is the width of all fingers in the kit's models), rppd w x l times its b + 1
segments, cap_cmim and isolbox w x l, and 47.64 um2 for each npn13G2 unit, which is the bounding box of the kit's PCell with
Nx=1 (6.70 x 7.11 um). A MOS device inside an isolbox is counted by the box. The drawn core is 4.29 times its own
device area of 5497 um2, and every other block is given the same routing factor. The kit buffers at the top level
are counted at their cell size. The trim logic is counted at the die of its routed block in the stock OpenROAD
flow (140 x 140 um), which holds 2943 um2 of standard cells at 31% of its core.

| Block | Count | Device area each | Area each | Total |
|---|---|---|---|---|
| bandgap (drawn) | 1 | 5497 um2 | 23565 um2 | 23565 um2 |
| bias_channel | 4 | 6009 um2 | 25758 um2 | 103033 um2 |
| trim_comparator | 1 | 3049 um2 | 13069 um2 | 13069 um2 |
| bias_mirror | 1 | 2311 um2 | 9907 um2 | 9907 um2 |
| core_ready | 1 | 763 um2 | 3271 um2 | 3271 um2 |
| trim_dac | 1 | 756 um2 | 3243 um2 | 3243 um2 |
| level_shifter | 3 | 68 um2 | 293 um2 | 880 um2 |
| top level (gate-line capacitor, 7 kit buffers) | 1 | 727 um2 | 2949 um2 | 2949 um2 |
| trim_logic (routed die) | 1 | 2943 um2 of cells | 19600 um2 | 19600 um2 |
| Macro | | | | 179515 um2 (0.18 mm2) |

The estimate was printed by `make area AREA_RUN=DIR`, where DIR is the `build` folder of CI facea09. Note that 90% of each channel's device area is cap_cmim (5405 of 6009
um2), whose routing differs from that of the transistors and resistors that set the core's factor, so the
channels' figure is the least certain.

## Model

`model/satbias.va` is a Verilog-A model of the macro for long records and for your own system simulations
(`make model` compiles it with OpenVAF). It gives iref and each load's collector current as

    icore  = I_0 (1 + a1 dT + a2 dT^2) (1 + s (vdd - 3.3))
    iref   = 2 icore (64 + code + h) / (64.5 + code_0)
    I_load = N iref (1 + b1 dT + b2 dT^2)

where dT is the temperature less 27 C and h is 0.5 while search is low (the half-LSB cell on). Each base is
driven through 200 ohm until its load's collector current equals I_load, so the model has the macro's pins plus
one collector pin for each load and the loads' collector supply. With en low, iref is zero and every base falls
to vss. The model bench fits the parameters at each corner from short runs of the blocks (the extracted bandgap
into the DAC and the mirror, and one channel with its load), then compares the model with the whole macro on
transistors at -40, 27 and 125 C at the corner's supply, with the code that the model finds for 20 uA.

| Parameter | typical | slow | fast |
|---|---|---|---|
| I_0 | 10.030 uA | 9.1765 uA | 11.091 uA |
| a1 | 4.935e-5 /C | 6.406e-5 /C | 4.111e-5 /C |
| a2 | -5.526e-7 /C2 | -5.539e-7 /C2 | -5.511e-7 /C2 |
| s | 3.46e-4 /V | 3.86e-4 /V | 3.11e-4 /V |
| code_0 | 15.772 | 15.790 | 15.752 |
| N | 49.937 | 49.904 | 49.967 |
| b1 | -2.417e-5 /C | -2.521e-5 /C | -2.433e-5 /C |
| b2 | 4.7e-10 /C2 | -2.17e-8 /C2 | 2.18e-8 /C2 |
| Model's code for 20 uA | 16 | 23 | 8 |

The parameters above are from `signoff sim signoff/satbias.toml model --corner typical,slow,fast --samples 0` at
commit bb04487. model_agreement, the worst difference between the model and the transistors over the four
outputs and three temperatures, was 0.085% at typical, 0.135% at slow and 0.112% at fast in
CI facea09, against at most 1.5%. The model plot below shows the LNA output.

Two records are too long for CI and run on the model, with the parameters of each corner's block runs, by
`make model-trim` and `make model-temperature` (at commit bb04487, every point ran).

| Record | typical | slow | fast |
|---|---|---|---|
| iref over the 32 codes at 27 C and 3.3 V, search low | 16.119 to 23.866 uA | 14.744 to 21.830 uA | 17.828 to 26.396 uA |
| Load current over the 32 codes | 0.8049 to 1.1918 mA | 0.7358 to 1.0894 mA | 0.8908 to 1.3189 mA |
| Load current from -40 to 125 C in 5 C steps, trimmed code, corner's supply | 1.0004 to 1.0049 mA | 0.9928 to 0.9987 mA | 0.9979 to 1.0015 mA |

The code range spans -20% to +19% around mid-scale at every corner, so an untrimmed reference from 8.7% low
(slow) to 11.2% high (fast) is trimmed with room to spare.

## Plots

![Reference and worst load current after trim against temperature](plots/trimmed.png)

The left plot shows iref after one trim at 27 C and 3.3 V, at both ends of the supply range, for the three
corners, on the extracted bandgap. The right plot shows, at each point, the load current of the channel furthest
from 1 mA. The grey bands are the limits. Both are drawn by `tools/plots.py` from the trimmed testbench's runs
of CI facea09, with `make plots PLOT_RUN=DIR`, where DIR is that run's `build/signoff/satbias` folder.

![Load current after enable](plots/wakeup.png)

The wake-up plot shows the LNA output's load current after en rises, as a share of its final value, at each
corner, from the wake-up testbench's runs of CI facea09. The grey band is the 2% settling window.

![Model against the transistors](plots/model.png)

The model plot shows the LNA output's load current of the model and of the transistors at -40, 27 and 125 C at
each corner, and the model's error, from the model testbench's runs of CI facea09. The grey band is the 1.5% of
model_agreement.

![Bandgap layout](plots/bandgap_layout.png)

The layout plot is drawn by `layout/bandgap.py` (`make plots`) from the cell that CI facea09 checked (the
layout script has not changed since commit 1310ee3).
