# Segmented driver

The bus driver of a slice is shd_tbuf3, three tri-state legs of weights 1, 2 and 4 that share A and Z. Each leg is the unit leg shd_tbuf_leg grown by its weight, and EN[i] turns on leg i. The select logic of the slice later sets each EN from the data bit and the rise and fall codes.

| cell | function | ports | size |
|---|---|---|---|
| shd_tbuf_leg | Z = A when EN, else high impedance | A EN Z VDD VSS | 15 sites, 7.20 by 3.78 um |
| shd_tbuf3 | Z = A when any EN[i], else high impedance | A EN[0] EN[1] EN[2] Z VDD VSS | 53 sites, 25.44 by 3.78 um |
| shd_endcap | row end, no devices | VDD VSS | 2 sites, 0.96 by 3.78 um |

## Circuit

A NAND2 of A and EN drives the output PMOS and a NOR2 of A and ENB drives the output NMOS, so both output devices are single and a disabled leg holds both off. An inverter makes ENB inside the leg. All devices are sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um, and `gen/sizes.tcl` is the one place that sets their widths for both the schematic and the layout.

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

The legs are drawn by `gen/leg.tcl` on the row template, from left to right NOR2, inverter, NAND2 and then the output fingers. NMOS sit on y = 0.54 um and PMOS hang from y = 3.30 um, which keeps the pSD edge 0.30 um above every PMOS gate (pSD.i).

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

`bench/leg_internal.sp` measures the predriver edges inside shd_tbuf3 with all three legs on, PG falling and NG rising, for the weight-1 and weight-4 legs.

| corner | PG fall, weight 1 | weight 4 | NG rise, weight 1 | weight 4 |
|---|---|---|---|---|
| typ_1p20V_25C | 49 ps | 62 ps | 90 ps | 104 ps |
| slow_1p08V_125C | 83 ps | 101 ps | 143 ps | 158 ps |
| fast_1p32V_m40C | 38 ps | 48 ps | 57 ps | 68 ps |

After extraction the weight-4 edges are 1.11 to 1.26 times the unit leg's. On the schematic the ratio is 1.40 for PG and 1.50 for NG (36 against 51 ps, 50 against 75 ps), because the wiring of the unit leg's own tracks, which the schematic leaves out, is a larger share of its load. Both edges stay under a fifth of the output slew at every corner.

## Open points

- The comparison with sg13g2_ebufn_2 and the leg weight ratio are the specification's rows for the segmented driver study and are on the pending list.
- The unit leg is 27.2 um2 against 18.1 um2 for sg13g2_ebufn_2. Its predriver and the three tracks take most of the difference.
