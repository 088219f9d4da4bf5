Design review
=============

The plan was reviewed before any circuit was designed, and a second reading of the plan against the
specification added four cases. Each finding below is a failing case that the plan had, the fix that is now
in the design, and the row or run that covers it. Rows are those of the sign-off configuration
(``signoff/satbias.toml`` and the specification's limits that it includes).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Wake-up at the slow corner. A channel loop built to the 50 degree floor overshoots 13 to 24% in load
       current, because at -40 C 5% of collector current is 1 mV of base voltage.
     - blocker
     - Both loops are designed for 65 degrees or more, the follower sink is 80 uA, and the start-up kick goes
       into the core and the amplifier tail, not into the mirror.
     - wakeup_settling and wakeup_overshoot at every corner; bandgap_stability and channel_stability
   * - 2
     - Trim at 27 C. The latch's input devices kick the 30 kohm and 5 pF iref node by 5 to 22 mV, so the
       search ends one to three codes low.
     - blocker
     - An hv PMOS preamplifier with a gain of 5 or more sits ahead of the StrongARM latch. vtrim is driven
       through 1 kohm and 5 pF in every testbench, and the trimmed bench takes its code from the co-simulated
       search.
     - trim_search at every corner; function; load_trimmed; comparator_kickback at every corner
   * - 3
     - Channel at ff and 125 C. With the follower in a shared p-well, node X falls under the 1.62 V that the
       cascode needs, and the replica collector leaves 1.5 V.
     - major
     - Follower bulk on vss, sized for a VGS of 1.05 V or more at ff and 125 C with 80 uA. Cascode in an
       isolated p-well with its bulk on its source. The 1.5 V comes from a copy of the bandgap current through
       rppd, so it tracks R1 over process.
     - load_trimmed at its 125 C points; the trimmed bench prints each replica's collector voltage
   * - 4
     - DAC at ff and 125 C. The off cells' lv switches leak 1.5 to 5% of the trimmed current.
     - blocker
     - An off cell also pulls its hv source's gate to vss through an lv transmission gate on vdd_logic.
     - load_trimmed at the fast corner's 125 C points (reference_trimmed once the bandgap is drawn)
   * - 5
     - Bandgap loop bench. Driving the gate line from a source leaves the amplifier's output unloaded, so a
       42 degree loop can read 55.
     - major
     - A Tian probe is placed between the two joined ports of the loop (OTA output and gate line; node X and
       follower gate), so both sides keep their loads.
     - bandgap_stability and channel_stability at every corner
   * - 6
     - Start-up at ss and -40 C. A start-up that lets go before each branch carries 42% of its final current
       can leave a part in the zero state.
     - major
     - The start-up kick goes into branch A and the OTA tail and lets go completely at every corner (under
       10 pA). Its release detector is a copy of the core current into a VBE and VGS stack, so on a slow ramp
       the kick holds until the supply can carry the core, and each branch carries at least 60% of its final
       current when the kick falls to a tenth of its peak at ss and -40 C.
     - startup at every corner and ramp; startup_release; startup_mismatch; startup_hold (at least 60% at
       the slow corner on the 1 us and 1 ms ramps)
   * - 7
     - Wafer test with a bad contact. iref open gives code 0, iref shorted gives code 31, an absent vtrim
       gives an arbitrary code, and trim_done rises normally.
     - major
     - trim_error output (search ended at 0 or 31, or every decision was the same) and a weak pull-down on
       vtrim.
     - iref_open_error (the function bench with iref open); the logic testbench cases come with that bench
   * - 8
     - Half-LSB rounding. Only code[4:0] reached the DAC, so the search truncated, up to -1.25%.
     - minor
     - A ``search`` output turns the DAC's half-unit cell off during the search.
     - trim_search
   * - 9
     - CI time. The first bench plan made 254 to 276 ngspice runs.
     - major
     - One search per trimmed run with its six points as DC sweeps inside it, a stepped-transient code sweep,
       the comparator offset by a threshold search of single strobes, and the start-up step scaled with the ramp.
     - the wall time of .ci/run in the README
   * - 10
     - A stored code can't be written in the field if trim_clk is stopped, and the register's reset value was
       undefined.
     - major
     - code_load is sampled on trim_clk, and the port table says so: hold code_load high and code_in steady
       for at least three rising edges of trim_clk. The register resets to code 16, so a part that never
       receives its code runs at its untrimmed current.
     - logic_failures and logic_cases: the logic testbench checks the reset code, code_load of several codes,
       a stopped trim_clk keeping the register and code_load ending a search
   * - 11
     - The tester's half-LSB check of iref rejects about a quarter of good parts, because a comparator offset
       shifts the rounding window.
     - major
     - The datasheet's wafer-test procedure loads the found code and its two neighbours with code_load,
       measures iref at each and records the nearest. A part is rejected only if that code misses the
       reference limit.
     - the datasheet's trim procedure; the logic testbench runs every search against the model's iref with a
       drawn comparator offset (2.5 mV sigma) and checks that it ends within one LSB of the model's best code,
       while the tester's neighbour check itself is not simulated
   * - 12
     - No bench checked that power-down pulls the bases low. A missing clamp leaves a base at 0.3 to 0.5 V
       while every row passes.
     - major
     - The powerdown bench starts enabled, lowers en, and prints every base voltage and load current.
     - powerdown_bases (under 50 mV) and powerdown_loads (under 1 uA) at every corner
   * - 13
     - The trimmed reference row could pass on a schematic bandgap, although it binds the extracted layout.
     - major
     - The trimmed bench prints iref_ua only when the bandgap netlist is extracted. On the schematic it prints
       iref_schematic_ua and says so, so reference_trimmed stays unmet until the layout exists.
     - reference_trimmed

Review of the first cut
-----------------------

The first cut was read again as netlists and benches, three cases were simulated on copies of the benches, and
a clean-clone run of CI was timed. Each row below is a failing case found that way, with the fix that is now in
the design and the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Power-up with en high. On a 1 us ramp at the fast corner the mirror and channels run before the core has
       settled, and every load reaches 2.5 mA (about 225%) for half a microsecond.
     - blocker
     - A core-ready gate (``circuits/core_ready.sp``) holds the mirror and the channels off until a supply
       divider beats a copy of the core current through rppd, which happens above about 2.5 to 2.6 V and only
       once the core has left its surge. Its 5% hysteresis stops it from chattering near the threshold, and it
       drops again when vdd sags.
     - startup_overshoot (at most 105%) at every corner on the 1 us and 1 ms ramps
   * - 15
     - Loss of vdd_logic with vdd up. The level shifter's latch keeps en_h high, the macro keeps drawing about
       0.5 mA, and the DAC's transmission gates inject about 10 uA into the vdd_logic well.
     - major
     - Each level shifter pulls its latch to power-down through an hv NMOS when an hv NMOS gated by vdd_logic
       stops holding a small pull-up low. The pull-up runs only while the output is high. With the macro down,
       icore and the DAC's gate line fall to 0 V, so no junction in the vdd_logic well conducts.
     - logic_loss_bases, logic_loss_current and logic_loss_pin at every corner; the datasheet keeps en low
       until the stored code is written back
   * - 16
     - Start-up detector outside its safe area. Two npn13G2 units sat at Vce 2.57 V when enabled and at vdd in
       power-down, with a nearly open base.
     - major
     - The release detector is now a unit copy of the core current into a stack of one diode-connected
       npn13G2 over an NMOS diode, so no npn13G2 of the bandgap sees more than a VBE.
     - startup_soa, powerdown_soa, wakeup_soa and logic_loss_soa (zero warnings with ``.option warn=1``) at
       every corner
   * - 17
     - Load current under mismatch. The kit draws each npn13G2 instance's area with a 10% sigma, so the
       one-unit replica gives about 10% sigma of load current.
     - major (product)
     - None inside the specification, which prescribes the one-unit replica. The datasheet gives the spread
       and its cause. The second release adds a 6-bit bias code for each output, set at wafer test, to
       correct it.
     - the trimmed bench's 20 samples at the slow corner, printed in the datasheet
   * - 18
     - CI time. The first cut's sign-off used about 6 CPU-hours, mostly in the comparator offset and trimmed
       benches.
     - major
     - The offset bench finds the threshold with single strobes (10 times cheaper), the trimmed bench's points
       share one deck per temperature and power up with en high, the tester clock runs only during the search, and the start-up and ripple benches take larger steps, with
       the same corners, samples and rows.
     - the CPU and wall time of ``.ci/run`` in the README, with a table for each bench
   * - 19
     - Supply ripple. 50 mV of ripple on vdd at 1 MHz moved every load current by about 22% peak to peak,
       because the OTA's Miller capacitor ties its output to the NMOS side, so the gate line does not follow
       vdd.
     - major
     - The OTA's second stage drives two PMOS diodes on the gate line, with its compensation to vss, so the
       gate line follows vdd at every frequency. The mirror's cascode line has 2.9 pF to vdd, the channel's
       follower sink is an rppd strip instead of a copy of the gate line, and the gate line has 1 pF to vdd.
       Two earlier vdd-referred OTAs and the third attempt are in the design notes.
     - supply_ripple (at most 2% peak to peak) at 10 kHz, 1 MHz and 10 MHz at every corner

Review of the built specification
---------------------------------

The first release, with every row of the specification met and the bandgap core drawn, was read again as
netlists and benches, with cases simulated on copies of the benches and the extracted core, and a clean-clone
run of CI alongside. Each row below is a failing case found that way, with the fix that is now in the design
and the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Supply ripple between the judged frequencies. At slow, 100 mV peak to peak on vdd moved the loads by
       1.82% at 4 MHz, at the bandgap loop's crossover, while the ripple bench judged only 10 kHz, 1 MHz and
       10 MHz and reported 1.28%.
     - major
     - The ripple bench sweeps vdd from 10 kHz to 100 MHz in a small-signal run and confirms the worst point
       with a transient. The channel's follower is a long-channel device with four times the output
       resistance, the cascode's isolation well is fed from vdd through an RC, and the DAC input has 2 pF to
       vss.
     - supply_ripple (the sweep's worst point from 10 kHz to 10 MHz) and supply_ripple_transient at every
       corner; supply_ripple_mismatch over 10 samples at the slow corner
   * - 21
     - Untrimmed reference at the fast corner under mismatch. Six samples gave 21.31 to 24.36 uA, one outside
       the start-up window, and a part above about 24.8 uA ends its search at code 0 with trim_error.
     - major (yield)
     - The spread was traced one device group at a time. Q1 is four separate npn13G2 units and Q2 is 32, in
       one common-centroid array, and the mirror's input, iref leg and channel-leg units have four times the
       gate area. Sixteen times the area broke the wake-up time at slow.
     - startup_mismatch_fast (10 samples at the fast corner, both ramps); untrimmed_reach (10 samples at the
       slow and fast corners, 27 C and 3.3 V, inside 16.93 to 24.81 uA); reference_trimmed_mismatch
   * - 22
     - Supply steps with en high. A step of vdd from 3.0 to 3.6 V and back moved every load to 107.3% and
       92.7% at slow, and the return from a dip to 2.6 V peaked at 105.2%. The README called the return from
       any dip a ramp, although core-ready stays high above about 2.4 V.
     - minor (product)
     - The same circuit changes as row 20. The README and datasheet say where core-ready falls and what the
       loads do on a shallower dip.
     - supply_step_high, supply_step_low, supply_step_settling, supply_step_ready and supply_step_soa at
       every corner
   * - 23
     - Substrate junction at every enable. The start-up detector's collector node was clamped to vss in
       power-down and floated below vss after en rose, so its npn13G2 printed five substrate warnings at
       each wake-up at slow, and at every corner in the vdd_logic-loss bench. The SOA measurement counted
       only "has exceeded" lines, so every SOA row read 0.
     - minor
     - The SOA measurement counts ngspice's substrate warning. The collector clamp is removed, and the
       emitter's clamp still resets the detector in power-down.
     - startup_soa, powerdown_soa, wakeup_soa, logic_loss_soa and supply_step_soa at every corner
   * - 24
     - A checkout whose path has capital letters. The startup bench named the project's root inside
       backquotes, ngspice lowered its case, and every startup figure was lost.
     - major
     - The bench writes its probe lists with ``shell`` lines, which keep the case, and reads them back from
       the run folder.
     - the startup bench run from a copy whose path has capital letters (design notes, Testbenches); the
       clean-clone run of CI in a folder with capital letters
   * - 25
     - The documents said the loads return from a dip that drops core-ready without overshoot. At slow and
       the found code they peak at 102.46%.
     - minor (documents)
     - README and datasheet corrected.
     - design notes, Integration of the margins step
