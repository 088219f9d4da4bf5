* Trim comparator
.subckt trim_comparator vdd vss vdd_logic pbias search_h clk_h inp inn out

* invert search and clock
xsearch_inv_p search_b search_h vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsearch_inv_n search_b search_h vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclk_inv_p clk_b clk_h vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclk_inv_n clk_b clk_h vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* preamplifier tail, on only during the search
xtail tail_d pbias vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ pbias unit, 10 uA
xtail_sw tail_s search_b tail_d vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ switch
xcw_tail tail_s vss cparasitic c=20f

* preamplifier input pair
xpre_p pre_p inp tail_s vdd sg13_hv_pmos w=96u l=1u ng=8 as=20.4p ad=16.32p ps=123.4u pd=98.72u $ gm/ID 19 (14.5 at fast) at L 1u, 0.052 uA/um, 96 um2 for offset
xpre_n pre_n inn tail_s vdd sg13_hv_pmos w=96u l=1u ng=8 as=20.4p ad=16.32p ps=123.4u pd=98.72u $ same as xpre_p
xload_p pre_p vss vss rppd w=1u l=760u $ about 200 kohm, 1 V at 5 uA, gain gm/ID x 1 V
xload_n pre_n vss vss rppd w=1u l=760u $ same as xload_p
xcw_pre_p pre_p vss cparasitic c=15f
xcw_pre_n pre_n vss cparasitic c=15f
* Load the preamplifier outputs so the latch kick stays small at inp. The latch tail couples
* about 0.3 V of common-mode step into them through the latch input devices.
xhold_p pre_p vss cap_cmim w=24u l=24u
xhold_n pre_n vss cap_cmim w=24u l=24u

* pull down an absent vtrim
xsink_unit sink_d pbias vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ pbias unit, 10 uA
xsink_sw sink_g search_b sink_d vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xsink_diode sink_g sink_g vss vss sg13_hv_nmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u $ gm/ID 15 at L 1u, 0.25 uA/um
xsink_off sink_g search_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
xsink inn sink_g vss vss sg13_hv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 1/2000 of the diode

* StrongARM latch, PMOS input, resets low while clk_h is low
xsa_tail sa_t clk_b sa_e vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ clocked tail
xsa_en sa_e search_b vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ off outside the search
xsa_in_p sa_xp pre_n sa_t vdd sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ latch input, 16 um2
xsa_in_n sa_xn pre_p sa_t vdd sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ latch input, 16 um2
xsa_cp_p sa_op sa_on sa_xp vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ regeneration, 8 um2
xsa_cp_n sa_on sa_op sa_xn vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ regeneration, 8 um2
xsa_cn_p sa_op sa_on vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ regeneration, 8 um2 against the nmos mismatch
xsa_cn_n sa_on sa_op vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ regeneration, 8 um2 against the nmos mismatch
xsa_rst_op sa_op clk_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset
xsa_rst_on sa_on clk_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset
xsa_rst_xp sa_xp clk_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset
xsa_rst_xn sa_xn clk_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset

* Buffer the latch outputs so the SR latch state loads both sides alike.
xset_p set_b sa_op vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xset_n set_b sa_op vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_p reset_b sa_on vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_n reset_b sa_on vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold the decision, NAND latch
xq_pa q set_b vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq_pb q q_b vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq_na q set_b q_m vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq_nb q_m q_b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqb_pa q_b reset_b vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqb_pb q_b q vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqb_na q_b reset_b qb_m vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqb_nb qb_m q vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* shift down to vdd_logic
* The first stage is hv on vdd_logic because its gate swings to vdd.
xdown_p down q vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ hv, vdd-level gate
xdown_n down q vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hv, vdd-level gate
xbuf1_p down_b down vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xbuf1_n down_b down vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xbuf2_p out down_b vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbuf2_n out down_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

.ends trim_comparator
