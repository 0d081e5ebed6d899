Design review findings
======================

Most of what the review of the SHARD plan found lies where the chip turns a process corner into drive strength. In the first round the sensor node could not name a corner at 1.2 V, a flag and the code path had the wrong polarity, one code for both edges could not hold the slew spread, and the OE arc that OpenSTA reports was the unit leg's alone. In the second round the slew bench re-sensed the corner at every temperature while the chip latches its code once, silicon raised nine flag states where the encoder knew five, a keeper as strong as a leg stalled a takeover, and no code was defined before the first sample. The plan now sets the sensor's targets by the half step between corners in cornerMOSlv, ranks sensor candidates by the slew spread they give, looks both codes up from all four flags, loads the OE variant under a cell name of its own and gives re-measurement an input of its own. In the third round a draw of 40 dies showed that no die of the chosen sensor held the spread, and the plan now judges a sensor on 30 fixed-seed dies in one deck each and at the resistor corners. In the fourth round 300 draws of the kit's global statistics showed that the model corners hide how real dies latch, so the plan adds a population row over dies of global and local variation, judges the on current with each chain held at its trip, keeps the sensor's switch short and runs each bench that sweeps its own points once. In the fifth round the slice and its LEF block came into view. A macro's inside is closed to the router, so the slice draws its own inner nets, the demonstrator's upper byte becomes one shd_bus8 under the same routed check, the block's timing reads the macro's netlist of leaves, a mux width of 2 gets a data select of its own, and a second build characterises only the cells it changes.

"Design review of the SHARD plan" gives thirty-four findings, and "SHARD architecture" was changed for each without easing a limit. We number them as the review does. The figures of the failing cases are the review's, worked with short ngspice decks on the kit's models or from the kit's Liberty and LEF files. Findings 10 to 14 began as the project's own reading of the plan and the specification, and the review's second round took them up. For those the last column also gives what our reading showed.

Most tests that cover a finding belong to parts that are not built yet. There the entry names the step of "SHARD architecture", section Order of work, that builds the test, and the item stays on the pending list. "Parts not built yet" describes each of those parts as the plan now has it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 30 6 28 33

   * - no.
     - failing case
     - severity
     - fix in the plan
     - test or run, and its state
   * - 1
     - A sensor node near VDD - 2 Vthp sits at 0.10 to 0.43 V, far below any high-skew switching point (0.62 to 0.81 V), so PF and PS never change. A low-skew stage switches near the node but drifts the other way with temperature, and names at most 2 of 5 corners at -40 and 125 C. The NMOS sensors have the same fault in the other direction.
     - high
     - The node is designed together with the first stage, near its switching point and moving with it over temperature. A schematic DC table over the fifteen points must meet the sensor rows before any sensor is drawn. Finding 16 replaced the first round's 0.2 mV/K slope with a target of drift and mismatch together.
     - bench/sensor_table.tcl, rows sensor_named_27C, sensor_named_m40C and sensor_named_125C. On the schematics the first round's sensor, candidate F of "Corner sensor study", named 5, 5 and 4 corners at 27, -40 and 125 C. The second round's sensor, O, names 3, 3 and 2, since it reads sf and fs as a typical PMOS to hold the die rows (finding 20). shd_psens_f is drawn, and with its extracted netlist beside the other three's schematics O names the same 3, 3 and 2 (make sensor-extracted, "Sensor table of the chosen sensor"). signoff judges the rows on the schematics until all four sensors are drawn, so they stay pending with O's counts (step 6).
   * - 2
     - Three inversions of a node that rises at a fast corner give a PF that is low when asserted, which the first flag table contradicted.
     - high
     - Each flag's sense follows its node, and one table, block/rtl/shd_flags.vh, gives the senses to the encoder and the benches.
     - block/rtl/shd_flags.vh holds the senses, and bench/sensor_table.tcl and bench/latched_spread.tcl read them. The encoder's own test does not exist yet. The encoder table is step 8 and the encoder enters the demonstrator block in step 9.
   * - 3
     - shd_tinv in the code path inverted every code, so a released bus was driven by seven units in every slice, and with OE high every code was inverted. Neither STA nor LVS sees the polarity.
     - high
     - No inverting cell between the encoder and the legs, and OE gating as the last step. shd_tinv first moved to the bus keeper, and finding 12 then made it the one-hot select of the bus monitor.
     - bench/block_release.sp on the routed netlist, row block_release_and_code. Not written yet (step 9).
   * - 4
     - OpenSTA takes the unit leg alone for the OE to Z arc, about 1.2 ns for the output stage at slow_1p08V_125C and 0.25 pF before any other stage, against a 1.0 ns limit.
     - high
     - Case analysis sets the slow corner's code, the path is budgeted stage by stage and the limit is 1.2 ns. The unit-leg figure is reported without a limit, and a lone leg on a 0.05 pF strobe replaces the ninth slice. Findings 14 and 18 complete the fix.
     - bench/block_sta.tcl, row block_enable_to_output, with an ngspice run of the same path. Not written yet (step 9). The first routed block, shd_first_block, already drives VALID from a lone shd_tbuf_leg, and neither its load nor the OE arc is judged there.
   * - 5
     - One shared code for both edges leaves the slew spread ratio at 0.64 to 0.73 even with a perfect sensor.
     - high
     - Rise and fall get their own codes through the leg enable select, and their spreads are judged apart. The 0.6 limit stands.
     - bench/slew_spread.tcl, row slew_spread_ratio. Not written yet (step 8). Findings 10 and 17 set how the bench pairs codes with temperatures and how it looks them up. The enable select itself, shd_mux2, is drawn, and on the select bench's load of one EN pin its delay is at most 1.019 times sg13g2_mux2_1's at the three corners (signoff sim, "Select cells").
   * - 6
     - A 7 by 7 grid at a fixed 10 ps step could not rebuild committed Liberty inside the 60-minute CI limit.
     - high
     - A 5 by 5 grid, ngspice's own step, one job per cell, corner and arc, the three signed-off corners only, and a record of every CI run's step times.
     - The CI script appends step times to runs/ci_times.csv with the cores it saw. make char characterises the three corners on a 5 by 5 grid with one ngspice deck per cell, corner and arc and ngspice's own step (doc/characterisation.md). Since step 4 every run also places and routes the first block (doc/block.md). In the clean-clone run 20261220T213455Z on 8 cores characterisation took 130 s against 8 minutes, the block 71 s against 6, and the whole run 700 s. Its runs project 492 s of characterisation on 2 cores, and run 20261220T214715Z pinned to 2 cores took 477 s of characterisation, 85 s for the block and 1618 s in all, within 60 minutes. The runs of dfdb096, which add the second build's characterisation, took 803 s on 8 cores (20261221T003240Z) and 2485 s on 2 (20261221T004720Z).
   * - 7
     - With RST low at 125 C the sensor's large NMOS gates leak, and a lean sensor drew 9 nA at tt and 32 to 44 nA at ff against 10 nA.
     - medium
     - A minimum-length switch in series with the bias path, and parking that leaves no large NMOS with VDD on its gate.
     - bench/sensor_settle.sp, row sensor_current_off, run with the extracted shd_psens_f beside the other three's schematics (signoff sim, "Corner sensor cells"). Candidate O draws 4.0 nA at typ_1p20V_25C, 14.8 nA at slow_1p08V_125C and 10.4 nA at fast_1p32V_m40C, so the row is missed at two corners and stays pending with those values. The leakage is that of the first and last stages' NMOS, the switch and the node device with RST low.
   * - 8
     - The flags were latched on the same RST edge that parks the node, so the latch could catch a moving flag.
     - medium
     - The encoder samples on a clock edge while SENSE is still high, four cycles before it drops SENSE.
     - The encoder's own test and bench/block_release.sp. Neither exists yet (steps 8 and 9).
   * - 9
     - A sensor with its first stage at threshold drew 39 uA at ff, 1.32 V and -40 C against 40 uA.
     - low
     - The sensor is on only at power-up, so the limit is 60 uA per sensor.
     - bench/sensor_settle.sp, row sensor_current_on. Candidate O's extracted shd_psens_f draws 58.5 uA at typ_1p20V_25C and 77.6 uA at fast_1p32V_m40C, of which its first stage takes about 30 uA near its trip, so the row is missed and stays pending with that value ("Corner sensor cells").
   * - 10
     - The slew bench re-sensed the corner at each temperature, but the chip latches its code once. An ss part that powers up at -40 C and reads as typical keeps the nominal code at 125 C, which the bench never simulated.
     - high
     - The code is latched at each of -40, 27 and 125 C and simulated at all three, and the compensated spread is taken over 45 combinations.
     - bench/slew_spread.tcl, row slew_spread_ratio. Not written yet (step 8). Pending as shard:case:slew_latch_temperature. Our reading found the plan taking the code from the flags at each of the fifteen points, while the encoder samples once and the sensor rows allow one miss at each temperature extreme.
   * - 11
     - The encoder held codes for five corners, but a fast PMOS with a typical NMOS raises only PF, which matched none of them.
     - high
     - Nine states, fast, typical or slow for each device type, each with its row of the code table. A contradictory pair reads as typical for its device type.
     - The encoder's own test over all 16 flag inputs, with FIX low and high. Not written yet (steps 8 and 9). Pending as shard:case:encoder_nine_states. Our reading found no code for the four states that are not model corners.
   * - 12
     - A keeper as strong as a unit leg held a released Z near 0.53 V against another unit leg at tt and 27 C, below the keeper's own sense threshold.
     - high
     - A separate weak long-channel feedback cell, shd_keep, below a tenth of a unit leg at VDD/2 and never switched off. shd_tinv becomes the one-hot select of the bus monitor.
     - The keeper takeover bench (step 7) and the check of bench/block_release.sp in which one unit leg takes a released Z over both ways (step 9). Neither is written yet. Pending as shard:case:keeper_takeover, shard:cell:shd_keep and shard:block:bus_monitor. bench/keeper_contention.sp shows the fault with kit stand-ins, and tests/benches.test runs it at tt and 27 C, see below.
   * - 13
     - No code was defined between reset and the sample, and a register cleared to zero decodes as fast or turns every leg off with OE high.
     - medium
     - RST_N low selects the nominal code and clears READY, MEAS starts a re-measurement that keeps the code, and READY leaves the chip as VALID.
     - bench/block_release.sp with OE high through reset and measurement, and the encoder's own test from reset to the sample. Neither is written yet (steps 8 and 9). Pending as shard:case:reset_nominal_code. Our reading found that cleared flag registers read as fast on both device types, since PF and NF are low when asserted.
   * - 14
     - Liberty arcs from one EN, with the other legs off, make OpenSTA take the unit leg's 0.92 to 1.07 ns at slow_1p08V_125C for a code that switches every leg, against 0.24 to 0.31 ns for code 7, so the OE row reads about 1.7 ns against 1.2 ns.
     - medium
     - shd_tbuf3 is characterised once per code with the code's enables switching together, into a variant file for the OE row only.
     - bench/block_sta.tcl with its ngspice second simulation. Not written yet. The characteriser of step 3 writes the per-pin arcs of shd_tbuf3 and not yet the variant file, whose form follows the bench's netlist copy (step 9). Pending as shard:case:oe_code_variant. Our reading, with finding 4's 1.2 ns for the unit leg and the 0.65 ns budget of encoder, track and mux, gave 1.85 ns.
   * - 15
     - With the 45-combination spread, a one-step sensor miss that the sensor rows allow (ss latched at -40 C as typical) gives 0.76 rise and 0.79 fall against 0.6. Only 5 of 36 allowed miss pairs pass for rise and 1 for fall.
     - high
     - Sensor candidates are ranked by the 45-combination spread of their own table through the schematic driver, aiming at tt, ss and ff named at all fifteen points. The best is drawn, and a spread above 0.6 is listed with its value.
     - The sensor study's first round ranked six candidates by the latched spread of their own flag tables through the driver table of the extracted shd_tbuf3, and F gave 0.434 rise and 0.613 fall. The second round ranks by the same spread on 30 dies (finding 20) with a code table that absorbs one-step misreads of the cross corners. Its choice, O, names tt, ss and ff at all fifteen points and latches 0.573 rise and 0.522 fall with static enables from its nominal table (make sensor-study, "Corner sensor study"). With the drawn finger counts the schematics and the extracted shd_psens_f give the same 0.573 and 0.522. It stays pending under shard:case:sensor_ranked_by_spread until all four sensors are drawn. bench/slew_spread.tcl is step 8.
   * - 16
     - In cornerMOSlv the cross corners sit halfway between tt and the extremes (NMOS ctl 1.208 at tt, 0.851 at sf, 0.494 at ss), so a diode-connected device moves only 20 to 25 mV per half step and a threshold can sit only 10 to 13 mV from tt. The 0.2 mV/K drift of the first round allowed 13 to 20 mV at the temperature extremes, two misses each.
     - high
     - Drift over the range plus 3 sigma of mismatch under about 10 mV, about 10 um2 of gate per stage, and mismatch measured with mos_tt_mismatch at a fixed seed.
     - The sensor study measures drift at tt and three sigma over 30 samples of mos_tt_mismatch at seeds 1 to 30. For F the sums were 11.1, 11.3, 36.7 and 16.0 mV. The second round replaced the samples by 30 dies: for O the drift at tt is 15.7, 1.9, 15.4 and 6.5 mV (11.7, 6.0, 19.2 and 6.9 mV with the drawn finger counts) and the sigma of node minus trip 2.0 to 6.1 mV, and the node devices hold 0.36 to 1.44 um2 of gate, so the targets are missed and listed under shard:case:sensor_half_step. The die rows of finding 20 now judge the sensor on mismatch and drift together.
   * - 17
     - A code per device type gives ss and sf the same NMOS code, and the fall spread with a perfect sensor rose from 0.491 to 0.559.
     - medium
     - Both codes are looked up from all four flags in a nine-row table. This replaces the lookup of Pcode from PF and PS alone and Ncode from NF and NS alone that finding 11 first led to.
     - block/rtl/shd_codes.vh holds nine rows, each with both codes, from bench/code_table.tcl, and the sensor study's spread reads it. bench/slew_spread.tcl and the encoder's own test do not exist yet (steps 8 and 9). Pending as shard:case:codes_from_four_flags.
   * - 18
     - Two Liberty files that both hold shd_tbuf3 let OpenSTA keep whichever it read last, silently, so the OE row could use the unit leg's arc.
     - medium
     - The variant is loaded under its own cell name, such as shd_tbuf3_c7, in the bench's copy of the netlist, and the bench prints the arc it used.
     - bench/block_sta.tcl. Not written yet (step 9). Pending as shard:case:oe_variant_cell_name.
   * - 19
     - "Reset selects the nominal code" and "a new measurement keeps the code" contradicted each other, since RST_N was the only way to measure again, and the bus could drop to a weaker code for about 1.3 us.
     - low
     - A separate MEAS input starts a re-measurement, and RST_N alone selects the nominal code.
     - bench/block_release.sp and the encoder's own test. Neither exists yet (steps 8 and 9). Pending as shard:case:meas_input.
   * - 20
     - Candidate F names 14 of 15 points with flag margins of 1 to 4 mV at tt and -40 C and at fs, against 2 to 6 mV of mismatch sigma. Forty dies drawn with one seed each at all fifteen points held the 0.6 ratio on none, naming 12.7 points on average, and rppd at either of its corners leaves 9 of 15 named.
     - high
     - The sensor is judged on 30 fixed-seed dies (at least 27 hold 0.6) and at the resistor corners (at most 0.6), and a second round of candidates is ranked by those rows.
     - bench/sensor_dies.tcl runs in every signoff run as the bench of rows sensor_dies_within_ratio and sensor_resistor_ratio. Our own draw of F gives 0 of 30 with the first code table, as the review found. The second round (make sensor-study, "Corner sensor study", Second round) chose candidate O, which holds 30 of 30 dies and a resistor ratio of 0.575 on the schematics with static enables. With the drawn finger counts it holds 30 of 30 and 0.573 on the schematics and with the extracted shd_psens_f beside the other three's schematics (make sensor-extracted). signoff judges both rows on the schematics until all four sensors are drawn, so they stay pending. The review's own figures stay under shard:case:sensor_review_draw until the die row passes on extracted netlists.
   * - 21
     - A stack of two NMOS diodes up from VSS, biased at 3 uA into a high-skew stage, falls 28.8 mV at fs while the stage's trip falls 36.5 mV, so fs reads as a slower NMOS than tt, no threshold names both cross corners, and node minus trip drifts 156 mV from -40 to 125 C.
     - high
     - The stack is dropped from the candidates. A node that rises at its own fast corner keeps the trip's shift on its side, and each candidate's corner order at 27 C is checked before any die is drawn.
     - bench/sensor_study.tcl checks each sensor's corner order at 27 C from the nominal table before it draws dies, and tests sensor_study-order-* hold the check on a good table, one with fs on the wrong side of tt, and a cut and a garbled one. All eleven candidates of both rounds hold the order. No stack of NMOS diodes was built.
   * - 22
     - With seed 7, a PMOS in two different decks got the same offset (3.908 mV) because ngspice hands out draws by position in the deck, and swapping two instance lines moved a diode's offset from -0.10 to +8.74 mV. Sensors run in separate decks would share one offset pattern and understate die failures.
     - medium
     - A die is one deck holding all four sensors, run at all fifteen points with the die's seed. The same seed gives the same offset at tt, ss and ff.
     - The die deck holds the four sensors first, in the sensor table's order. Test sensor_dies-die-is-sample holds die 2 at tt and 27 C equal to sample 2 of the sensor table, node and flag of every sensor, and sensor_dies-offsets-same holds sixteen probed offsets of one seed equal at all fifteen points (bench/sensor_dies.tcl --offsets).
   * - 23
     - At least 27 good dies of 30 happens with probability 0.12 at a true yield of 80 %, 0.65 at 90 % and 0.94 at 95 %, so the row separates yields only loosely.
     - medium
     - The row stays. Candidates are ranked by each flag's least margin over its sigma across the dies, aiming at 3 sigma on all four flags.
     - The die bench prints each flag's least margin over sigma at every point and at the points whose misread costs the ratio, and the study ranks by the latter after the die count. For O they are 6.0, 10.8, 6.9 and 16.3 where a misread costs, so the aim of 3 is met there. At every point they are negative for PF, PS and NF, since O reads sf and fs as a typical PMOS and NF reads tt as fast on purpose, misreads that the code table absorbs.
   * - 24
     - Thirty dies at 12 s each on 8 cores, with the trip sweeps of the sensor table in every deck, take 6 minutes on 8 cores and 24 on 2, which the budget table did not hold.
     - medium
     - The die deck reads only flags and nodes, so it leaves out the trip sweeps, and the budget table gains 2 minutes for it. The driver table already holds every code at every point, so a misread die needs no new transient.
     - The die deck has no sweep. It finds each chain's own trip by bisecting a probe on the node, 18 operating points, which the margin figures of finding 23 need. The bench's 480 runs took 62 s on 8 cores for candidate O in the sensor study. signoff ran it once for each of the three locked corners at the same time, beside its other checks, and runs/ci_times.csv records the longest run as the step sensor_dies of every CI run. On the clean-clone run 20261220T094309Z that was 213 s, inside a signoff step of 316 s and a whole run of 450 s. Since shd_psens_f is drawn, the logic check also runs the sensor table as its stand-in, and on run 20261220T143302Z the longest copy took 694 s inside a signoff step of 1087 s and a whole run of 1281 s. The fourth round's lock names typ_1p20V_25C alone for the die rows, so signoff now runs the bench once: 167 s inside a signoff step of 314 s on the 8-core run 20261220T181052Z, and 814 s inside 985 s on the 2-core run 20261220T181938Z. That is still over the budget table's 2 minutes on 8 cores, and it stays pending as shard:budget:sensor_dies.
   * - 25
     - A die of the kit's global statistics with a typical PMOS and an NMOS 0.6 sigma fast raises NF, and one PMOS misread through mismatch latches FAST_FAST with Pcode 4 and Ncode 5. A code-4 edge is 1.23 times slower than code 5, so by hand this die at 125 C is slower than any fixed-code die. The cross corners sit near 1.2 sigma of NMOS drive, so midway thresholds flag about half of all real dies.
     - high
     - The codes of each of the nine rows are set from the population dies that latch into it, and every third-round candidate must meet the population spread ratio, at most 0.6, before the other sensors are drawn.
     - Row slew_spread_population_ratio with bench/slew_population.tcl. The lock holds the row with its limit, and it names typ_1p20V_25C alone since the bench draws its own dies. The bench is not written yet. It comes with the sensor's third round (step 6), and the row stays pending as shd:spec:slew_spread_population_ratio and shard:bench:slew_population.
   * - 26
     - The probe's candidate draws 63 uA at tt and 27 C, near 84 uA at fast_1p32V_m40C, against 60 uA. A die whose node sits on a threshold has every stage at its trip at once. A shd_skinv_hi peaks at 24.4 uA at tt and 51.5 uA at the fast corner, so a hi, hi, lo chain there draws near 90 uA at tt.
     - high
     - Current is a filter beside the named rows, judged at fast_1p32V_m40C with each chain's input held at its trip as well as at its operating point.
     - Row sensor_current_on with bench/sensor_settle.sp. The bench measures each sensor at its operating point only, where the extracted shd_psens_f of candidate O draws 77.6 uA at fast_1p32V_m40C, so the row is missed and pending. The run with each chain's input held at its own trip is not built yet (step 6), pending as shard:case:sensor_current_at_trip.
   * - 27
     - The kit's mos_tt_stat section holds no mismatch and leaves rppd typical, so a population drawn from it reads L's dies with zero offset although L lost 24 of 30 dies to mismatch.
     - high
     - A project model section sets the kit's statistical parameters and includes its statistical, mismatch and resistor statistics files, so one seed draws global and local variation together.
     - bench/slew_population.tcl with a test that one seed gives the same die at every temperature. Neither is written yet (step 6). Pending as shard:case:population_model_section.
   * - 28
     - A population bench of 100 dies with six extracted shd_tbuf3 decks each at 9.6 CPU-s is 96 CPU-minutes, 48 minutes on 2 cores, and a row written after its figure is measured breaks the rule that the ratio is stated first.
     - medium
     - 30 dies, only distinct code and temperature pairs, about 180 transients and 4 minutes on 8 cores in the budget table. The row and its limit go into the specification now, and CI on two cores is measured.
     - The row is in the lock (finding 25). runs/ci_times.csv holds a run of .ci/run on a clean clone pinned to two cores, cores 2 in its rows, which covers the two-core half. See the README, section CI and budgets, for the run and its figures. The population bench's own time is measured once the bench exists (step 6).
   * - 29
     - Lengthening the sensor's 4 um switch from 0.13 to 0.5 um against the off current adds 54 to 88 mV of drop at 36 uA, drifting 25 mV at tt from -40 to 125 C and differing 6 mV between sf and fs at 125 C, because the node hangs one device drop below the switch.
     - medium
     - The switch stays short. Leakage is cut in the chain's NMOS or with two stacked short switches, and every change is run again through the named, die and population rows as drawn.
     - bench/sensor_table.tcl and bench/sensor_dies.tcl on the drawn cells. The switch is 4 um in four fingers at 0.13 um (gen/sizes.tcl), unchanged. The leakage cut is not designed yet, and the off current stays missed at 14.8 nA at slow_1p08V_125C (step 6, pending as shard:case:sensor_leakage_cut).
   * - 30
     - In shd_bus8 each slice has four nets between its leaves, the data bit to the three leg selects' S and the driver's A, and each leg select's X to its EN. The row template leaves them to the router, and a macro's OBS closes its inside, so 32 nets stay open and shd_bus8 fails lvs.
     - high
     - shd_slice draws its four inner nets on Metal3 between the power straps, with its vias off the bus tracks, and the template lists those Metal3 tracks.
     - lvs of shd_bus8 in signoff run. shd_slice and shd_bus8 are not built yet (step 5), pending as shard:cell:shd_slice, shard:cell:shd_bus8 and shard:case:slice_inner_nets. Today's first routed block has row-form slices only, whose inner nets the router joins.
   * - 31
     - signoff's routed check counts the block's own components, so a placed shd_bus8 would leave shd_mux2, shd_mux4 and shd_tbuf3 unused and fail. A trial block to find this out, and a second ORFS block outside signoff run, would leave the macro form of the fourth use unchecked.
     - high
     - The demonstrator drives a sixteen-bit bus, bits 0 to 7 as row-form slices and bits 8 to 15 as one shd_bus8 on the same tracks, judged by one routed check. There is no trial block and no second block.
     - The routed check of the demonstrator. shd_first_block has two row-form slices and no macro yet. The macro joins it with shd_bus8 (step 5) and the sixteen bits come with the demonstrator (step 9), pending as shard:block:demonstrator and shard:case:bus8_in_demonstrator. No second block was built.
   * - 32
     - A timing model of shd_bus8 from OpenSTA takes each pin pair's worst path through the leaves' Liberty, so PG[0] to Z is the unit leg's enable arc, 1.05 ns rise and 1.30 ns fall at slow_1p08V_125C and 0.25 pF. With encoder and track that is about 1.7 to 1.95 ns against 1.2 ns, and Z loses its three-state nature.
     - high
     - The block's STA reads the macro's structural netlist of leaves with the slow code's shd_tbuf3 variant in place and lumped wire capacitance from its extraction. A timing model per code, with Z three-state, is a later view.
     - bench/block_sta.tcl with its ngspice comparison, not written yet (step 9), pending as shard:bench:block_sta and shard:case:bus8_timing_netlist.
   * - 33
     - With a mux width of 2 the data select is a shd_mux2, whose A0 and A1 are Metal2 lines the cell's height. Tiled eight times they meet at every shared rail and join all data inputs, and S never reaches the S[0] track. CI never built this, since its second parameter file has a mux width of 4.
     - high
     - The data select of width 2 is shd_mux2_d, the shd_mux2 circuit on shd_mux4's pin plan, and CI's second build takes a mux width of 2.
     - drc, lvs and liberty of the second build. CI's second build, configs/two_legs.tcl, now runs through ``make library`` and is held to drc, lvs, lef and liberty, with a mux width of 4. shd_mux2_d is not drawn yet (step 5), so the second file keeps a width of 4 until it is, pending as shard:cell:shd_mux2_d and shard:case:second_build_mux_width_2.
   * - 34
     - The last two-core run took 1618 s. A second build characterised whole (about 480 s on two cores), a second block (about 250 s) and the population bench (about 10 minutes) bring it near 50 minutes before shd_mux4, shd_tinv, shd_keep, three sensors and the demonstrator, and the budget table had no two-core column.
     - high
     - A build characterises only the cells whose extracted netlists differ from the default build's, the second block is gone (finding 31), shd_bus8 has a structural Verilog model for the logic check, and the budget table holds both machines, with a step past its budget listed as pending.
     - CI step times on 8 and 2 cores. ``make library`` characterises a build other than build/ with ``--reuse build`` (doc/characterisation.md, Other parameter files), and the two-leg build runs 36 decks for its driver where the default build runs 132. tests/library.test holds the choice: a netlist equal to the default build's is not characterised again, and one with a device more or less is. The README's budget table, section CI and budgets, holds both machines' budgets with a clean-clone run on each. In runs 20261221T003240Z (8 cores) and 20261221T004720Z (2 cores) the second build's ``make library`` took 59 s and 159 s, its checks 16 s and 25 s, and the whole run 803 s and 2485 s. The die bench and the tests are past their budgets and pending under shard:budget. shd_bus8's structural Verilog model comes with it (step 5).

The review's second round also checked the keeper's strength and hold at every corner, its cost on the edges of codes 1 and 7, the load of a shd_skinv_hi on Z (about 39 fF, 5 % on code 7) and the OE budget with code 7 (EN to Z 0.24 and 0.31 ns at the slow corner, inside 0.55 ns), and found them sound. Its fourth round found that judging the rows fed by the sensor table, the die bench and the slew spread bench at the one corner typ_1p20V_25C gives the same figures from one run.

The fifth round also asked for a datasheet of one row per input and output pair with the worst of its conditions, since a 60-line page cannot list shd_mux4's arcs condition by condition, and for a macro SIZE that covers the outer rails' halves. The first is in char/datasheet.tcl, whose pages are at most 60 lines (tests/datasheet.test), and the second comes with shd_bus8 (step 5). It found sound that mirroring keeps S, PG and NG joined across slices at a mux width of 4, that TopMetal1 power vias to Metal3 straps miss the code tracks, and that ``signoff extract`` keeps each build's netlists apart. We give each build's extraction its own folder with ``--to`` as well, so that the second build never writes over build/extracted.

Keeper contention with kit stand-ins
------------------------------------

Finding 12 is the one our own run shows. Neither keeper cell is drawn, so bench/keeper_contention.sp puts kit cells in their place. sg13g2_einvn_2 stands in for a keeper of shd_tinv's strength, sg13g2_inv_1 for the reader, and sg13g2_ebufn_2 and the unit leg's own output devices are the drivers that take a released bit over. Each keeper is also run frozen, its feedback input held where it sits before a high-skew reader would switch. The test keeper-stall-and-takeover in tests/benches.test runs the deck at tt and 27 C and checks the stall and the weak keeper's takeover.

.. list-table:: bench/keeper_contention.sp at tt and 27 C, 0.25 pF on Z
   :header-rows: 1
   :widths: 30 40 15 15

   * - driver, rising
     - keeper, frozen
     - settled Z
     - current through the fight
   * - unit leg output PMOS
     - sg13g2_einvn_2
     - 0.529 V
     - 272 uA
   * - sg13g2_ebufn_2
     - sg13g2_einvn_2
     - 0.284 V
     - 211 uA
   * - unit leg output PMOS
     - weak feedback, NMOS 0.15 by 2 um and PMOS 0.30 by 2 um
     - 1.186 V
     - 10.8 uA

- Both stalled levels lie below 0.62 V, the lowest high-skew switching point in "SHARD architecture", section Corner sensor, so the bit sticks while both drive.
- The fault is one-sided. A driver that pulls a high bit down beats the stacked PMOS of sg13g2_einvn_2, and Z reaches 0 V.
- At VDD/2 the weak feedback gives 0.037 of the unit leg's pull-up and 0.020 of its pull-down. It is taken over both ways and holds a released bit within 48 uV of VSS against the leakage of two released shd_tbuf3 output stages.
- Over the fifteen points, from ``make keeper-sweep``, "Keeper contention on a released bus bit" gives the weak sides 0.016 to 0.053 of the unit leg sides they fight, and a frozen sg13g2_einvn_2 lets Z reach 0.63 to 0.77 V against the unit leg at ff and sf, where the drawn shd_skinv_hi would decide. The review gives 0.7 to 5.4 % of the unit leg's current for the same size.

The fifteen-point figures are the report's and were not run again. The table's figures come from a run of the deck at tt and 27 C, and they equal the report's.
