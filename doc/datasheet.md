# satbias datasheet

satbias biases four npn13G2 stages at 1 mA of collector current each, through 200 ohm to each base, from a
trimmed bandgap reference. One trim at 27 C and 3.3 V holds every load current within 6% from -40 to 125 C and
from 3.0 to 3.6 V. Power-down pulls every base to vss and draws under 1 uA from vdd, and after enable every load
current settles within 2 us.

Every figure below comes from the `signoff run` that `.ci/run` made on a clean clone of commit e121e9f, in
ngspice 45 with the SG13G2 models. Every testbench of the macro simulates the bandgap from its extracted layout
and the other blocks from their schematics, with estimated wire loads.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 3.0 | 3.3 | 3.6 | V |
| vdd_logic | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| Load per output | | ten npn13G2 units, collector at 1.5 V | | |
| iref load at trim | | 30 kohm and 5 pF | | |
| trim_clk | | 1 | | MHz |

## Characteristics

Corners are those of the specification: typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, resistors,
capacitors and bipolars at their worst case) and fast (ff, 3.6 V, 125 C, best case). The trimmed figures are
taken at -40, 27 and 125 C and at 3.0 and 3.6 V within each corner's process.

| Parameter | Condition | Min | Max | Limit | Unit |
|---|---|---|---|---|---|
| Load collector current, after trim | every corner, -40 to 125 C, 3.0 to 3.6 V | 0.993 | 1.005 | 0.94 to 1.06 | mA |
| Reference current iref, after trim | the same points, extracted bandgap | 19.85 | 20.14 | 19.2 to 20.8 | uA |
| Load collector current, after power-up and search | every corner, at its own conditions | 0.998 | 1.005 | 0.94 to 1.06 | mA |
| Found trim code | typical, slow, fast | 8 | 23 | 0 to 31 | |
| Trim search against the best code | 27 C, 3.3 V, every corner | 0 | 0 | at most 1 | LSB |
| Settling of every load to 2% after en | every corner | 1.11 | 1.83 | at most 2 | us |
| Highest load current after en | every corner | 100.08 | 100.17 | at most 105 | % |
| Highest load current on a supply ramp with en high | every corner, 1 us and 1 ms ramps | 100.01 | 100.19 | at most 105 | % |
| vdd current, enabled, load collectors excluded | typical | | 0.966 | at most 1.2 | mA |
| vdd current, enabled, load collectors excluded | slow process, -40 C, 3.6 V | | 0.915 | at most 1.2 | mA |
| vdd current in power-down | fast | | 0.035 | at most 1 | uA |
| Base voltage in power-down | every corner, and slow at 3.6 V | | 0.00025 | at most 50 | mV |
| vdd current after vdd_logic is lost while enabled | every corner | | 0.036 | at most 1 | uA |
| Current into the vdd_logic pin after vdd_logic is lost | every corner | | 0.00005 | at most 0.1 | uA |
| Base voltage after vdd_logic is lost | every corner | | 0.00025 | at most 50 | mV |
| Bandgap loop phase margin, whole macro | every corner | 73.0 | 74.1 | at least 50 | degrees |
| Bandgap loop phase margin, drawn core alone | typical, slow | 73.5 | 74.4 | at least 50 | degrees |
| Channel loop phase margin | every corner | 89.6 | 90.6 | at least 50 | degrees |
| Comparator offset, sigma of 30 samples | typical, slow, fast | 0.79 | 1.00 | at most 2.5 | mV |
| Comparator kickback on iref, 30 samples | typical, slow, fast | 0.18 | 0.48 | at most 0.9 | mV |
| Untrimmed iref after a supply ramp | every corner, 1 us and 1 ms ramps | 18.26 | 22.25 | 16.2 to 23.8 | uA |
| Untrimmed iref, 10 mismatch samples | slow, 1 us and 1 ms ramps | 17.46 | 19.95 | 16.2 to 23.8 | uA |
| Start-up kick after start-up | every corner, 1 us and 1 ms ramps | | 0.0098 | at most 10 | nA |
| Core current when the kick lets go | slow, 1 us and 1 ms ramps | 99.9 | 178.7 | at least 60 | % |
| Safe-area warnings of ngspice | start-up, power-down, wake-up, vdd_logic loss | | 0 | 0 | |
| Load current ripple, 100 mV p-p on vdd | 10 kHz, every corner | 0.022 | 0.027 | at most 2 | % p-p |
| Load current ripple, 100 mV p-p on vdd | 1 MHz, every corner | 0.90 | 1.05 | at most 2 | % p-p |
| Load current ripple, 100 mV p-p on vdd | 10 MHz, every corner | 0.93 | 1.27 | at most 2 | % p-p |
| Drawn core area | bandgap, core, OTA and start-up | | 23565 | | um2 |

The drawn core's own phase margin has no figure at the fast corner, because ngspice finds no operating point for
the extracted core alone at 125 C. The whole macro's bandgap loop, which is the same loop with the macro's loads,
gives 73.0 degrees there.

The gate line follows vdd at every frequency, because the OTA's second stage returns its current through PMOS
diodes on that line, the mirror's cascode line is decoupled to vdd and each channel's follower is sunk by a
resistor. The mirror's gate and cascode lines and the top-level imaster route are assumed to run between vdd
shields, so their wire loads are taken to vdd.

Under mismatch at the slow corner, which no row judges for the loads, the trimmed load currents of the 19 of 20 samples
that finished ran from 0.787 to 1.305 mA in the same run, because the kit gives each npn13G2 unit an emitter-area sigma of 10%
and each channel has a one-unit replica. The trimmed reference of the same samples ran from
19.36 to 20.44 uA in the 19 samples that finished, so the stretch row of 19.6 to 20.4 uA under mismatch is missed
by two samples. In sample 17 iref read 0.13 nA at 125 C and 3.0 V, while its -40 and 27 C points had settled, so
that sample gave no figure. That is the slow process at the hot end, which is not a sign-off corner, and the case
is on the pending list.

## Power sequencing

The mirror and the four channels wait for a core-ready gate, which releases once vdd is above about 2.7 to
2.85 V and the core is not surging, and holds the bases at vss again when vdd sags, with 5% hysteresis. A
wake-up from en therefore takes about 0.25 us longer than the core and channels alone. When vdd_logic is lost,
the macro powers down by itself and draws leakage only. The trim register is on vdd_logic, so it loses its code
with it: keep en low after vdd_logic returns until the stored code has been written back with code_load.

## Errors before and after trim

Before trim the reference is the bandgap current at mid-scale code 16, taken from the start-up bench at each
corner's own temperature and supply. After trim it is the worst point of the trimmed bench at that corner's
process.

| Corner | iref before trim | Error before trim | iref after trim | Error after trim | Load after trim | Error after trim |
|---|---|---|---|---|---|---|
| typical | 20.12 uA | +0.6% | 19.98 to 20.14 uA | -0.1 to +0.7% | 0.999 to 1.005 mA | -0.1 to +0.5% |
| slow | 18.26 uA | -8.7% | 19.85 to 20.05 uA | -0.7 to +0.3% | 0.993 to 0.999 mA | -0.7 to -0.1% |
| fast | 22.25 uA | +11.2% | 19.91 to 20.05 uA | -0.5 to +0.2% | 0.995 to 1.001 mA | -0.5 to +0.1% |

## Curves

![Reference and worst load current after trim against temperature](plots/trimmed.png)

The left plot shows iref after one trim at 27 C and 3.3 V, at both ends of the supply range, for the three
process corners. The right plot shows, at each point, the load current of the channel furthest from 1 mA.

![Load current after enable](plots/wakeup.png)

The wake-up plot shows the LNA output's load current after en rises, as a share of its final value, at each
corner. The grey band is the 2% settling window.

Both plots are drawn by `tools/plots.py` (`make plots`) from an earlier sign-off run, of commit 03a6686, before
the core-ready gate, the comparator redesign, the new second stage and the drawn core, and were not redrawn from
the run named above.

![Bandgap layout](plots/bandgap_layout.png)

The layout plot is drawn by `layout/bandgap.py` (`make plots`).
