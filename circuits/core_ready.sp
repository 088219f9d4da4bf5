* Core-ready gate
.subckt core_ready vdd vss en en_b pgate ready ready_b

* divide the supply while enabled
* The tap is 0.357 of vdd, and 0.377 once ready, so ready rises at about 2.5 to 2.6 V and falls 5% lower.
xdivider_sw divider_top en_b vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch
xdivider_hyst divider_top divider_mid vss rppd w=0.5u l=40u $ 21 kohm
xhyst_sw divider_mid ready_b divider_top vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shorts the hysteresis strip once ready
xdivider_top divider_mid tap vss rppd w=0.5u l=45u b=9 $ 236 kohm
xdivider_bottom tap vss vss rppd w=0.5u l=45.5u b=5 $ 143 kohm

* reference from the core current
* A unit copy of the core current through rppd gives the bandgap voltage scaled by R over R2, so the
* threshold holds over process, and a core that surges above its final current also holds ready low.
* R is sized for a release more than 4 sigma under 3.0 V at ss and 125 C, because the release follows the
* untrimmed core current. It spreads by 2.9% (one sigma) there under mismatch and rises 4% from -40 to 125 C
* with the rppd TC.
xref_src reference pgate vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ unit copy, gm/ID 6 at L 2u
xref_r reference vss vss rppd w=0.5u l=43.2u b=3 $ 89 kohm, 0.89 V at 10 uA

* compare
xtail tail pgate vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ unit, 10 uA
xin_tap hold tap tail vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ gm/ID 11 at L 1u, 0.6 uA/um
xin_ref mirror reference tail vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ same as in_tap
xload_diode mirror mirror vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm/ID 8 at L 2u, 1.25 uA/um
xload_copy hold mirror vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as load_diode

* delay the release, clear at once on a hold or in power-down
xdelay_src delay pgate vdd vdd sg13_hv_pmos w=2.8u l=2u as=0.952p ad=0.952p ps=6.28u pd=6.28u $ a fifth of a unit, 2 uA
xclear_hold delay hold vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ beats the 2 uA source
xclear_off delay en_b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdelay_cap delay vss cap_cmim w=14u l=14u $ 0.3 pF, 0.25 us to half of vdd

* buffer the outputs
xbuf_p ready_b delay vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf_n ready_b delay vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout_p ready ready_b vdd vdd sg13_hv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ drives the enable fan-out
xout_n ready ready_b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the enable fan-out

* add wire loads
xcw_tap tap vss cparasitic c=10f
xcw_reference reference vss cparasitic c=10f
xcw_hold hold vss cparasitic c=10f
xcw_delay delay vss cparasitic c=10f
xcw_ready ready vss cparasitic c=50f
xcw_ready_b ready_b vss cparasitic c=50f

.ends core_ready
