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

## Open points

- The comparison with sg13g2_ebufn_2 and the leg weight ratio are the specification's rows for the segmented driver study and are on the pending list.
- The unit leg is 27.2 um2 against 18.1 um2 for sg13g2_ebufn_2. Its predriver and the three tracks take most of the difference.
