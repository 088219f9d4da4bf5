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
commit 0b9092d (called CI 0b9092d in the tables), which ran `signoff run` on both configurations in ngspice 45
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

The four channels wait for a core-ready gate. It compares a divider of vdd with a copy of the core current
through rppd, so it releases at about 2.5 to 2.6 V of vdd, and the bases stay at vss on every supply ramp until
the reference has settled. The mirror starts with en, so its lines settle while the core does, and the channels'
power-down clamps sink its outputs until core-ready rises. The gate's delay adds about 0.25 us to a wake-up from
en.

Core-ready falls again about 5% under its release level, between 2.40 and 2.45 V at the slow corner. A dip that
stays above that level leaves the channels running, so the loads follow the supply-step figures under
Characteristics. A deeper dip turns the loads off, and when vdd returns they come back with a small overshoot,
because the core and the mirror kept running through the dip: 102.46% of their final value at slow with the found
code, and over dips to 2.0 to 2.4 V lasting 0.5 to 10 us and codes 0 to 31 at slow, at most 102.90% (code 31) and
within 2% again at most 0.76 us after the return edge starts (design notes, Integration of the margins step).

When vdd_logic is absent the level shifters force power-down, so the macro draws leakage only, whatever en does.
The register is on vdd_logic and loses its code with it. After vdd_logic returns, keep en low until you have
written the stored code back with code_load.

## Characteristics

Every row of the specification's limits for the macro and for the drawn core is listed below, followed by the
project's own rows. Every testbench of the macro simulates the bandgap from its extracted layout and the other
blocks from their schematics with estimated wire loads (origin "macro" below). signoff prints such a mix as "on
the schematic". The worst figure is the one furthest toward the limit over every corner and condition of the row,
and the range over the same runs follows in parentheses where it helps.

In CI 0b9092d both configurations ended SIGNOFF PASS, with every row met and every planted fault caught.

| Row | Limit | Worst figure | Corner | Origin | Run | Status |
|---|---|---|---|---|---|---|
| function_typical, load current after power-up, search and enable | 0.94 to 1.06 mA | 0.9970 mA | typical | macro | CI 0b9092d | met |
| function, the same at every corner | 0.94 to 1.06 mA | 0.9970 mA (0.9970 to 1.0005) | typical | macro | CI 0b9092d | met |
| reference_trimmed, iref after one trim, -40 to 125 C, 3.0 and 3.6 V | 19.2 to 20.8 uA | 19.848 uA (19.848 to 20.119) | typical | macro | CI 0b9092d | met |
| load_trimmed, load current after one trim, same points | 0.94 to 1.06 mA | 0.9918 mA (0.9918 to 1.0062) | typical | macro | CI 0b9092d | met |
| reference_trimmed_mismatch, 20 samples (stretch) | 19.6 to 20.4 uA | 19.665 uA (19.665 to 20.165) | slow, sample 13 | macro | CI 0b9092d | met |
| wakeup_settling, to 2% after en | at most 2 us | 1.755 us (1.136 to 1.755) | slow | macro | CI 0b9092d | met |
| wakeup_overshoot, highest load after en | at most 105% | 100.06% | slow | macro | CI 0b9092d | met |
| powerdown_current, vdd in power-down, loads excluded | at most 1 uA | 0.036 uA | fast | macro | CI 0b9092d | met |
| active_current, vdd when enabled, load collectors excluded | at most 1.2 mA | 0.961 mA | typical | macro | CI 0b9092d | met |
| trim_search, found code against the best code | at most 1 LSB | 0 LSB | every corner | macro | CI 0b9092d | met |
| startup, untrimmed iref after a 1 us or 1 ms ramp | 16.2 to 23.8 uA | 21.953 uA (18.146 to 21.953) | fast | macro | CI 0b9092d | met |
| startup_release, kick current once settled | at most 10 nA | 0.0100 nA | fast | macro | CI 0b9092d | met |
| startup_mismatch, 10 samples, both ramps | 16.2 to 23.8 uA | 17.511 uA (17.511 to 18.685) | slow, sample 3 | macro | CI 0b9092d | met |
| bandgap_stability, phase margin | at least 50 degrees | 74.85 degrees (74.85 to 76.85) | fast | macro | CI 0b9092d | met |
| channel_stability, phase margin | at least 50 degrees | 89.89 degrees (89.89 to 91.73) | slow | macro | CI 0b9092d | met |
| comparator_offset, sigma of 30 samples | at most 2.5 mV | 0.999 mV (0.792 to 0.999) | fast | macro | CI 0b9092d | met |
| model_agreement, model against transistors over temperature | at most 1.5% | 0.171% (0.080 to 0.171) | slow | model and macro | CI 0b9092d | met |
| logic_failures, self-checking testbench | 0 | 0 | | RTL around the model | CI 0b9092d | met |
| logic_cases, searches checked against the model's best code | at least 200 | 248 | | RTL around the model | CI 0b9092d | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | RTL | CI 0b9092d | met |
| logic_setup_slack, 5% derate | at least 0 ns | 797.93 ns | slow library | routed logic | CI 0b9092d | met |
| logic_hold_slack, 5% derate | at least 0 ns | 0.088 ns | fast library | routed logic | CI 0b9092d | met |
| logic_routing, router violations | 0 | 0 | | routed logic | CI 0b9092d | met |
| core_stability, drawn core alone | at least 50 degrees | 75.13 degrees (75.13 to 77.08) | fast | extracted layout | CI 0b9092d | met |
| DRC and LVS of the drawn core | 0 errors, match | 0 errors, match | | layout | CI 0b9092d | met |

The project's own rows, from the same run:

| Row | Limit | Worst figure | Corner | Origin | Run | Status |
|---|---|---|---|---|---|---|
| powerdown_bases, base voltage after en falls | at most 50 mV | 0.00041 mV | fast | macro | CI 0b9092d | met |
| powerdown_loads, load current after en falls | at most 1 uA | 0.0009 uA | fast | macro | CI 0b9092d | met |
| powerdown_bases_cold_high, ss and -40 C at 3.6 V | at most 50 mV | 0.00002 mV | slow, 3.6 V | macro | CI 0b9092d | met |
| active_current_cold_high, ss and -40 C at 3.6 V | at most 1.2 mA | 0.912 mA | slow, 3.6 V | macro | CI 0b9092d | met |
| iref_open_error, trim_error with iref open | at least 1 | 1 | typical | macro | CI 0b9092d | met |
| startup_hold, core current when the kick lets go | at least 60% | 99.80% (99.80 to 390.69) | slow, 1 ms ramp | macro | CI 0b9092d | met |
| startup_overshoot, load peak on a supply ramp with en high | at most 105% | 101.42% | fast, 1 ms ramp | macro | CI 0b9092d | met |
| startup_mismatch_fast, 10 samples, both ramps | 16.2 to 23.8 uA | 22.413 uA (21.321 to 22.413) | fast, sample 4 | macro | CI 0b9092d | met |
| untrimmed_reach, iref at code 16, 27 C and 3.3 V, 10 samples at slow and at fast | 16.93 to 24.81 uA | 17.647 uA (17.647 to 22.545) | slow, sample 3 | macro | CI 0b9092d | met |
| supply_ripple, worst point of a sweep from 10 kHz to 10 MHz, 100 mV p-p on vdd | at most 2% p-p | 0.933% at 2.51 MHz | slow | macro | CI 0b9092d | met |
| supply_ripple_transient, transient at the sweep's worst frequency | at most 2% p-p | 0.893% | slow | macro | CI 0b9092d | met |
| supply_ripple_mismatch, 10 samples, each at its own worst frequency | at most 2% p-p | 0.924% | slow, sample 3 | macro | CI 0b9092d | met |
| supply_step_high, highest load over steps of vdd to 3.6 V and a dip to 2.6 V | at most 105% | 104.15% | slow | macro | CI 0b9092d | met |
| supply_step_low, lowest load over the same steps | at least 95% | 95.91% | slow | macro | CI 0b9092d | met |
| supply_step_settling, back within 2% after each edge | at most 1 us | 0.258 us | fast | macro | CI 0b9092d | met |
| supply_step_ready, core-ready's drop below vdd through the dip | at most 100 mV | 0.54 mV | slow | macro | CI 0b9092d | met |
| logic_loss_bases, base voltage after vdd_logic is lost | at most 50 mV | 0.00041 mV | fast | macro | CI 0b9092d | met |
| logic_loss_current, vdd current after vdd_logic is lost | at most 1 uA | 0.044 uA | fast | macro | CI 0b9092d | met |
| logic_loss_pin, current into the lost vdd_logic pin | at most 0.1 uA | 0.0023 uA | typical | macro | CI 0b9092d | met |
| startup_soa, powerdown_soa, wakeup_soa, logic_loss_soa, supply_step_soa | 0 warnings | 0 | every corner | macro | CI 0b9092d | met |
| comparator_kickback on iref, 30 samples | at most 0.9 mV | 0.483 mV (0.179 to 0.483) | fast, sample 2 | macro | CI 0b9092d | met |

The SOA rows count every line in which ngspice finds an npn13G2 past its card's vbe_max, vbc_max or vce_max, and
every warning that an npn13G2's substrate junction is forward biased.

The supply ripple is judged by a small-signal sweep of every load's current against vdd from 10 kHz to 100 MHz,
and a transient at the sweep's worst frequency confirms it. The worst point between 10 kHz and 10 MHz lies at 2.0
to 2.5 MHz, near the bandgap loop's crossover, and reads 0.889 to 0.933% p-p for 100 mV p-p over the three
corners (CI 0b9092d). The phase margins were found at unity-gain frequencies of 2.1 to 3.7 MHz for the bandgap
loop, and of 2.1 to 3.8 MHz for the drawn core alone (CI 0b9092d).

The supply-step testbench holds en high with the code on the pins and steps vdd from 3.0 to 3.6 V and back, then
dips it to 2.6 V for 2 us and back, every edge 100 ns. Over the three corners every load stayed within 95.91 to
104.15% of its value before the first edge, and came back within 2% at most 0.258 us after each edge (CI
0b9092d). Core-ready holds through the dip.

## Errors before and after trim

Before trim the macro runs at mid-scale code 16. The reference is taken from the start-up testbench and the load
current from the end of the wake-up testbench, both at code 16 and at each corner's own temperature and supply.
After trim the range is that of the trimmed testbench at the corner's process, over -40, 27 and 125 C and 3.0
and 3.6 V, with the code that the co-simulated search found at 27 C and 3.3 V. Every figure is from CI 0b9092d.

| Corner | Found code | iref before trim | Error | iref after trim | Error | Load before trim | Error | Load after trim | Error |
|---|---|---|---|---|---|---|---|---|---|
| typical | 16 | 19.932 uA | -0.3% | 19.848 to 19.940 uA | -0.8 to -0.3% | 0.9970 mA | -0.3% | 0.9918 to 0.9973 mA | -0.8 to -0.3% |
| slow | 24 | 18.146 uA | -9.3% | 19.959 to 20.069 uA | -0.2 to +0.3% | 0.9083 mA | -9.2% | 0.9995 to 1.0037 mA | -0.05 to +0.4% |
| fast | 9 | 21.953 uA | +9.8% | 20.022 to 20.119 uA | +0.1 to +0.6% | 1.0970 mA | +9.7% | 0.9995 to 1.0062 mA | -0.05 to +0.6% |

## Load current under mismatch

No row of the specification judges the load current under mismatch, and the spread is wide. The trimmed testbench
ran 20 mismatch samples at the slow corner in CI 0b9092d, and all 20 gave figures. Over their 480 load currents
(4 channels, 6 points, 20 samples) the load ran from 0.806 to 1.332 mA, with a sigma of 11.3 to 11.5% over the
80 channels at each point. 294 of the 480 values, and 58 of the 80 channels at one point or more, lie outside
0.94 to 1.06 mA. The trimmed reference of the same samples ran from 19.665 to 20.165 uA, inside the stretch
row's 19.6 to 20.4 uA at every point.

The cause is the bipolar mismatch. The kit draws each npn13G2 instance's area with a sigma of 10%, whatever its
Nx, and each channel's replica is a single instance, so its error passes into the channel unaveraged. The load's
ten separate instances average to about 3%. The trim sets the reference, not the channels, so it cannot remove a
replica error. The specification prescribes a one-unit replica, so the replica stays a single instance. A 6-bit
bias code for each output, planned for the second release and not yet built, is set at wafer test to correct
that output's own replica error.

Note that in the trimmed testbench the 27 C points are simulated in the search's deck and the -40 and 125 C
points in decks of their own, and each deck draws its own mismatch for the test loads. A channel's 27 C figure
therefore comes from other load devices than its -40 and 125 C figures.

## Noise

The noise figures come from ngspice's small-signal `.noise` analysis of the whole macro, with the bandgap
extracted and the other blocks from their schematics. ngspice has no periodic noise analysis, and the clocked
comparator is off during the analysis (search and cmp_clk low), as it is in normal operation after trim. Each
corner runs trimmed, with the code that its trimmed testbench found in the clean-clone run of CI at commit facea09. The operating point is seeded
from a settled power-up transient, as in the loop testbenches, and the mirror and channels are enabled by en
directly in place of the core-ready gate, whose output is a static rail once enabled. The load current noise is
that of each load's collector current (ten units at 1.5 V).

The figures below come from `make noise` at commit 85a55b6 (the testbench in `benches/records/`, outside CI), on the circuits of the first release. The noise record was not made again after the present changes to the core, the mirror and the channels.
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

The drawn bandgap core, with its OTA and start-up, measures 187.35 x 130.57 um (24462 um2, from the
signoff report of the drawn core's configuration in CI 0b9092d). The other blocks are not drawn, so the macro's
area is an estimate made by `tools/area.py` (`make area`) from the same run's reports. Each block's device area
is the sum of MOS W x L (W is the width of all fingers in the kit's models), rppd w x l times its b + 1
segments, cap_cmim and isolbox w x l, and 47.64 um2 for each npn13G2 unit, which is the bounding box of the kit's PCell with
Nx=1 (6.70 x 7.11 um). A MOS device inside an isolbox is counted by the box. The drawn core is 3.94 times its own
device area of 6203 um2, and every other block is given the same routing factor. The kit buffers at the top level
are counted at their cell size. The trim logic is counted at the die of its routed block in the stock OpenROAD
flow (140 x 140 um), which holds 2943 um2 of standard cells at 31% of its core.

| Block | Count | Device area each | Area each | Total |
|---|---|---|---|---|
| bandgap (drawn) | 1 | 6203 um2 | 24462 um2 | 24462 um2 |
| bias_channel | 4 | 7415 um2 | 29243 um2 | 116973 um2 |
| trim_comparator | 1 | 3049 um2 | 12024 um2 | 12024 um2 |
| bias_mirror | 1 | 2628 um2 | 10364 um2 | 10364 um2 |
| core_ready | 1 | 763 um2 | 3009 um2 | 3009 um2 |
| trim_dac | 1 | 756 um2 | 2983 um2 | 2983 um2 |
| level_shifter | 3 | 68 um2 | 270 um2 | 809 um2 |
| top level (gate-line and icore capacitors, 7 kit buffers) | 1 | 2096 um2 | 8116 um2 | 8116 um2 |
| trim_logic (routed die) | 1 | 2943 um2 of cells | 19600 um2 | 19600 um2 |
| Macro | | | | 198340 um2 (0.20 mm2) |

The estimate was printed by `make area AREA_RUN=DIR`, where DIR is the `build` folder of CI 0b9092d. Note that
most of each channel's device area is cap_cmim, whose routing differs from that of the transistors and resistors
that set the core's factor, so the channels' figure is the least certain.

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
| I_0 | 9.9491 uA | 9.1067 uA | 10.996 uA |
| a1 | 1.583e-5 /C | 3.042e-5 /C | 7.976e-6 /C |
| a2 | -5.494e-7 /C2 | -5.499e-7 /C2 | -5.487e-7 /C2 |
| s | 3.38e-4 /V | 3.76e-4 /V | 3.03e-4 /V |
| code_0 | 15.864 | 15.875 | 15.852 |
| N | 50.019 | 49.982 | 50.054 |
| b1 | -2.018e-5 /C | -2.129e-5 /C | -2.034e-5 /C |
| b2 | 1.63e-8 /C2 | -5.97e-9 /C2 | 3.81e-8 /C2 |
| Model's code for 20 uA | 16 | 24 | 9 |

The parameters above are from the model testbench of CI 0b9092d. model_agreement, the worst difference between
the model and the transistors over the four outputs and three temperatures, was 0.080% at typical, 0.171% at
slow and 0.116% at fast in the same run, against at most 1.5%. The model plot below shows the LNA output.

Two records are too long for CI and run on the model, with the parameters of each corner's block runs, by
`make model-trim` and `make model-temperature` (at commit bb04487, on the circuits of the first release, every
point ran; they were not made again on the present circuits).

| Record | typical | slow | fast |
|---|---|---|---|
| iref over the 32 codes at 27 C and 3.3 V, search low | 16.119 to 23.866 uA | 14.744 to 21.830 uA | 17.828 to 26.396 uA |
| Load current over the 32 codes | 0.8049 to 1.1918 mA | 0.7358 to 1.0894 mA | 0.8908 to 1.3189 mA |
| Load current from -40 to 125 C in 5 C steps, trimmed code, corner's supply | 1.0004 to 1.0049 mA | 0.9928 to 0.9987 mA | 0.9979 to 1.0015 mA |

The code range spans -20% to +19% around mid-scale at every corner, so an untrimmed reference from 9.3% low
(slow) to 9.8% high (fast), as in CI 0b9092d, is trimmed with room to spare.

## Plots

![Reference and worst load current after trim against temperature](plots/trimmed.png)

The left plot shows iref after one trim at 27 C and 3.3 V, at both ends of the supply range, for the three
corners, on the extracted bandgap. The right plot shows, at each point, the load current of the channel furthest
from 1 mA. The grey bands are the limits. Both are drawn by `tools/plots.py` from the trimmed testbench's runs
of CI 0b9092d, with `make plots PLOT_RUN=DIR`, where DIR is that run's `build/signoff/satbias` folder.

![Load current after enable](plots/wakeup.png)

The wake-up plot shows the LNA output's load current after en rises, as a share of its final value, at each
corner, from the wake-up testbench's runs of CI 0b9092d. The grey band is the 2% settling window.

![Model against the transistors](plots/model.png)

The model plot shows the LNA output's load current of the model and of the transistors at -40, 27 and 125 C at
each corner, and the model's error, from the model testbench's runs of CI 0b9092d. The grey band is the 1.5% of
model_agreement.

![Bandgap layout](plots/bandgap_layout.png)

The layout plot is drawn by `layout/bandgap.py` (`make plots`) from the cell that CI 0b9092d checked.
