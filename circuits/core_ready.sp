* Core-ready gate
.subckt core_ready vdd vss en en_b pgate ready ready_b

* sense the supply while enabled
* The comparison current is vdd less one VGS over 185 kohm of rppd, so it beats a unit copy of the
* core current above about 2.8 V at ss -40 C and 2.45 V at ff 125 C, and loses while the core surges.
xsupply_sw supply_top en_b vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch
xsupply_r supply_top sense vss rppd w=0.5u l=44u b=7 $ 185 kohm, rppd as R1 so it tracks the core
xsense_diode sense sense vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ gm/ID 8 at L 2u, 1.25 uA/um, 0.82 V at typical
xsense_copy hold sense vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1:1 copy

* compare with the core current
xcore_copy hold pgate vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ unit copy, gm/ID 6 at L 2u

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
xcw_fault hold vss cparasitic c=10f
xcw_delay delay vss cparasitic c=10f
xcw_ready ready vss cparasitic c=50f
xcw_ready_b ready_b vss cparasitic c=50f

.ends core_ready
