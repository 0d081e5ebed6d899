# Parts not built yet

A SHARD bus picks its drive once, at power-up. Four corner sensors raise PF, PS, NF and NS, the encoder samples them on one clock edge and looks up a rise code and a fall code, and OE gates both codes onto the PG and NG tracks of the stack. Every Z carries a keeper and feeds the bus monitor. None of these parts is built yet. Each section gives the part as "SHARD architecture" now has it, with the findings of "Design review of the SHARD plan" behind its rules and the steps of section Order of work that build it.

## Corner sensor

Each sensor is a node precharged while RST is high, followed by three skew inverters made of shd_skinv_hi and shd_skinv_lo. The first stage reads the difference between the node and its own switching point, so the node is designed together with that stage. The schematic study of step 2 chooses the node device, its bias and the skew ratios from a DC sweep over the five corners at -40, 27 and 125 C and 1.2 V. Step 6 draws the other three sensors and adds the full DC table, settle time and current.

In cornerMOSlv the cross corners lie halfway between tt and the extremes. A diode-connected device at 1 uA and 27 C then moves by only about 20 mV (NMOS) or 25 mV (PMOS) per half step, and a threshold can sit only 10 to 13 mV from tt (finding 16). The targets follow from that half step.

| target | value |
|---|---|
| drift of the difference from -40 to 125 C, plus 3 sigma of mismatch | under about 10 mV, for example 0.05 mV/K with 3 sigma of 5 mV |
| gate area of the stack, the sink and the first stage | about 10 um2 each, which keeps 3 sigma of mismatch near 5 mV |
| mismatch | measured with the mos_tt_mismatch section of cornerMOSlv at a fixed seed |
| the other device type's corner | moves the difference little, so that sf and fs are named |

A single diode-connected PMOS from VDD puts the node at 0.54 to 0.81 V, inside the high-skew range and rising with temperature as the switching point does. It also tracks the PMOS threshold that sets the switching point, so its process signal may cancel. The study therefore compares candidates by the difference itself, over diode length unlike the inverter's, one or two diodes, and the type of bias sink.

The named counts of the sensor rows are not enough to choose a candidate. The chip latches its code once, so a corner missed at -40 C keeps its wrong code at 125 C. The review found that one such miss that the rows allow, ss latched at -40 C as typical, gives a spread of 0.76 on rise and 0.79 on fall against 0.6 (finding 15).

- Each candidate's own flag table is fed through the encoder table into the schematic driver, and the candidates are ranked by the 45-combination slew spread that results, rise and fall apart.
- The aim is at most 0.6 on both edges, which in practice means naming tt, ss and ff at all fifteen points.
- The best candidate is drawn. Where it stays above 0.6 we list its spread as a miss, with what a next candidate would need.
- For the ranking, the study of step 2 writes a driver table, the extracted shd_tbuf3 at 0.25 pF for every code at the fifteen points, and chooses a nine-row code table from it. The slew study of step 8 later writes the encoder's own table the same way.

Three inversions fix each flag's sense by the direction of its node. With nodes that rise at a fast corner, PF and NF are low when asserted and PS and NS are high when asserted. `block/rtl/shd_flags.vh` holds the senses for the encoder and the benches (finding 2).

When RST falls, a minimum-length switch in series with the bias path opens and the node is parked at the rail that leaves no large NMOS with VDD on its gate (finding 7). The sensor is on only at power-up, and its limit is 60 uA while on (finding 9).

The schematic study is done in two rounds, and "Corner sensor study" gives its candidates and the chosen sensor. `bench/sensor_table.tcl` gives the rows sensor_named_27C, sensor_named_m40C and sensor_named_125C. `bench/sensor_dies.tcl` gives sensor_dies_within_ratio and sensor_resistor_ratio from 30 dies, each one mismatch seed in one deck at all fifteen points, and from rppd at its two corners (findings 20 to 24). Both run on the schematics until the sensors are drawn. `bench/sensor_settle.sp` gives the settle and current rows.

The third sensor round of step 6 follows the review's fourth round.

- A population die is one seed that draws the kit's global statistics and the local mismatch together, through a small model section of our own that includes the kit's statistical, mismatch and resistor statistics files (finding 27). `bench/slew_population.tcl` latches 30 such dies at -40, 27 and 125 C, simulates only the distinct code and temperature pairs, and gives the row slew_spread_population_ratio, at most 0.6 (findings 25 and 28).
- The codes of each of the nine rows are set from the population dies that latch into it.
- The on current is judged at fast_1p32V_m40C with each chain's input held at its own trip as well as at its operating point (finding 26).
- The switch stays at the minimum length. The off current is cut in the chain's NMOS or with two stacked short switches, and every change goes again through the named, die and population rows as drawn (finding 29).

## Encoder and control row

The encoder is RTL in `block/rtl/shd_encoder.v`, synthesised by Yosys onto sg13g2_stdcell. Once RST_N is released it holds SENSE high for 64 cycles of CLK, samples the four flags on the 60th rising edge and then drops SENSE. Sampling while SENSE is still high keeps the latch clear of the node parking (finding 8). A shd_skinv_lo turns SENSE_N into the sensors' RST.

| pin | direction | meaning |
|---|---|---|
| CLK | in | any clock up to 50 MHz |
| RST_N | in | low selects the nominal code and clears READY, release starts the first measurement |
| MEAS | in | high for one clock starts a new measurement that keeps the current code |
| OE | in | high drives the bus |
| FIX | in | high holds the nominal code |
| PF PS NF NS | in | sensor flags, senses as in `block/rtl/shd_flags.vh` |
| MSEL[2:0] MON_EN | in | bus monitor select |
| SENSE_N | out | low while the sensors are on |
| PG[2:0] NG[2:0] | out | gated codes for the stack |
| CORNER[3:0] | out | decoded PMOS and NMOS state, for test |
| READY | out | high once the code comes from a sample, leaves the chip as VALID |

The latched flags give each device type a state of its own.

| flags of one device type | state |
|---|---|
| fast flag asserted, slow flag not | fast |
| neither asserted | typical |
| slow flag asserted, fast flag not | slow |
| both asserted | typical |

The two states select one of nine rows, and both Pcode[2:0] and Ncode[2:0] come from that row. Five of the rows are model corners.

| PMOS | NMOS | model corner |
|---|---|---|
| fast | fast | ff |
| fast | typical | none |
| fast | slow | sf |
| typical | fast | none |
| typical | typical | tt |
| typical | slow | none |
| slow | fast | fs |
| slow | typical | none |
| slow | slow | ss |

The slew study writes all nine rows into `block/rtl/shd_codes.vh` with its generator. Silicon raises all nine states, and a fast PMOS with a typical NMOS asserts only PF (finding 11). Looking Ncode up from NF and NS alone would give ss and sf the same NMOS code, which raised the fall spread with a perfect sensor from 0.491 to 0.559 in the review (finding 17). Each row therefore holds both codes of its own.

In normal operation the control row runs as follows.

- RST_N low selects the nominal code and clears READY. Its release starts the first measurement.
- At the first sample the code changes once, from the nominal code to the row's, and READY rises. The lone shd_tbuf_leg drives READY off the chip as VALID, on a 0.05 pF strobe beside the bus.
- MEAS high for one clock starts a new measurement. The current code and READY stay until that measurement's own sample, so the bus never drops to a weaker code while the die is measured again (finding 19). Only RST_N selects the nominal code.
- FIX high puts the nominal code in place of the table.
- OE gates both codes, and PG[2:0] and NG[2:0] leave the encoder through non-inverting buffers onto the Metal2 code tracks. No inverting cell sits in this path (finding 3).

A user may hold OE high from power-up with a slow CLK, 60 us of measurement at 1 MHz, and the bus must be driven with a defined code all that time (finding 13). That is why the code before the first sample is the nominal one and never a decode of the registers. Cleared flag registers would read as fast PMOS and fast NMOS, since PF and NF are low when asserted, and would give a slow part the weakest code.

The encoder's own test drives all 16 flag inputs with FIX low and high and checks both codes and CORNER for each. It also checks the code from reset to the first sample and through a MEAS measurement. The encoder table is step 8 and the encoder enters the demonstrator block in step 9.

## Bus keeper

Each Z of the demonstrator block carries a keeper. A shd_skinv_hi reads Z and a shd_keep drives it back. shd_keep is a weak long-channel inverter whose current at VDD/2 is below a tenth of the unit leg's at every corner, so any driver, the unit leg included, takes a held bit over without a stalled fight. The keeper is never switched off, which keeps OE out of its path. shd_keep is drawn in step 7.

A feedback as strong as shd_tinv stalls a takeover (finding 12). With sg13g2_einvn_2 in its place, `bench/keeper_contention.sp` at tt and 27 C stops Z at 0.53 V against the unit leg's own pull-up and at 0.28 V against sg13g2_ebufn_2. Both levels lie below 0.62 V, the lowest high-skew switching point, and 0.27 and 0.21 mA flow through the fight.

A first size is an NMOS of 0.15 by 2 um and a PMOS of 0.30 by 2 um. The same run gives its sides 0.037 and 0.020 of the unit leg's sides at VDD/2. Over the fifteen points "Keeper contention on a released bus bit" gives 0.016 to 0.053, and the review gives 0.7 to 5.4 % of the unit leg's current, a hold against 7 off units at ff and 125 C, and a 2 % slower EN to Z on the unit code.

The keeper takeover bench of step 7 runs the drawn shd_keep and shd_skinv_hi, and the release bench repeats the takeover on the routed block in step 9.

## Bus monitor

shd_tinv is the one-hot select of the bus monitor. Each Z feeds a shd_tinv, their outputs meet on one node, and while MON_EN is high the encoder's decode of MSEL[2:0] enables exactly one of them. A kit inverter restores MON, so the test pins can observe any bit while each Z carries only one more gate. The monitor node has a keeper like each Z, so MON_EN low leaves MON at its last value.

shd_tinv is drawn in step 7 and compared there with sg13g2_einvn_2 in the select rows. The monitor enters the demonstrator block in step 9. The plan gives the monitor no bench row of its own.

## Slew spread bench

The bench measures the 20 % to 80 % slew of Z at 0.25 pF over the five corners at -40, 27 and 125 C and 1.2 V. The spread of one edge is (largest - smallest) / median, rise and fall are judged apart, and the row slew_spread_ratio takes the worse ratio of compensated over fixed. The fixed case holds the nominal code of tt and 27 C at every point. The bench is step 8.

The compensated case follows the chip, which latches its code once at power-up and keeps it as the die heats or cools (finding 10).

- For each corner the bench takes the flags that the sensor netlists raise at -40, 27 and 125 C and looks each set up in the nine-row table from all four flags, as the encoder does.
- Each of the three codes is simulated at all three temperatures, so each edge's compensated spread is taken over 45 combinations of corner, latch temperature and operating temperature.
- A corner that the sensor misses then costs what it costs on silicon. An ss part that powers up cold and reads as typical keeps the nominal code at 125 C, and the bench sees it.

With independent rise and fall codes and a perfect sensor, the review's estimate was 0.44 to 0.55 against the 0.6 limit, so the margin is small and sensor misses at -40 and 125 C count against it. The enable of a leg follows A by one mux delay, so the first part of each edge is driven by the previous code's legs. The sweep measures that cost. If it exceeds 5 % of slew at any point, the fallback is a leg with separate pull-up and pull-down enables. In the first block's slice the lag already exceeds that 5 %. The second simulation holds the spread against slews read from the Liberty tables at the same load.

## Release bench

The bench runs ngspice on the routed netlist of the demonstrator block. It releases the bus, loads a new code and checks that every leg follows with the right sense, which neither STA nor LVS can see. Each check reports 1 when it holds, and the row block_release_and_code counts them all. The bench is step 9.

- OE is held high through reset, the first measurement and a MEAS measurement. Every leg must carry the nominal code from RST_N low to the first sample, the latched code after it, and the same code through the MEAS measurement until its own sample. No Z may float at any time.
- A released Z held by its keeper is driven high and then low by one unit leg, and each edge must pass the keeper to the rail. The lone shd_tbuf_leg of the VALID strobe, or one leg of a neighbouring stack, serves as that unit leg.

## OE to Z row

The OE path is budgeted stage by stage at slow_1p08V_125C, and `bench/block_sta.tcl` times it in OpenSTA with OpenROAD's parasitics and case analysis setting the slow corner's code.

| stage | budget |
|---|---|
| encoder gate and buffer | 0.3 ns |
| Metal2 code track across eight slices | 0.1 ns |
| shd_mux2 | 0.25 ns |
| leg enable to Z with the slow corner's code | 0.55 ns |
| OE to Z, row block_enable_to_output | 1.2 ns |

The characteriser writes three-state enable and disable arcs from each EN pin of shd_tbuf3 with the other legs off. Those per-pin arcs stay, for the Liberty views and for the unit-leg figure that the row reports without a limit. For a code that switches several legs at once OpenSTA would take the unit leg's arc, 0.92 to 1.07 ns in the review, and the row would read about 1.7 ns (finding 14).

- shd_tbuf3 is also characterised once per code at slow_1p08V_125C, with every enable of the code switching together, into a variant Liberty file used only by this row. The characteriser of step 3 writes the library's files and not yet this one, whose form follows the netlist copy that block_sta loads it into.
- Since EN[i] follows PG[i] while A is high and NG[i] while A is low, the arc to a rising Z belongs to the slow corner's Pcode and the arc to a falling Z to its Ncode.
- The bench loads the slow code's variant under its own cell name, such as shd_tbuf3_c7, in its copy of the netlist. OpenSTA silently keeps whichever of two same-named cells it read last, so a variant under the name shd_tbuf3 could leave the unit leg's arc in place (finding 18).
- The bench prints which arc it used, and that arc is held against an ngspice run of the extracted path, the row's second simulation. The bench is step 9.

The review timed code 7 at 0.24 and 0.31 ns from EN to Z at the slow corner, inside the 0.55 ns of its stage.

## Slice and LEF block

shd_slice is the tile of one bit, one row high. It places the data select, three shd_mux2 and shd_tbuf3 as instances of the leaves at the template's slice plan, and shd_bus8 tiles it eight times with odd slices mirrored and shd_endcap at both ends of every row. Both are step 5, and the rules below come from the fifth round of the review.

- A macro's OBS closes its inside to the router, so shd_slice draws its four inner nets itself on Metal3 between the power straps. These are the data bit to the three leg selects' S and the driver's A, and each leg select's X to its EN. Their vias stay off the bus tracks, and `tech/template.tcl` lists the Metal3 tracks (finding 30).
- shd_bus8 has LEF CLASS BLOCK with a SIZE of whole sites and rows that covers the outer rails' halves, S, PG and NG pins at the top and bottom edges on their tracks, each slice's A0 to A3 and Z on Metal3 at the west and east edges, and a structural Verilog model of its leaves for the logic check (finding 34).
- The demonstrator drives bits 0 to 7 as row-form slices and bits 8 to 15 as one shd_bus8 on the same tracks, and one routed check judges both forms (finding 31).
- The block's STA reads the macro's structural netlist with the slow code's shd_tbuf3 variant in place and lumped wire capacitance from its extraction, since a timing model from OpenSTA would take the unit leg's enable arc for PG to Z and lose Z's three-state nature (finding 32).
- With a mux width of 2 the data select is shd_mux2_d, the shd_mux2 circuit on shd_mux4's pin plan with A0 and A1 on Metal1 and S on the S[0] track. A plain shd_mux2 tiled eight times would join all data inputs at the shared rails. CI's second parameter file takes a mux width of 2 once shd_mux2_d is drawn (finding 33).
