* Base bias output channel

.subckt bias_channel vdd vss en en_b pbias x xg base

* sense the load through its replica
xqrep coll rbase vss vss npn13G2 Nx=1

* match the base drops
* The 200 ohm output is ten copies of the 2 kohm unit, so the load's base drop at ten times the replica current
* equals the replica's own.
xrbase source rbase vss rppd w=1u l=7.5u                  ; 2 kohm unit
xrout0 source base vss rppd w=1u l=7.5u
xrout1 source base vss rppd w=1u l=7.5u
xrout2 source base vss rppd w=1u l=7.5u
xrout3 source base vss rppd w=1u l=7.5u
xrout4 source base vss rppd w=1u l=7.5u
xrout5 source base vss rppd w=1u l=7.5u
xrout6 source base vss rppd w=1u l=7.5u
xrout7 source base vss rppd w=1u l=7.5u
xrout8 source base vss rppd w=1u l=7.5u
xrout9 source base vss rppd w=1u l=7.5u

* hold the replica collector
* The cascode and its bias diode sit in isolated p-wells with the body on the source, which keeps the body
* effect (0.3 V at the slow corner) out of the gate bias and its room under vdd.
xmcas x cgate coll coll sg13_hv_nmos w=60u l=0.6u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u  ; gm/ID 12.5 at L 0.6u, 1.7 uA/um
xisocas coll well vss isolbox w=12u l=14u

* Feed the cascode's isolation well through an RC from vdd, because the well's junction to coll would otherwise
* carry supply ripple into the replica collector above 1 MHz. The well draws leakage only (60 uV drop at fast).
xrwell vdd well vss rppd w=0.5u l=38u b=9                  ; 198 kohm
xcwell well vss cap_cmim w=26u l=26u                       ; 1 pF, 0.8 MHz with the resistor

* bias the cascode gate
xpcas cgate pbias vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u  ; unit, gm/ID 6 at L 2u, 0.71 uA/um
xmcbias cgate cgate ctop ctop sg13_hv_nmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; one cascode finger
xisobias ctop vdd vss isolbox w=10u l=6u
xrbias ctop vss vss rppd w=0.5u l=36.25u b=7              ; 150 kohm, 1.5 V at 10 uA

* Hold the cascode gate against X at wake-up, because a gate that is up before X lets the replica collector
* follow X above 1.6 V while the replica is still off. X arrives 0.3 to 0.4 us after ready.
xccg cgate vss cap_cmim w=26u l=26u                       ; 1 pF, keeps the gate under 2 V for 0.3 us

* drive the bases
* The long channel keeps vdd at the drain off the base. gm/gds is 820 at L 8u against 215 at L 2u, and the
* channel loop has a gain of only about 10 at 10 MHz to correct what gets through.
xmfol vdd xg source vss sg13_hv_nmos w=72u l=8u ng=2 as=24.48p ad=13.68p ps=145.36u pd=72.76u  ; gm/ID 4.5 at L 8u, 1.2 uA/um

* Sink the follower's bias through rppd, not a copy of pbias, because a current source on pbias carries the gate
* line's ripple into the follower faster than the loop can follow.
xrsink source vss vss rppd w=1u l=34u                      ; 8.8 kohm, 84 to 90 uA at the three corners

* compensate the loop
* xcc carries the loop past the follower and its base load. xcx keeps x slower than the cascode gate at wake-up,
* because a replica saturated under a late cascode gate drives the base far above its final value.
xcc rbase xg cap_cmim w=45u l=45u                         ; 3 pF, bottom plate on xg
xcx x vss cap_cmim w=52u l=52u                            ; 4 pF

* clamp in power-down
xmdx x en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmds source en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdc cgate en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* add wire loads
xcw_x x vss cparasitic c=30f
xcw_source source vss cparasitic c=20f
xcw_rbase rbase vss cparasitic c=10f
xcw_coll coll vss cparasitic c=10f
xcw_cgate cgate vss cparasitic c=20f

.ends bias_channel
