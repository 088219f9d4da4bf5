* satbias analog top level

* Loops open at two port pairs, and the core-ready gate at a third, for the stability benches
.subckt satbias_open vdd vdd_logic vss en iref vtrim base_lna base_mixer base_lo base_pa
+ code4 code3 code2 code1 code0 search cmp_clk cmp_out
+ ota_out pgate x_lna xg_lna x_mixer xg_mixer x_lo xg_lo x_pa xg_pa
+ en_h en_hb ready ready_b on on_b

* Logic outputs through kit buffers
xbuf_code4 code4_b code4 vdd_logic vss sg13g2_buf_1
xbuf_code3 code3_b code3 vdd_logic vss sg13g2_buf_1
xbuf_code2 code2_b code2 vdd_logic vss sg13g2_buf_1
xbuf_code1 code1_b code1 vdd_logic vss sg13g2_buf_1
xbuf_code0 code0_b code0 vdd_logic vss sg13g2_buf_1
xbuf_search search_b search vdd_logic vss sg13g2_buf_1
xbuf_clk cmp_clk_b cmp_clk vdd_logic vss sg13g2_buf_1

* Level shifters to vdd
xshift_en en en_h en_hb vdd vdd_logic vss level_shifter
xshift_clk cmp_clk_b clk_h clk_hb vdd vdd_logic vss level_shifter
xshift_search search_b search_h search_hb vdd vdd_logic vss level_shifter

* Reference, core-ready gate and trim
xbandgap vdd vss en_h en_hb ota_out pgate icore bandgap
xdac vdd vss vdd_logic icore imaster code4_b code3_b code2_b code1_b code0_b search_b trim_dac
xready vdd vss en_h en_hb pgate ready ready_b core_ready
* Start the mirror with en rather than core-ready, so its gate and cascode lines settle while the core does.
* Until ready, the channels' power-down clamps sink its outputs and hold every base at vss.
xmirror vdd vss en_h en_hb pgate imaster iref x_lna x_mixer x_lo x_pa bias_mirror
xcomparator vdd vss vdd_logic pgate search_h clk_h iref vtrim cmp_out trim_comparator

* Output channels
xlna vdd vss on on_b pgate x_lna xg_lna base_lna bias_channel
xmixer vdd vss on on_b pgate x_mixer xg_mixer base_mixer bias_channel
xlo vdd vss on on_b pgate x_lo xg_lo base_lo bias_channel
xpa vdd vss on on_b pgate x_pa xg_pa base_pa bias_channel

* Decouple the gate line to vdd beside the bandgap
xcgate vdd pgate cap_cmim w=26u l=26u $ 1 pF, about 8 degrees of loop margin

* Filter the core current into the DAC to vss. Near the bandgap loop's crossover (2 to 4 MHz) the gate line
* follows vdd only loosely, and the copy's ripple would pass through the DAC and the mirror to every load. The
* capacitor charges before core-ready rises, so it adds 0.06 us to the wake-up at slow; 3 pF added 0.23 us.
xcicore icore vss cap_cmim w=37u l=37u $ 2 pF

* Top-level wire loads
* imaster runs between vdd shields, like the mirror's own lines.
xcw_pgate pgate vss cparasitic c=60f
xcw_iref iref vss cparasitic c=40f
xcw_imaster imaster vdd cparasitic c=20f
.ends satbias_open

* Closed loops
.subckt satbias_analog vdd vdd_logic vss en iref vtrim base_lna base_mixer base_lo base_pa
+ code4 code3 code2 code1 code0 search cmp_clk cmp_out
xopen vdd vdd_logic vss en iref vtrim base_lna base_mixer base_lo base_pa
+ code4 code3 code2 code1 code0 search cmp_clk cmp_out
+ pgate pgate x_lna x_lna x_mixer x_mixer x_lo x_lo x_pa x_pa
+ en_h en_hb ready ready_b ready ready_b satbias_open
.ends satbias_analog
