# First routed block

shd_first_block is the first block placed and routed with our cells, step 4 of the plan. It uses every row cell drawn so far in a real role, so that signoff's routed check judges each cell as it is now drawn inside a routed block, clean in the kit's DRC and LVS. The demonstrator of step 9, with eight slices, four sensors, the encoder and the bus monitor, replaces it later. `block/rtl/shd_first_block.v` is the top level, `block/config.mk` the ORFS configuration for ihp-sg13g2, and `make block` builds it from source into build/block.

| port | direction | role |
|---|---|---|
| A0[1:0], A1[1:0] | input | data of the two slices |
| S | input | data select, A1 when high |
| PG[2:0], NG[2:0] | input | leg codes of the rising and the falling edge |
| Z[1:0] | three-state output | bus bits |
| STROBE, OE | input | data and enable of the VALID strobe |
| VALID | three-state output | strobe beside the bus |
| MEAS_N | input | low while the sensor measures |
| CLK, RST_N | input | clock and reset of the sensor flag |
| PFAST | output | sampled PF of shd_psens_f |

## Function

Each slice is one bit of the bus. A shd_mux2 selects the data bit, three more set the leg enables, EN[i] = A ? PG[i] : NG[i], and a shd_tbuf3 drives Z. A lone shd_tbuf_leg drives VALID from STROBE while OE is high, as the plan's strobe does beside the bus. MEAS_N drives RST of shd_psens_f through a shd_skinv_lo, PF passes a shd_skinv_hi, and the kit's sg13g2_dfrbp_1 samples it on CLK, so that Q_N gives PF. The flip-flop is the one kit cell that the function needs. shd_endcap closes both ends of every row.

## Placement

gen/block.tcl writes the slices' places from the slice plan of `tech/template.tcl` and the cells' LEF widths, and the block's tapcell step places them, fixed, after the end caps. Slice i fills row i, and odd rows are mirrored about x, so the two slices share a rail.

- The leg selects sit at sites 24, 36 and 48 of the slice and shd_tbuf3 at site 60. Each leg select's A0 and A1 are Metal2 lines the height of the cell on the NG and PG tracks, so in both rows the codes run straight up one Metal2 track each, and the router reaches each code once.
- The data select is a shd_mux2 in the slot that the plan keeps for shd_mux4, which is not drawn yet. Its A0 and A1 are Metal2 lines the height of the cell too, so the generator gives each slice the first column whose Metal2 tracks miss the S tracks and the data select below. That is site 3 of the slot in slice 0 and site 7 in slice 1.
- S reaches each data select through the router, since shd_mux2 takes S on Metal1. It gets a Metal2 track of its own once shd_mux4 is drawn, and `signoff/pending` keeps the item open.
- ORFS places the sensor, its two inverters, the flip-flop and the strobe leg in the other rows.

## Flow settings

- The die is 76.80 by 45.36 um and the core 67.20 by 30.24 um, 8 rows of 140 sites, starting 10 sites and 2 rows in. Metal2 tracks lie at x = 0.24 + 0.48 k um of the die, the template's tracks in every cell (`block/make_tracks.tcl`). The kit's tracks stand for the other layers.
- Our cells are marked do not touch before floorplan repair, because repair may swap one cell for another of equal function, and the two skew inverters have equal functions. Global connection skips such cells, so their rails are joined first.
- The kit's power grid stopped with PDN-0185 on cores 22.68 and 37.80 um tall, since its TopMetal2 straps take 40 um past an offset of 13.6 um. `block/pdn.tcl` keeps the Metal1 rails and adds three TopMetal1 straps, which are the supply pins, over the drivers and past the slices, where no code pin reaches a rail on Metal2.
- Fill uses sg13g2_fill_1, _2, _4 and _8 only, since decap cells break M1.b beside our cells.
- No port gets a buffer, since Z and VALID are three-state.
- The flow reads our committed LEF and Liberty and the GDS that `make views` draws, and merges that GDS into the block's.

## Results

In the clean-clone CI run 20261220T213455Z signoff's routed check found the block's GDS clean in the kit's KLayout deck, and Magic and netgen matched 231 devices against the netlist of the routed database over the cells' schematics. Every drawn row cell is in the block as now drawn. The three sensors that are schematics only cannot be placed, and `signoff/pending` holds them until step 6.

| figure | value |
|---|---|
| die | 76.80 by 45.36 um, 3,484 um2 |
| core | 67.20 by 30.24 um, 2,032 um2 |
| cells other than fill | 31: 8 shd_mux2, 2 shd_tbuf3, 1 shd_tbuf_leg, 1 shd_psens_f, 1 shd_skinv_hi, 1 shd_skinv_lo, 16 shd_endcap, 1 sg13g2_dfrbp_1 |
| fill cells | 112 |
| cell area | 751 um2 |
| utilisation | 37 % of the core |

The figures are those of the flow's final report and database in the same run, where `make block` took 71 s on 8 cores. It took 85 s in run 20261220T214715Z, pinned to 2 cores. By hand, the cell area is 8 x 18.14 + 2 x 96.16 + 27.22 + 214.10 + 45.36 + 16.33 + 16 x 3.63 + 52.62 = 751.2 um2 from the LEF sizes, and 751.2 / 2,032.1 is 37.0 %. tests/block.test makes the same sum from the database and the LEF files and holds it to the report.
