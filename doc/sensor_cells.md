# Corner sensor cells

We draw the two skew inverters and shd_psens_f, the PMOS fast sensor, from the library's sensor, candidate O of "Corner sensor study". shd_psens_s, shd_nsens_f and shd_nsens_s stay schematics until step 6 of the plan draws them. All three drawn cells are row cells on the CoreSite template, and `gen/cells/shd_skinv.tcl` and `gen/cells/shd_sens.tcl` are the one place for each cell's devices and layout.

| cell | function | ports | size |
|---|---|---|---|
| shd_skinv_hi | ZN = !A, switching above VDD/2 | A ZN VDD VSS | 25 sites, 12.00 by 3.78 um |
| shd_skinv_lo | ZN = !A, switching below VDD/2 | A ZN VDD VSS | 9 sites, 4.32 by 3.78 um |
| shd_psens_f | PF low at a fast PMOS corner while RST is high | RST PF VDD VSS | 118 sites, 56.64 by 3.78 um |

The flags are measured and the codes chosen at 1.2 V. The node moves with VDD, so a part measured at another supply can latch another row's code, and the compensation is not claimed there. At 1.32 V the latched codes were seen to spread the rising edge more than the fixed code.

## Sizes as drawn

A finger has to fit its half of the row. The NMOS runs from 0.48 um (pSD.j above the tap's pSD) to 1.44 um (NW.d below the NWell), so it holds 0.96 um at most. The PMOS runs from 2.06 um (NW.c and pSD.i) to 3.30 um (pSD.i under the upper pSD edge), 1.24 um at most. The inverter's own size check refuses a wider finger with a message that names the limit and its rules. `bin/shard build` runs that check in tclsh before Magic starts, and the draw runs it again.

The study's sizes of O asked for wider fingers in four places, so we raised the finger counts and kept every total width and length.

| device | study | drawn |
|---|---|---|
| shd_skinv_hi PMOS | 9 um in 6 fingers | 9 um in 8 fingers of 1.125 um |
| shd_skinv_hi NMOS | 2 um in 1 finger | 2 um in 4 fingers of 0.5 um |
| shd_skinv_lo NMOS | 2 um in 2 fingers | 2 um in 4 fingers of 0.5 um |
| sensor switch | 4 um in 2 fingers | 4 um in 4 fingers of 1 um |
| sink switch | 1 um in 1 finger | 1 um in 2 fingers of 0.5 um |

Three NMOS fingers would hold 0.6667 um each, off the 5 nm grid, so the NMOS went to four. The narrower fingers move each chain's trip by a few mV. In the DC table of `make sensor-table` node minus trip of shd_psens_f at tt and 27 C went from -21.0 to -24.7 mV, and every flag reads as before. The named counts stay 3, 3 and 2, and with static enables 30 of 30 dies hold and the worse latched ratio stays 0.573 ("Sensor table of the chosen sensor").

## Skew inverters

The NMOS hangs from its highest place and the PMOS stands on its lowest, so the gap between them does not move with the finger width. A poly bar in the gap joins every gate, and the link track, a Metal1 line centred in the gap at 1.67 to 1.83 um, carries A at the left edge and ZN at the right. Sources run to the rails and every drain runs straight into the link track. The cells use only poly and Metal1, keep every shape 0.105 um from their sides, and join as a chain by one straight Metal1 line on the link track across each common edge.

## shd_psens_f

From left to right the cell holds the reset inverter, the switch above the sink switch, the node device above the rppd sink, the park device and the chain of shd_skinv_hi, shd_skinv_lo and shd_skinv_lo. The chain is drawn by the inverters' own proc, so the sensor's stages are the row cells' layouts.

- The node device is 32 fingers of 0.15 by 0.3 um. Its diffusion widens to 0.30 um around each contact, and each gate keeps Gat.d from the widened part, which sets the finger pitch to 0.74 um. A poly bar under the device joins the gates, and NODE runs over the bar with a poly contact at every drain.
- The sink is one straight rppd body, 0.5 by 30.6 um, with a 0.43 um poly head at each end. It lies straight in the NMOS half under the node device, away from NWell so that its third terminal is the substrate. The cell is long enough for it, so it is not folded.
- RSTB runs in the band between the two halves to the switch gates. The riser from the resistor's NODE head to the NODE line crosses that band, so RSTB reaches the park device's gate under it in poly.
- TOP runs under the VDD rail for the whole node device, so it keeps M1.e (0.22 um) from the rail, not M1.b.
- RST is a poly contact left of the reset inverter's gate. Its Metal1 grows downwards to hold M1.d.

Three things about the resistor are not what one would expect.

- Magic writes no EXTBlock over an rppd in its GDS, so the draw proc gives it as a mask hint, the resistor's poly grown by Rppd.d, which the saved layout keeps and Magic writes as GDS 111/0.
- Magic closes pSD gaps under 0.37 um. The resistor's pSD lies 0.32 um above the tap's pSD and merges with it. The template check therefore allows pSD over an rppd's span down to the lower band, and nowhere else (`tests/cases/template_cases.py` holds both sides).
- Unrelated poly keeps 0.4 um (Sal.c and Sal.d) from the body. The body sits midway between its pSD and EXTBlock bounds unless that brings it within 0.4 um of the poly pads on RSTB, and then lower. A body wider than 0.51 um is refused, before Magic starts, by the same check as the inverters' fingers.

## Checks

On the clean-clone CI run 20261220T114834Z all three cells passed drc, lvs, lef, abutment, original and pex in `signoff run signoff/shd.toml`, and the template check passed them in the build.

| cell | devices matched | wiring | area |
|---|---|---|---|
| shd_skinv_hi | 2 | 6.27 fF | 45.36 um2 |
| shd_skinv_lo | 2 | 1.73 fF | 16.33 um2 |
| shd_psens_f | 13 | 34.73 fF | 214.1 um2 |

The fault `tests/faults/psens_f_cut.patch` leaves out the bridge from the second stage's output to the third stage's input. lvs catches it with one net more in the layout than in the schematic. Its second entry, failing sensor_named_27C, joins once that row passes.

## Settle and current

`bench/sensor_settle.sp` holds all four sensors, each on a supply of its own. RST stays low while the off current is taken, rises at 200 ns, and the on current is taken a microsecond later. `bench/sensor_settle.tcl` reads the deck's output and prints the worst of the four sensors for each row. A flag that never leaves its rail settles at 0, and the post step names it, while a node that does not end between the rails or a flag that does not end at a rail stops the run.

`signoff sim signoff/shd.toml sensor_settle` runs it with the extracted shd_psens_f beside the other three sensors' schematics.

| corner | settle | on current | off current |
|---|---|---|---|
| typ_1p20V_25C | 12.2 ns, shd_psens_s | 58.5 uA, shd_psens_f | 4.0 nA |
| slow_1p08V_125C | 0, no flag moves | 34.4 uA | 14.8 nA, shd_psens_s |
| fast_1p32V_m40C | 2.8 ns | 77.6 uA, shd_psens_f | 10.4 nA |
| ff, 1.32 V, 125 C, no row | 4.3 ns | 82.9 uA | 272 nA |

The settle row holds with a wide margin. The on current misses at the fast corner. The node branch of shd_psens_f takes about 47 uA there and its first skew inverter about 30 uA, since that stage's input sits near its trip with both devices on. The off current misses at the slow corner and just misses at the fast one, from the subthreshold leakage of the first and last stages' NMOS, the switch and the node device. Both misses stand in `signoff/pending` with these values. The ff point at 125 C is `signoff sim ... --corner fast_1p32V_m40C --at temp=125`.

## Hand check of the settle time

`bench/settle_check.tcl` takes the capacitance on NODE from an operating point with RST high, every device's charge on NODE plus the netlist's capacitors on it, and the node's conductance from a small AC current into NODE. The node settles into its 10 % band after ln(10) C/g. We did not use C times the node voltage over the bias current, which comes out 2.3 times the simulated settle, because the node device carries many times its bias current while the node is far below its final value.

`make sensor-extracted` runs it on the extracted shd_psens_f at tt, 1.2 V and 25 C.

| quantity | extracted shd_psens_f |
|---|---|
| node, bias current | 0.5904 V, 35.9 uA |
| capacitance on NODE | 145.4 fF, 130.7 fF of 45 devices and 14.7 fF of wiring |
| conductance | 342.4 uS |
| hand figure, ln(10) C / g | 0.978 ns |
| simulated node settle | 1.030 ns |
| ratio | 0.950, within the check's 0.71 to 1.41 |

## Sensor table with the extracted cell

signoff judges the sensor rows on the schematics until all four sensors are drawn. `make sensor-extracted` therefore runs the sensor table and the die bench itself, with the extracted shd_skinv_hi, shd_skinv_lo and shd_psens_f beside the schematics of the other three sensors, whose chains are the extracted inverters. "Sensor table of the chosen sensor" gives both runs.
