* Cascoded bias mirror
.subckt bias_mirror vdd vss en en_b pbias imaster iref ich1 ich2 ich3 ich4

* Bias the cascode gates from the input current itself, an IR drop under the source gates.
* Both lines then move together at wake-up, so no output overshoots while a cascode bias catches up.
xbias gate imaster vss rppd w=1u l=58u $ about 15 kohm, 0.3 V across the sources

* input branch
xin_src in_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ 16 units of 1u, gm/ID 6.5 at L 1u, 1.25 uA/um, as much gate as the wake-up allows
xin_cas gate imaster in_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ gm/ID 8 at L 0.6u, 1.4 uA/um

* reference output, 1:1
xref_src ref_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ 16 units of 1.25 uA, same as in_src
xref_cas iref imaster ref_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit

* channel 1 output, 1:5
xch1_src0 ch1_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ one iref leg
xch1_src1 ch1_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ one iref leg
xch1_src2 ch1_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ one iref leg
xch1_src3 ch1_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ one iref leg
xch1_src4 ch1_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ one iref leg
xch1_cas0 ich1 imaster ch1_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit
xch1_cas1 ich1 imaster ch1_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit
xch1_cas2 ich1 imaster ch1_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit
xch1_cas3 ich1 imaster ch1_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit
xch1_cas4 ich1 imaster ch1_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit

* channel 2 output, 1:5
xch2_src0 ch2_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ one iref leg
xch2_src1 ch2_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ one iref leg
xch2_src2 ch2_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ one iref leg
xch2_src3 ch2_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ one iref leg
xch2_src4 ch2_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ one iref leg
xch2_cas0 ich2 imaster ch2_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit
xch2_cas1 ich2 imaster ch2_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit
xch2_cas2 ich2 imaster ch2_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit
xch2_cas3 ich2 imaster ch2_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit
xch2_cas4 ich2 imaster ch2_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit

* channel 3 output, 1:5
xch3_src0 ch3_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ one iref leg
xch3_src1 ch3_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ one iref leg
xch3_src2 ch3_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ one iref leg
xch3_src3 ch3_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ one iref leg
xch3_src4 ch3_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ one iref leg
xch3_cas0 ich3 imaster ch3_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit
xch3_cas1 ich3 imaster ch3_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit
xch3_cas2 ich3 imaster ch3_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit
xch3_cas3 ich3 imaster ch3_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit
xch3_cas4 ich3 imaster ch3_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit

* channel 4 output, 1:5
xch4_src0 ch4_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ one iref leg
xch4_src1 ch4_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ one iref leg
xch4_src2 ch4_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ one iref leg
xch4_src3 ch4_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ one iref leg
xch4_src4 ch4_d gate vdd vdd sg13_hv_pmos w=16u l=1.2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ one iref leg
xch4_cas0 ich4 imaster ch4_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit
xch4_cas1 ich4 imaster ch4_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit
xch4_cas2 ich4 imaster ch4_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit
xch4_cas3 ich4 imaster ch4_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit
xch4_cas4 ich4 imaster ch4_d vdd sg13_hv_pmos w=14u l=0.6u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ one unit

* hold both lines at vdd in power-down
xoff_gate gate en vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch
xoff_cascode imaster en vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch

* decouple gate line to vdd
xdecouple vdd gate cap_cmim w=5u l=5u

* Hold the cascode line to vdd, because the capacitance of the DAC and of the cascodes' drains to the low side
* would otherwise draw supply ripple through the input branch above 1 MHz.
xdecouple_cascode vdd imaster cap_cmim w=44u l=44u $ 2.9 pF

* add wire loads
* Both lines run between vdd shields, so their wire capacitance is to vdd.
xcw_gate gate vdd cparasitic c=100f
xcw_cascode imaster vdd cparasitic c=100f

.ends bias_mirror
