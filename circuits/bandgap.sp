* Banba current-mode bandgap

.subckt bandgap vdd vss en en_b ota_out pgate icore

* current sources, core branches and output copy
xmpa a pgate vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ unit, gm/ID 8 at L 2u, 0.36 uA/um
xmpb b pgate vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ unit
xmpo icore pgate vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ unit

* bipolar pair, 4 to 32
* Each unit is its own instance, because the kit draws one emitter area per instance whatever Nx is.
* Four Q1 units carry the PTAT current (3.8 uA) at a quarter of one unit's density, so VBE is 36 mV lower.
xq1_1 a a vss vss npn13G2 Nx=1
xq1_2 a a vss vss npn13G2 Nx=1
xq1_3 a a vss vss npn13G2 Nx=1
xq1_4 a a vss vss npn13G2 Nx=1
xq2_1 c c vss vss npn13G2 Nx=1
xq2_2 c c vss vss npn13G2 Nx=1
xq2_3 c c vss vss npn13G2 Nx=1
xq2_4 c c vss vss npn13G2 Nx=1
xq2_5 c c vss vss npn13G2 Nx=1
xq2_6 c c vss vss npn13G2 Nx=1
xq2_7 c c vss vss npn13G2 Nx=1
xq2_8 c c vss vss npn13G2 Nx=1
xq2_9 c c vss vss npn13G2 Nx=1
xq2_10 c c vss vss npn13G2 Nx=1
xq2_11 c c vss vss npn13G2 Nx=1
xq2_12 c c vss vss npn13G2 Nx=1
xq2_13 c c vss vss npn13G2 Nx=1
xq2_14 c c vss vss npn13G2 Nx=1
xq2_15 c c vss vss npn13G2 Nx=1
xq2_16 c c vss vss npn13G2 Nx=1
xq2_17 c c vss vss npn13G2 Nx=1
xq2_18 c c vss vss npn13G2 Nx=1
xq2_19 c c vss vss npn13G2 Nx=1
xq2_20 c c vss vss npn13G2 Nx=1
xq2_21 c c vss vss npn13G2 Nx=1
xq2_22 c c vss vss npn13G2 Nx=1
xq2_23 c c vss vss npn13G2 Nx=1
xq2_24 c c vss vss npn13G2 Nx=1
xq2_25 c c vss vss npn13G2 Nx=1
xq2_26 c c vss vss npn13G2 Nx=1
xq2_27 c c vss vss npn13G2 Nx=1
xq2_28 c c vss vss npn13G2 Nx=1
xq2_29 c c vss vss npn13G2 Nx=1
xq2_30 c c vss vss npn13G2 Nx=1
xq2_31 c c vss vss npn13G2 Nx=1
xq2_32 c c vss vss npn13G2 Nx=1

* delta-VBE and VBE resistors
* Every resistor is a chain of the same 3.32k unit strip, drawn interleaved in one row. R1 is 17 groups of
* four strips in parallel (14.1k, sets the PTAT part) and R2a and R2b are 33 strips each (110k), which gives
* 10 uA a branch at typical and 27 C. The ratio of 132 to 17 (7.76) puts iref at -40 C and at 125 C level at
* typical with the lower Q1 density and the rppd TC, contact ends included.
xr1_1 b r1_1 vss rppd w=1u l=12.66u m=4
xr1_2 r1_1 r1_2 vss rppd w=1u l=12.66u m=4
xr1_3 r1_2 r1_3 vss rppd w=1u l=12.66u m=4
xr1_4 r1_3 r1_4 vss rppd w=1u l=12.66u m=4
xr1_5 r1_4 r1_5 vss rppd w=1u l=12.66u m=4
xr1_6 r1_5 r1_6 vss rppd w=1u l=12.66u m=4
xr1_7 r1_6 r1_7 vss rppd w=1u l=12.66u m=4
xr1_8 r1_7 r1_8 vss rppd w=1u l=12.66u m=4
xr1_9 r1_8 r1_9 vss rppd w=1u l=12.66u m=4
xr1_10 r1_9 r1_10 vss rppd w=1u l=12.66u m=4
xr1_11 r1_10 r1_11 vss rppd w=1u l=12.66u m=4
xr1_12 r1_11 r1_12 vss rppd w=1u l=12.66u m=4
xr1_13 r1_12 r1_13 vss rppd w=1u l=12.66u m=4
xr1_14 r1_13 r1_14 vss rppd w=1u l=12.66u m=4
xr1_15 r1_14 r1_15 vss rppd w=1u l=12.66u m=4
xr1_16 r1_15 r1_16 vss rppd w=1u l=12.66u m=4
xr1_17 r1_16 c vss rppd w=1u l=12.66u m=4
xr2a_1 a r2a_1 vss rppd w=1u l=12.66u
xr2a_2 r2a_1 r2a_2 vss rppd w=1u l=12.66u
xr2a_3 r2a_2 r2a_3 vss rppd w=1u l=12.66u
xr2a_4 r2a_3 r2a_4 vss rppd w=1u l=12.66u
xr2a_5 r2a_4 r2a_5 vss rppd w=1u l=12.66u
xr2a_6 r2a_5 r2a_6 vss rppd w=1u l=12.66u
xr2a_7 r2a_6 r2a_7 vss rppd w=1u l=12.66u
xr2a_8 r2a_7 r2a_8 vss rppd w=1u l=12.66u
xr2a_9 r2a_8 r2a_9 vss rppd w=1u l=12.66u
xr2a_10 r2a_9 r2a_10 vss rppd w=1u l=12.66u
xr2a_11 r2a_10 r2a_11 vss rppd w=1u l=12.66u
xr2a_12 r2a_11 r2a_12 vss rppd w=1u l=12.66u
xr2a_13 r2a_12 r2a_13 vss rppd w=1u l=12.66u
xr2a_14 r2a_13 r2a_14 vss rppd w=1u l=12.66u
xr2a_15 r2a_14 r2a_15 vss rppd w=1u l=12.66u
xr2a_16 r2a_15 r2a_16 vss rppd w=1u l=12.66u
xr2a_17 r2a_16 r2a_17 vss rppd w=1u l=12.66u
xr2a_18 r2a_17 r2a_18 vss rppd w=1u l=12.66u
xr2a_19 r2a_18 r2a_19 vss rppd w=1u l=12.66u
xr2a_20 r2a_19 r2a_20 vss rppd w=1u l=12.66u
xr2a_21 r2a_20 r2a_21 vss rppd w=1u l=12.66u
xr2a_22 r2a_21 r2a_22 vss rppd w=1u l=12.66u
xr2a_23 r2a_22 r2a_23 vss rppd w=1u l=12.66u
xr2a_24 r2a_23 r2a_24 vss rppd w=1u l=12.66u
xr2a_25 r2a_24 r2a_25 vss rppd w=1u l=12.66u
xr2a_26 r2a_25 r2a_26 vss rppd w=1u l=12.66u
xr2a_27 r2a_26 r2a_27 vss rppd w=1u l=12.66u
xr2a_28 r2a_27 r2a_28 vss rppd w=1u l=12.66u
xr2a_29 r2a_28 r2a_29 vss rppd w=1u l=12.66u
xr2a_30 r2a_29 r2a_30 vss rppd w=1u l=12.66u
xr2a_31 r2a_30 r2a_31 vss rppd w=1u l=12.66u
xr2a_32 r2a_31 r2a_32 vss rppd w=1u l=12.66u
xr2a_33 r2a_32 vss vss rppd w=1u l=12.66u
xr2b_1 b r2b_1 vss rppd w=1u l=12.66u
xr2b_2 r2b_1 r2b_2 vss rppd w=1u l=12.66u
xr2b_3 r2b_2 r2b_3 vss rppd w=1u l=12.66u
xr2b_4 r2b_3 r2b_4 vss rppd w=1u l=12.66u
xr2b_5 r2b_4 r2b_5 vss rppd w=1u l=12.66u
xr2b_6 r2b_5 r2b_6 vss rppd w=1u l=12.66u
xr2b_7 r2b_6 r2b_7 vss rppd w=1u l=12.66u
xr2b_8 r2b_7 r2b_8 vss rppd w=1u l=12.66u
xr2b_9 r2b_8 r2b_9 vss rppd w=1u l=12.66u
xr2b_10 r2b_9 r2b_10 vss rppd w=1u l=12.66u
xr2b_11 r2b_10 r2b_11 vss rppd w=1u l=12.66u
xr2b_12 r2b_11 r2b_12 vss rppd w=1u l=12.66u
xr2b_13 r2b_12 r2b_13 vss rppd w=1u l=12.66u
xr2b_14 r2b_13 r2b_14 vss rppd w=1u l=12.66u
xr2b_15 r2b_14 r2b_15 vss rppd w=1u l=12.66u
xr2b_16 r2b_15 r2b_16 vss rppd w=1u l=12.66u
xr2b_17 r2b_16 r2b_17 vss rppd w=1u l=12.66u
xr2b_18 r2b_17 r2b_18 vss rppd w=1u l=12.66u
xr2b_19 r2b_18 r2b_19 vss rppd w=1u l=12.66u
xr2b_20 r2b_19 r2b_20 vss rppd w=1u l=12.66u
xr2b_21 r2b_20 r2b_21 vss rppd w=1u l=12.66u
xr2b_22 r2b_21 r2b_22 vss rppd w=1u l=12.66u
xr2b_23 r2b_22 r2b_23 vss rppd w=1u l=12.66u
xr2b_24 r2b_23 r2b_24 vss rppd w=1u l=12.66u
xr2b_25 r2b_24 r2b_25 vss rppd w=1u l=12.66u
xr2b_26 r2b_25 r2b_26 vss rppd w=1u l=12.66u
xr2b_27 r2b_26 r2b_27 vss rppd w=1u l=12.66u
xr2b_28 r2b_27 r2b_28 vss rppd w=1u l=12.66u
xr2b_29 r2b_28 r2b_29 vss rppd w=1u l=12.66u
xr2b_30 r2b_29 r2b_30 vss rppd w=1u l=12.66u
xr2b_31 r2b_30 r2b_31 vss rppd w=1u l=12.66u
xr2b_32 r2b_31 r2b_32 vss rppd w=1u l=12.66u
xr2b_33 r2b_32 vss vss rppd w=1u l=12.66u

* amplifier tail and input pair
xmtail tail pgate vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ unit, 10 uA
xmina d1 a tail tail sg13_hv_pmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ gm/ID 14 at L 2u, 0.08 uA/um, slews less per unit of bandwidth
xminb o1 b tail tail sg13_hv_pmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u

* first-stage mirror load
xmla d1 d1 vss vss sg13_hv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ gm/ID 7.9 at L 4u, 0.62 uA/um
xmlb o1 d1 vss vss sg13_hv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* second stage into diodes on the gate line
* The driver's current returns through PMOS diodes on pgate, so the gate line follows vdd at every frequency
* and the loop is compensated on o1 against vss, where the driver's gate is referred.
xmdrv ota_out o1 vss vss sg13_hv_nmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ four mirror devices, 20 uA at the mirror's 0.62 uA/um, gm/ID 7.7 at L 4u
xmdio pgate pgate vdd vdd sg13_hv_pmos w=28u l=2u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u $ two units, gm/ID 8.1 at L 2u, 160 uS

* compensation
xrz o1 z vss rppd w=1u l=46u $ 12k, zero below the gate line's pole
xcc z vss cap_cmim w=44u l=44u $ 2.9 pF

* start-up release
* The sense current reaches the release comparator only through a VBE and VGS
* stack, so on a slow ramp the kick holds until the supply can carry the core.
xmsense cg pgate vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ unit copy of the core current
xq4 cg cg cgm vss npn13G2 Nx=1
xmstack cgm cgm vss vss sg13_hv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ gm/ID 4 at L 2u, 5 uA/um
xmdetsink det cgm vss vss sg13_hv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmdet det det vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ unit
xmdetcopy sg det vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ unit, lets the kick go at about 65% of the final current at ss and -40 C
xmsink sg en vss vss sg13_hv_nmos w=0.45u l=23u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 5.8 uA at ss and -40 C

* start-up kick into branch A and the amplifier tail
xmkicka a sg vdd vdd sg13_hv_pmos w=0.45u l=20u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ about 2 uA, sets the sign of the error
xmkickt tail sg vdd vdd sg13_hv_pmos w=0.45u l=5u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ about 8 uA, lifts the tail so the driver beats its load

* surge clamp
* A fast supply ramp outruns the amplifier, so a half-unit sense lifts the gate
* line through a follower once the core current passes twice its final value.
xmsurge surge pgate vdd vdd sg13_hv_pmos w=7u l=2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u $ half unit
xmsurgesink surge en vss vss sg13_hv_nmos w=0.7u l=20u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ 10 uA at ss and -40 C
xmclamp vdd surge pgate vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down clamps
* The detector's collector cg has no clamp of its own and rests a diode drop above the clamped cgm. A clamp on cg
* left it 0.26 V under vss once en rose, which forward-biased the substrate junction of xq4.
xmoffp pgate en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffs sg en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffdet det en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffcgm cgm en_b vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffd d1 en_b vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffo o1 en_b vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bandgap
