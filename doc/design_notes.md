# Design notes

Each entry is a failure met while the first cut was designed, with its cause and the fix that is now in the
design. Figures name the run or deck that showed them.

## Output channel

**Replica saturated at wake-up.** The first channel (cascode 200u/1u, 1 pF compensation, nothing on X) drove the
load to 12 to 32 times its final current after en rose. The cascode gate (10 uA into about 0.5 pF) lagged node X
(100 uA into under 1 pF), so the replica collector sat near 0 V and the loop drove the base to 0.96 V. The
cascode was made smaller with a bias diode of one of its fingers, and 4 pF (cap_cmim) was put on X.

**Overshoot of 8.5 to 9.5% with 4 pF on X.** While the replica was still off, its collector and the cascode
gate rode up with X, and the charge that the replica then had to remove let X overshoot by about 9 mV. The
capacitor from the follower gate to the replica base was raised from 1 pF to 3 pF, which turns the replica on
earlier and removes the overshoot.

**Phase margin of 64 degrees at the slow corner.** The channel loop crossed unity at 300 to 480 MHz before X had
its capacitor. The 4 pF on X brought the crossover to 73 to 152 MHz and the margin to 84 to 90 degrees.

**Arrival order at wake-up.** With 2 pF on X, 100 uA arriving in 20 ns or the bias line arriving in 200 ns gave
about ten times the final current. The 4 pF on X passes every skew that was tried (worst peak 100.5%).

**Guard transistor in the follower drain.** An hv NMOS tried as a guard in the follower's drain floated at vdd in
power-down, and with clamps added the follower-gate capacitor still coupled X's rise into the replica base. It
was dropped.

**Operating point of a powered-down channel.** At the fast corner and 27 C the operating point failed with NaN,
because the collector in the isolated p-well and the HBT thermal nodes float when every clamp is on. The
channel's own test decks add `.option rshunt=1e12`. The full-circuit testbenches start from a transient instead.

**Stale results in the channel decks.** A failed `wrdata` left the previous run's file in place, so two skew
cases printed the same figures. The channel decks now delete the old file and fail on "Error" in the log, and the
project's own measurement code refuses a missing or garbled file.

**Replica collector above 1.6 V at wake-up.** With `.option warn=1` ngspice reported each replica at Vce 1.62 to
1.76 V in every start-up run (`signoff sim ... startup`, all corners and both ramps), and a finer wake-up
transient at typical reached 1.91 V. While the replica was still off, the cascode sat in triode, so the
collector followed node X as the mirror charged it, and the cascode gate was lifted through its gate-source
capacitance to 2.5 V against 2.25 V settled. A 0.5 pF cap_cmim from the cascode gate to vss now holds the gate.
The gate rises more slowly, but the collector still sits at about 0.5 V when the follower starts, so the
replica never saturates. The wake-up, start-up, power-down and vdd_logic-loss benches now print no warning at
any corner, and the wake-up peaks stayed at 100.5 to 101.6%.

**No operating point for the loop benches with the core-ready gate.** Once the mirror and channels took the
gate's output, the DC operating point of bandgap_loop and channel_loop failed in dynamic and true gmin stepping
and in source stepping at every corner, and the transient fallback ran for over 10 minutes at slow. Nodesets
from the settled node voltages of a power-up transient (written by `wrnodev` and read back with the deck) fixed
typical and slow but not fast. Leaving out the gate's hysteresis, or gating only the mirror or only the
channels, did not help, and ngspice's `optran` landed on the zero state. The loop benches now drive the mirror
and channels from en_h through extra ports of `satbias_open`, with the settled nodesets, and converge at every
corner. The gate's output is a static rail in the enabled state, so the loops they measure are the same.

## Trim DAC, mirror, comparator and level shifter

**DAC 0.53% low at code 16.** The always-on base was 63 units instead of 63.5. An always-on half unit (two
stacked unit devices) was added beside the switched half unit.

**DAC error moved with the imaster voltage (+0.10 to +0.16%).** The hv sources sat at 0.28 V, near their knee,
under L=1u cascodes. The input cascode's bias resistor became 53 kohm, which puts the sources at about 0.4 V, and
the cascodes became L=2u.

**Mirror ratio of 4.94 instead of 5.** The first cascode-bias diode was too weak and left the sources at 0.15 V.
A narrower diode fixed it.

**Mirror overshoot to 134% at wake-up.** The separate cascode bias, taken from a bias-line unit through an NMOS
mirror, slewed 1 V on 10 uA while the gate line ran ahead. The cascode is now self-biased from imaster through
15 kohm of rppd, and both gate lines are pulled to vdd in power-down.

**Mirror wake-up of 146 ns.** There was too much gate area on the gate line. Sources of L=0.6u brought it to
75 ns, and the cascodes were lengthened to L=0.6u to hold the ratio at the fast corner, which gives 104 to 109 ns.

**Comparator decisions inverted.** The output chain had the wrong polarity. It now shifts down from the other
latch node.

**Kickback of 1.07 mV on iref.** The latch's kick coupled back through the gate-drain capacitance of the
preamplifier's input pair. A 170 fF cap_cmim on each preamplifier output brought it to 0.49 mV at the worst
corner.

**Decisions alternated near the threshold.** The SR latch's state changed the load on the StrongARM outputs, so
the comparator had a memory. Inverter buffers now isolate the StrongARM from a NAND latch.

**Offsets up to 2.85 mV.** Inputs of 20 um2 and minimum regeneration devices were too small. The inputs became
36 um2 and the latch devices larger.

**Offset sigma of 2.52 mV at the fast corner.** The first landed comparator met the specification's 2.5 mV at
typical (1.78 mV) and slow (1.46 mV) but not at fast, in the 30 samples of comparator_offset. Two causes were
found at fast. The preamplifier's gain was only 7.2 there, because its 100 kohm loads dropped 0.45 V and the
input pair's gm/ID falls to about 15 when hot, so the StrongARM's own offset (about 14 mV at its inputs) added
about 2 mV at the input. The 36 um2 input pair at L=0.6u gave 1.57 mV alone, which is more than its threshold
mismatch, because the kit also draws each device's length with 3 nm sigma whatever its area. Both figures come
from the preamplifier's balance in an operating point over the same 30 fast samples, and the rppd loads added
nothing (the sigma stayed 1.58 mV with their mismatch switched off by `mm_ok=0`). The loads became 200 kohm, which
drops 1 V and gives a gain of 19 at typical, 14 at fast and 24 at slow. The input pair became 96u/1u, and the
latch inputs, the PMOS regeneration devices and the NMOS regeneration devices became 16 um2, 8 um2 and 8 um2.

**Kickback of 0.92 mV with the larger devices.** The first attempt at the fix above gave offsets about half of
the old ones on four fast samples, but 0.91 to 0.92 mV of kick on inp. When the strobe turns the latch tail on, it
steps by 1.9 V and couples about 0.28 V of common mode into both preamplifier outputs through the latch input
devices. That step reaches inp and inn through the input pair's gate-drain capacitance, and only inp, on
30 kohm, holds it. The hold capacitors on the preamplifier outputs grew from 13u x 13u to 24u x 24u, which
gives 0.40 mV at fast. The offset sigma is now 0.76, 0.70 and 0.94 mV at typical, slow and fast.

**Bandgap loop bench without an operating point.** With the redesigned comparator, whose PMOS regeneration
devices had been given the junction areas of a 16 um device, the operating point of bandgap_loop at typical
failed gmin and source stepping, and its transient operating point stopped with "timestep too small" after
810 CPU-seconds. The comparator is idle in that bench, so its junction capacitance only changed the path of the
Newton iterations. With the areas taken from the devices' own finger width the operating point converges in
gmin stepping at every corner again (67.9 to 76.6 degrees). The convergence of that operating point has
little margin, so a change in any block can break it.

**Idle current of 88 uA at the slow corner.** A DC operating point left the SR latch metastable. This was a
testbench artefact; every testbench now ramps its supplies from zero.

## Core-ready gate and loss of vdd_logic

**Load peak of 292% on a 1 us supply ramp.** The mirror and channels ran while the core surged (2.3 times its
final current at 1 us on the fast corner's ramp) and then dipped to 30%. A gate now holds the mirror and the
channels off until the core is ready.

**First gate released at a low supply.** The first gate compared vdd less an NMOS VGS, over 185 kohm, with a
copy of the core current. On the 1 ms ramp at the fast corner it released at 2.6 V, and a wake-up that close to
the threshold chattered and drove the loads to 337% (`startup` at fast, ramp_time=1e-3). The threshold also
moved with the NMOS VGS from 2.56 V (fast) to 2.75 V (slow). The gate now compares an rppd divider of vdd with a
unit copy of the core current through rppd, which is the bandgap voltage scaled by a resistor ratio, and 5%
hysteresis keeps it from chattering. In `wakeup` runs with the supply stepped, it releases between 2.75 and
2.85 V at fast and between 2.6 and 2.75 V at slow, and every supply ramp peaks under 102.2%.

**Core-ready held low at 3.0 V and 125 C under mismatch.** In sample 17 of the trimmed testbench at the slow corner
(clean-clone `.ci/run` of commits e121e9f and 7101ce2), the 125 C point deck read 0.13 nA of iref in both windows
at 3.0 V and 20.419 uA after vdd moved to 3.6 V, while its -40 and 27 C decks settled. The core itself had started.
The same deck, run by hand from the kept run folder with the nodes of the core and the gate saved, gave 9.84 uA in
icore, 1.1 pA of kick current and en_h at vdd from 3 us on, as in the 27 C deck of the sample. The core-ready gate
held the mirror and the channels off, because its reference (1.086 V) stayed above the supply tap (1.062 V), and it
released only on the step to 3.6 V.

The gate's reference is a unit copy of the untrimmed core current through rppd, so its threshold spreads with the
core current under mismatch (2.9% sigma at ss and 125 C), and it rises by 4% from -40 to 125 C with the rppd TC.
Before the change the nominal release lay between 2.72 and 2.86 V, and sample 17 released at 3.097 V. xref_r is now
43.2 um long instead of 47.5 um (89.0 instead of 97.7 kohm in the kit's typical model, commit ec1364d), which moves
both thresholds 9% lower. The figures below come from a hand deck that holds vdd at 2.4 V until the core has
settled (2.1 V after the change, at the nominal corners and for the fast samples) and then ramps it to 3.3 V and
back over 40 us each, with en high and code 16, on the extracted core of commit 7101ce2. The samples use seeds 1 to
20, as in the trimmed testbench.

| Case | Release before | Release after | Fall before | Fall after |
|---|---|---|---|---|
| typical, 27 C | 2.773 V | 2.530 V | 2.654 V | 2.420 V |
| slow, -40 C | 2.747 V | 2.506 V | 2.627 V | 2.394 V |
| slow process at 125 C | 2.858 V | 2.607 V | 2.739 V | 2.497 V |
| fast, 125 C | 2.815 V | 2.569 V | 2.698 V | 2.460 V |
| fast process at -40 C | 2.716 V | 2.478 V | 2.596 V | 2.367 V |
| slow process at 125 C, 20 samples | 2.733 to 3.097 V | 2.491 to 2.824 V | 2.620 to 2.969 V | 2.433 to 2.709 V |
| fast process at -40 C, 20 samples | 2.606 to 2.854 V | 2.377 to 2.605 V | 2.492 to 2.728 V | 2.272 to 2.489 V |
| sample 17, slow process at 125 C | 3.097 V | 2.824 V | 2.969 V | 2.709 V |

At ss and 125 C the release of the 20 samples has a mean of 2.646 V and a sigma of 0.077 V, 4.6 sigma under 3.0 V
(2.903 and 0.084 V before). After the change one fall of the slow samples lay under the deck's 2.4 V floor, and one
fast sample stopped with timestep too small in a load npn13G2 on the falling ramp, which is the cold self-heating
trap of the loads (Testbenches and co-simulation), so those two fall entries hold 19 values.

The lower fall point costs headroom at the cold slow corner. With the mirror and the channels enabled from en_h
instead of ready and vdd ramped from 1.8 to 3.3 V over 60 us (ss, -40 C, circuits of commit 7101ce2), the loads
were at 98.4% of their final current at 2.506 V and at 91.1% at 2.394 V, against 99.7% at the old fall point. A sag
under 2.5 V at that corner can therefore lower the loads by up to 9% before the gate drops them. This is below the
3.0 V floor of the specification, and no row judges it.

After the change, sample 17's three point decks, run by hand with the new gate in the kept netlist, settled at
every point: iref 20.397 and 20.419 uA at 125 C (3.0 and 3.6 V), and 19.359 to 19.889 uA at -40 and 27 C as before.
These runs of commit ec1364d gave the figures below. The startup testbench at fast on the 1 ms ramp and the wakeup
testbench at slow, rerun on commit 7101ce2, gave the same figures except a settling time of 1.833 us.

| Command | Figures |
|---|---|
| `signoff sim signoff/satbias.toml startup --corner typical,slow,fast --samples 0 --at ramp_time=1e-6 -j 2` | iref 20.117, 18.259 and 22.249 uA, release at most 0.0098 nA, hold 178.98% at slow, load peak at most 100.19%, no SOA warning |
| the same with `--at ramp_time=1e-3` | the same iref and release, hold 99.88% at slow, load peak at most 100.01%, no SOA warning |
| `signoff sim signoff/satbias.toml wakeup --corner typical,slow,fast --samples 0 -j 2` | settling 1.249, 1.828 and 1.100 us, peak at most 100.17%, no SOA warning |
| `signoff sim signoff/satbias.toml trimmed --corner slow --samples 20 -j 2` | every sample finished, sample 17 with iref 20.397 and 20.419 uA at 125 C, the 120 iref points of the samples from 19.359 to 20.441 uA (5 outside the stretch row reference_trimmed_mismatch), and the nominal run as in the clean-clone run of e121e9f (reference_trimmed 19.853 to 20.05 uA, load_trimmed 0.99293 to 0.99949 mA) |

**Short pulse of ready when the core first conducts.** On a 1 ms supply ramp from zero with en high, ready rises
while vdd is at 0.7 to 1.2 V, at the moment the core first conducts, and falls again once the reference passes the
tap. With the reference still near zero the comparator reads a supply above threshold, and the delay source is
already on. In hand decks of the macro on the 1 ms ramp (extracted core of commit 7101ce2) the pulse lasted 172 us
at fast and 125 C (0.705 to 1.273 V) and 1.3 us at ss and -40 C (1.2 V) before the change, and 172 and 3.1 us after
it. At fast and 125 C the loads stayed under 0.6 uA, because the channels have no headroom at that supply, so the
pulse is left as it is. A gate that ignores its comparator until the start-up kick has let go would remove it.

**Loss of vdd_logic kept the macro running.** With vdd_logic at 0 V both inputs of the level shifter fall, so its
latch held en_h high. The first-cut macro drew 522 uA from vdd with 10.9 uA into the vdd_logic pin and the
bases at 0.52 V (`logic_loss` at fast, without the fix). Each level shifter now forces its latch to power-down
when an hv NMOS gated by vdd_logic lets a small pull-up rise. The pull-up draws about 0.8 uA and only while the
output is high.

**Timestep too small when vdd_logic falls.** The vdd_logic-loss bench stopped at 20.4 us in a load npn13G2 with
any fall time from 0.2 to 1 us, with or without the new devices. `trtol=1`, as in the start-up bench, passes.

**Start-up bench on the extracted core.** With the drawn bandgap given to every bench of the macro, the start-up
bench lost every figure, because it read the kick and branch currents by device name, and the extracted netlist
renumbers the devices and splits each into its fingers (xmpa becomes two devices of 7 um). The bench now asks
`tools/measure.py devices` for every MOS device of the bandgap with its gate on sg and its channel from vdd to a
or tail (the kick), or with its gate on pgate and its channel from vdd to a or to b (the two branches), and adds
up the fingers of each group. Net names survive extraction, so the same deck reads the schematic and the drawn
core. On the schematic it printed the same figures as the old bench, to every printed digit, at the three corners
and both ramps (`signoff sim signoff/satbias.toml startup --schematic --samples 0` at commit aff7463, against the
old deck at 1fa8bc3). On the extracted core the kick lets go later on the 1 us ramp (1.54 against 1.38 us at
typical), once the core current has passed its final value, so the hold point reads 157.9, 161.4 and 117.3% at
typical, slow and fast, against 101.4, 102.8 and 75.5% on the schematic. On the 1 ms ramp the two agree within 1.4
points (101.2, 100.6 and 72.9% extracted).

## Open findings

**Load current under mismatch.** In the 20 mismatch samples of the trimmed bench at the slow corner (the
`.ci/run` of commit 03a6686), the load currents ran from 0.81 to 1.31 mA, while the trimmed reference stayed
within 19.66 to 20.42 uA. The kit's mismatch section draws each npn13G2 unit's area with a sigma of 10%, so the
one-unit replica alone gives about 10% of load-current sigma in its channel, and the ten load units add about 3%.
No row of the specification judges the loads under mismatch. A replica of several units at the load's current
density, or a trimmed ratio for each channel, would be needed, and both change the plan.

**Start-up sample stopped on the earlier drawn core.** The clean-clone `.ci/run` of commit ab7d63e, with the drawn
core of the first second stage, ended SIGNOFF FAIL because sample 9 of the slow start-up on the 1 ms ramp stopped
with "timestep too small" in a load npn13G2 at 440 us, while vdd was under 1.2 V, so startup_mismatch had no value
for it. This is the cold-load trap that stopped three of the 50 samples of `make startup-mismatch`. On the present
circuits the same ten samples all finished (`signoff sim signoff/satbias.toml startup --corner slow --at
ramp_time=1e-3 --samples 10`, 17.46 to 19.95 uA), and so did the twenty of the clean-clone run of e121e9f. No fix
was made for the trap itself, so a later netlist can meet it again.

**Supply ripple in the clean-clone run.** On the extracted core, with the gate line's 1 pF beside the bandgap, the
clean-clone `.ci/run` of commit e121e9f gave 0.022 to 0.027% at 10 kHz, 0.90 to 1.05% at 1 MHz and 0.93 to 1.27%
at 10 MHz, against the schematic figures of the Supply rejection table.

**Drawn core not settling at ff, -40 C and 3.0 V (earlier core).** This held for the drawn core with the first
second stage, and it no longer holds for the redrawn one (see the layout note on the core and kick relaxing). On
the extracted core the trimmed bench gave no figure at
the fast corner (`signoff sim signoff/satbias.toml trimmed --corner slow,fast --samples 0` at commit c594321),
because at its first point (-40 C, 3.0 V, code 8) iref never settled. The core and its start-up
kick cycle at about 1 MHz, with a and b swinging between 0.1 and 0.9 V and the kick turning on again in every
cycle, also with a largest step of 10 ns. The same point deck run by hand with the schematic bandgap settles by
3.8 us. On the extracted core the same point at 3.6 V settles (19.937 uA), and so do the points at 27 and 125 C,
run by hand from that deck (20.062 to 20.097 uA). The
small-signal loop keeps 55.89 degrees there (66.66 on the schematic, `signoff sim signoff/bandgap.toml core_loop
--corner fast --at temp=-40 --at vdd=3.0`), so the cycle is a large-signal one between the loop and the release
detector, and the late release on the 1 us start-up ramp points the same way. The part of the layout that causes
it was not traced. The corner is not one of the sign-off corners, but the trimmed bench reaches it with its
temperature sweep, so the reference and load rows stay open at fast. At slow, and at typical in a run with
`--corner typical`, the trimmed bench met both rows on the extracted core (reference 19.753 to 19.942 and 19.874 to 20.104 uA, loads 0.9879 to 1.001 mA).

**Wake-up settling on the extracted core.** With the drawn bandgap the wakeup bench settled in 1.343, 1.959 and
1.298 us at typical, slow and fast, with peaks of 100.88, 100.49 and 101.91% (`signoff sim signoff/satbias.toml
wakeup --samples 0` at commit c594321). With `--schematic` the same bench gave 1.219, 1.453 and 1.072 us, so
the slow corner now keeps 2% of the row's 2 us. That was the earlier core. With the diode-loaded second stage on
the schematics the same bench settled in 1.186, 1.412 and 1.046 us (Supply rejection).

## Bandgap

**Temperature sweeps on a false solution.** A stepped DC temperature sweep of the core drifted about 0.5% onto a
false solution, and an operating point at -40 C failed. The core is now characterised by one transient start-up
at each temperature.

**Unity gain did not fall with a larger Miller capacitor.** The second stage's load was biased from a copy of the
first stage's mirror node, which fed the input signal around the Miller capacitor (6 to 13 MHz, 6 dB of gain
margin). The load is now biased from a small en-gated sink, which gives 2.0 to 3.3 MHz and 68 to 77 degrees
over the corners.

**Wake-up peak of 720%, then a relaxation oscillation.** An RC filter on that bias held the load off at wake-up,
so the driver pulled the gate line down unopposed, and turning the load off while the kick was on made the loop
oscillate. Both were removed with the change above.

**Core stuck at zero current with a small kick.** In the zero state the input pair sits near 0 V, which caps the
driver's gate voltage, so the second-stage load wins. The kick into branch A was kept at 2 uA, a kick of about
8 uA into the OTA tail was added, and the driver was made five times the mirror device. A kick into the first
stage's output alone never started the core, because reverse conduction through the input pair pinned it.

**Start-up kick not released at ff, -40 C and 3.6 V (161 to 488 nA).** The gate-driven sink that sets the release
point grows about 1.8 times from ss to ff when cold and at high supply. Two extra npn13G2 units that copy the Q2
current now add their share to the release detector, and the kick falls to 5 pA.

**Start-up detector outside its safe area.** The two npn13G2 units that copied the Q2 current into the release
detector had their collectors on a PMOS diode node, so they sat at 2.57 V collector-emitter voltage when enabled at
the fast corner (3.01 V on the ramp) and at vdd in power-down, with about 126 kohm from base to vss. That is past
the 1.6 V vce_max of the kit's card with a nearly open base. An hv NMOS cascode under the detector diode, with its
gate on a VBE and VGS stack, was tried first and kept them near VBE + 0.4 V. The units were then removed with the
change below, and the only npn13G2 left in the detector is a diode-connected unit.

**Start-up kick released at 2% of the final current on a 1 ms ramp.** The kick's en-gated sink had a gate drive
of about 1.2 V while the core first conducted at ss and -40 C, so a few nanoamperes of the unit copy released it,
and the core then rose with the supply alone. The unit copy of the core current now reaches the release
comparator through an NMOS mirror of a stack of one npn13G2 diode and one NMOS diode, which conducts only above
about 2 V of supply, so the kick holds until the supply can carry the core. On the 1 ms ramp at the slow corner
the startup bench now prints a hold point of 100.6%.

**Start-up under mismatch on the 1 ms ramp.** `make startup-mismatch` (the startup bench at the slow corner on the
1 ms ramp, 50 mismatch samples, with the core-ready gate and the step of ramp/1000) was run once. 47 samples
ended with the core on: iref from 16.92 to 19.47 uA, a hold point of 100.1 to 101.5%, and a load peak of at most
100.9%. Samples 12, 16 and 20 stopped with "timestep too small" in a load npn13G2 at 0.22 to 0.40 ms, while vdd
was still between 0.66 and 1.19 V and before the core-ready gate had released the channels. That is the cold
self-heating trap of the loads, so whether those three cores start is not known. A run with `vntol=1e-5` was
not made. An earlier run on one core, with the step of ramp/5000 and before the gate, was stopped after 13
samples, all of which started.

**Wake-up peak of 107% with a late release.** A detector made of the Q2 copies against half the core current let
the kick go only near 90% of the final current. The 2 uA kick into branch A moves the loop's balance above the
final current while it is on, so the loads passed their final value by 7.1 to 7.8% at the slow and fast corners.
The release point at full supply is therefore kept at the unit copy's 65% of the final current at ss and -40 C,
and the wakeup bench prints a peak of 100.0% at slow and 100.8% at fast.

**Core current of 65 uA on a 1 us supply ramp.** The OTA has no headroom while vdd is low, and a 1 pF capacitor
from vdd to the gate line cost phase margin. A half-unit sense with an NMOS follower now lifts the gate line once
the core current passes about twice its final value, which limits the surge to about 28 uA.

**Loop gain read with the wrong sign.** The first Tian result of the bandgap loop had its phase rising above the
crossover, because the current-injection gain had its sign swapped. The gain is the share of the injected
current that returns into the driver over the share that goes into the gate line, as `tools/measure.py` computes
it now, with a known-answer test.

**Operating point with NaN at the fast corner.** Newton diverged in a block-level operating point of the
bandgap. The block decks took a `.nodeset` from a settled transient, and the macro's testbenches start from a
transient.

**Wake-up settling of 1.4 to 1.8 us.** The loop slewed slowly while the core was still off. The weak-inversion
input pair and the larger tail kick brought the bandgap's own settling to 0.8 to 1.0 us.

## Bandgap layout

**Resistor ratio of unit strips.** R2a and R2b over R1 is 7.35 in the kit's model, because each rppd strip
carries about 70 ohm of contact ends. Chains of one unit strip reach that ratio only with many strips: 59 to 8
would be 0.35% high. R1 is therefore 17 groups of five strips in parallel and R2a and R2b are 25 strips each,
all 16.865 um long, which gives 125/17 (0.05% from the single-resistor ratio), R1 within 0.01% and R2 within
0.04% of the single resistors.

**Metal1 notch at the npn13G2 collector.** The first drawing put a Via1 landing pad on the collector bar, and
the pad and the base-collector strap left a 0.07 um notch (M1.b). The collector bar encloses the via on its own,
so the pad was dropped there.

**Metal1 area of narrow devices.** The source and drain strips of the 0.45 um wide devices, with a 0.29 um
landing pad, stayed under 0.09 um2 (M1.d). The landing pad now covers the top 0.45 um of every strip.

**Contacts off the grid in the tap rings.** Contacts spread evenly along each side of a ring fell off the 5 nm
grid. They are now placed at a fixed 0.5 um pitch from a corner that is snapped to the grid.

**No operating point for the core alone.** The first `core_loop` testbench returned the DAC output straight to
vdd. Its operating point failed at the fast corner (gmin stepping, source stepping and the transient operating
point all stopped, with the timestep too small in the Q1 self-heating network). Node sets on every HBT thermal
node made it converge, but the extracted netlist renumbers the Q2 units, so their names can't be given. The DAC
output now feeds a copy of the mirror's input branch, as in the macro, and the schematic's operating point
converges in about 5 s at every corner.

**Floating resistor bodies in the extracted netlist.** Magic extracts each rppd body as a net joined to the rest
by capacitance only, and signoff ties such nets to ground through 1e15 ohm. The operating point of the extracted
core then failed at every corner. The `core_loop` testbench now sets `rshunt=1e9`, which converges at typical and
slow through ngspice's transient fallback.

**Phase margin lost to the wiring.** The extracted core has 62.89 degrees at typical and 65.25 at slow
(`signoff run signoff/bandgap.toml`), against 71.96 and 75.0 on the schematic. The row's 50 degrees holds, but
the plan's 65 degrees for wake-up does not at typical. The long Metal3 tracks and Metal4 trunks of o1, ota_out
and pgate are the likely cause, and a shorter route for them is the next step.

**No operating point for the extracted core at the fast corner.** At ff, 125 C and 3.6 V the extracted netlist
failed in Newton, gmin stepping, source stepping and the transient fallback. Node sets on the ports and on the Q1
thermal node, and explicit transient ramps of 1 us and 10 us (`optran`), did not help. The cause is the kit's
npn13G2 at high temperature, not the layout. In ngspice 45 at the hbt_bcs corner, a lone diode-connected unit at
10 uA fails Newton's first iterations with NaN in its self-heating limiter from 80 C up. The bandgap core alone
fails Newton at 120 and 125 C even from its own converged solution as nodesets (without `copynodesets`, see the
last note of this section), and converges at 110 C, or at 125 C with only its HBTs set 15 degrees cooler
(`dtemp`). The schematic passed only through dynamic gmin stepping, and on the extracted netlist gmin stepping
succeeded or failed with changes that leave the circuit as it is (the input pair as 16 single fingers, a shunt of
1e9 or 1e15 ohm on every node). Once converged, both netlists give
the same core current to five digits at every corner. ngspice's transient fallback then held each supply at its
PWL value at time zero, 0 V, so it ended with the core off (iref 0.0003 uA).

The loop benches then dropped the supplies' PWL in the re-read deck and gave the settled node voltages both as
nodesets and as initial conditions, with ngspice's whole chain kept (`optran 1 1 1 100n 10u 0`). Newton still
converged directly at typical and slow, and the schematic at fast still converged in gmin stepping. Where gmin
and source stepping failed too, the transient operating point finished the solve at constant supplies. It had to
come after source stepping, because a transient operating point straight after the failed Newton stopped with
timestep too small, and with only source stepping ahead of it the schematic of the whole macro at fast stopped
the same way in Q1. `signoff sim ... --samples 0` at commit aff7463 then gave:

| Bench | typical | slow | fast |
|---|---|---|---|
| core_loop (signoff/bandgap.toml), extracted | 63.27 degrees | 65.15 degrees | 58.93 degrees |
| core_loop, schematic | 72.17 degrees | 75.26 degrees | 66.96 degrees |
| bandgap_loop, extracted | 61.41 degrees | 63.13 degrees | 57.11 degrees |
| bandgap_loop, schematic | | | 65.06 degrees |
| channel_loop, extracted | 89.29 degrees | 89.23 degrees | 89.09 degrees |
| channel_loop, schematic | | | 89.02 degrees |
| run time of core_loop, bandgap_loop and channel_loop, extracted | 9, 29 and 29 s | 8, 26 and 33 s | 83, 326 and 427 s |

The schematic figures of the macro at fast equal those of the clean-clone run of commit 889437d. The extracted
fast runs are slow because each of their three operating points (op and two ac) goes through the failed Newton,
gmin stepping and source stepping first. In bandgap_loop one of the three converged in gmin stepping and two in
the transient operating point. A run that took all three from the transient operating point (commit c594321)
gave 57.15 degrees. signoff notes that these operating points converged only by the transient fallback.

**Shunt conductance in the core current.** `rshunt=1e9` in the core_loop bench put 1 nS from every node to
ground, the inner nodes of all 137 rppd strips included, so the extracted core ran 1.5% high (iref 20.403 against
20.103 uA at typical) and lost 0.53 degrees (62.74 against 63.27). With the settled start the floating resistor
bodies need no shunt, and the option is gone.

**Gate line moving with vss at 1 MHz.** The OTA's Miller capacitor couples its output to the first stage's
output, whose mirror load and NMOS driver are referred to vss, so at high frequency the gate line follows vss. On
the ripple testbench at typical and 1 MHz the gate line moved 34 mV peak to peak against vdd and the loads 21.7%.

**A vdd-referred OTA, not adopted yet.** The first stage was made symmetric with a PMOS mirror into its output,
the second stage became a PMOS common-source driver of two units with an NMOS load, and the Miller capacitor runs
from the OTA output to that vdd-referred node. With the load biased from a half-unit copy of the gate line, the copy
closed a positive loop around the second stage, and the operating point of the bandgap_loop testbench failed in gmin
and source stepping. The load was then biased from an en_b-gated PMOS source (w=0.45u, l=8u) into an NMOS diode
and reached the load through four 111 kohm strips and 5.8 pF, so the 5% that this source moves with the supply is
filtered above 60 kHz. A kick of about 8 uA into the filtered node turns the load on from the zero state. On the
ripple testbench at typical and 1 MHz the output copy of the core current then moved 0.15%, the loads 1.49% and the
gate line 0.30 mV peak to peak. At typical and 10 MHz the figures were 4.8%, 10.6% and 8.1 mV, and at slow and
10 kHz they were 0.026%, 0.048% and 0.03 mV. The run at typical and 10 kHz stopped with "timestep too small" in a
load npn13G2 at 4.56 us, 0.56 us after enable. With a 24 kohm zero resistor the bandgap_loop phase margin was 83.6,
86.7 and 73.9 degrees at typical, slow and fast, with 2.0 to 4.6 MHz of unity gain. A 12 kohm resistor gave 57.1
degrees at typical. The wakeup testbench gave a settling time of 1.33, 1.68 and 1.06 us and a peak of 100.0,
100.0 and 100.4% at typical, slow and fast. On the startup testbench, with the new kick in the kick sum, iref was
20.09, 18.24 and 22.18 uA on both ramps, and the release current stayed under 0.02 nA. On the 1 ms ramp the hold
point was 57.5% at slow, under the 60% that the start-up needs. The load kick also counts in the sum whose fall
marks the release, and the cause of the lower hold point was not traced. Both testbenches counted five SOA warnings
at slow and fast, all in the channel replicas (Vce up to 1.68 V), and the wakeup testbench counts the same five with
the present OTA at typical.

**Rejection at 10 MHz.** An AC run of the bandgap_loop testbench with the supply as the source, closed by the
probe, gave the same gate-line ripple as the transient at 1 and 10 MHz. At 10 MHz the loop gain is about -10 dB with
its phase near -135 degrees, so the loop no longer helps, and the gate line is held only by the second stage's
conductance against the capacitance that ties it to vss. Per 100 mV at typical and 10 MHz, twice the second-stage
current with a 12 kohm zero gave 6.0 mV at 81 degrees, four times gave 4.0 mV at 79 degrees, and 2.9 pF from the
OTA output to vdd on top of that gave 3.0 mV at 69 degrees. A 1 pF capacitor between the core nodes a and b
gave 5.7 mV and 61 degrees. Moving the 90 fF of wire load on the gate line and the OTA output from vss to vdd took
the case with four times the current from 4.0 to 1.6 mV, so the wire estimate carries most of the coupling. About
0.8 mV is needed for 0.5% of the core current, which is beyond what the second stage's conductance can give, so the
change is kept out of the circuit until the gate line's capacitance to vss is dealt with.

**Operating point of the loop testbench.** With the present OTA as well, the DC operating point of the
bandgap_loop testbench failed in gmin and source stepping at typical, and ngspice's transient fallback had not
finished after 3 minutes. With the vdd-referred OTA, a `.nodeset` of every named node, taken from a 20 us transient
from a supply ramp at each corner, made it converge directly at typical and slow. At fast the direct iteration still
failed with a NaN in the HBT self-heating limiter, and the transient fallback converged in about 3 minutes.

**Operating point at the fast corner found by Newton.** Two things stopped Newton at 125 C, and neither is in the
layout. ngspice starts the internal nodes of each npn13G2 from its own junction guess rather than from the
nodesets, and at 125 C that guess heats the unit until its self-heating limiter gets NaN. `.option copynodesets`
hands the nodesets of a unit's collector, base, emitter and substrate on to its matching internal nodes, and with it
the extracted core alone converges directly at all three corners. In the macro's loop benches Newton then stalled
without NaN (too many iterations) in the channels' replica and load units, whose base and collector both started
held, by nodesets or by the 1.5 V collector source. A deck of one unit with a forced collector current of 100 uA and
its base driven from its collector stalls the same way at hbt_bcs and 125 C, also with self-heating off. It
converges at 27 and 80 C, and at 125 C once either the base or the collector has no nodeset. `tools/measure.py
nodesets` now turns the settled node voltages into nodesets and leaves out the base of every npn13G2 that is not
tied to its collector, which it finds by net through the deck's subcircuits. The diode-connected units of the core
keep theirs. The `.ic` lines, which a DC solve does not use, are gone, and ngspice's default fallbacks stay behind
Newton, although none of the runs below reached them.

These were tried first, by hand with ngspice on copies of the fast run folders of core_loop and bandgap_loop
(decks of commit 7101ce2 with their control blocks changed), and were not kept:

| Attempt | Result |
|---|---|
| Transient operating point alone (`optran 0 0 0`), from zero with the supplies at their DC values | core_loop stopped with timestep too small in xq4 after 117 s |
| The same with `optran`'s supply ramp | NaN in core_loop, and for a lone unit at 10 uA with the ramp as long as the transient |
| Supplies through an RC into ideal followers, 20 us transient operating point from zero | converged at every corner (core_loop 73.35 degrees at fast in 11 s), but core_loop at typical read 74.51 degrees against Newton's 74.37, because a slow node had not settled; 400 us gave 74.37, and channel_loop at slow with 10 us steps stopped with NaN and timestep too small in xq4 |
| Newton, then source stepping, then the transient operating point | 46 s for one operating point of bandgap_loop at fast |
| `copynodesets` with dynamic gmin stepping, bandgap_loop at fast | NaN at a gmin of 5e-5 |

`signoff run signoff/bandgap.toml` and `signoff sim signoff/satbias.toml bandgap_loop channel_loop --corner
typical,slow,fast -j 2 --samples 0 --out build/signoff/loops` at commit 3d79e91 gave these phase margins, with the
unity-gain frequency and the run's wall time:

| Bench | typical | slow | fast |
|---|---|---|---|
| core_loop, extracted core | 74.37 degrees, 3.14 MHz, 7 s | 73.46 degrees, 4.04 MHz, 12 s | 73.31 degrees, 2.27 MHz, 7 s |
| bandgap_loop | 74.08 degrees, 3.11 MHz, 17 s | 73.30 degrees, 3.99 MHz, 22 s | 73.02 degrees, 2.26 MHz, 15 s |
| channel_loop | 90.08 degrees, 110.5 MHz, 17 s | 89.59 degrees, 113.9 MHz, 23 s | 90.60 degrees, 102 MHz, 18 s |

The typical and slow figures are unchanged. The same `signoff sim` on the benches of commit 7101ce2 (`--corner
typical,slow --out build/signoff/loops_before`) gave the same four macro figures in 20 to 27 s a run, and the
clean-clone run of commit e121e9f gave the same two core_loop figures. At fast the transient fallback had
given 73.04 and 90.64 degrees in about 285 s a run (the same command at fast on those benches with only
`copynodesets` added), so Newton's solution moves them by 0.02 and 0.04 degrees, and
the core current at fast (22.168 uA in core_loop) is that of the transient operating point. The `signoff run` took
18 s and ended SIGNOFF PASS, so core_stability left the pending list, and the loop testbenches run under
signoff's default time limit again. On the benches of the same commit, `signoff sim benches/crossed/crossed.toml
bandgap_loop channel_loop -j 2 --samples 0` converged at all six crossed corners, at ff_wcs through dynamic gmin
stepping after Newton failed (32 s a run).

## Supply rejection

The third attempt at the supply_ripple row meets it at every corner and frequency on the schematics. It changes the
bandgap's second stage and gate line, the mirror's cascode line, the channel's follower sink and the channel's cascode-gate
capacitor, and each change is an entry below. Unless an entry names another run, the figures come from `signoff sim
signoff/satbias.toml BENCH --corner typical,slow,fast --samples 0 -j 2 --out build/signoff/attempt3_BENCH` on the
circuits of commit 795d3b6, and the figures before the change from the same command on commit 1fa8bc3.

Load current ripple, peak to peak, with 100 mV peak to peak on vdd (ripple testbench):

| Corner | 10 kHz | 1 MHz | 10 MHz |
|---|---|---|---|
| typical | 0.021% | 0.78% | 1.19% |
| slow | 0.026% | 0.88% | 1.46% |
| fast | 0.022% | 0.71% | 1.01% |
| typical, commit 1fa8bc3 | 0.20% | 21.8% | 122% |
| slow, commit 1fa8bc3 | 0.21% | 23.4% | 866% (loads off) |
| fast, commit 1fa8bc3 | 0.19% | 21.0% | 72.1% |

The other rows of the same runs:

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| startup, iref on the 1 us and 1 ms ramps | 16.2 to 23.8 uA | 20.12 | 18.26 | 22.25 |
| startup_release | 10 nA | 0.00001 | under 0.00001 | 0.0098 |
| startup_hold, 1 us and 1 ms ramps | 60%, binds at slow | 252 and 99.8 | 325 and 99.9 | 144 and 5.9 |
| startup_overshoot | 105% | 100.10 | 100.09 | 100.19 |
| wakeup_settling | 2 us | 1.186 | 1.412 | 1.046 |
| wakeup_overshoot | 105% | 100.09 | 100.08 | 100.17 |
| startup_soa, wakeup_soa, powerdown_soa, logic_loss_soa | 0 | 0 | 0 | 0 |
| bandgap_stability, unity gain in parentheses | 50 degrees | 78.6 (3.3 MHz) | 78.5 (4.3 MHz) | 76.7 (2.4 MHz) |
| channel_stability, unity gain in parentheses | 50 degrees | 90.1 (111 MHz) | 89.6 (114 MHz) | 90.6 (102 MHz) |
| powerdown_current | 1 uA, binds at fast | 0.0017 | 0.0014 | 0.035 |
| powerdown_bases and powerdown_loads | 50 mV, 1 uA | 0.00003, 0.00005 | 0.00002, 0.00005 | 0.00025, 0.0009 |
| logic_loss_current, logic_loss_pin, logic_loss_bases | 1 uA, 0.1 uA, 50 mV | 0.0012, 0.00004, 0.00003 | 0.0005, 0.00005, 0.00002 | 0.037, 0.00002, 0.00025 |
| active_current | 1.2 mA, binds at typical | 0.966 | 0.909 | 1.005 |
| function, load current at the found code | 0.94 to 1.06 mA | 1.0046 (code 16) | 1.0044 (24) | 0.9979 (8) |
| load_trimmed | 0.94 to 1.06 mA | 0.9994 to 1.0051 | no figure, see below | 0.9954 to 1.0008 |

The core alone, `signoff sim signoff/bandgap.toml core_loop --corner typical,slow,fast --samples 0 -j 2`, gave 62.74
and 64.37 degrees at typical and slow and no operating point at fast (`--out build/signoff/core`), as before,
because it simulates the extracted layout, which still has the old second stage. With `--schematic` (`--out
build/signoff/core_schematic`) the new core gave 77.7, 77.3 and 75.9 degrees.

**Gate line on PMOS diodes.** The second stage now drives its 20 uA into two diode-connected units on pgate (xmdio)
instead of a PMOS current source, and the compensation (12 kohm and 2.9 pF) runs from o1 to vss, where the driver's
gate is referred. The diodes' 160 uS hold pgate to vdd at every frequency, so the OTA output no longer pulls it
toward vss above the loop's bandwidth, and the driver keeps the mirror's current density, so o1 sits at the level of
d1. The load, its en-gated bias and its power-down switch are gone, so the bandgap draws about what it did. An AC
run of the bandgap_loop testbench with vdd as the source and the probe closed put pgate at 0.25 mV peak to peak
against vdd at typical and 1 MHz (34 mV before) and 5 mV at 10 MHz. Four diode units gave no lower load ripple at 10
MHz in the same AC run, because the rest of the path sets the floor there. A 1 pF cap_cmim from pgate to vdd
(xcgate) took the AC figure at slow and 10 MHz from 1.57 to 1.42% and costs about 8 degrees of loop margin.

**Supply ripple drawn through the mirror's input branch.** With the gate line fixed, the AC run still gave about 4%
at typical and 10 MHz. The mirror's cascode line imaster follows vdd, and its capacitance to the low side (the DAC's
cascodes and their wire, and the overlap of the output cascodes to X) draws a displacement current through the input
branch, which every output copies. A 2.9 pF cap_cmim from imaster to vdd now supplies that current. The wire
estimates of the mirror's gate and cascode lines and of the top-level imaster route moved to vdd, because those
lines must be drawn between vdd shields when the mirror and the top level are laid out. With the estimates left to
vss the AC run gave over 3% at typical and 10 MHz. Note that the DAC's own 40 fF estimate on imaster is still to
vss. An NMOS common gate between the DAC and the mirror, with the output cascodes on an RC-filtered line, gave about
the same rejection (1.3% at typical and 10 MHz in the AC run) with six more devices and the same delay at wake-up,
and was not kept.

**Follower sink on the gate line.** The follower's 80 uA sink was a copy of pbias, which is pgate, and the channel
loop has a gain of only about 10 at 10 MHz, so the sink's share of the gate line's ripple gave about 5% at typical
and 10 MHz in the AC run. An RC filter on the sink's gate (200 kohm and 1 pF to vss) removed it, but the filter then
settled only after ready, and the load crept up while the follower's rising gate voltage charged X's 4 pF, so the
wakeup testbench at slow settled in 2.25 us (on the circuits of commit 1fa8bc3 with only that filter added). A
faster filter (100 kohm and 0.5 pF) settled in 1.63 us with a peak of 106.1%. The sink is now an 8.8 kohm rppd strip
from the follower's source to vss. It draws 84 to 90 uA at the three corners, since the rppd's temperature
coefficient follows that of VBE. It needs no bias and saves the 10 uA reference branch of each channel.

**Replica collector above 1.6 V behind the slower mirror.** The imaster capacitor delays the mirror's outputs by
about 0.15 us after ready, so the cascode gate (0.5 pF) was up before X and the replica collectors followed X to
1.62 to 1.65 V. The startup testbench at typical on the 1 us ramp and the wakeup testbench at typical and slow each
counted five warnings. The cascode-gate capacitor is now 1 pF, which keeps the gate under 2 V until X arrives, and
every testbench counts none.

**Isolation wells of the channel left on vdd.** With the cascode's and the bias diode's isolation wells on the
cascode gate instead of vdd, the load ripple at 10 MHz was 0.1 to 0.2% lower in the AC run, but the channel_loop
testbench then found no operating point at fast (gmin stepping, source stepping and the transient fallback failed),
and with the wells on X the same solve ran for over 25 CPU-minutes without an answer. The wells stay on vdd.

**Timestep too small in the ripple testbench at 10 kHz.** The run at typical and 10 kHz stopped at 4.31 us, 0.31 us
after enable, in a load npn13G2 that was still off. `trtol=1`, as in the start-up testbench, passes (0.021%), and
the run at typical and 1 MHz gave the same figure with and without it (0.7776% and 0.7775%).

**Timestep too small in the trimmed testbench at slow.** The co-simulated search of the trimmed testbench stops at
4.39 to 4.43 us, while the core starts and the loads are still off, in a load npn13G2. Without xcgate the search at
fast stopped the same way. With the search at `reltol=1e-4` instead of `1e-3`, the point deck at -40 C stopped at
3.46 us in the same device, while pgate fell at 7.6 V/us and the start-up sense node cg dipped to -0.25 V. A copy of
`tools/trimmed.py` with `reltol=1e-4` in the search and `trtol=1` in its decks ran through at slow (loads 0.9929 to
0.9995 mA, iref 19.85 to 20.05 uA, found code 23), and `rshunt=1e12` also passed the point deck. `trtol=1` and
`itl4=1000` alone did not pass the search. The testbench in the repository therefore gives load_trimmed no figure at
slow.

**Start-up under mismatch with another draw.** The ten slow samples of the startup testbench (`--samples 10`, row
startup_mismatch, `--out build/signoff/attempt3_startup_mismatch`) gave 17.40 to 18.89 uA, with a hold point of 99.6
to 100.2% on the 1 ms ramp. Before xcgate was added, the same command gave 16.09 uA in sample 8, under the row's
16.2 uA, with the core 3.7% low, the DAC's ratio 4.0% low and the mirror's iref output 3.8% low. A changed netlist
redraws every sample, and with `--seed 2` and `--seed 3` that netlist gave at least 17.38 and 17.26 uA, against
17.37 and 17.10 uA on commit 1fa8bc3, so the spread did not grow. Note that the row's margin at slow (2.06 uA under
the nominal 18.26 uA) is only three to four times the spread's sigma in these runs (0.49 to 0.80 uA).

**Hold point at fast on the 1 ms ramp.** The diodes bound how far the driver can pull pgate at a low supply, so at
the fast corner the kick lets go (vdd about 0.87 V) with the core at 5.9% of its final current, against 71.5%
before. The core still comes up (iref 22.25 uA), and the row binds at slow, where the figure is 99.9%. On the 1 us
ramp the core is at 2.5 to 3.3 times its final current when the kick lets go at typical and slow (101 and 103%
before), and the core-ready gate keeps that surge from the loads. The crossed corner ff_hot_low, where the hold
point was already 56%, and the 50-sample start-up at slow were not rerun.

**Drawn core updated.** layout/bandgap.py now draws the two diode units on pgate, the smaller driver and the
compensation capacitor's plate on vss (the layout notes below). The 1 pF decoupling capacitor of the gate line
(xcgate) sits in the top level beside the bandgap rather than in the drawn cell, which is the same node in the
macro, and core_loop loads its gate line with that capacitor and with the units that the macro now hangs on pgate:
one in each channel, two in the comparator and 2.2 in the core-ready gate.

**Core and kick relaxing on the extracted layout at the slow corner.** After the second stage was changed to drive
PMOS diodes on the gate line, with the compensation capacitor from z to vss, the first `signoff run
signoff/bandgap.toml` of the redrawn cell (commit 4d579c3) gave no core_stability figure at slow, because the core
current read 9.15 uA. A 40 us transient of that deck showed the core and its start-up kick cycling at about 1.4
MHz, with a and b swinging between 0.2 and 0.9 V, while the schematic settled by 4 us. The Metal3 tracks of o1 and
sg were neighbours in the NMOS channel, and so were their Metal4 trunks, which gave 14 fF between the two nets. o1
now reaches its capacitor only through the 12 kohm zero resistor, so every edge of sg moves the driver's gate. With
only that capacitor deleted from the extracted netlist, the same transient settled like the schematic. The trunks
of vss, o1 and vdd are now placed first, so o1 runs between the supplies in every channel, with no coupling to sg
and 1 fF to d1 (30 fF before). `signoff run signoff/bandgap.toml` at commit 6ce3f46 then gave 80.45 and 79.56
degrees at typical and slow. The trimmed testbench at fast, whose point at -40 C and 3.0 V never settled on the
earlier core (see Open findings), settled at all six points (`signoff sim signoff/satbias.toml trimmed --corner
fast --samples 0` at commit 6ce3f46). On the earlier core, o1 and sg were three tracks apart, and the cause of that
cycle stays untraced.

**No operating point for the extracted core at the fast corner, with the diode-loaded OTA.** At ff, 125 C and
3.6 V the settling transient of core_loop ends in the schematic's state (a and b at 0.574 V, iref 22.17 uA), but the
operating point after it is not found. Newton's method stops with NaN in the npn13G2 self-heating limiter, gmin and
source stepping fail, and ngspice's transient operating point either stopped with timestep too small in the
detector's npn13G2 (xq4) or ran past the testbench's 4 minutes. The deck run by hand without a time limit had not
finished after 25 minutes. ngspice's transient operating point starts from the state that source stepping left,
not from the settled node voltages, whose `.ic` lines count only in a transient with `uic`. Whether it converges
therefore depends on small changes of the netlist. With some groups of extracted coupling capacitors deleted by
hand it converged in 11 to 124 s, and with other groups deleted it failed. The macro's bandgap_loop testbench
converged through its transient operating point at fast (76.23 degrees). The same extraction gives 77.93 degrees
at ff, 3.6 V and 110 C, where Newton converges directly, and 71.15 degrees at ff, 3.0 V and -40 C. The
core_stability row had no figure at fast until the fix in Bandgap layout (Operating point at the fast corner found by
Newton).

## Supply rejection over the band

The ripple testbench now judges the whole band. It powers up with en high, settles for 10 us, seeds an operating
point with the settled node voltages as the loop testbenches do, prints iref_ua from that point and refuses the
figures when the core or a load is off. It then sweeps vdd from 10 kHz to 100 MHz at 10 points a decade, prints
the worst peak-to-peak share of any load for 100 mV peak to peak from 10 kHz to 10 MHz (ripple_pct) with its
frequency, and confirms that point with a transient of 100 mV peak to peak sine from the same operating point,
judging the third period (ripple_transient_pct). The supply_ripple, supply_ripple_transient and
supply_ripple_mismatch rows read these figures. One run replaces the three transients of each corner.

On the circuits of commit beb8ebc (testbench of commit 5727551, `signoff sim signoff/satbias.toml ripple --corner
typical,slow,fast --samples 0 -j 2`), the sweep put the peak at the bandgap loop's crossover:

| Corner | Sweep, worst | At | Transient at that frequency | Above the band, up to 100 MHz |
|---|---|---|---|---|
| typical | 1.765% | 3.16 MHz | 1.735% | 4.16% |
| slow | 1.837% | 3.98 MHz | 1.826% | 4.75% |
| fast | 1.656% | 3.16 MHz | 1.610% | 3.57% |

### Where the ripple enters

The path was traced with AC runs of the testbench's operating-point deck (`ripple_op.sp` in the run folder) at
slow, edited by hand so that one node at a time was tied to vdd or vss through an ideal 1 uF capacitor. Such a
capacitor leaves the operating point alone and removes that node's share. These decks were diagnostics only and
are not in the repository. Load ripple, peak to peak for 100 mV peak to peak on vdd:

| Node held | 1 MHz | 4 MHz | 10 MHz |
|---|---|---|---|
| none, as built | 1.06% | 1.84% | 1.22% |
| pgate to vdd | 0.81% | 1.40% | 1.62% |
| icore (DAC input) to vss | 0.60% | 1.23% | 1.64% |
| mirror gate line to vdd | 0.26% | 0.74% | 1.18% |
| imaster (mirror cascode line) to vdd | 0.19% | 0.67% | 1.27% |
| channel cascode gate to vss | 1.05% | 1.83% | 1.26% |
| imaster, with the follower drain on a clean 3.0 V | 0.09% | 0.31% | 0.68% |
| imaster, with the cascode's isolation well on a clean 3.0 V | 0.13% | 0.45% | 0.80% |
| imaster, with both on a clean 3.0 V | 0.035% | 0.088% | 0.18% |

Below 5 MHz almost all of the ripple is the mirror's gate line moving against vdd, and that line follows the
current into the mirror's input branch. Two currents feed it. The core copy (xmpo) ripples because the gate line
pgate moves 2.5 mV against vdd at 4 MHz (per 100 mV), where the bandgap loop has little gain left, and the
displacement current of imaster's capacitance to the low side (see Supply rejection) is shared between the 2.9 pF decoupling capacitor and the input branch. Above 5 MHz
two paths inside the channel take over. vdd on the follower's drain moves the base through the follower's output
conductance, and the channel loop has a gain of only about 10 there. The cascode's isolation well, on vdd, injects
its junction current into the replica collector. The cascode gate's own ripple (7.5 mV at 4 MHz) does not matter.
The shares do not add in magnitude. Removing one path can raise the total where it cancelled another.

### Attempts

Unless named otherwise, each figure is the sweep's worst point at slow from such a hand-edited AC deck, and each
wake-up time is the wakeup testbench's deck of commit 5727551 at slow, rerun with the same edits.

**More gate-line capacitance (failed).** xcgate at 2 pF instead of 1 pF left the peak at 1.84% (3.5 MHz) and gave
1.29% at 10 MHz. The gate line's deviation at 4 MHz grew from 2.48 to 2.64 mV, so the extra capacitance, which also
costs loop margin, buys nothing at the crossover. Without xcgate the peak was 1.57% with the channel paths
removed, against 1.59% with it. The capacitor stays at 1 pF.

**Larger mirror decoupling (failed on wake-up).** imaster at 4.4 pF gave 1.41%, at 6 pF 1.18%, and 6 pF with 1 pF
on the gate line 1.11%. imaster swings 1.3 V at wake-up on the DAC's 20 uA, so wakeup_settling at slow read
2.066 us with 4.4 pF and 2.358 us with 6 pF and 1 pF, against 1.828 us before and a limit of 2 us.

**RC filter on the follower's drain (failed).** 10 kohm and 5 pF between vdd and the drain gave 1.92% (peak at
3.5 MHz), and 1.99% with the isolation wells on the same node, because the filter leaves 54 mV of the 100 mV at 4
MHz and turns the phase of a share that had cancelled part of the mirror's. 20 kohm drops 1.9 V, which leaves
the follower about 0.24 V of drain-source voltage at slow, and the loads moved by 12%.

**RC filter on the core copy's gate (failed, scratch copy of the bandgap).** 100 kohm in series with xmpo's gate and
1 pF from it to vdd gave 1.50% at 10 MHz and raised the 1 MHz figure from 1.06 to 1.23%. The bandgap was not
changed.

**Capacitor on the DAC input, long follower and filtered well (kept).** A capacitor from icore to vss filters the
core copy's ripple before the DAC. It charges before core-ready rises, so its cost at wake-up is small up to about
2 pF. 3 pF, with the channel changes below, gave 0.92, 0.88 and 0.82% at slow, typical and fast, but wakeup_settling
at slow read 2.061 us, because icore then settles after core-ready. The follower is now 72 um by 8 um (gm/gds about
810 against 215 at 2 um, at nearly the same gm/ID), and the cascode's isolation well is fed from vdd through
198 kohm of rppd with 1 pF to vss (a pole near 0.8 MHz, 60 uV of leakage drop at fast). With 2 pF on icore the hand-edited decks
gave 0.973, 0.958 and 0.932% at slow, typical and fast. 0.5 pF more on the mirror's gate line took slow to 0.958%
and was not kept, because the gain is small and that line must slew about 1 V at wake-up.

### Results on the present circuits

The figures below come from `signoff sim signoff/satbias.toml BENCH --corner typical,slow,fast --samples 0 -j 2
--out build/signoff/final_BENCH` on commit 0437706.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| supply_ripple, sweep's worst point (frequency) | 2%, 1% planned | 0.958% (2.51 MHz) | 0.973% (2.51 MHz) | 0.932% (2.00 MHz) |
| supply_ripple_transient, at that frequency | 2% | 0.910% | 0.933% | 0.878% |
| sweep's worst point up to 100 MHz, printed only | | 1.33% | 1.56% | 1.12% |
| supply_step_high and supply_step_low | 95 to 105% | 104.27 and 95.82% | 104.40 and 95.68% | 104.03 and 96.07% |
| supply_step_settling, every edge | 1 us | 0.245 us | 0.256 us | 0.243 us |
| wakeup_settling | 2 us | 1.349 us | 1.889 us | 1.173 us |
| wakeup_overshoot | 105% | 100.00% | 100.00% | 100.01% |
| channel_stability, unity gain in parentheses | 50 degrees, 65 designed | 90.68 (98.6 MHz) | 89.88 (102.5 MHz) | 91.66 (90.1 MHz) |
| bandgap_stability, unity gain in parentheses | 50 degrees, 65 designed | 74.10 (3.11 MHz) | 73.30 (3.99 MHz) | 73.04 (2.26 MHz) |
| wakeup_soa and supply_step_soa | 0 | 0 | 0 | 0 |

The other benches of the same command and commit met their rows as before. startup gave iref 20.12, 18.26 and
22.25 uA, a release of at most 0.0098 nA, a hold point of 99.88% at slow on the 1 ms ramp (5.9% at fast, where the
row does not stand, as before) and a load peak of at most 100.01% (startup_overshoot). active gave 0.966 mA at
typical. powerdown gave 0.036 uA at fast, and logic_loss 0.045 uA of vdd current at fast, against 0.035 and 0.037 uA
before. The increase was not traced. Note that the follower's drain junction on vdd is now four times larger.
Every SOA count was 0. On commit 6ebcdfa, with the same circuits, `signoff sim signoff/satbias.toml function --corner typical --samples 0`
gave 1.0046 mA at code 16 and `signoff sim signoff/satbias.toml trimmed --corner slow --samples 0` gave iref 19.853
to 20.050 uA and loads 0.9929 to 0.9995 mA, as before. The trimmed testbench at typical and fast and under mismatch,
trim_search, model, comparator_offset, the startup testbench under mismatch and the crossed corners were not rerun.

**Newton at the fast corner with an 80 um follower.** The first size of the long follower, 80 um by 8 um (commit
243860e), stopped Newton at fast. The ripple testbench's operating point fell through gmin and source stepping to
the zero state, which its check refused, and bandgap_loop and channel_loop at fast fell back to the transient
operating point at each of their three solves, and took 211 and 201 s of wall time with two runs at a time, where
bandgap_loop at fast on commit 5727551 took 35 s alone. The operating point of the ripple deck converged
with `itl1=400` and not with 200, and the testbench keeps `itl1=1000`. Copies of the tree with the follower at 72 um
by 8 um or 36 um by 4 um ran bandgap_loop at fast in 30.5 and 28.8 s alone, with Newton converging directly, and
with the first release's follower in 28.7 s. The follower is now 72 um wide. Note that whether Newton converges at fast from the settled state still depends on small changes of
the netlist, as in Bandgap layout.

### Supply steps

The supply_step testbench powers up to 3.0 V with en high and the code on the pins, keeps the record from 11 us,
steps vdd to 3.6 V at 12 us and back at 15.1 us, and dips it to 2.6 V from 18.2 to 20.4 us, each edge 100 ns. The
levels are the specification's own, so the deck sets them at every corner. `tools/supply.py` finds the edges where
vdd slews faster than 1 V/us, and prints for every load the highest and lowest current after the first edge as a
share of its mean over the 0.5 us before it, and for each edge the time until the load stays within 2% of its mean
over the last 0.2 us before the next edge. The deck also prints ready_drop_mv, the largest drop of core-ready below
vdd, which the supply_step_ready row holds under 100 mV. It was under 0.6 mV at every corner (0.42, 0.54 and 0.38
mV at typical, slow and fast, commit e4e0e0e), so core-ready held through the dip to 2.6 V.

On the circuits of commit beb8ebc (testbench of commit 1cf34b2, `signoff sim signoff/satbias.toml supply_step
--corner slow --samples 0`) the loads reached 107.32% after the rising edge to 3.6 V and 92.68% after the fall back
to 3.0 V, and each edge settled within 0.19 to 0.22 us. The step's edges carry most of their energy through the same
1 to 10 MHz band, and on commit 0437706 (table above) the extremes per segment at slow are 104.40% after the rise to
3.6 V, 95.68% after the fall to 3.0 V, 96.37% after the fall to 2.6 V and 103.17% after the return to 3.0 V. With only
the channel's two paths removed (the follower's drain and the isolation well on an ideal 3.0 V in a hand-edited copy
of the deck of commit 1cf34b2) the loads reached 105.76 and 94.18% at slow.

### CPU time

User time of one run, from `/usr/bin/time signoff sim signoff/satbias.toml BENCH --corner CORNER --samples 0` on
commit 5723194, two runs at a time on a machine that other simulations shared:

| Testbench | Typical | Slow | Fast |
|---|---|---|---|
| ripple | 32.4 s | 49.9 s | 30.9 s |
| supply_step | 53.3 s | 64.7 s | 51.6 s |

The ripple testbench of commit beb8ebc made three runs of about 25 s at each corner. The supply_ripple_mismatch row
adds ten runs at slow, which took 532 s of user time with the nominal slow run (`--samples 10 -j 1`).

### Beyond the rows

These runs were made once on commit 0437706 and judge nothing.

**Ten mismatch samples at slow.** `signoff sim signoff/satbias.toml ripple --corner slow --samples 10 -j 1 --out
build/signoff/final_mismatch` put every sample's worst point at 2.51 MHz. The transient there (supply_ripple_mismatch)
gave 0.884 to 0.975%, and the sweep's worst point 0.932 to 1.013%, so two samples (3 and 6, 1.013 and 1.005%) exceed
the planned 1% in the sweep, while every transient stays under it. The same command on commit c0951ae, with the 80
um follower, gave 0.883 to 0.975% and 0.932 to 1.013%.

**Supply steps under mismatch at slow.** `signoff sim signoff/satbias.toml supply_step --corner slow --samples 4 -j 2`
on commit 4e88904 (the same circuits) gave 104.32 to 104.60% and 95.49 to 95.76% over four samples (a sigma of about
0.09%), and recovery within 0.267 us. The worst sample is 0.40% inside the band of 95 to 105%, about four times that sigma.

**Deeper dips and faster edges at slow.** Copies of the supply_step deck of that run, with vdd dipping from 3.0 V for
2 us and back on 100 ns edges, gave:

| Dip to | core-ready | Lowest and highest load | Back within 2% after the return edge |
|---|---|---|---|
| 2.6 V (the row) | held | 96.37 and 103.17% | 0.18 us |
| 2.5 V | held | 93.32 and 104.67% | 0.24 us |
| 2.45 V | held | 90.32 and 105.75% | 0.26 us |
| 2.4 V | fell | 0 (loads off), then 100.04% at most | 0.92 us |
| 2.3 V | fell | 0, then 100.04% at most | 0.93 us |
| 2.2 V | fell | 0, then 100.04% at most | 0.95 us |

core-ready therefore falls between 2.45 and 2.4 V at slow, and a dip to 2.6 V is no restart. Below about 2.5 V the
loads sag further, which fits the mirror's output cascodes running out of room above X (2.2 V at slow). This was not
traced. On those circuits, whose mirror waited for core-ready, the return after a dip that drops core-ready was a
wake-up, and the loads were within 2% about 0.93 us after the return edge starts. The return of the present
circuits is under Integration of the margins step. The row's cases with 20 ns edges instead of 100 ns
gave 105.45 and 94.71%, so the 5% band holds for 100 ns edges with about 0.6% to spare, and not for 20 ns edges.

### Testbench failures met

**Nodeset on a node between two sources.** The first ripple deck put the ripple source in series with the supply,
and the nodeset of the node between them stopped the operating point under KLU ("the needed element doesn't exist
in the matrix"). vdd is now one source with DC, AC and, in the re-read deck, an idle sine that `alter` sets for the
transient.

**Vectors lost between plots.** The DC load currents and the transient's window, kept as vectors, were gone once
the AC and transient analyses opened their own plots, and every measure failed. They are now kept in control
variables.

**Power-up ramp taken for an edge.** The first supply_step run counted vdd's 1.5 V/us power-up ramp as the first
edge, so the loads' value before it was a few pA and the highest share read 2e9%. The transient now keeps its
record from 11 us.

**Deck without {vdd}.** signoff refused to run supply_step at three corners because the deck never uses {vdd}. The
rows now give the reason that the steps run between the specification's own levels.

## Testbenches and co-simulation

**Measures of dot lines are not vectors.** Results of `.meas` lines are not visible to `let` in the control
block, and a deck with both `.tran` and `run` in its control block simulated twice. Every measure is now a
`meas` command after `run`.

**A second transient hangs the co-simulation.** After one `tran`, a second `tran` in the same ngspice run never
returned, because the Icarus model can't restart. `op` and `dc` do run after it, with every logic output at 0.
The trimmed bench therefore runs its six temperature and supply points as DC sweeps after the search, with the
found code OR-ed onto the logic outputs in the digital domain, and each DC source carries a `dc` value beside its
waveform.

**First DC point of the trimmed bench in another state.** Six temperature and supply points run as DC sweeps
after the search gave a first point at 27 C with iref 3.7% high and the replica collectors at 1.75 V, against
1.43 V one sweep step later, while the code on the DAC pins was right at both. A DC operating point of the whole
macro is not unique. Each point is now a short transient of its own from a supply ramp, with the found code on
the pins, and the macro is the first instance of every deck, so that a mismatch sample draws the same devices in
each run.

**Unknown logic outputs in DC.** The co-simulated logic leaves its outputs unknown in a DC analysis, and the
bridge drove unknown as half of vdd_logic into the kit buffers. Unknown is now driven as 0 V.

**`>` in a control line.** ngspice took `let x = a > 0.5` as an output redirect and wrote a file named 0.5.
Comparisons in control lines use `gt`.

**Empty netlist from a `shell` line.** The loop benches first wrote their re-read deck with `shell sed ... > file`,
and the file came out empty, because ngspice takes `>` in a control line as its own redirect and expands `$`.
Each `shell` command is now one single-quoted string, and `.end` is removed with `grep -v -x -F .end` rather than
a pattern with `$`.

**Cold start at -40 C.** Every testbench that ramps its supplies from zero failed at the slow corner in the
initial operating point, with "timestep too small" in the bandgap's npn13G2, because HBT self-heating at zero
current does not converge when cold. These testbenches now start the transient from zero with `uic`, which is the
physical state before the supplies rise. The 1 ms start-up ramp also needed a first step of 10 ns, a largest step
of ramp/5000 and `itl4=200`.

**Cold supply ramp of the power-down bench on the extracted core.** At the slow corner the powerdown bench
stopped at 1.68 us, on the supply ramp from zero, with timestep too small in a load npn13G2 and NaN in its
self-heating limiter. `trtol=1`, as in the start-up and vdd_logic-loss benches, passes at the three corners
(`signoff sim signoff/satbias.toml powerdown --samples 0` at commit c594321). A largest step of 50 ns passed as
well, with idd 0.0013605 against 0.0013609 uA at slow.

**Comparator offset runs stopped at a strobe.** Fifteen of 90 offset runs stopped with "timestep too small" at a
strobe edge, and slower (10 ns) edges made it worse, because the kit buffer then sat at its threshold for many
steps. Raising `itl4` or changing the integration method did not help. The strobe now reaches the kit buffer
through a digital bridge with a 0.2 ns edge, so no source breakpoint falls on the strobe, and the deck sets
`vntol=1e-5` with `itl4=1000`. With `reltol=1e-3` one sample's offset moved by 3.6 mV, so the node tolerance
matters for this measurement. The run also stops at the first high decision, which halves its time.

**Offset bench at 152 s a run.** The ramp over 120 strobes cost up to 152 s a run and 170 CPU-minutes over the
90 runs, and it resolved only 0.2 mV (24 mV over 120 strobes). The bench now finds the threshold by a search of
single strobes, each a short transient from its own operating point at the step's input difference, in one
ngspice run, so the sample keeps its mismatch. The first step is at the threshold that the preamplifier's
balance predicts, the next ones step away from it with a doubling width until the decision flips, and the rest
halve the bracket to 0.031 mV. One more strobe at the threshold runs through the falling edge, so that the
kick of both edges is measured. On four fast samples of the first landed comparator both benches gave the same
threshold within the ramp's 0.2 mV step (-2.80 against -2.61, 2.05 against 2.19, -3.58 against -3.42 and 0.96
against 0.99 mV).

**Trimmed bench at 312 s a run.** The co-simulated search took about two thirds of each run, mostly in the
edges of trim_clk and the strobes, and each of the six points spent 30 us from its own supply ramp. The search
now starts its clock two cycles before trim_start and stops 4 us after trim_done, and each temperature is one
deck, with the supply stepped from 3.0 to 3.6 V once the first point has been taken. Every point is the mean of
a 1 us window that must agree with the window 2 us earlier within 0.02%, or the bench fails. The windows start
6 us after en and after the supply step, against about 2 us of settling seen at every corner, so an enable
that comes a few microseconds late still leaves them settled. At the three corners every printed current
stayed within 0.01% of the old bench's, with the same found code, and the two windows agreed within 0.0005%.
This cut the run by only 23 to 31% (241 s against 312 s at typical), because the search alone still takes
about 190 s. It spends about 7200 time points of about 27 ms each (4.6 Newton iterations of the whole macro with
its 40 self-heating load units), about 45 of them at every edge of trim_clk and about 300 at every strobe and
code change. A clock through a digital bridge and a larger largest step did not help by more than 4%.

**1 ms start-up of one mismatch sample at the slow corner.** One of 20 samples stopped with "timestep too small"
in a load HBT at 0.37 ms of the ramp. `trtol=1` in the start-up deck fixed it. The same sample with
`vntol=1e-5` instead ended with the core in its zero state, so the start-up under mismatch at the slow corner had
little margin with the first release detector.

**Hold repair ran out of buffers in the logic flow.** The first constraints used one input and output delay for
both checks and 1 ns of clock uncertainty for hold as well. The output delay then asked every output to change no
earlier than 200 ns after the clock, and the uncertainty put every register-to-register path in a hold violation,
so clock-tree repair stopped at its buffer limit (RSZ-0060). The delays now have separate maximum and minimum
values (200 ns and 2 ns at the inputs, 200 ns and 0 ns at the outputs), and hold uses 50 ps of uncertainty.

**code_load took the wrong code.** The self-checking logic testbench found that code_load loaded code_in two
clock edges after code_load fell, because code_in was sampled directly while code_load passed a synchroniser, so
a code changed right after code_load was taken instead of the held one. code_in now passes the same two stages as
code_load, and the register loads once on the synchronised rising edge.

**CI at 194 CPU-minutes.** The clean-clone `.ci/run` of commit 889437d used 194 CPU-minutes and 2092 s on 8 cores,
against an aim of 100 CPU-minutes and 20 minutes, with the same corners, samples and rows as before. The offset
bench became 10 times cheaper, and the trimmed bench's search, the 1 ms start-up ramp and the 10 kHz ripple run
take larger steps or a looser tolerance where the figure allows it. The co-simulated searches still take most of
the time (trimmed, trim_search and function, about 170 of the 240 minutes of run-folder time), because the
latch regenerates in a few hundred time steps at every strobe and the loose tolerance saved little. The next step
is to make the search itself cheaper, for example with fewer time points at each strobe, and to time each
testbench by CPU rather than by its run folders.

**Run folders that counted the build.** The per-testbench table of that run added up the span of each run
folder's files, and the co-simulated runs hold a link to the compiled logic, whose time is the build's. Their
spans therefore ran from the start of CI, and the table gave trimmed 311 s a run where a run takes about 100 s.
With the link's own time (`os.lstat`), a `signoff run signoff/satbias.toml -j 4` on this machine gave spans that
add up to 86.7 minutes, against 86.4 CPU-minutes of user time that `/usr/bin/time` printed for the same run.

**Time steps of the co-simulated runs.** In the trim search, every edge of the tester clock costs about 30 time
steps, because ngspice restarts its step at each source breakpoint, and each strobe about 100 more. A search run costs
about 2 ms of device evaluation for each Newton iteration, and the forty load units take little of it (the same
deck with each load as one unit of m=10 ran 7% faster). The function and trim_search testbenches ran the clock from 1 us to the end, so the tester
clock now starts at 10 us and an sg13g2_and2_1 stops it once the search is over (39.7 us) or, in trim_search,
once code 0 is loaded (45.7 us), before the code sweep. The function testbench also had its largest step set by
the 10 ns print step, and now takes up to 100 ns. At typical this took the function run from 102 to 80 s with
the same figures, and the trim_search run to 123 s.

**Trim search at the looser tolerance.** The trimmed testbench's search ran at reltol=1e-3 to save time. On the
redrawn core the clean-clone `.ci/run` of commit 6660d7e stopped it at typical with "timestep too small" in an idle
load npn13G2 at 4.40 us, just after the enable, and with the macro powered up with en high instead, sample 14 of
the 20 slow samples stopped at 32 us in the clock's level shifter (`signoff sim signoff/satbias.toml trimmed
--corner slow --samples 20`). The search now runs at the sign-off's reltol=1e-4 with en high from power-up, as the
points do. Each of the two changes alone met both rows at every corner in `signoff sim signoff/satbias.toml
trimmed --corner typical,slow,fast --samples 0`, and the tighter tolerance costs about 50 s more for each of the
23 runs. Together, in the clean-clone `.ci/run` of commit e121e9f, they met both rows at every corner, and every
search of the 20 slow samples finished.

**Trimmed points.** A point deck spent 300 of its 990 time steps on the 1 us supply step from 3.0 to 3.6 V and
410 on the enable. With the supply moving over 3 us and the macro powered up with en high (the core-ready gate
then releases it on the ramp), the same deck took 6.6 s instead of 11 s, and the trimmed run at typical and slow
gave the same figures to five digits (`signoff sim signoff/satbias.toml trimmed --corner typical,slow`). A shorter
timeline did not help: with the windows 3 us after each ramp, iref at slow and -40 C still moved by 0.036%
between them, and the deck took as long, because its cost is in the events rather than the time between them.

**CI at 1310ee3 and the cheaper runs.** A time-step count of the search deck (`rusage all`) showed that device
evaluation takes 80% of a run, so the sparse solver's share is small. KLU (`klu` in the sign-off's options)
still saved about 8% of each run with the same figures to every printed digit (active, powerdown, wakeup,
logic_loss, comparator_offset, the three loop benches, function, trim_search and trimmed at typical). The
sg13g2_and2_1 that stopped the tester clock saved little, because the clock source kept its edges and the gate's
input stage cost about 60 steps per microsecond where nothing else moved. The clock sources now give only the
cycles that the search needs (the pulse source's count, 24 cycles in the searches and 33 in trim_search, which
loads code 0 after the search). The start-up testbench's largest step was the ramp's thousandth plus 20 ns, which
made the 1 us ramp's 30 us tail cost 1500 steps. It is now the ramp's five-hundredth plus 100 ns, and the settled
window at the end grew from 2 to 5 us, because in the clean-clone `.ci/run` of commit 1310ee3 two slow samples on
the 1 ms ramp (6 and 8) had no time point inside a 2 us window and gave no figure. Sample 6 of that run, rerun by
hand with the 5 us window, gave the figures of the earlier run (iref 17.459 uA, hold point 99.74%). On the 1 us
ramp at typical the run took 10 s instead of 26 s, on the 1 ms ramp at slow 23 s instead of 39 s, with every
figure within 0.03%.

The 1310ee3 run took 14.5 minutes of wall time, and its run folders' spans added up to 107 minutes (trimmed 62,
startup 9, comparator_offset 8, trim_search 8, function 7). In the trimmed testbench the search took about 105 s a
run and each point deck about 16 s. The 27 C points now follow the search in the same deck, with the found code
held by the logic and search low, so the half-LSB cell is on as it is on the pins. Each run has two point decks
instead of three, and the search deck's largest step is 200 ns, as in the point decks. `signoff sim
signoff/satbias.toml trimmed --corner typical,slow,fast --samples 0` then gave the figures of the 1310ee3 run to
five digits (one load current 0.99935 against 0.99936 mA), in about 100 s a run on a lightly loaded machine.

A larger step alone does not remove the cost, because every edge of the tester clock costs about 50 steps (30 in
the edge and the buffer's switching, 12 to grow the step back to its largest, the rest at the largest step), and
every strobe and code change about 250 more. A 20 fF load on trim_clk raised the count per clock cycle from 112
to 142, and a 100 ps source edge lowered it to 101, so neither was kept. `trtol=7` cut a point deck's Newton
iterations by 40%, but the trimmed decks keep `trtol=1`, because without it the cold point deck stopped in a load
npn13G2 (see the note on timestep too small in the trimmed testbench).

**CI time with the model and the faults.** The clean-clone `.ci/run` of commit 333d459, with the model bench, the
three planted faults of the macro and every change above, took 967 s of wall time and 110.4 CPU-minutes of user
time, and both configurations ended SIGNOFF PASS. The trimmed run at typical took 156 s there and 94 s alone on
the idle machine, so eight simulations at once slow each one down by about 1.6 times. The run of commit facea09
used six at a time (three quarters of the cores) and took 1166 s and 105.8 CPU-minutes, which saves little CPU
time for a fifth more wall time, so the sign-off uses every core again. The run of commit 9b748da, with the
same testbenches on an otherwise idle machine, took 856 s and 94.1 CPU-minutes, so the figure moves by about 15%
with the load that the shared host and other work put beside it, and the margin under 100 minutes is small. Most
of what remains is in the co-simulated searches (trimmed, trim_search and function, about 57 of the 90 minutes of
run-folder time), whose cost is in the clock edges and strobes rather than in the time between them.

**Logic testbench around the model.** The logic testbench takes cmp_out from the model's iref at 27 C and 3.3 V
through the tester's 30 kohm, against vtrim plus a comparator offset, with the parameters in
tb/model_parameters.svh. Its first run gave 7 failures, every one at a best code of 0. The check that a search
ends within one LSB compared the 5-bit code with the best code minus one, and SystemVerilog makes that comparison
unsigned, so the bound of -1 became a large number and codes 0 and 1 were refused. The code is now compared as
an int, and `make logic-bench` at commit 1673778 gave 0 failures in 248 searches, 65 of them checked exactly
against the best code.

**A faults run repeats the specification.** `signoff run signoff/satbias.toml --only faults` runs the rows of the
specification on a clean copy as well, to show each fault's row passing without the fault, so it costs most of a
full sign-off. In a worktree without build/gds/bandgap.gds it failed fault_circuit, because the clean powerdown
runs had no bandgap layout, while fault_logic was caught with 13 failures. Run `make layout` before it. A scratch
configuration that holds only the logic_bench bench, the logic_failures row and fault_logic ran the faults check
in 3 s at commit 5d2333e and gave the same catch.

**SOA count without the substrate warning.** The SOA measurement counted only ngspice's "has exceeded" lines,
but the npn13G2 model prints a forward-biased substrate junction as "substrate juntion is forward biased"
(ngspice's spelling). Each wake-up at slow prints five such lines for the start-up detector's xq4 between 20.029
and 20.036 us, just after en rises, and wakeup_soa still read 0 (`signoff sim signoff/satbias.toml wakeup
--corner slow --samples 0` at commit beb8ebc). Each substrate line is now counted as a warning with the limit
name "substrate", and any other line that reads like a warning fails the measurement. The same log now gives
soa_warnings = 5, so wakeup_soa fails at slow until the detector's collector node is held through the enable
edge.

**Start-up bench in a checkout with capital letters.** The start-up bench took its probe lists from
`python3 $ROOT/tools/measure.py devices ...` in backquotes inside a `set` line, and ngspice lowers the case of a
`set` line after signoff has put the project's path in place of $ROOT. In a copy of commit beb8ebc at
/tmp/CapitalCheck/SatbiasOld, `signoff sim signoff/satbias.toml startup --corner typical --samples 0 --at
ramp_time=1e-6` could not open /tmp/capitalcheck/satbiasold/tools/measure.py, printed "Error: the bandgap netlist
gave no kick or branch device" and measured no start-up figure. The bench now writes each list into the run
folder from a `shell` line, which keeps its case, and the backquotes only `cat` that file. From a copy of the tree
of commit 624a952 at /tmp/CapitalCheck/Satbias the same command with `--at ramp_time=1e-6,1e-3` gave the figures of the
worktree to every printed digit:

| Ramp | iref | release | hold point | load peak | SOA warnings |
|---|---|---|---|---|---|
| 1 us | 20.117 uA | 1.0707e-5 nA | 300.16% | 100.13% | 0 |
| 1 ms | 20.117 uA | 1.0707e-5 nA | 99.789% | 100.01% | 0 |

No other deck or command bench puts the project's path into a line that ngspice lowers. The loop benches
already use `shell`, signoff links the compiled logic of the co-simulated benches into each run folder, and the
trimmed and model benches name the project's files in quoted `.include` lines and a `pre_osdi` line, which keep
their case (checked with small decks under /tmp/CapitalCheck).

**trtol held at 1 in the co-simulated decks.** ngspice sets trtol to 1 in any deck that holds an XSPICE device
(the co-simulated logic and its bridges) unless `.option xtrtol` names another value, so the function,
function_iref_open and trim_search testbenches and the trimmed testbench's search deck all ran at trtol=1,
whatever their option lines said. In a copy of the search deck of `signoff sim signoff/satbias.toml trimmed
--corner typical --samples 0` at commit beb8ebc, run alone with `rusage all`, trtol=7 on its option line changed
nothing (32494 Newton iterations either way), and `xtrtol=7` brought the deck to 19403. The tester clock reached
the logic's input bridge through a kit buffer, whose switching took about 33 time steps at every edge, and
trim_clk drives nothing else. With the pulse source on the bridge directly the deck took 13829 iterations and
81.5 s of user time against 176.6 s, with the same found code and every printed figure the same. The point decks
have no XSPICE device. At trtol=3 instead of 1 the cold point deck took 3887 iterations instead of 6466 (25.4 s
against 51.5 s) with the same figures. trtol=7 had stopped the cold point deck in a load npn13G2 before (see
Trimmed points), so 3 is kept.

**CPU time of the sign-off, second release.** The co-simulated decks now set `xtrtol=7` and clock the logic
without a kit buffer, the trimmed point decks run at trtol=3, the comparator_offset testbench (whose strobe
passes XSPICE bridges) sets `xtrtol=7` as well, and the wakeup testbench enables at 10 us and stops at 20 us
instead of 20 and 30 us. The table gives the user CPU time of `signoff sim signoff/satbias.toml BENCH --corner
CORNER --samples 0` under `/usr/bin/time`, once on the tree of commit beb8ebc and once on that of commit d0797ee
(14594f8 for wakeup), with two to four other simulations running on the machine. The slow row of trimmed is
`--samples 20 -j 2`, which runs the nominal slow corner and the 20 samples, and each comparator_offset row is
`--samples 30 -j 1`, before and after run side by side (after with the comparator deck of commit ac61e8b).

| Testbench | Corner | Runs | Before | After |
|---|---|---|---|---|
| trimmed | typical | 1 | 237.6 s | 118.1 s |
| trimmed | slow, nominal and 20 samples | 21 | 5347.4 s | 2809.7 s |
| trimmed | fast | 1 | 261.5 s | 138.3 s |
| function | typical | 1 | 214.3 s | 100.1 s |
| function | slow | 1 | 220.0 s | 101.2 s |
| function | fast | 1 | 191.8 s | 92.9 s |
| function_iref_open | typical | 1 | 195.1 s | 87.4 s |
| trim_search | typical | 1 | 297.1 s | 120.9 s |
| trim_search | slow | 1 | 309.6 s | 159.4 s |
| trim_search | fast | 1 | 314.1 s | 152.8 s |
| wakeup | typical | 1 | 96.4 s | 72.8 s |
| wakeup | slow | 1 | 110.6 s | 81.8 s |
| wakeup | fast | 1 | 102.1 s | 75.4 s |
| comparator_offset | typical | 30 | 362.2 s | 273.8 s |
| comparator_offset | slow | 30 | 348.6 s | 237.4 s |
| comparator_offset | fast | 30 | 342.1 s | 243.8 s |

These runs took 8951 s before and 4866 s after, 68.1 CPU-minutes less on this machine, where each run took about
twice the time that the README's table gives. At the shares above, the README's table (trimmed 45.0, function
6.1, trim_search 5.8, comparator_offset 8.1 and a quarter of the 5.6 minutes of the four short testbenches)
drops by about 30 CPU-minutes. The figures agree as follows:

| Testbench | Figures |
|---|---|
| trimmed, typical, slow and fast | the same found code and every printed figure the same to five digits |
| trimmed, 20 slow samples | the same found codes, search iref, iref at all six points, replica collectors and load currents at -40 and 125 C to five digits; the load currents at 27 C moved by up to 12.3% (see below) |
| function and function_iref_open | every figure the same to every printed digit (7 digits), at every corner |
| trim_search | the same found code, best code and code error; the swept iref voltages within 2.2 uV (0.0005%) |
| wakeup | settling within 0.0022 us (1.2489 to 1.2467, 1.8281 to 1.8290 and 1.1004 to 1.0987 us), peak within 0.001%, iref and SOA counts the same |
| comparator_offset | every offset the same at typical and slow, and at fast all but sample 14, which moved by one step of the search (0.3204 to 0.2889 mV); sigma 0.84589, 0.79221 and 0.99875 mV before and 0.84589, 0.79221 and 0.99882 mV after; kickback within 0.0002 mV |

The load currents at 27 C under mismatch moved because the fixture's 40 load units draw their mismatch after
the macro and the pin buffers, and the search deck now holds one buffer less, so its load units draw other
values. Their spread is the same (sigma 0.104 mA over the 20 samples before and after, 0.7796 to 1.3018 mA before
and 0.7867 to 1.3234 mA after). Note that the load units of the search deck and of the point decks were already
different draws before this change, so a load current under mismatch at 27 C and the same channel's at -40 or
125 C do not come from the same devices. No row judges the load current under mismatch today.

The SOA count now includes the substrate warning, and the runs above show five warnings for the start-up
detector's xq4 right after the enable edge in every wakeup run at slow (the same before and after the wakeup
change) and in the vdd_logic-loss testbench at every corner (4.024 to 4.034 us, after en rises at 4 us), so
wakeup_soa and logic_loss_soa fail until that node is held through the enable edge. The powerdown testbench
counted none at any corner, and the startup testbench none at any corner on either ramp (`signoff sim
signoff/satbias.toml startup --corner slow --samples 0 --at ramp_time=1e-6,1e-3`, and the same at fast, on the
tree of commit d0797ee).

## Crossed corners

The sign-off corners pair the slow MOS devices with the low supply, the cold end and the worst-case passives and
bipolars, and the fast ones with the opposite. The specification's ranges also allow the crossings, so each
block's shortest testbench was run once at six more corners, with `make crossed`. Its configuration is
`benches/crossed/crossed.toml`, of kind models with the same cells and ngspice options as the sign-off
configuration, on the schematics. It has no rows of its own and is kept out of `signoff/`, so CI does not run it.
Judge its figures against the specification's rows by hand.

| Corner | MOS | Temperature | vdd | vdd_logic | res, cap, hbt |
|---|---|---|---|---|---|
| ss_cold_high | ss | -40 C | 3.6 V | 1.32 V | wcs |
| ff_hot_low | ff | 125 C | 3.0 V | 1.08 V | bcs |
| sf | sf | 27 C | 3.3 V | 1.2 V | typical |
| fs | fs | 27 C | 3.3 V | 1.2 V | typical |
| ss_bcs | ss | -40 C | 3.0 V | 1.08 V | bcs |
| ff_wcs | ff | 125 C | 3.6 V | 1.32 V | wcs |

The target makes two calls of `signoff sim` with `-j 2 --samples 0`: one for function, active, powerdown, wakeup,
logic_loss, bandgap_loop, channel_loop and comparator_offset (its nominal run, with no mismatch), and one for
startup at ramp_time=1e-6. The trimmed, trim_search and ripple testbenches and the 1 ms ramp were not run.

### Results

Each cell is one run's figure, with the worst of the four channels where a testbench prints four. The untrimmed
reference current (code 16) of the same run follows in parentheses where it helps.

| Testbench and figure | Row | ss_cold_high | ff_hot_low | sf | fs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| function, iload_ma (found code) | 0.94 to 1.06 mA | 1.0058 (24) | 1.0001 (8) | 0.9934 (15) | 0.9933 (15) | 0.9959 (8) | 1.0009 (23) |
| active, idd_ma | 1.2 mA, typical only | failed | 1.056 | 0.969 | 0.973 | 1.057 | 0.900 |
| powerdown, idd_ua | 1 uA | failed | 0.029 | 0.0021 | 0.0015 | 0.0013 | 0.037 |
| powerdown, base_mv | 50 mV | failed | 0.0003 | under 0.0001 | under 0.0001 | under 0.0001 | 0.0003 |
| powerdown, iload_ua | 1 uA | failed | 0.0009 | 0.00005 | 0.00005 | 0.00005 | 0.0009 |
| powerdown, soa_warnings | 0 | failed | 0 | 0 | 0 | 0 | 0 |
| wakeup, settle_us | 2 us | 1.214 | 1.543 | 1.240 | 1.128 | 1.214 | 1.252 |
| wakeup, peak_pct | 105% | 100.67 | 101.17 | 100.63 | 100.83 | 100.57 | 101.17 |
| wakeup, soa_warnings | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| logic_loss, idd_ua | 1 uA | 0.0004 | 0.030 | 0.0011 | 0.0019 | 0.0004 | 0.039 |
| logic_loss, ilogic_ua | 0.1 uA | 0.00005 | 0.00001 | 0.0001 | 0.00003 | 0.00005 | 0.00002 |
| logic_loss, base_mv | 50 mV | under 0.0001 | 0.0003 | under 0.0001 | under 0.0001 | under 0.0001 | 0.0003 |
| logic_loss, soa_warnings | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bandgap_loop, phase_margin_deg | 50 degrees | 81.8 | failed | 68.0 | 72.3 | 60.3 | failed |
| channel_loop, phase_margin_deg | 50 degrees | 89.4 | failed | 89.3 | 89.3 | 86.8 | failed |
| comparator_offset, offset_mv, nominal | | -0.016 | 0.016 | 0.016 | 0.016 | 0.016 | 0.015 |
| comparator_offset, kickback_mv, nominal | 0.9 mV | 0.28 | 0.34 | 0.32 | 0.29 | 0.26 | 0.35 |
| untrimmed iref_ua (active or wakeup) | | 18.29 | 22.32 | 20.15 | 20.15 | 22.13 | 18.49 |
| startup, iref_ua | 16.2 to 23.8 uA | 18.29 | 22.32 | 20.15 | 20.15 | 22.13 | 18.49 |
| startup, release_na | 10 nA | under 0.0001 | 0.0058 | under 0.0001 | under 0.0001 | under 0.0001 | 0.0127 |
| startup, load_peak_pct | 105% | 100.76 | 102.24 | 100.71 | 100.89 | 100.56 | 101.23 |
| startup, soa_warnings | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| startup, hold_pct | 60%, slow only | 130.9 | 56.0 | 107.3 | 100.3 | 100.1 | 87.8 |

Every figure that was produced meets its row. The function testbench ran at all six corners, with trim_done high
and trim_error low each time, and every startup, wakeup, logic_loss and comparator_offset run passed. The
active_current row binds only at typical, so its figures are recorded for information (1.057 mA at ss_bcs is the
highest). The comparator_offset row judges the sigma of 30 mismatch samples, which were not run, so only the
nominal offset and kickback are listed. The startup_hold row binds only at the slow corner, but note that
ff_hot_low released the start-up kick with the core at 56% of its final current, against the 60% that the row
asks for at slow. The core still came up, and the reference and load figures of that run are in range.

### Failed runs

Six runs gave no figure. None of them shows a block that stopped working, because the same corner passed in
another testbench with the macro running.

| Run | What the log shows |
|---|---|
| active, ss_cold_high | "Timestep too small" at 0.2416 us in load unit xloads.xload_pa.xq10 (npn13G2), after "The temperature limiting function received NaN" |
| powerdown, ss_cold_high | The same step, device and message |
| bandgap_loop, ff_hot_low | The power-up transient settled (iref 0.670 V, ready at vdd), but the operating point seeded from it failed gmin and source stepping, and the transient operating point then stopped with "timestep too small" |
| channel_loop, ff_hot_low | The same, with the last failure in the bandgap's Q1 (xdut.xbandgap.xq1) |
| bandgap_loop, ff_wcs | The power-up transient settled (iref 0.555 V, ready at vdd), gmin and source stepping failed with a singular matrix at xdut.xbandgap.r2a_1, and the transient operating point converged on the core's zero-current state (iref -8.2 pA, ready 0 V), which the loop measurement refuses |
| channel_loop, ff_wcs | The same operating point, refused for the same reason |

The two ss_cold_high failures happen while vdd is still 0 V and vdd_logic is ramping, before the macro is
powered. The load units sit with their collectors at 1.5 V and no base current, which is the cold self-heating
trap of the npn13G2 that the cold-start note above describes. The slow corner passes with the same loads, so
the faster vdd_logic ramp of 1.32 V in 1 us only moves the time steps onto the trap. At ss_cold_high the
function, wakeup and logic_loss testbenches run the whole macro with the same loads and pass, and logic_loss
gives the power-down figures that the failed runs were to give (0.0004 uA from vdd, bases under 0.1 uV).

The four loop failures are the operating-point solve of the loop testbenches at 125 C and the ff MOS corner,
with either supply. The fast corner of the bandgap's own configuration fails the same way on the extracted
layout. At both ff corners the active, wakeup and startup testbenches start the core from a supply ramp with
iref at 18.5 and 22.3 uA, so the core starts, but its loop margins at those corners are not measured. The two
ff_hot_low loop runs were stopped by hand after 12 and 16 CPU-minutes, once the log showed the failed operating
point, because each AC analysis repeated the failing solve.

Those four loop runs were made with the loop testbenches that still took the core-ready gate's output. With the
testbenches as they are now (mirror and channels on en_h, `signoff sim benches/crossed/crossed.toml
bandgap_loop channel_loop --corner ff_hot_low,ff_wcs`), every one converged:

| Loop | ff_hot_low | ff_wcs |
|---|---|---|
| bandgap_loop, phase margin (unity gain) | 56.5 degrees (1.99 MHz) | 74.2 degrees (1.63 MHz) |
| channel_loop, phase margin (unity gain) | 88.7 degrees (100 MHz) | 92.1 degrees (68 MHz) |

The bandgap loop at ff, 125 C and 3.0 V meets the 50 degree row but not the plan's 65, the lowest margin seen at
any corner, and its wake-up there settles in 1.54 us with a 101.2% peak. That case and the 56% hold point at the
same corner are kept as findings rather than rows, because the locked corners pair the fast MOS devices with the
high supply.

### Rerun on the present design

`make crossed` was run again at commit 47d4ec8, after the new OTA second stage, the drawn core's layout, the
lower core-ready threshold and the loop testbenches' new operating point (the crossed configuration still takes the
bandgap from its schematic). The make target stopped at the first call's failed run, so its startup call was made
by hand (`signoff sim benches/crossed/crossed.toml startup --at ramp_time=1e-6 --samples 0`).

| Testbench and figure | Row | ss_cold_high | ff_hot_low | sf | fs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| function, iload_ma (found code) | 0.94 to 1.06 mA | 1.0055 (24) | 0.9964 (8) | 1.0045 (16) | 1.0047 (16) | 0.9944 (8) | 0.9992 (23) |
| active, idd_ma | 1.2 mA, typical only | 0.915 | 1.000 | 0.965 | 0.966 | 1.093 | 0.848 |
| powerdown, idd_ua | 1 uA | 0.0014 | 0.028 | 0.0021 | 0.0015 | 0.0013 | 0.035 |
| wakeup, settle_us | 2 us | 1.437 | 1.222 | 1.187 | 1.183 | 1.088 | 1.313 |
| wakeup, peak_pct | 105% | 100.09 | 100.15 | 100.11 | 100.08 | 100.08 | 100.22 |
| logic_loss, idd_ua | 1 uA | 0.0005 | 0.029 | 0.0010 | 0.0019 | 0.0004 | 0.037 |
| bandgap_loop, phase_margin_deg | 50 degrees | 78.42 | 76.67 | 78.68 | 78.50 | 73.78 | 82.21 |
| channel_loop, phase_margin_deg | 50 degrees | 89.78 | 90.35 | 90.12 | 90.04 | 87.15 | failed |
| comparator_offset, kickback_mv, nominal | 0.9 mV | 0.28 | 0.34 | 0.32 | 0.29 | 0.26 | 0.35 |
| startup, iref_ua | 16.2 to 23.8 uA | 18.28 | 22.22 | 20.12 | 20.12 | 22.10 | 18.45 |
| startup, release_na | 10 nA | under 0.0001 | 0.0058 | under 0.0001 | under 0.0001 | under 0.0001 | 0.0128 |
| startup, load_peak_pct | 105% | 100.12 | 100.19 | 100.14 | 100.12 | 100.11 | 100.27 |
| startup, hold_pct | 60%, slow only | 166.6 | 95.5 | 262.8 | 243.6 | 281.0 | 166.7 |

Every SOA count of the run was 0, every base in power-down and after the loss of vdd_logic stayed under 0.3 uV,
and active and powerdown at ss_cold_high now run through. The bandgap loop's lowest margin is 73.78 degrees
(ss_bcs), so the 56.5 degrees that the first OTA gave at ff_hot_low is gone, and the hold point at ff_hot_low is
95.5% instead of 56%. One run failed: channel_loop at ff_wcs found no operating point (Newton stopped with NaN in
the npn13G2 self-heating limiter, dynamic gmin stepping failed, and the transient operating point stopped with
timestep too small), although the power-up transient before it settled with iref at 18.45 uA. At commit 3d79e91 the
same run converged through gmin stepping, before the core-ready gate's threshold moved. The channel loop's margin at
ff_wcs is therefore not measured on the present design, and at the five other crossings it is 87.15 to 90.35
degrees. This stays a finding of the crossed run, with no row, because the corner is outside the locked ones.

### Mended: the cold start at the highest supplies

The active and powerdown testbenches took steps of up to 100 and 200 ns, and in the same crossed run the function
and logic_loss testbenches, which passed there, stepped at most 10 and 200 ns, so the stall depends on the step
history rather than the step size alone. With the step of both testbenches capped at 50 ns, `signoff sim
benches/crossed/crossed.toml active powerdown function --corner ss_cold_high` ran through, with the function
testbench at its present 100 ns cap (1.0058 mA at code 24, as before). Active and powerdown gave 0.897 mA of active supply
current, 0.0013 uA in power-down, bases at 0.00002 mV and no SOA warning. The case is kept as two project rows
of `signoff/satbias.toml` at the slow corner with `at = { vdd = 3.6, vdd_logic = 1.32 }`, which is the same
crossing: powerdown_bases_cold_high (50 mV) and active_current_cold_high (1.2 mA). Their first run (`signoff sim
signoff/satbias.toml active powerdown --corner slow`) gave the same figures.

The 56% hold point at ff_hot_low is not a miss, because the hold row asks for 60% only at ss and -40 C, where the
OTA's input difference is smallest, and the core started with every figure of that corner in range. It stays in
this note as a finding, with the 56.5 degree loop margin at the same corner.

## Records

**startup_mismatch without a value in two runs.** In the clean-clone `.ci/run` of commit 1310ee3 the start-up
testbench gave no figure for mismatch samples 6 and 8 on the 1 ms ramp at the slow corner, and the macro's
configuration ended SIGNOFF FAIL on that row. The 1 us runs of the same samples gave 17.46 and 18.23 uA, so the
core starts. Every window measure of the run failed with "out of interval". The testbench averages over the last
2 us, but its largest step is ramp_time/500 + 100 ns, which is 2.1 us on the 1 ms ramp. A rerun of sample 6's
deck from that run, with the time points printed, ended with points at 1.02792 and 1.03000 ms, so the window
held a single point. Whether it holds two depends on where the steps fall, which differs from sample to sample.
The settled window is now 5 us, more than two of the largest steps (commit 47d4ec8), and sample 6's deck gives
its figures with it (see CI at 1310ee3 and the cheaper runs).

**Noise testbench, first runs.** The per-device spectra of the first run were read under `xdut.xopen`, but the
testbench instantiates `satbias_open` itself as `xdut`, so the vectors were not found and signoff voided the run.
In small decks outside the project `.noise` ran no analysis at all until its input source had an AC value, and
after each analysis the integrated plot, not the spectra, was the current one. The testbench now gives vsupply
`ac 1`, steps back with `setplot previous`, and reads `onoise_n.xdut.xlna.xrbase.nr1`.

## Model

The Verilog-A model in `model/satbias.va` stands in for the macro in long records and gives the logic testbench
its currents. It has the form of the architecture's model, with the DAC's factor of 2 and its half-LSB cell
written out:

    icore  = I_0 (1 + a1 dT + a2 dT^2) (1 + s (vdd - 3.3))
    iref   = 2 icore (64 + code + h) / (64.5 + code_0)
    I_load = N iref (1 + b1 dT + b2 dT^2)

Here dT is the simulator's temperature less 27 C, and h is 0.5 while search is low and 0 while it is high.
`make model` compiles it with OpenVAF into `build/model/satbias.osdi`, and a deck loads it with `pre_osdi` in its
control section. iref is sourced into its pin. Each base is driven from a source behind 200 ohm, which the model
servoes until the collector current of that base's load equals I_load, as the channel's replica loop does. The
load's collector current therefore passes through the model, so it has five pins more than the macro.

| Pin | Function |
|---|---|
| vdd, vss, en, code4 to code0, search, iref | as on the macro, logic pins at a 0.6 V threshold |
| base_lna, base_mixer, base_lo, base_pa | base drive through 200 ohm, one load each |
| coll_lna, coll_mixer, coll_lo, coll_pa | collector of each load, sensed through 1 mohm |
| coll_ref | collector supply of the loads (1.5 V in the testbenches) |

With en low, iref is zero and every drive falls to vss with a time constant of 0.4 us.

### Parameters

The model bench (`tools/model.py`, bench `model`) fits the parameters at the corner being judged, on every run.
Its block deck holds the extracted bandgap with an ammeter on icore into the DAC, the DAC at code 16 with the
half-LSB cell on into the mirror, iref into the tester's 30 kohm, and the lna channel on the mirror's 1:5 leg
with its ten-unit load. The mirror's other three legs end on a 1 V source. Each of its five points is a short
transient that powers up with en high and takes the mean of 10.5 to 11.5 us, which must agree with the mean of
8.5 to 9.5 us within 0.02%. A point whose icore is under 5 uA or whose iref is under 10 uA fails the run,
because the core can also rest in its zero state.

| Parameter | Taken from |
|---|---|
| I_0, a1, a2 | icore at -40, 27 and 125 C and 3.3 V, a quadratic through the three points |
| s | icore at 27 C and 3.0 and 3.6 V |
| code_0 | iref against icore at 27 C and 3.3 V |
| N, b1, b2 | I_load against iref at -40, 27 and 125 C and 3.3 V |

The bench then picks the model's code for 20 uA at 27 C and 3.3 V, runs the whole macro on transistors with that
code on its pins at -40, 27 and 125 C at the corner's supply (as the trimmed points do), and runs the model in the
same place with the same timing. iload_error_pct is the largest difference of the four load currents over the
three temperatures, as a share of the transistors' current.

These are the parameters of `signoff sim signoff/satbias.toml model --corner typical,slow,fast --samples 0 -j 2
--out build/signoff/model` at commit bb04487.

| Parameter | typical | slow | fast |
|---|---|---|---|
| I_0 | 10.030 uA | 9.1765 uA | 11.091 uA |
| a1 | 4.935e-5 /C | 6.406e-5 /C | 4.111e-5 /C |
| a2 | -5.526e-7 /C^2 | -5.539e-7 /C^2 | -5.511e-7 /C^2 |
| s | 3.46e-4 /V | 3.86e-4 /V | 3.11e-4 /V |
| code_0 | 15.772 | 15.790 | 15.752 |
| N | 49.937 | 49.904 | 49.967 |
| b1 | -2.417e-5 /C | -2.521e-5 /C | -2.433e-5 /C |
| b2 | 4.7e-10 /C^2 | -2.17e-8 /C^2 | 2.18e-8 /C^2 |
| Code for 20 uA | 16 | 23 | 8 |

`python3 tools/model.py svh --out tb/model_parameters.svh` writes I_0, code_0 and N of the typical run as
SystemVerilog localparams, with the run folder and commit in its first line.

### Agreement

The same run gave these figures, with the run time of each corner's run taken from its folder.

| Corner | Supply | Code | iload_error_pct | Worst point | Run time |
|---|---|---|---|---|---|
| typical | 3.3 V | 16 | 0.0845% | 125 C, 1.00173 mA against 1.00257 mA | 58 s |
| slow | 3.0 V | 23 | 0.1353% | 125 C, 0.99629 mA against 0.99764 mA | 57 s |
| fast | 3.6 V | 8 | 0.1124% | -40 C, 0.99786 mA against 0.99674 mA | 53 s |

The row's limit is 1.5%. Most of the difference is the DAC and mirror ratio, which the form holds at its 27 C
value. In the block runs iref rose against icore by 0.09% from 27 to 125 C at typical, and the four channels of
the transistors agreed with each other to six digits. `signoff run signoff/satbias.toml --only =spec
--items=model_agreement -j 2` gave the same three figures, in 74 to 79 s a run, and found nothing failing under
the pending row, which was then removed. In the transistor deck a temperature costs about 1250 time steps and
13 s (typical, 27 C, run by hand), most of them on the supply ramp and the settling after it, and a point of the
block deck about 3 s.

### Planted fault

fault_circuit_model (`tests/faults/circuit_mirror_leg.patch`) puts the drain of one source unit of the pa
channel's 1:5 leg on the lo channel's leg, so the pa leg gives four units of current and the lo leg six. The block
deck uses only the lna leg, so the parameters do not see it. `signoff run signoff/satbias.toml --only faults -j 2`
caught it, with model_agreement at 24.29 to 24.42% at the three corners, in 203 s. The same command then started
its clean reference run of every row at -j 1, which was stopped, and the clean row is shown by the run above.

### Long records

`make model-trim` and `make model-temperature` run the records configuration `model/records.toml` (outside CI) at
the three corners. Each run fits the parameters with the same block deck and then runs the model alone, on ideal
pin levels, with a short transient for each point (a DC operating point of the self-heating loads failed above
85 C). The CSV files are `build/model/trim_CORNER.csv` and `build/model/temperature_CORNER.csv`. These figures
come from runs at commit bb04487, and no point failed.

| Record | typical | slow | fast |
|---|---|---|---|
| Trim, 32 codes at 27 C and 3.3 V, iref | 16.119 to 23.866 uA | 14.744 to 21.830 uA | 17.828 to 26.396 uA |
| Trim, load current | 0.8049 to 1.1918 mA | 0.7358 to 1.0894 mA | 0.8908 to 1.3189 mA |
| Trim, iref with search high | 15.994 to 23.741 uA | 14.629 to 21.715 uA | 17.689 to 26.258 uA |
| Temperature, -40 to 125 C in 5 C steps, supply and code | 3.3 V, 16 | 3.0 V, 23 | 3.6 V, 8 |
| Temperature, iref | 20.001 to 20.139 uA | 19.863 to 20.036 uA | 19.936 to 20.056 uA |
| Temperature, load current | 1.0004 to 1.0049 mA | 0.9928 to 0.9987 mA | 0.9979 to 1.0015 mA |

The load current peaks at 50, 60 and 40 C at typical, slow and fast. The trim record took 59 s and the
temperature record 47 s for the three corners with `-j 2`.

### Failures met

**Sense branch dropped by OpenVAF.** The first model sensed each load's collector through a zero-volt branch
(`V(sense) <+ 0`). In an operating point with a simple npn load, the collector sat at 0.08 V instead of 1.5 V
and the base at 1.31 V, because OpenVAF had dropped the branch between the two pins. The branch is now 1 mohm in
voltage form, so its current is one of the simulator's unknowns and is held to the current tolerance.

**Algebraic servo in a transient.** A servo that set each drive directly by the collector current error solved
in an operating point, but in the bench's transient at -40 C the lna load's base ran off to -4 MV while the
sensed current crept up by 0.4% in 34 us, and with a simple npn load the transient stopped at its first step with
"timestep too small". The collector current follows the base charge, so such a servo asks the drive to move
that charge at once. The servo now integrates the error (cservo, about 60 ns at 1 mA) and is still exact at DC.
The same point then gave 1.00038 mA at every time after 11 us, which is what the equation gives.

**Operating point of the model at 125 C.** The model deck first solved each temperature with an operating point.
At typical it solved -40 and 27 C, but at 125 C the load npn13G2 units failed in gmin and source stepping. The
model deck now uses the transistor deck's transients, and the long records use a transient for each point too.

**Reset in a deck with the compiled model.** `alterparam` followed by `reset` left ngspice with "incomplete or
empty netlist" in the model deck. Only the block deck changes its supply, so only it re-reads its circuit.

## Reference spread under mismatch

Before the change below, the untrimmed reference at code 16 spread by 5.4% (one sigma) in six fast samples of
the startup testbench on the 1 ms ramp, while the trim search reaches only 16.93 to 24.81 uA untrimmed (codes 0
and 31 raise trim_error). The spread was traced to its device groups and then cut at its largest terms.

### Terms by device group

The terms come from a reduced deck, not from a project testbench. It holds bandgap, trim_dac and bias_mirror
from their schematics, with the DAC at code 16, the mirror enabled, the four channel legs into 1.5 V and iref
into 30 kohm. The supply ramps from zero in 1 us, and iref is read from 26 to 31 us. Every MOS, npn13G2 and
rppd instance outside the group under test is given `mm_ok=0`, the instance parameter with which the kit's
cards switch an instance's mismatch off, so each group is drawn alone with the seeds 1 to 16. One more set
draws every instance. The decks ran at ff and at ss, both at 27 C and 3.3 V, on the circuits of commit beb8ebc.

| Group | Instances | ff | ss |
|---|---|---|---|
| Q1 | xq1 | 1.99% | 1.98% |
| Mirror input branch | xin_src, xin_cas, xbias of bias_mirror | 1.49% | 1.52% |
| Core PMOS sources | xmpa, xmpb, xmpo | 1.26% | 1.29% |
| OTA | xmina, xminb, xmla, xmlb, xmtail | 1.01% | 1.00% |
| iref leg | xref_src, xref_cas | 0.97% | 1.00% |
| DAC input branch | xin_cas, xin_sw, xin_src of trim_dac | 0.91% | 0.93% |
| Q2 | xq2a to xq2h | 0.73% | 0.72% |
| DAC cells | base, half units, bits, xbias | 0.70% | 0.71% |
| Core resistors | R1, R2a, R2b | 0.11% | 0.11% |
| Root sum of squares | | 3.40% | 3.43% |
| Every instance drawn | | 2.84% | 2.84% |

Each figure is the standard deviation of iref over 16 samples as a share of its mean. The nominal iref is
22.218 uA at ff and 18.374 uA at ss. With 16 samples a sigma is known to about 18%, which covers the gap
between the sum and the set with every instance drawn. Q1 leads, because the kit draws the emitter area of each
npn13G2 instance once with a 10% sigma, whatever Nx is. The mirror's two 4.8 um2 sources at L = 0.6 um come
next, through their threshold and the 3 nm sigma of their length.

### Redesigned core and mirror

Q1 is now four separate npn13G2 units and Q2 32, drawn as one 6 x 6 array with Q1's units at its centre. With
four times Q1's area the least-curvature ratio of R2 to R1 moves from 7.35 to about 7.76. A sweep of R1's strip
length on the reduced deck without mismatch, at typical with R2 held at 25 strips of 16.865 um, gave these
figures for iref.

| R2 over R1 | -40 C | 27 C | 125 C | 125 C against -40 C |
|---|---|---|---|---|
| 8.36 | 20.234 uA | 20.442 uA | 20.578 uA | +1.68% |
| 8.14 | 20.057 uA | 20.214 uA | 20.275 uA | +1.08% |
| 7.94 | 19.890 uA | 19.998 uA | 19.988 uA | +0.49% |
| 7.74 | 19.730 uA | 19.791 uA | 19.715 uA | -0.08% |
| 7.35 | 19.409 uA | 19.377 uA | 19.166 uA | -1.26% |

R2a and R2b are now 33 strips each and R1 is 17 groups of four strips in parallel, all 12.66 um long (3.32 kohm),
which gives 132/17 = 7.76 and 10 uA a branch. On the same deck iref reads 19.811, 19.886 and 19.828 uA at -40,
27 and 125 C at typical (0.39% from least to greatest with 42 C included), 18.114 to 18.207 uA at ss and 21.891
to 21.981 uA at ff, all at 3.3 V.

The mirror's input source, the iref leg and the unit of each channel leg are now 16u/1.2u, 16 fingers of 1 um,
four times the earlier gate area. The DAC was left as it is. Its ratio rests on 40 input units against 79.5
cell units of the same device, so a larger input means a larger DAC throughout, and icore must charge its gate.

The groups that changed were traced again at ff with the circuits of commit 383b8ca, by the same method
(16 samples each).

| Group | Before | After |
|---|---|---|
| Q1 | 1.99% | 0.83% |
| Mirror input branch | 1.49% | 0.78% |
| iref leg | 0.97% | 0.51% |
| Start-up, second stage and clamps of the core | not traced | 0.00% |
| Every instance drawn | 2.84% | 2.93% |

Q2 and the resistors were not traced again. With Q2 taken at half its earlier term, the root sum of squares of
the groups falls from 3.40% to about 2.4%. The set with every instance drawn did not fall, which 16 samples do
not resolve (their 95% interval spans about 0.74 to 1.55 times the true sigma). The startup testbench on the
extracted core reads 1.6% over 10 samples at both process corners (below).

### Drawn core

`layout/bandgap.py` places the 36 npn13G2 units as one 6 x 6 array inside the substrate ring, Q1's four units in
its centre, with a routing channel between rows as before. The resistor row holds 134 strips of 12.66 um between
its two end dummies, R1's 17 groups spread evenly and R2a and R2b mirrored about the centre. The cell measures
187.35 x 130.57 um (24462 um2, 23565 um2 before). `signoff run signoff/bandgap.toml` at commit 383b8ca passed
with DRC clean, LVS matched, core_stability at 75.13 to 77.08 degrees over the three corners (73.31 to 74.37
before) and the planted R1 strap fault refused by LVS. The fault patches were redrawn for the new mirror and
resistor row and still apply with `patch -p1 --dry-run`.

### Untrimmed reference after the change

`signoff sim signoff/satbias.toml startup --samples 10 -j 2` at commit 6f612ea (the circuits of 383b8ca) gave
these figures for iref at code 16 over the seeds 1 to 10, with every row of the startup testbench met. The 66 runs
took 2410 CPU-seconds.

| Row | Corner and conditions | iref | Sigma | Limits |
|---|---|---|---|---|
| startup_mismatch | slow, both ramps | 17.511 to 18.685 uA | 0.314 uA (1.7%) | 16.2 to 23.8 uA |
| startup_mismatch_fast | fast, both ramps | 21.321 to 22.413 uA | 0.344 uA (1.6%) | 16.2 to 23.8 uA |
| untrimmed_reach | slow, 27 C and 3.3 V | 17.647 to 18.675 uA | 0.293 uA (1.6%) | 16.93 to 24.81 uA |
| untrimmed_reach | fast, 27 C and 3.3 V | 21.324 to 22.545 uA | 0.350 uA (1.6%) | 16.93 to 24.81 uA |

Without mismatch the reduced deck reads 18.20 uA at ss and 21.98 uA at ff under the same conditions, so the
reach ends 4.3 sigma under the slow part and 8.1 sigma over the fast part.

### Trimmed reference under mismatch

Before the change, the stretch row reference_trimmed_mismatch (19.6 to 20.4 uA after one trim at 27 C, at -40, 27
and 125 C and at 3.0 and 3.6 V, 20 samples at slow) missed 5 of its 120 points, worst 19.359 uA in sample 17 at
-40 C and 3.0 V. The first attempt to meet it is the redesign above, made for the untrimmed spread.
`signoff sim signoff/satbias.toml trimmed --corner slow --samples 20 -j 3 --out build/signoff/bandgap_trimmed_1`
at commit 383b8ca put every point inside the row: iref runs from 19.665 uA (sample 13, 125 C and 3.0 V) to
20.165 uA (sample 14, 125 C and 3.6 V), sample 17 reads 19.800 to 20.105 uA, and the nominal part reads 19.959 to
20.069 uA (19.853 to 20.136 uA before). Trim at 27 C removes any error that scales the whole current, but not one
that scales the PTAT part alone, such as Q1's area error, so the four separate Q1 units are the likely cause. No
second attempt was needed. The run took 5283 CPU-seconds for its 21 runs (252 s each on average).

### Rows rechecked

`signoff sim signoff/satbias.toml function active bandgap_loop model trim_search channel_loop ripple --samples 0
-j 2` at commit 9c07b1c met every row that it finished: the load current after the search reads 0.99697 to 1.00052 mA, the
active current 0.961 mA at typical (0.912 mA at slow and 3.6 V), the bandgap loop's phase margin 74.84 to
76.84 degrees, the channel loops' 89.61 to 90.66 degrees, the trim search's code error 0 LSB, and model_agreement
0.080%, 0.171% and 0.116% at typical, slow and fast (0.135% at most before). The wakeup, powerdown and logic_loss
rows and the startup rows without mismatch were met in the run of commit 383b8ca named under the detector's
junction below. The ripple runs took over 8 minutes each and were stopped before any finished, so supply_ripple
was not rerun on the larger mirror legs, whose gate line the ripple reaches.

### Failures met

**Trace decks stopped at the slow corner.** The first set at ss stopped with "timestep too small" at 1.16 us in
the detector's xq4, just after the supply ramp, with the HBT temperature limiter reading NaN. `trtol=1`, as in
the startup testbench, and a largest step of 100 ns let every run finish. The ff set ran before the change,
with a largest step of 200 ns.

**Mirror legs at 16 times the gate area.** With the input source, the iref leg and each channel leg unit at
32u/2.4u (16 fingers of 2 um), the wakeup testbench at slow settled in 2.197 us, against 2 us, and four channel
replicas passed Vce 1.6 V (1.603 to 1.617 V at 21.93 us) on the tree of commit 07ef872 (`signoff sim
signoff/satbias.toml wakeup --corner slow --samples 0`). The gate line then carries 22 legs of 77 um2, about
5 pF, which the DAC's 20 uA discharges together with the 2.9 pF on imaster. In a rerun of that deck with the
inner nodes saved, ready rose at 21.3 us and the mirror's gate took until 22.0 us to fall from 3.0 to 1.97 V.
At four times the earlier area the same testbench settled in 1.974 us with no warning, so the mirror stays there.

**Wake-up at slow close to its limit.** With the detector change below, the wakeup testbench at slow settles in
1.9977 us (`signoff sim signoff/satbias.toml wakeup powerdown logic_loss startup --samples 0 -j 2` at commit
383b8ca), against 1.828 us before the change, so it keeps only 2.3 ns of the row. A core-ready delay capacitor
of 11u x 11u (0.19 pF, about 0.16 us to half of vdd) in place of 14u x 14u gave 1.903 us, but the startup
testbench at slow on the 1 ms ramp then stopped with "timestep too small" at 0.40 ms, in a load npn13G2 with vdd
near 1.2 V, which is the cold self-heating trap of the loads (`signoff sim signoff/satbias.toml wakeup startup
--samples 0 -j 2` on the tree of commit 6f612ea with that capacitor). The delay therefore stays at 0.3 pF, and the
slow wake-up has to be won back elsewhere before any block adds capacitance to the mirror's lines.

### Mirror started with en

With the larger mirror legs, the follower of the supply-rejection fix and the 2 pF on icore together, the wakeup
testbench at slow settled in 2.032 us, against 2 us (`signoff sim signoff/satbias.toml wakeup --corner slow
--samples 0`, on the merge of the three changes). A rerun of its deck with the inner nodes saved showed the
loads at zero until 1.8 us after en. The core's gate line began to fall 0.4 us after en, the kick let go and
caught again once, ready rose 1.4 us after en, and the mirror's cascode line imaster then took 0.5 us to fall
from 3.0 to 1.7 V, because the DAC's 20 uA alone discharges its 2.9 pF and the mirror's gate line. The loads
followed within 0.2 us.

The mirror now takes en_h instead of ready, so its lines fall while the core settles, and the channels' clamps
on X and the follower source sink the mirror's outputs until ready rises. The same testbench then settled in
1.7545 us at slow, with a peak of 100.06%. The startup testbench at fast on the 1 us ramp, where the core
surges, gave a load peak of 100.01% and iref 21.95 uA with the change. Until ready rises the mirror draws
about 0.4 mA more from vdd, into the clamps, and in power-down it is off as before.

## Start-up detector substrate junction

Every wake-up at slow printed five "substrate juntion is forward biased" warnings (ngspice's spelling) for the
detector's xq4 just after en rose. ngspice prints it when an npn13G2's substrate node is more than 0.2 V above its
inner collector. In a rerun of the wakeup testbench at slow (tree of commit 07ef872, nodes of the detector saved),
en_hb fell from 3 V to 0 V in about 4 ns at 20 us, and the collector cg fell to -0.33 V and cgm to -0.22 V. Both
stayed under vss for about 0.5 us, until the core's current reached xmsense. Nothing else drives either node
between the edge and that moment, so the charge that the falling clamp gates couple in has nowhere to go.

In a reduced deck of the bandgap, DAC and mirror with en stepped at ss, -40 C and 3.0 V, a clamp on cg of
0.45u/0.45u instead of 1u/0.5u still left cg at -0.24 V, and removing the clamp on cg left cg at +0.31 V
(+0.20 V at tt and 27 C, +0.14 V at ff and 125 C) with no warning. The clamp on cg is therefore gone. In
power-down cg rests a diode drop above cgm, whose clamp stays and resets the detector, and cgm's own dip of
about -0.06 V is at xq4's emitter, which has no junction to the substrate. The layout drops the device too.

`grep -c juntion` finds none in the run logs of the wakeup, powerdown and logic_loss testbenches at every corner,
or of the startup testbench at every corner on both ramps (`signoff sim signoff/satbias.toml wakeup powerdown
logic_loss startup --samples 0 -j 2` at commit 383b8ca), and every row of those testbenches is met.

## Integration of the margins step

**Planted mirror-leg fault out of date.** The first `make test` of the merged tree (commit 07b88a3) ended SIGNOFF
FAIL with every row met, because the patch of fault_circuit_model no longer applied: it had been redrawn for
mirror units of 32u/2.4u, and the units were then set to 16u/1.2u. The patch was redrawn from the present
bias_mirror.sp (commit 0b9092d), and `signoff run signoff/satbias.toml --only faults` then read model_agreement
at 24.82 to 24.93% with the fault, against 1.5%.

**SOA measurement too eager.** Once the substrate warning was counted, every line that mentioned `_max`,
"substrate" or "junction" had to parse as a warning, so the supply_step testbench's own measure `ready_gap_max`
made its post step fail (`signoff sim signoff/satbias.toml supply_step --corner slow` on the merged tree). Only
lines that begin with ngspice's `Instance:` or say "has exceeded" or "forward biased" are now read as warnings,
and a test gives a log with such a measure.

**Dips and the band above 10 MHz on the merged circuits.** The deeper dips of Supply rejection over the band
(Beyond the rows) were made before the core, the mirror and its enable changed, so two of them were run again at
slow on copies of the supply_step deck of the clean-clone run of commit 0b9092d, with only the dip's level
changed. At 2.45 V core-ready held, and the loads ran from 91.71 to 105.71% and were back within 2% 0.30 us
after each edge. At 2.4 V core-ready fell and the loads went off, and after the return edge they came back
within 2% in 0.56 us (0.93 us before, because the mirror now stays enabled through the dip). That run kept the
deck's code 16. Its highest load, 104.15%, is the maximum over the whole record against the value before the
first edge, which the 3.6 V step sets, so it does not bound the return, which overshoots its own final value
(next paragraph). The ripple testbench's sweep reaches
100 MHz, and between 10 and 100 MHz its worst point read 1.32%, 1.54% and 1.13% at typical, slow and fast in the
same run (above_band_pct, judged by no row).

**Return after a dip that drops core-ready.** `signoff sim signoff/satbias.toml supply_step` at each corner on
commit ba5bbda gave the decks. In copies of them vdd stays at 3.0 V but for one dip, the code pins carry the code
given below, and the record runs on for 5.6 us after the return edge. tools/supply.py read each record. With the
dip as its only pair of edges, its highest load is against the value before the dip, which each load's value at
the end of the record matches to 0.01%, and its recovery after the return edge is against the final value.
core-ready fell in every run, and the four loads read the same in each. The first five rows are the corners; the
others sweep the slow case between and beyond them.

| Corner | Code | Dip to | Dip length, edges | Highest load | Within 2% after the return edge |
|---|---|---|---|---|---|
| slow | 24 (found) | 2.4 V | 2 us, 100 ns | 102.46% | 0.688 us |
| slow | 24 (found) | 2.2 V | 2 us, 100 ns | 102.45% | 0.711 us |
| slow | 16 | 2.4 V | 2 us, 100 ns | 101.97% | 0.562 us |
| typical | 16 (found) | 2.2 V | 2 us, 100 ns | 101.91% | 0.498 us |
| fast | 9 (found) | 2.2 V | 2 us, 100 ns | 101.86% | 0.443 us |
| slow | 24 | 2.3 V | 2 us, 100 ns | 102.48% | 0.707 us |
| slow | 24 | 2.0 V | 2 us, 100 ns | 102.75% | 0.757 us |
| slow | 24 | 2.4 V | 0.5 us, 100 ns | 102.45% | 0.687 us |
| slow | 24 | 2.4 V | 10 us, 100 ns | 102.46% | 0.688 us |
| slow | 24 | 2.4 V | 2 us, 20 ns | 102.38% | 0.666 us |
| slow | 0 | 2.4 V | 2 us, 100 ns | 101.06% | 0.617 us |
| slow | 31 | 2.4 V | 2 us, 100 ns | 102.90% | 0.717 us |

The overshoot grows with the code, as the load current does, and a little with the dip's depth, and hardly
depends on how long the dip lasts. Code 31 with a dip to 2.0 V was not run.

The overshoot was traced in the slow run at code 24 with the dip to 2.4 V, on the LNA channel. en_h stays high and
icore stays at 1.24 to 1.26 V through the dip, so the core and the mirror keep running while core-ready holds the
channels off and their clamps hold X near vss. core-ready rises 0.33 us after the return edge starts. X then
reaches 2.17 V by 0.50 us, while the cascode gate is at 1.17 V, and the replica's collector falls to 0.26 V at
0.47 us (1.47 V at rest), so the replica saturates for a moment. The load peaks at 0.62 us and settles as the
cascode gate rises: 2.20 V and 100.59% at 1.0 us, 2.29 V and 100.06% at 1.5 us. No row of the specification
judges a dip that drops core-ready.

## Sign-off CPU time of the margins step

The clean-clone `.ci/run` of commit 0b9092d, with nothing else on the machine, took 1929 s of wall time and
190.1 CPU-minutes of user time, and ended SIGNOFF PASS for both configurations. A first clean-clone run of the
same commit, which shared the machine with a `signoff run --only faults` of the work tree for its first
10 minutes, took 2001 s and 198.3 CPU-minutes and gave the same figures in every row. The first release's
sign-off took 91.9 to 94.1 CPU-minutes, and the budget is 100, because a machine with two cores must finish
CI within 2 hours. The budget is missed by a factor of about two, and the cheaper runs of the co-simulated
benches (Testbenches and co-simulation, CPU time of the sign-off, second release) did not make up for it.

The run folders of that run point at three causes, besides the rows that were added:

- The startup testbench now makes 66 runs instead of 26 (startup_mismatch_fast and untrimmed_reach), at about
  39 s each, 42.9 minutes in all.
- The logic_loss testbench took 28 s a run in the first release and now takes about 360 s. A copy of its deck at
  typical with `rusage all` after the transient took 405.7 s, with 55805 Newton iterations for 3074 time points
  (744 of them rejected) and 335 s of device loading. The same copy with the mirror enabled by ready, as before,
  took 354.6 s of user time against 356.8 s, so the mirror's enable is not the cause. What fails to converge
  after vdd_logic falls has not been traced.
- Every run of the whole macro is slower than in the first release (the trimmed run at 161 s against 117 s,
  powerdown, wakeup and active at 66 s against 28 s), with the 36 npn13G2 units of the core, its larger
  extraction and the larger mirror and follower. The loop testbenches also reach their operating point only
  through ngspice's transient fallback now (signoff notes it), at about 79 s a run against 20 s.

The sign-off is therefore to be made cheaper with the same corners, samples and rows, beginning with the
logic_loss testbench and the startup testbench's 1 ms ramps.
