# satbias datasheet

satbias biases four npn13G2 stages at 1 mA of collector current each, through 200 ohm to each base, from a
trimmed bandgap reference. One trim at 27 C and 3.3 V holds every load current within 6% from -40 to 125 C and
from 3.0 to 3.6 V. Power-down pulls every base to vss and draws under 1 uA from vdd, and after enable every load
current settles within 2 us.

Every figure below comes from the schematics of the blocks, simulated in ngspice 45 with the SG13G2 models, in
the `signoff run signoff/satbias.toml` that `.ci/run` made on a clean clone of commit 03a6686. No block is drawn
yet, so no figure comes from an extracted layout, and the area is not reported.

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
| Load collector current, after trim | every corner, -40 to 125 C, 3.0 to 3.6 V | 0.987 | 1.002 | 0.94 to 1.06 | mA |
| Reference current iref, after trim | the same points, schematic bandgap | 19.77 | 20.09 | 19.2 to 20.8 | uA |
| Load collector current, after power-up and search | every corner, at its own conditions | 0.993 | 1.005 | 0.94 to 1.06 | mA |
| Found trim code | typical, slow, fast | 8 | 23 | 0 to 31 | |
| Trim search against the best code | 27 C, 3.3 V, every corner | 0 | 0 | at most 1 | LSB |
| Settling of every load to 2% after en | every corner | 0.95 | 1.20 | at most 2 | us |
| Highest load current after en | every corner | 100.0 | 100.4 | at most 105 | % |
| vdd current, enabled, load collectors excluded | typical | | 0.921 | at most 1.2 | mA |
| vdd current in power-down | fast | | 0.034 | at most 1 | uA |
| Base voltage in power-down | every corner | | 0.0003 | at most 50 | mV |
| Bandgap loop phase margin | every corner | 67.9 | 76.6 | at least 50 | degrees |
| Channel loop phase margin | every corner | 86.6 | 86.6 | at least 50 | degrees |
| Comparator offset, sigma of 30 samples | typical, slow, fast | 0.70 | 0.94 | at most 2.5 | mV |
| Comparator kickback on iref, 30 samples | typical, slow, fast | 0.18 | 0.48 | at most 0.9 | mV |
| Start-up kick after start-up | every corner, 1 us and 1 ms ramps | | 0.005 | at most 10 | nA |

The comparator rows come from `signoff sim` runs of the comparator_offset testbench at each corner, made after
the comparator was redesigned, and the other rows from the run named above. Under
mismatch at the slow corner, which no row judges for the loads, the trimmed load currents of 20 samples ran from
0.81 to 1.31 mA, because the kit gives each npn13G2 unit an emitter-area sigma of 10% and each channel has a
one-unit replica. The trimmed reference of the same samples ran from 19.66 to 20.42 uA.

## Errors before and after trim

Before trim the reference is the bandgap current at mid-scale code 16, taken from the start-up bench at each
corner's own temperature and supply. After trim it is the worst point of the trimmed bench at that corner's
process.

| Corner | iref before trim | Error before trim | iref after trim | Error after trim | Load after trim | Error after trim |
|---|---|---|---|---|---|---|
| typical | 20.13 uA | +0.6% | 19.77 to 19.89 uA | -1.2 to -0.6% | 0.987 to 0.993 mA | -1.3 to -0.7% |
| slow | 18.27 uA | -8.6% | 19.86 to 20.03 uA | -0.7 to +0.2% | 0.993 to 0.999 mA | -0.7 to -0.1% |
| fast | 22.17 uA | +10.9% | 19.97 to 20.09 uA | -0.2 to +0.4% | 0.995 to 1.002 mA | -0.5 to +0.2% |

## Curves

![Reference and worst load current after trim against temperature](plots/trimmed.png)

The left plot shows iref after one trim at 27 C and 3.3 V, at both ends of the supply range, for the three
process corners. The right plot shows, at each point, the load current of the channel furthest from 1 mA.

![Load current after enable](plots/wakeup.png)

The wake-up plot shows the LNA output's load current after en rises, as a share of its final value, at each
corner. The grey band is the 2% settling window.

Both plots are drawn by `tools/plots.py` (`make plots`) from the runs of the sign-off run named above.
