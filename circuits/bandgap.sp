* Banba current-mode bandgap

.subckt bandgap vdd vss en en_b ota_out pgate icore

* current sources, core branches and output copy
xmpa a pgate vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ unit, gm/ID 8 at L 2u, 0.36 uA/um
xmpb b pgate vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ unit
xmpo icore pgate vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ unit

* bipolar pair, 1 to 8
xq1 a a vss vss npn13G2 Nx=1
xq2a c c vss vss npn13G2 Nx=1
xq2b c c vss vss npn13G2 Nx=1
xq2c c c vss vss npn13G2 Nx=1
xq2d c c vss vss npn13G2 Nx=1
xq2e c c vss vss npn13G2 Nx=1
xq2f c c vss vss npn13G2 Nx=1
xq2g c c vss vss npn13G2 Nx=1
xq2h c c vss vss npn13G2 Nx=1

* delta-VBE and VBE resistors
xr1 b c vss rppd w=1u l=58u $ 15.2k, sets the PTAT part
xr2a a vss vss rppd w=1u l=428u $ 111k, ratio to R1 set for least curvature with the rppd TC
xr2b b vss vss rppd w=1u l=428u

* amplifier tail and input pair
xmtail tail pgate vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ unit, 10 uA
xmina d1 a tail tail sg13_hv_pmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ gm/ID 14 at L 2u, 0.08 uA/um, slews less per unit of bandwidth
xminb o1 b tail tail sg13_hv_pmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u

* first-stage mirror load
xmla d1 d1 vss vss sg13_hv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ gm/ID 7.9 at L 4u, 0.62 uA/um
xmlb o1 d1 vss vss sg13_hv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* second stage and its load bias
* Bias the load from a gate-driven sink, not from the mirror, because a copy of d1
* feeds the input signal past the Miller capacitor and lags at wake-up when filtered.
xmdrv ota_out o1 vss vss sg13_hv_nmos w=40u l=4u ng=8 as=9.10p ad=7.60p ps=53.64u pd=43.04u $ five mirror devices, so it beats the load from the zero state, gm/ID 10 at L 4u, 0.36 uA/um
xmbias pb2 en vss vss sg13_hv_nmos w=0.45u l=20u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 6.6 to 7.1 uA at the three corners
xmpdio pb2 pb2 vdd vdd sg13_hv_pmos w=7u l=2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u $ half unit, so the load carries about 14 uA
xmload ota_out pb2 vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ unit

* Miller compensation
xrz o1 z vss rppd w=1u l=46u $ 12k, zero near the output pole
xcc z ota_out cap_cmim w=44u l=44u $ 2.9 pF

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
xmoffp pgate en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffb pb2 en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffs sg en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffdet det en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffcg cg en_b vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffcgm cgm en_b vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffd d1 en_b vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffo o1 en_b vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xcw_pgate pgate vss cparasitic c=20f
xcw_out ota_out vss cparasitic c=10f
xcw_a a vss cparasitic c=8f
xcw_b b vss cparasitic c=8f
xcw_c c vss cparasitic c=5f
xcw_o1 o1 vss cparasitic c=5f
xcw_tail tail vss cparasitic c=5f

.ends bandgap
