* Level shifter to vdd
.subckt level_shifter in out out_b vdd vdd_logic vss

* invert input on vdd_logic
xinv_p in_b in vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ min length, logic edge
xinv_n in_b in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ min length, logic edge

* pull latch nodes down
xset node_x in vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ beats the latch PMOS at 1.08 V gate drive, ss -40 C
xreset node_y in_b vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ same as set

* cross-coupled latch
xlatch_px node_x node_y vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak and long, wider than latch_py for the power-up preset
xlatch_py node_y node_x vdd vdd sg13_hv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak, long
xlatch_nx node_x node_y vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds node_x low with no input drive
xlatch_ny node_y node_x vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ wider than latch_nx for the power-up preset

* Preset node_x high and node_y low while vdd ramps, so out starts low with vdd_logic absent.
xpreset_x vdd node_x cap_cmim w=4u l=4u
xpreset_y node_y vss cap_cmim w=4u l=4u

* Force power-down when vdd_logic is lost, because both inputs then fall and the latch would hold.
* The pull-up runs only while the output is high, so power-down draws nothing.
xlost_p lost out_b vdd vdd sg13_hv_pmos w=0.45u l=40u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ about 0.8 uA, 8.7 uA/um at L 8u and ss -40 C scaled to L 40u
xlost_n lost vdd_logic vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 17 uA at 1.08 V gate drive, ss -40 C, holds lost low
xlost_force node_y lost vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ beats latch_py like reset

* buffer outputs
xout_p out node_x vdd vdd sg13_hv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ drives the enable fan-out
xout_n out node_x vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the enable fan-out
xoutb_p out_b node_y vdd vdd sg13_hv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ same as out
xoutb_n out_b node_y vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as out

.ends level_shifter
