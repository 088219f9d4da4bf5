# satbias datasheet

satbias biases four npn13G2 stages at 1 mA of collector current each, through 200 ohm to each base, from a
trimmed bandgap reference. One trim at 27 C and 3.3 V holds every load current within 6% from -40 to 125 C and
from 3.0 to 3.6 V. Power-down pulls every base to vss and draws under 1 uA from vdd, and after enable every load
current settles within 2 us.

Every figure below comes from the `signoff run` that `.ci/run` made on a clean clone of commit 889437d, in
ngspice 45 with the SG13G2 models. The macro's figures come from the schematics of its blocks, with estimated
wire loads. The bandgap core is drawn, and its own figures (phase margin, area, DRC and LVS) come from its
extracted layout, but the macro's testbenches still simulate its schematic.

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
| Load collector current, after trim | every corner, -40 to 125 C, 3.0 to 3.6 V | 0.988 | 1.002 | 0.94 to 1.06 | mA |
| Reference current iref, after trim | the same points, schematic bandgap | 19.75 | 20.10 | 19.2 to 20.8 | uA |
| Load collector current, after power-up and search | every corner, at its own conditions | 0.993 | 1.006 | 0.94 to 1.06 | mA |
| Found trim code | typical, slow, fast | 8 | 23 | 0 to 31 | |
| Trim search against the best code | 27 C, 3.3 V, every corner | 0 | 0 | at most 1 | LSB |
| Settling of every load to 2% after en | every corner | 1.07 | 1.45 | at most 2 | us |
| Highest load current after en | every corner | 100.5 | 101.6 | at most 105 | % |
| Highest load current on a supply ramp with en high | every corner, 1 us and 1 ms ramps | 100.5 | 101.7 | at most 105 | % |
| vdd current, enabled, load collectors excluded | typical | | 0.971 | at most 1.2 | mA |
| vdd current in power-down | fast | | 0.037 | at most 1 | uA |
| Base voltage in power-down | every corner | | 0.0003 | at most 50 | mV |
| vdd current after vdd_logic is lost while enabled | every corner | | 0.039 | at most 1 | uA |
| Current into the vdd_logic pin after vdd_logic is lost | every corner | | 0.00005 | at most 0.1 | uA |
| Base voltage after vdd_logic is lost | every corner | | 0.0003 | at most 50 | mV |
| Bandgap loop phase margin | every corner | 65.1 | 73.0 | at least 50 | degrees |
| Channel loop phase margin | every corner | 89.0 | 89.3 | at least 50 | degrees |
| Comparator offset, sigma of 30 samples | typical, slow, fast | 0.79 | 1.00 | at most 2.5 | mV |
| Comparator kickback on iref, 30 samples | typical, slow, fast | 0.18 | 0.48 | at most 0.9 | mV |
| Untrimmed iref after a supply ramp | every corner, 1 us and 1 ms ramps | 18.28 | 22.32 | 16.2 to 23.8 | uA |
| Start-up kick after start-up | every corner, 1 us and 1 ms ramps | | 0.0098 | at most 10 | nA |
| Core current when the kick lets go | slow, 1 us and 1 ms ramps | 100.6 | 102.8 | at least 60 | % |
| Safe-area warnings of ngspice | start-up, power-down, wake-up, vdd_logic loss | | 0 | 0 | |
| Load current ripple, 100 mV p-p on vdd | 10 kHz, every corner | 0.19 | 0.21 | at most 2 | % p-p |
| Load current ripple, 100 mV p-p on vdd | 1 MHz and 10 MHz | | 866 | at most 2 | % p-p |
| Drawn core area | bandgap, core, OTA and start-up | | 26248 | | um2 |

The last ripple row is missed, and the project keeps it open. The bandgap's gate line follows vss rather than
vdd above the loop's bandwidth, so ripple on vdd at 1 MHz and above reaches every PMOS current source. Note that
until the OTA is changed, the load currents follow whatever ripple above about 10 kHz reaches the macro's vdd
pin (21 to 23% peak to peak for 100 mV at 1 MHz, 72 to 866% at 10 MHz).

Under mismatch at the slow corner, which no row judges for the loads, the trimmed load currents of 20 samples
ran from 0.78 to 1.48 mA in the same run, because the kit gives each npn13G2 unit an emitter-area sigma of 10%
and each channel has a one-unit replica. The trimmed reference of the same samples ran from 19.54 to 20.26 uA,
so the stretch row of 19.6 to 20.4 uA under mismatch would also be missed by one sample.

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
| typical | 20.15 uA | +0.8% | 19.75 to 19.94 uA | -1.2 to -0.3% | 0.988 to 0.993 mA | -1.2 to -0.7% |
| slow | 18.28 uA | -8.6% | 19.87 to 20.10 uA | -0.6 to +0.5% | 0.994 to 1.001 mA | -0.6 to +0.1% |
| fast | 22.32 uA | +11.6% | 19.93 to 20.10 uA | -0.4 to +0.5% | 0.996 to 1.002 mA | -0.4 to +0.2% |

## Curves

![Reference and worst load current after trim against temperature](plots/trimmed.png)

The left plot shows iref after one trim at 27 C and 3.3 V, at both ends of the supply range, for the three
process corners. The right plot shows, at each point, the load current of the channel furthest from 1 mA.

![Load current after enable](plots/wakeup.png)

The wake-up plot shows the LNA output's load current after en rises, as a share of its final value, at each
corner. The grey band is the 2% settling window.

Both plots are drawn by `tools/plots.py` (`make plots`) from an earlier sign-off run, of commit 03a6686, before
the core-ready gate and the comparator redesign, and were not redrawn from the run named above.

![Bandgap layout](plots/bandgap_layout.png)

The layout plot is drawn by `layout/bandgap.py` (`make plots`).
