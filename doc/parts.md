# Parts not built yet

These parts come later in the plan's order of work. Each description gives the design as "SHARD architecture" has it and then the rules that the second round of cases on the plan adds. A part is built to these rules, and its case stays on the pending list until its test exists.

## Encoder and control row

The encoder is RTL on sg13g2_stdcell. When RST_N is released it holds SENSE high for 64 cycles of CLK, samples the four flags on the 60th rising edge and then drops SENSE. The latched flags select Pcode[2:0] and Ncode[2:0] from the table that the slew study writes, FIX selects the nominal code in their place, and OE gates both codes onto PG[2:0] and NG[2:0] through non-inverting buffers.

| pin | direction | meaning |
|---|---|---|
| CLK | in | any clock up to 50 MHz |
| RST_N | in | low resets the encoder, release starts a measurement |
| OE | in | high drives the bus |
| FIX | in | high holds the nominal code |
| PF PS NF NS | in | sensor flags, senses as in `block/rtl/shd_flags.vh` |
| SENSE_N | out | low while the sensors are on |
| PG[2:0] NG[2:0] | out | gated codes for the stack |
| CORNER[2:0] | out | decoded corner, for test |

Rules added by the cases:

- Reset selects the nominal code, and the nominal code stays on PG and NG until the flags are sampled. The code changes once, on the sampling edge. A user may hold OE high from power-up with a slow CLK (60 us of measurement at 1 MHz), and the bus must be driven all that time. The flag registers never decode from their reset value, because all-zero flags read as fast PMOS and fast NMOS (PF and NF are low when asserted) and would give a slow part the weakest code.
- Pcode is looked up from PF and PS alone and Ncode from NF and NS alone. Ordinary silicon raises nine flag states, and only five of them are named corners. A part with a fast PMOS and a typical NMOS asserts only PF, and a five-corner decode has no code for it.

| PMOS flags | Pcode | NMOS flags | Ncode |
|---|---|---|---|
| PF asserted, PS not | fast PMOS code | NF asserted, NS not | fast NMOS code |
| neither asserted | nominal | neither asserted | nominal |
| PS asserted, PF not | slow PMOS code | NS asserted, NF not | slow NMOS code |
| both asserted | nominal | both asserted | nominal |

- The table therefore holds three Pcodes and three Ncodes, one for each state of each device type. A fast PMOS code serves both ff and sf, and a slow one both ss and fs, so the slew study chooses each code over both corners that share it.
- CORNER[2:0] cannot name nine states in three bits. It names the five corners and gives one further value for every other state.
- The encoder's own test drives all 16 flag inputs and checks Pcode and Ncode for each, with FIX low and high. It also checks the codes from reset to the sampling edge.

## Bus keeper

Each Z of the demonstrator block carries a keeper. A shd_skinv_hi reads Z and a feedback cell, enabled while OE is low, drives it back, so a released bit holds its last level against leakage.

Rules added by the cases:

- The feedback cell is a separate weak cell of long narrow devices, not shd_tinv. At VDD/2 with its gate fully on, each side gives less than a tenth of the current of the unit leg side it fights, at every corner and temperature. Any driver of unit-leg drive, from this stack or another, must then take a released bit over. shd_tinv keeps its place among the select cells, and the demonstrator block finds it another real role.
- A feedback cell as strong as shd_tinv stalls a takeover. With sg13g2_einvn_2 standing in for shd_tinv, bench/keeper_contention.sp at tt, 27 C stops Z at 0.53 V against the unit leg's own pull-up and at 0.28 V against sg13g2_ebufn_2, both below the 0.62 V where the lowest shd_skinv_hi switches, and 0.27 and 0.21 mA flow through the fight.
- A first size that meets the rule is an NMOS of 0.15 by 2 um and a PMOS of 0.30 by 2 um. Its figures are in "Keeper contention on a released bus bit".

## Slew spread bench

The bench measures the 20 % to 80 % slew of Z at 0.25 pF over the five corners and -40, 27 and 125 C at 1.2 V. The spread of one edge is (largest - smallest) / median, rise and fall are judged apart, and the row slew_spread_ratio takes the worse ratio of compensated over fixed. The fixed case holds the nominal code at every point.

Rules added by the cases:

- The chip latches its code once, at power-up, and keeps it as the die heats or cools. The compensated case therefore pairs a latch temperature with an operating temperature. For each corner the bench takes the flags that the sensor netlists raise at each of the three temperatures, looks the code up as the encoder does, and simulates that code at all three temperatures. The compensated spread of each edge is taken over the 45 combinations of corner, latch temperature and operating temperature.
- The sensor rows allow one missed corner of five at -40 C and another at 125 C. Such a miss then costs the row what it costs on silicon. A slow part that powers up cold and reads typical keeps the nominal code at 125 C, and the bench sees that case.
- The code lookup is the encoder's, with Pcode and Ncode taken independently.

## Release bench

The bench runs ngspice on the routed netlist of the demonstrator block. It releases the bus, loads a new code and checks that every leg follows with the right sense, which neither STA nor LVS can see. Each check reports 1 when it holds.

Rules added by the cases:

- OE is held high through reset and through the whole measurement. The checks ask that every leg carries the nominal code from reset to the sampling edge and the latched code after it, and that no Z floats at any time.
- A released Z held by its keeper is driven high and then low by one unit leg, and each edge must reach the rail past the keeper. The lone shd_tbuf_leg of the VALID strobe, or one leg of a neighbouring stack, serves as the unit leg.

## Characterisation of shd_tbuf3 for the OE row

The characteriser writes three-state enable and disable arcs from each EN pin of shd_tbuf3, with the other legs off. Those per-pin arcs stay, for the Liberty views and for the unit-leg figure that the plan reports without a limit.

Rules added by the cases:

- Case analysis cannot build the slow code's OE delay from per-pin arcs. With all three legs in the slow code, the three enables switch together with OE, but OpenSTA times each EN path on its own and takes the slowest. That is EN[0] with the other legs off, about 1.2 ns for the output stage alone. With 0.65 ns of encoder, track and mux it comes to 1.85 ns against the 1.2 ns limit.
- For the row we characterise shd_tbuf3 once per code, as one Liberty variant in which every enable of the code switches together. The enable arc to a rising Z uses the legs that the code's Pcode names, and the arc to a falling Z the legs its Ncode names. Only slow_1p08V_125C is needed for the row.
- The block_sta run loads the slow code's variant in place of the per-pin model. Its second simulation is the ngspice run of the extracted OE path with the same code.
