# Select cells

shd_mux2 is the first select cell, X = S ? A1 : A0 in static CMOS with a buffered output. In every slice three of them set the leg enables, EN[i] = A ? PG[i] : NG[i], so A0 takes NG[i], A1 takes PG[i], S takes the slice's data bit A and X drives EN[i] of shd_tbuf3. The data bit reaches every leg through one shd_mux2, so its delay adds to every edge of the bus. shd_mux4 and shd_tinv follow in steps 5 and 7 of the plan. `gen/cells/shd_mux2.tcl` is the one place for the cell's devices and layout, and `gen/sizes.tcl` holds its widths.

| cell | function | ports | size |
|---|---|---|---|
| shd_mux2 | X = S ? A1 : A0 | A0 A1 S X VDD VSS | 10 sites, 4.80 by 3.78 um, 18.14 um2 |

sg13g2_mux2_1 is also 10 sites, so shd_mux2 has the kit cell's area, against a goal of at most 22.68 um2 and the 12 sites that the slice plan keeps for each slot.

## Circuit

A select inverter makes SB. Two clocked inverters share the inner node Y, the one of A0 enabled while S is low and the one of A1 while S is high, with the select devices at the rails and the data devices at Y. An output inverter drives X. All gates are 0.13 um long.

| devices | gate | width, um |
|---|---|---|
| select inverter | S | NMOS 0.42, PMOS 0.70 |
| clocked inverter of A0 | A0, and SB on the NMOS and S on the PMOS | NMOS 0.80, PMOS 1.10 |
| clocked inverter of A1 | A1, and S on the NMOS and SB on the PMOS | NMOS 0.80, PMOS 1.10 |
| output inverter | Y | NMOS 0.74, PMOS 1.10 |

## Layout

Both rows are one run of diffusion with five contact columns: SB at the left edge, a rail, Y in the middle, a rail and X at the right edge. The gates between them are, from the left, S of the select inverter, a split gate with S on the PMOS and SB on the NMOS, A0, A1, a split gate with SB on the PMOS and S on the NMOS, and Y of the output inverter.

- Poly contacts sit on two tracks between the rows, the low one for the NMOS halves of the split gates and for A0, A1 and Y, the high one for the PMOS halves and S. The two pads of a split gate stand one poly space apart in the same column, so the NMOS and the PMOS together get 1.90 um of the row. An NMOS stack of 0.80 um leaves 1.10 um for the PMOS, and the generator refuses sizes that do not fit.
- S and SB cross between the split gates. SB runs on a track over the NMOS to one split gate and on a track over the PMOS to the other, and S runs on the high track and drops to the low one beyond A1.
- The drains of Y meet on Metal2, on the track between those of A0 and A1, so that the crossing tracks pass under it. Y then runs over the NMOS to the output gate.
- A0 and A1 are Metal2 lines across the whole cell on local tracks 3 and 5 (1.68 and 2.64 um), the NG and PG tracks of every shd_mux2 slot in `tech/template.tcl`, so the codes of a stack of slices run straight up. Their poly pads and vias are part of the same LEF pins in Metal1.

The first layout put SB's upper track M1.b above S. The two switch in opposite senses, Magic's extraction gave 0.89 fF between them, and the energy when S fell came out at 1.20 times the kit cell's at slow_1p08V_125C. SB's track now sits as high as two rows of PMOS rail contacts allow and the high track is only as tall as its contacts, which leaves 0.61 fF. By hand, the two tracks run side by side for 2.605 um, and the sidewall term of the kit's Magic extraction file, 28.735 / (d - 0.057) aF per um, gives 0.609 fF at 0.18 um apart and 0.336 fF at 0.28 um, a drop of 0.273 fF against the 0.278 fF between the two extractions.

| pin | layer | where |
|---|---|---|
| A0 | Metal2 and Metal1 | x = 1.58 to 1.78 um across the cell, pad at 1.395 to 1.605 um |
| A1 | Metal2 and Metal1 | x = 2.54 to 2.74 um across the cell, pad at 1.395 to 1.605 um |
| S | Metal1 | high track, y = 1.90 to 2.06 um from x = 0.52 to 3.125 um, and its drop to the low track |
| X | Metal1 | drain line, x = 4.255 to 4.415 um from y = 0.50 to 3.28 um |
| VDD, VSS | Metal1 | rails |

## Checks

shd_mux2 passes drc, lvs, lef, abutment, original and pex in `signoff run`, and the template check in `bin/shard build` (clean-clone CI run 20261220T143302Z). `tests/mux2.test` holds the floorplan, the slot tracks and the refusals of sizes and slice plans that the cell cannot draw, and reads the Metal2 pins back from the committed LEF.

The fault `tests/faults/mux2_a_swap.patch` moves the A0 label onto A1's track and the A1 label onto A0's. One [[fault]] entry must fail lvs, and a second, mux2_a_swap_logic, must fail logic, where the swapped layout is held against the Liberty function and the Verilog model. Both were caught in the clean-clone CI run 20261220T200331Z, where the faults check passed 5 of 5.

## Against sg13g2_mux2_1

`bench/select_vs_kit.sp` runs the extracted shd_mux2 beside the extracted sg13g2_mux2_1. Each drives EN[2] of its own extracted shd_tbuf3, the heaviest enable of the slice, and 1.46 fF for a Metal2 track of about 20 um, the distance from slot 2's X to that pin in the slice plan. Inputs are straight 0.1 ns ramps, delays run from the input at half supply to X at half supply, and the energy of an arc is the charge drawn from the cell's own supply over 2 ns from just before the edge, times the supply. S is switched with A0 low and A1 high and again with A0 high and A1 low, so it has an arc for each edge of X. `bench/select_vs_kit.tcl` pairs the arcs and gives each cell's worst ratio.

The rows select_delay_vs_kit and select_energy_vs_kit take the worst over shd_mux2, shd_mux4 and shd_tinv, so the post step prints no row figure until the deck holds all three, and both rows stay open. shd_mux2's own part is met at every corner.

| corner | worst delay ratio | arc | worst energy ratio | arc |
|---|---|---|---|---|
| typ_1p20V_25C | 1.016 | S falls, X rises | 1.137 | S falls, X falls |
| slow_1p08V_125C | 1.017 | S falls, X falls | 1.144 | S falls, X falls |
| fast_1p32V_m40C | 1.019 | S falls, X rises | 1.129 | S falls, X falls |

The arcs at typ_1p20V_25C, delays in ps and energies in fJ:

| arc | shd_mux2 delay | kit delay | ratio | shd_mux2 energy | kit energy | ratio |
|---|---|---|---|---|---|---|
| A0 rises | 104.1 | 104.3 | 0.998 | 12.77 | 13.52 | 0.945 |
| A0 falls | 124.7 | 126.3 | 0.987 | 12.10 | 10.93 | 1.107 |
| A1 rises | 103.5 | 106.3 | 0.974 | 11.72 | 12.07 | 0.971 |
| A1 falls | 124.8 | 129.9 | 0.960 | 12.60 | 12.27 | 1.027 |
| S falls, X falls | 129.1 | 127.2 | 1.015 | 19.56 | 17.21 | 1.137 |
| S rises, X rises | 103.6 | 102.1 | 1.015 | 12.99 | 13.93 | 0.932 |
| S falls, X rises | 150.0 | 147.6 | 1.016 | 22.23 | 21.49 | 1.035 |
| S rises, X falls | 172.4 | 171.8 | 1.003 | 12.08 | 13.31 | 0.907 |

These figures are from `signoff sim signoff/shd.toml select_vs_kit` on the committed views. The run at typ_1p20V_25C is kept as `tests/cases/select_vs_kit_tt.out`, and the post step of `signoff run` in the clean-clone CI run 20261220T143302Z printed the same worst ratios at all three corners.

The energy is highest where S falls, since SB then charges with S coupled to it and both clocked inverters change state. shd_mux2 has 1.57 fF of wiring on SB against the kit cell's 1.82 fF, but 0.61 fF of it is to S.

## Hand check

`make select-check` holds one delay of the bench against the output PMOS's on-resistance and the load. It runs A0's rising arc of the bench's deck at tt, 1.2 V and 25 C with the bench's load and with 20 fF more, and a third copy with X forced to 0 and to 0.6 V gives the PMOS's current at both ends of the rise. The growth of the delay is 0.69 R times 20 fF, since the first stage and the ramp of Y do not grow with the load.

| figure | value |
|---|---|
| PMOS current at VDS of 1.2 V and 0.6 V | 232.6 and 190.2 uA |
| on-resistance, mean of V/I at the two ends | 4157.5 ohm |
| A0 rise delay, bench's load and 20 fF more | 104.10 and 163.53 ps |
| growth simulated | 59.43 ps |
| growth by hand, 0.69 R 20 fF | 57.37 ps |
| ratio | 0.966 |

The check passes when the ratio lies from 0.71 to 1.41, so a doubled or halved resistance, load or delay fails it. `tests/select_vs_kit.test` runs the same check on the schematics.

## Sizes

We first narrowed the widths with a scratch deck of the same arcs and a lumped load, and then compared five sets with the bench's own deck on the extracted cell at the three corners, run by ngspice outside signoff. Neither script is committed. Each entry is the worst ratio over the arcs and the three corners.

| select inverter | stacks | output | delay | energy |
|---|---|---|---|---|
| 0.50 / 0.80 | 0.80 / 1.10 | 0.74 / 1.10 | 1.017 | 1.200, SB's track at M1.b from S |
| 0.50 / 0.80 | 0.80 / 1.10 | 0.74 / 1.10 | 1.017 | 1.160 |
| 0.42 / 0.70 | 0.80 / 1.10 | 0.74 / 1.10 | 1.019 | 1.144 |
| 0.42 / 0.60 | 0.80 / 1.10 | 0.74 / 1.10 | 1.056 | 1.134 |
| 0.50 / 0.80 | 0.74 / 1.04 | 0.74 / 1.10 | 1.048 | 1.118 |

The first set was run at the typical and slow corners only. We keep the third, which leaves the widest margin to both limits. A narrower select inverter slows the arcs that go through SB, and narrower stacks slow the rise of X.

## Open

- The two select rows wait for shd_mux4 and shd_tinv (steps 5 and 7).
- shd_mux2 joins the first routed block in its own issue, since no block exists yet.
