# Segmented driver

The bus driver of a slice is shd_tbuf3, three tri-state legs of weights 1, 2 and 4 that share A and Z. Each leg is the unit leg shd_tbuf_leg grown by its weight, and EN[i] turns on leg i. The select logic of the slice later sets each EN from the data bit and the rise and fall codes.

| cell | function | ports | size |
|---|---|---|---|
| shd_tbuf_leg | Z = A when EN, else high impedance | A EN Z VDD VSS | 15 sites, 7.20 by 3.78 um |
| shd_tbuf3 | Z = A when any EN[i], else high impedance | A EN[0] EN[1] EN[2] Z VDD VSS | 53 sites, 25.44 by 3.78 um |
| shd_endcap | row end, no devices | VDD VSS | 2 sites, 0.96 by 3.78 um |

## Circuit

A NAND2 of A and EN drives the output PMOS and a NOR2 of A and ENB drives the output NMOS, so both output devices are single and a disabled leg holds both off. An inverter makes ENB inside the leg. All devices are sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um, and `gen/sizes.tcl` is the one place that sets their widths for both the schematic and the layout. `gen/cells/shd_tbuf_leg.tcl` lists a leg's devices and draws it, and `gen/cells/shd_tbuf.tcl` joins legs into the segmented driver.

| device | unit leg | leg of weight k |
|---|---|---|
| output NMOS | 0.74 um, one finger | k fingers of 0.74 um |
| output PMOS | 1.5 um, two fingers | 2k fingers of 0.75 um |
| NAND2 NMOS, series | 0.37 um | 0.37 k, at most 0.74 um |
| NAND2 PMOS | 0.38 um | 0.38 k, at most 0.75 um |
| NOR2 NMOS | 0.30 um | 0.30 k, at most 0.74 um |
| NOR2 PMOS, series | 0.38 um | 0.38 k, at most 0.75 um |
| inverter | 0.42 and 0.55 um | the same |

Two 0.75 um PMOS fingers balance one 0.74 um NMOS finger. The predriver widths stop growing once a device fills its half of the row, so the weight-2 and weight-4 legs have the same predriver. Its edges are measured below.

## Layout

The legs are drawn on the row template, from left to right NOR2, inverter, NAND2 and then the output fingers. NMOS sit on y = 0.54 um and PMOS hang from y = 3.30 um, which keeps the pSD edge 0.30 um above every PMOS gate (pSD.i). Every spacing comes from the kit's rule values through `gen/rules.tcl`, and the few placement choices that no rule fixes, such as the first contact and the lowest track, stand at the top of the leg's file.

Between the two rows lie three horizontal Metal1 tracks. The middle one is the A bus. The lower one carries NG, and the upper one carries ENB, EN and PG in turn. The Z bus runs over the lower part of the PMOS row, under the source contacts that reach VDD. A net that must cross a bus, such as a PMOS drain of a predriver gate or the NMOS drains of Z, goes over it on Metal2, and every Metal2 strap sits on a template track. A and Z stop 0.12 um short of the cell sides, and shd_tbuf3 runs them through its three legs.

Magic's DRC is clean on each leaf as it is written. The whole `signoff run signoff/shd.toml` passes drc, lvs, lef, abutment, original, pex and logic on all three cells, and the planted EN swap of shd_tbuf3 fails lvs as it should.

## Measurements

Both benches run on the netlists that `signoff extract` writes, through `signoff sim signoff/shd.toml BENCH`, with 0.25 pF on Z and straight 0.1 ns input ramps. Slews are 20 % to 80 %.

| corner | unit leg rise slew | fall slew | rise over fall |
|---|---|---|---|
| typ_1p20V_25C | 0.758 ns | 0.761 ns | 0.995 |
| slow_1p08V_125C | 1.173 ns | 1.262 ns | 0.930 |
| fast_1p32V_m40C | 0.485 ns | 0.521 ns | 0.931 |

The leg's slews follow its output devices. The same bench on the schematic gives 0.748 and 0.755 ns at the typical corner, and `bench/output_stage.sp`, the output devices alone driven by one ideal ramp, gives 0.745 and 0.748 ns. `tests/benches.test` holds the leg to the stage alone within 10 % and checks that a pull-down on Z moves each figure in its own sense.

`bench/leg_internal.sp` measures the predriver edges of every leg inside shd_tbuf3 with all three legs on, PG falling as A rises and NG rising as A falls. The table gives the weight-1 and weight-4 legs.

| corner | PG fall, weight 1 | weight 4 | NG rise, weight 1 | weight 4 |
|---|---|---|---|---|
| typ_1p20V_25C | 49 ps | 62 ps | 90 ps | 104 ps |
| slow_1p08V_125C | 83 ps | 101 ps | 143 ps | 158 ps |
| fast_1p32V_m40C | 38 ps | 48 ps | 57 ps | 68 ps |

After extraction the weight-4 edges are 1.11 to 1.26 times the unit leg's. On the schematic the ratio is 1.40 for PG and 1.50 for NG (36 against 51 ps, 50 against 75 ps), because the wiring of the unit leg's own tracks, which the schematic leaves out, is a larger share of its load. Both edges stay under a fifth of the output slew at every corner.

## Heaviest leg

The predriver stops growing at weight 2, so a heavier leg has more output gate for the same predriver, and its PG and NG edges slow with the weight. We hold each edge under a fifth of the unit leg's output slew at the same corner, the smaller of rise and fall above, which gives 152 ps at typ_1p20V_25C, 235 ps at slow_1p08V_125C and 97 ps at fast_1p32V_m40C.

To find the heaviest leg that meets it, we built three-leg drivers from parameter files of weights {1 2 4}, {1 2 5}, {1 2 6}, {4 4 5}, {4 5 6}, {4 6 8}, {5 5 5}, {6 6 6}, {7 7 7} and {4 8 16}. Each was extracted by `signoff extract` and run through `signoff sim signoff/shd.toml leg_internal --corner C` at the three corners, with all legs on and 0.25 pF on Z. The deck measures every leg. The {1 2 4} run gave the figures of the table above to the picosecond. Each entry is PG fall over NG rise in ps, as a range over the sets that hold that weight.

| weight | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C | within the rule |
|---|---|---|---|---|
| 4 | 59-62 / 100-105 | 96-101 / 153-158 | 45-48 / 65-69 | at every corner |
| 5 | 76-79 / 124-130 | 122-126 / 186-193 | 58-61 / 81-86 | at every corner |
| 6 | 92-99 / 146-159 | 147-157 / 216-230 | 70-78 / 96-107 | not in three of four sets, at fast |
| 7 | 116 / 194 | 180 / 268 | 98 / 135 | no |
| 8 | 126-156 / 192-239 | 200-247 / 280-347 | 100-119 / 126-157 | no |
| 16 | 299 / 406 | 481 / 612 | 214 / 267 | no |

The NG rise at the fast corner decides. A weight-5 leg keeps at least 11 % of margin in every set, and a weight-6 leg passes only beside legs of weights 1 and 2, by less than 1 ps. Neighbouring legs move a leg's edges by up to about 10 %, while its position in the cell moves them by less than 0.1 ps. The generator therefore accepts weights up to 5 and refuses 6 and above by name. Only three-leg drivers were measured, which is every driver the generator accepts.

## Stacked leg

A parameter file with `leg_topology stacked` builds the second topology of the study under the same cell names. An inverter on A makes AB, which drives the inner gates of both output stacks, next to Z. The outer devices are the enables, EN on the NMOS stack and ENB from an inverter on EN on the PMOS stack. Each outer device and its inner neighbour share an uncontacted diffusion node, so the schematic lists the stacks one finger at a time, as they are drawn.

| device | unit leg | leg of weight k |
|---|---|---|
| NMOS stack, EN outside and AB inside | 2 and 2 fingers of 0.74 um | 2k and 2k fingers |
| PMOS stack, ENB outside and AB inside | 4 and 4 fingers of 0.75 um | 4k and 4k fingers |
| A inverter | 0.55 um NMOS, 0.75 um PMOS | k fingers |
| EN inverter | 0.37 um NMOS, 0.75 um PMOS | k fingers |

Each stacked device is twice today's single device, so the drive stays at today's. From left to right the leg holds the EN strap, the EN inverter, the stack pairs and the A inverter, and its pins are where today's are. The unit leg is 12 sites, 21.77 um2, the weight-2 leg 20 sites and the weight-4 leg 38, so shd_tbuf3 grows from 53 to 70 sites. The build of configs/leg_stacked.tcl passed signoff's drc, lvs, pex, lef, abutment, original and liberty on both cells with `signoff run signoff/shd.toml $(bin/shard vars configs/leg_stacked.tcl build/leg_stacked) --only drc,lvs,lef,pex,abutment,original,liberty`.

- EN on its track costs about 1.5 um at the left end, its strap, the pin piece and the ENB strap beside it. An 11-site leg would need EN pinned elsewhere, which changes the pin plan.
- Stack fingers of 0.765 um, the widest the contacts allow, gave delay x area of 1.00 and 1.03 times sg13g2_ebufn_2 at 100 fF, at a stronger drive than today's. We kept 0.74 and 0.75 um so that the drive and the code tables stay where they are.
- The weight limit of 5 comes from the split leg's predriver and is not measured on the stacked leg yet.

## Grown predriver

`leg_topology grown` keeps the split leg's gates and gives a leg of weight k a NAND2 and a NOR2 of exactly k times the unit widths, each in the fewest equal fingers that fit the row, rather than stopping at the row height. The PMOS finger stops at 0.765 um, what the pads on the upper track leave, and the NMOS at 0.74 um, and a count that would put a finger off the 5 nm grid takes one finger more. Weights 1 and 2 have one finger a gate, weights 3 and 4 two, and weight 5 five in the NAND2 and four in the NOR2.

Where each gate fits one finger the split leg's code draws the leg, so the grown unit leg is the split unit leg, and its extracted netlist is the same file. With more fingers, PG runs on a line of its own at the Z line's height over the NAND2's NMOS, and a Metal2 riser lifts it to its track after the last EN pad. The pin plan does not change. The legs are 7.20, 8.16 and 11.04 um wide against 7.20, 8.16 and 10.08 um, and shd_tbuf3 is 55 sites against 53. The build of configs/leg_grown.tcl passed signoff's drc, lvs, pex, lef, abutment, original and liberty on both cells.

The predriver edges of the weight-4 leg inside shd_tbuf3 with all legs on, from `signoff sim signoff/shd.toml leg_internal --corner C`, with and without the grown build's variables from `bin/shard vars`, in ps.

| corner | split, PG fall / NG rise | grown, PG fall / NG rise | grown over its own unit leg |
|---|---|---|---|
| typ_1p20V_25C | 62.3 / 104.2 | 34.9 / 58.3 | 0.67 / 0.63 |
| slow_1p08V_125C | 101.0 / 158.3 | 51.2 / 90.3 | 0.58 / 0.62 |
| fast_1p32V_m40C | 48.0 / 67.9 | 30.1 / 40.6 | 0.76 / 0.69 |

- The grown weight-4 leg's edges are quicker than its unit leg's, where the split leg's are 1.11 to 1.26 times slower, so the predriver no longer sets the weight limit. The limit of 5 stands until heavier grown legs are measured.
- The unit leg inside the grown shd_tbuf3 is 2 to 6 % slower than inside today's, 51.8 / 93.1 against 49.4 / 90.4 ps at typ_1p20V_25C. We have not traced why.
- The ENB inverter stays at the unit size, so at weight 4 it drives four times the NOR2 gate. No EN to Z timing of the grown leg was measured.

## Beside the kit

Two benches hold the driver to the specification's rows, both on the netlists that `signoff extract` writes.

`bench/tbuf3_vs_ebufn2.sp` sets shd_tbuf3 with all three legs on beside sg13g2_ebufn_2 with TE_B low, each on 0.25 pF, and the unit leg beside a second sg13g2_ebufn_2, each on 100 fF. One straight 50 ps ramp on A drives all four cells. Delays run from A's 50 % point to Z's, and slews from 20 to 80 % of Z. The post step `bench/tbuf3_vs_ebufn2.tcl` takes each cell's worse edge, the larger delay of rise and fall, and the areas from the SIZE lines of the unit leg's LEF and the kit's standard-cell LEF, 27.22 and 18.14 um2.

The figures below come from `signoff run signoff/shd.toml --only spec,faults`, and `signoff sim signoff/shd.toml tbuf3_vs_ebufn2 --corner C` gives the same. Delays are in ps, rise over fall.

| corner | shd_tbuf3, 0.25 pF | sg13g2_ebufn_2, 0.25 pF | delay ratio, at most 0.5 |
|---|---|---|---|
| typ_1p20V_25C | 182 / 256 | 781 / 577 | 0.328 |
| slow_1p08V_125C | 289 / 411 | 1225 / 945 | 0.336 |

| corner | shd_tbuf_leg, 100 fF | sg13g2_ebufn_2, 100 fF | delay x area ratio, at most 1.0 |
|---|---|---|---|
| typ_1p20V_25C | 314 / 410 | 351 / 272 | 1.753 |
| slow_1p08V_125C | 499 / 674 | 548 / 438 | 1.845 |

- shd_tbuf3 meets its row with a third of the kit cell's delay. Its worse edge is the fall and the kit cell's is the rise.
- The unit leg misses its row at both corners. Its fall at 100 fF is 17 % slower than the kit cell's rise at typ_1p20V_25C, and it takes 1.5 times the area. The row stays on the pending list until the topology study below chooses the leg.

`bench/leg_ratio.sp` holds Z of four copies of shd_tbuf3 at half supply by a source, with EN[2] alone or EN[0] alone high and A high for the pull-up current or low for the pull-down current. It prints leg2_to_leg0 once for each side, and signoff judges both values. We tried this with `signoff sim signoff/shd.toml leg_ratio --corner typ_1p20V_25C` and a third line for the trial, 7.5 after the two and then 2.0 before them, and each failed the row.

| corner | pull-up, EN[2] / EN[0] (uA) | ratio | pull-down, EN[2] / EN[0] (uA) | ratio |
|---|---|---|---|---|
| typ_1p20V_25C | 1046.2 / 261.6 | 4.000 | 1013.1 / 253.3 | 4.000 |
| slow_1p08V_125C | 605.7 / 151.4 | 4.000 | 546.7 / 136.7 | 4.000 |
| fast_1p32V_m40C | 1806.8 / 451.7 | 4.000 | 1645.7 / 411.4 | 4.000 |

These come from `signoff sim signoff/shd.toml leg_ratio`. With Z held, the current follows the output fingers alone, and the weight-4 leg has four times the unit leg's fingers of the same width, so the ratio is 4 to five digits. The planted EN swap, `tests/faults/tbuf3_en_swap.patch`, reads 0.25 and fails the row as well as lvs.

### Hand checks

`make driver-check` holds both benches once at typ_1p20V_25C. It runs the two decks on the extracted netlists through `gen/sim.tcl` and reads them with the post step's reader.

The on-resistance of each output device is the mean of V/I with Z forced to the far rail and to half supply, from the operating-point decks of `char/rc_check.tcl`. The hand delay is 0.69 R C on 100 fF. It leaves out the input ramp and the predriver, so it lies below the bench's delay, and at 100 fF the output stage is the larger part of each delay, so it is at least half of it. The check holds each edge's hand over bench within 0.5 to 1.0, which a doubled or halved delay falls outside. The kit cell's PMOS stack has 1.4 times the on-resistance of its NMOS stack, so its edges swapped fall outside as well, while the leg's two devices differ by 7 % and a swap of its edges moves neither the check nor the figure.

| cell | edge | on-resistance (ohm) | hand (ps) | bench (ps) | hand over bench |
|---|---|---|---|---|---|
| shd_tbuf_leg | rise | 3031 | 209.2 | 313.7 | 0.667 |
| shd_tbuf_leg | fall | 3254 | 224.5 | 410.3 | 0.547 |
| sg13g2_ebufn_2 | rise | 4277 | 295.1 | 351.1 | 0.840 |
| sg13g2_ebufn_2 | fall | 3027 | 208.9 | 272.2 | 0.767 |

The hand delay x area ratio is 1.141 against the bench's 1.753. From its output devices alone the leg would miss the row by 14 %. The rest of the gap lies in the leg's fall, where the hand figure covers the least of the bench's delay, since NG rises through the NOR2's series PMOS before the output NMOS turns on.

The check also holds each side's leg2_to_leg0 against the weight of EN[2] over that of EN[0], 4 over 1, which it takes from the registry's driver and configs/default.tcl. Each side must lie within 0.85 to 1.15 of it, the row's 3.4 to 4.6, and both sides give 1.000.

The figures of this section's hand checks come from `tclsh bench/driver_check.tcl build/extracted build/extracted_kit/sg13g2_ebufn_2.spice configs/default.tcl`, the last step of `make driver-check`, with the kit cell extracted by `signoff extract signoff/shd.toml sg13g2_ebufn_2 --to build/extracted_kit`. `tests/driver_benches.test` holds the readers, the worse-edge choice, both bands and the two copies of the bench output with the kit cell's edges swapped and with the leg's fall doubled.

## Topology study

We compare candidate legs with the kit's three-state buffers sg13g2_ebufn_2, _4 and _8 to choose the leg that the segmented driver is built from. Three legs are to be drawn on the template and extracted.

- Today's leg, the NAND2 and NOR2 predriver with single output devices described above.
- A stacked output behind one inverter on A, with the enable on the outer devices.
- A predriver that grows with the leg's weight across more sites.

`bench/leg_study.tcl` takes each candidate's build folder and reads the extracted unit leg and its LEF there. It has `signoff extract` write the three kit cells into its own output folder, writes one deck for each cell and corner, and runs the decks through `gen/sim.tcl` three at a time. Every figure comes from extracted netlists on both sides.

- A moves as a straight ramp of 50 ps from rail to rail, which is 30 ps from 20 to 80 %, with the enable on and 10 fF, 100 fF or 0.25 pF on Z. Delays run from A's 50 % point to Z's, and slews from 20 to 80 % of Z. The tables give the worse edge, the larger of rise and fall.
- Energy is what the supply gives over one rise and one fall of Z into 100 fF, less the load's C V^2, which is 144 fJ at typ_1p20V_25C and 117 fJ at slow_1p08V_125C. What remains is the cell's own energy for the pair of edges.
- Pin capacitance is the charge that the pin's source gives over the swing, with 10 fF on Z. It is the mean of rise and fall from each level of the other input. A moves with the enable on and off, and EN, which is TE_B on the kit's cells, moves with A at each level, so Z keeps its level.
- Leakage is the supply's power at the operating point, as the mean over the four states of A and EN.
- Area is the SIZE in the LEF, ours from the build folder and the kit's from its standard-cell LEF.
- The delay x area ratio is the leg's worse-edge delay times its area over the same product of a kit cell, at the same load and corner.

The corners are the kit's mos_tt at 1.2 V and 25 C (typ_1p20V_25C) and mos_ss at 1.08 V and 125 C (slow_1p08V_125C). A missing, failed or garbled figure, or a Z that is not within 2 % of its rail before the next edge, stops the run with its reason, and no table is written.

### Results

The tables come from `tclsh bench/leg_study.tcl --folder build/leg_study today=build stacked=build/leg_stacked`. That run holds today's leg, from the default build, and the stacked leg of 12 sites, from `make library CONFIG=configs/leg_stacked.tcl BUILD=build/leg_stacked`. A first run on today's leg alone, and a run on an earlier stacked leg of 13 sites, gave the same figures for today's leg and the kit cells. The grown leg's unit leg is the split one, and `tclsh bench/leg_study.tcl --folder build/leg_study_grown today=build stacked=build/leg_stacked grown=build/leg_grown` gave it today's figures in every column, so the tables leave it out. build/leg_study/leg_study.csv holds the last run with rise and fall apart.

Delay and 20 to 80 % slew of A to Z in ps, the worse edge, r for rise and f for fall.

| name | corner | delay 10 fF | delay 100 fF | delay 0.25 pF | slew 10 fF | slew 100 fF | slew 0.25 pF |
|---|---|---|---|---|---|---|---|
| today | typ_1p20V_25C | 200 f | 411 f | 740 f | 61 f | 318 f | 763 f |
| today | slow_1p08V_125C | 326 f | 674 f | 1224 f | 99 f | 526 f | 1263 f |
| stacked | typ_1p20V_25C | 113 f | 300 f | 608 r | 50 f | 316 r | 760 r |
| stacked | slow_1p08V_125C | 172 f | 481 f | 988 f | 81 f | 492 r | 1182 r |
| sg13g2_ebufn_2 | typ_1p20V_25C | 91 r | 351 r | 781 r | 55 r | 415 r | 1016 r |
| sg13g2_ebufn_2 | slow_1p08V_125C | 138 r | 548 r | 1225 r | 85 r | 644 r | 1576 r |
| sg13g2_ebufn_4 | typ_1p20V_25C | 96 f | 223 r | 439 r | 38 r | 217 r | 518 r |
| sg13g2_ebufn_4 | slow_1p08V_125C | 144 f | 347 r | 686 r | 59 r | 336 r | 803 r |
| sg13g2_ebufn_8 | typ_1p20V_25C | 85 f | 148 r | 257 r | 29 r | 117 r | 267 r |
| sg13g2_ebufn_8 | slow_1p08V_125C | 128 f | 229 r | 400 r | 45 r | 182 r | 415 r |

Pin capacitance as charge over swing, EN being TE_B on the kit's cells. Energy is the supply's over a rise and a fall of Z at 100 fF, less the load's C V^2. Leakage is the mean over the four input states.

| name | corner | A (fF) | EN (fF) | energy (fJ) | leakage (nW) | area (um2) |
|---|---|---|---|---|---|---|
| today | typ_1p20V_25C | 5.79 | 3.44 | 25.3 | 0.111 | 27.22 |
| today | slow_1p08V_125C | 5.71 | 3.33 | 20.8 | 0.625 | 27.22 |
| stacked | typ_1p20V_25C | 4.46 | 5.56 | 25.0 | 0.177 | 21.77 |
| stacked | slow_1p08V_125C | 4.38 | 5.41 | 20.1 | 0.851 | 21.77 |
| sg13g2_ebufn_2 | typ_1p20V_25C | 2.90 | 5.34 | 19.8 | 0.196 | 18.14 |
| sg13g2_ebufn_2 | slow_1p08V_125C | 2.80 | 5.13 | 15.8 | 0.916 | 18.14 |
| sg13g2_ebufn_4 | typ_1p20V_25C | 3.41 | 8.30 | 36.9 | 0.321 | 27.22 |
| sg13g2_ebufn_4 | slow_1p08V_125C | 3.29 | 7.96 | 29.5 | 1.37 | 27.22 |
| sg13g2_ebufn_8 | typ_1p20V_25C | 6.07 | 12.71 | 71.7 | 0.597 | 45.36 |
| sg13g2_ebufn_8 | slow_1p08V_125C | 5.83 | 12.17 | 57.2 | 2.45 | 45.36 |

Worse-edge delay times area, over the kit cell's at the same load and corner.

| name | corner | load | against ebufn_2 | against ebufn_4 | against ebufn_8 |
|---|---|---|---|---|---|
| today | typ_1p20V_25C | 10 fF | 3.32 | 2.10 | 1.41 |
| today | typ_1p20V_25C | 100 fF | 1.75 | 1.84 | 1.66 |
| today | typ_1p20V_25C | 0.25 pF | 1.42 | 1.69 | 1.72 |
| today | slow_1p08V_125C | 10 fF | 3.55 | 2.26 | 1.53 |
| today | slow_1p08V_125C | 100 fF | 1.85 | 1.94 | 1.77 |
| today | slow_1p08V_125C | 0.25 pF | 1.50 | 1.78 | 1.84 |
| stacked | typ_1p20V_25C | 10 fF | 1.49 | 0.94 | 0.63 |
| stacked | typ_1p20V_25C | 100 fF | 1.02 | 1.07 | 0.97 |
| stacked | typ_1p20V_25C | 0.25 pF | 0.93 | 1.11 | 1.13 |
| stacked | slow_1p08V_125C | 10 fF | 1.50 | 0.95 | 0.65 |
| stacked | slow_1p08V_125C | 100 fF | 1.05 | 1.11 | 1.01 |
| stacked | slow_1p08V_125C | 0.25 pF | 0.97 | 1.15 | 1.19 |

We make each comparison at all three loads and both corners, against each of the three kit cells.

- Today's leg loses on delay x area to every kit cell at every load and corner, by 1.41 to 3.55 times, and by 1.66 to 1.94 times at 100 fF.
- Its worse edge is the fall at every load. At 10 fF it takes 200 ps against 85 to 96 ps for the kit cells, since the fall waits for NG to rise through the NOR2's series PMOS, the slower of the two predriver edges in the table above.
- At 0.25 pF its output devices carry it. It takes 740 ps against 781 ps for sg13g2_ebufn_2 with a slew of 763 against 1016 ps, but sg13g2_ebufn_2 needs two thirds of the area.
- The stacked leg is 12 sites wide against 15, and quicker at every load and corner. At 100 fF its delay x area is 0.97 to 1.11 times the kit cells', against 1.66 to 1.94 for today's leg, and 1.02 and 1.05 times sg13g2_ebufn_2's, just past the row's 1.0. At 10 fF it beats sg13g2_ebufn_4 and _8, and at 0.25 pF sg13g2_ebufn_2 (0.93 and 0.97).
- Its worse edge is the fall at 10 and 100 fF, at 113 ps into 10 fF at the typical corner, and the rise or the fall at 0.25 pF.
- A loads its driver with 5.8 fF on today's leg, which drives both devices of the NAND2 and of the NOR2, and with 4.5 fF on the stacked leg, against 2.9 and 3.4 fF on sg13g2_ebufn_2 and _4. EN takes 3.4 fF on today's leg and 5.6 fF on the stacked leg, whose enable reaches the outer output devices.
- Both legs' own energy for a rise and a fall at 100 fF is about 25 fJ at the typical corner, between the 19.8 fJ of sg13g2_ebufn_2 and the 36.9 fJ of sg13g2_ebufn_4. Today's leg leaks least of all five cells, and the stacked leg leaks less than every kit cell.

Of the three legs, the stacked leg is ahead on every delay x area figure of the unit leg, and the grown leg is today's unit leg with quicker heavy legs. The stacked leg misses the row by 2 and 5 %. Choosing it changes shd_tbuf3 from 53 to 70 sites and the driver and code tables, and that step is still open.

### Checks on the study

- `tests/leg_study.test` runs the same deck on build/extracted/shd_tbuf_leg.spice at typ_1p20V_25C with the ramp of the Liberty's 0.1 ns slew row, 0.1 / 0.6 ns from rail to rail, into 0.25 pF, and holds each edge within 10 % of the committed Liberty's A to Z table. That deck, run once from tclsh, gave 647 ps for the rise and 758 ps for the fall against 648 and 759 ps in the table.
- The study's leakage of today's leg at typ_1p20V_25C, 110.5 pW, is the Liberty's cell leakage.
- The kit's Liberty states TE_B at 6.4, 10.4 and 17.6 fF for the three cells at the typical corner, above the study's 5.3, 8.3 and 12.7 fF. We have not traced the difference, and the study takes every cell's pins in the one way.

## Open points

- The unit leg misses leg_delay_area_vs_ebufn2, 1.753 and 1.845 against 1.0, and the row is on the pending list until the topology study chooses the leg. The stacked leg reaches 1.02 and 1.05 in the study. shd_tbuf3 meets tbuf3_delay_vs_ebufn2, and the driver meets leg_weight_ratio.
- The choice of leg, its weight limit and the driver and code tables that follow from it are still open.
- The unit leg is 27.2 um2 against 18.1 um2 for sg13g2_ebufn_2. Its predriver and the three tracks take most of the difference.
