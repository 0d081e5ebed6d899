# Corner sensor study

The four corner sensors are designed here as schematics, before any of them is drawn. Each candidate is held to the DC table over the fifteen process and temperature points and ranked by the slew spread that its own flags give once latched, as "SHARD architecture" asks in section Corner sensor. The chosen candidate, F, is the default parameter file's sensor.

## The sensor

Each sensor is a node precharged while RST is high and read by a chain of three skew inverters. The cells are registry cells with schematics, CDL and Verilog models, written by `gen/cells/shd_sens.tcl` and `gen/cells/shd_skinv.tcl` from the parameter file.

| part | devices | role |
|---|---|---|
| reset inverter | minimum sg13_lv_nmos and sg13_lv_pmos | makes RSTB |
| switch | sg13_lv_pmos, 4 um by 0.13 um, gate RSTB | the minimum-length switch in series with the bias path |
| node device | diode-connected sg13_lv_pmos from TOP to NODE (shd_psens_*) or sg13_lv_nmos from TOP to NODE (shd_nsens_*) | sets NODE |
| sink | NMOS with its gate on RST, diode-connected NMOS, or rppd resistor over an NMOS switch on RST | draws the bias current |
| park | sg13_lv_nmos, gate RSTB | holds NODE at VSS while RST is low |
| chain | shd_skinv_hi, shd_skinv_lo, shd_skinv_lo (fast flags) or shd_skinv_hi, shd_skinv_hi, shd_skinv_lo (slow flags) | reads NODE |

With RST low the switch is off and NODE sits at VSS. The first stage's NMOS then has no gate voltage, and its high output reaches only the second stage, whose NMOS is 1 um2.

| cell | PMOS | NMOS | switching point at tt and 27 C |
|---|---|---|---|
| shd_skinv_hi | 9 um by 1 um in 6 fingers | 1 um by 1 um | 0.620 V |
| shd_skinv_lo | 0.5 um by 0.5 um | 2 um by 0.5 um in 2 fingers | below VDD/2 |

Both nodes rise at their own device's fast corner, so PF and NF are low when asserted and PS and NS high, as `block/rtl/shd_flags.vh` holds.

## What the first stage reads

A flag turns where NODE crosses its chain's trip point. The sensor table measures that trip on a copy of each chain. At 27 C the fast chain trips at 0.6246 V at tt, 0.6160 V at ss, 0.6366 V at ff, 0.6512 V at sf and 0.5994 V at fs. The cross corners lie halfway between tt and the extremes, so these five values split by hand into +31 mV per full PMOS step and -21 mV per full NMOS step. From -40 to 125 C the trip rises 47 mV at tt (0.6127 to 0.6601 V).

- The trip follows its own PMOS, which takes away part of a PMOS diode's signal, as the plan expected.
- The trip also falls with a fast NMOS. A node made of one PMOS device does not follow that, so a PMOS sensor sees the sum of both steps rather than the PMOS step alone. At sf and fs the sum is near zero and the PMOS sensors read them almost as tt.
- A node that matches the trip's drift within a few mV must drift about 0.29 mV/K itself.

## Candidates

Each candidate is a parameter file. The sink size of each sensor was swept in steps of 3 to 5 %, and for D and F also the diode's finger count and length over a handful of values, with a scratch harness that computed the node alone at the fifteen points against the same trip points. The size with the widest least margin over the fifteen points was kept. That harness is not committed. Every figure below is from the committed bench on the resulting parameter files.

| candidate | file | node device | sink |
|---|---|---|---|
| A | `configs/sensor_diode.tcl` | one diode, 10 um by 1 um, the first stage's length | NMOS on RST, 4 um long |
| B | `configs/sensor_diode_short.tcl` | one diode, 10 um by 0.35 um, another length | NMOS on RST, 4 um long |
| C | `configs/sensor_diode_sink.tcl` | the diode of A | diode-connected NMOS, 4 um long |
| E | `configs/sensor_narrow_rst.tcl` | 16 fingers of 0.15 um by 0.13 um | NMOS on RST, 4 um long |
| D | `configs/sensor_narrow_rppd.tcl` | 16 or 24 fingers of 0.15 um, 0.13 to 0.18 um long | rppd, 0.5 um wide, 35 to 44 um long |
| F | `configs/sensor_narrow_rppd_long.tcl` | D with 0.3 um fingers in both PMOS sensors and 0.5 um in shd_nsens_s | rppd, 0.5 um wide, 35 to 43 um long |

D is our own candidate aimed at the drift. Its sink is a resistor, which carries no MOS corner and drifts 170 ppm/K (rppd in the kit's resistor models), and its narrow diodes run at the current density where the node's drift comes close to the trip's.

### Results

From `make sensor-study`, which runs `bench/sensor_study.tcl --samples 30` on the six files. Each sensor cell gives its least margin over the fifteen points, its drift at tt from -40 to 125 C (the range of node minus trip) and three sigma of node minus trip over 30 samples, all in mV. The ratios are latched spread over fixed spread.

| candidate | named at 27 C | at -40 C | at 125 C | of 15 | shd_psens_f | shd_psens_s | shd_nsens_f | shd_nsens_s | rise ratio | fall ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| A | 3 | 1 | 2 | 6 | -35.6 / 74.6 / 5.9 | -38.3 / 80.2 / 7.1 | -14.6 / 55.3 / 5.6 | -20.9 / 60.4 / 7.7 | 1.831 | 1.003 |
| B | 3 | 1 | 1 | 5 | -44.1 / 91.8 / 6.0 | -47.2 / 97.4 / 7.5 | -24.4 / 83.5 / 6.9 | -29.0 / 87.3 / 8.8 | 1.831 | 1.002 |
| C | 2 | 3 | 1 | 6 | -6.4 / 10.6 / 4.8 | -9.2 / 13.4 / 6.6 | -8.4 / 10.0 / 4.8 | -2.0 / 6.8 / 6.9 | 1.474 | 1.184 |
| E | 5 | 1 | 1 | 7 | -32.3 / 87.0 / 14.8 | -35.2 / 92.2 / 13.7 | -8.4 / 68.8 / 20.5 | -7.9 / 72.3 / 18.1 | 1.298 | 1.002 |
| D | 5 | 4 | 4 | 13 | 0.9 / 15.5 / 14.3 | -4.6 / 24.0 / 11.7 | 18.2 / 18.1 / 18.5 | 13.3 / 32.4 / 13.4 | 0.672 | 0.613 |
| F | 5 | 5 | 4 | 14 | 2.6 / 2.9 / 8.2 | -1.6 / 5.0 / 6.3 | 18.2 / 18.1 / 18.5 | 26.0 / 6.3 / 9.7 | 0.434 | 0.613 |

With a perfect sensor the code table gives 0.434 on rise and 0.522 on fall, so F reaches the table's best on rise.

- **A and B.** The sink on RST runs with 1.2 V on its gate. Its current falls with temperature and rises at a fast NMOS, so the node drifts 55 to 97 mV over the range against the trip's 47 mV, and the misses fall at -40 and 125 C at every corner. A diode length unlike the inverter's (B) does not help.
- **C.** A diode-connected sink makes the node the switching point of a second inverter. It follows the trip in drift (7 to 13 mV) and in the NMOS step, but its own corner signal shrinks to a few mV, and the misses are spread over all corners.
- **E.** Narrow fingers move more with the corner, since cornerMOSlv shifts the narrow-width term (dphibw) strongly between corners, but the RST sink's drift still rules.
- **D.** The resistor sink removes the sink's drift and its NMOS step. 13 points are named, and tt at -40 C (PS) and fs at 125 C (PS) are missed.
- **F.** Longer narrow fingers give the PMOS sensors more gate and a drift of 3 to 5 mV. Only fs at 125 C is missed, where PS reads as not asserted by 1.6 mV.

The latched misses of each candidate are in its spread log under build/sensor_study. For F the only one is fs at 125 C latched as TYPICAL_FAST, which takes the fall code of the fast NMOS rows.

### Resistor corners

The fifteen points hold the kit's resistors typical. `make sensor-study` also runs each candidate's table with cornerRES at res_bcs and res_wcs, where rppd is 234 and 286 ohm a square against 260.

| candidate | named of 15, res_bcs | rise ratio | fall ratio | named of 15, res_wcs | rise ratio | fall ratio |
|---|---|---|---|---|---|---|
| A, B, C, E | as at res_typ | | | as at res_typ | | |
| D | 12 | 0.676 | 0.522 | 13 | 0.672 | 0.613 |
| F | 9 | 0.702 | 0.522 | 9 | 0.875 | 0.613 |

The MOS-only candidates do not change. The rppd candidates move with the sink current. At res_bcs the lower resistance draws more current, the PMOS nodes fall, and F reads tt as a slow PMOS (PS) and sf as a typical one (PF) at all three temperatures. At res_wcs the PMOS nodes rise and F reads tt as a fast PMOS (PF) and fs as typical. D names 12 and 13 points there, and its worse ratio over all three resistor sections is 0.676 against F's 0.875. We have not worked out why D's nodes keep more of their margin, since its PMOS margins at res_typ were the smaller ones.

## Choice

We choose F, by the ranking the plan sets, the latched spread over the fifteen points. It names tt, ss and ff at all fifteen points, gives the best latched spread of the six (0.434 on rise, and 0.613 on fall, which D shares), and names 5, 5 and 4 corners at 27, -40 and 125 C on the schematics, which meets all three sensor rows as written. It is the sensor of `configs/default.tcl` and `configs/two_legs.tcl`. `doc/reports/sensor_table.md` gives its full table.

At the resistor corners the order turns over. F falls to 9 points and 0.875 on rise at res_wcs, while D holds 0.676. Neither stays within 0.6 there, so the resistor's spread decides the next candidate as much as the MOS corners do.

### What F misses

| target | F | aim |
|---|---|---|
| fall ratio | 0.613 | at most 0.6 |
| rise ratio | 0.434 | at most 0.6 |
| drift plus three sigma, shd_psens_f | 11.1 mV | about 10 mV |
| drift plus three sigma, shd_psens_s | 11.3 mV | about 10 mV |
| drift plus three sigma, shd_nsens_f | 36.7 mV | about 10 mV |
| drift plus three sigma, shd_nsens_s | 16.0 mV | about 10 mV |
| gate of each node device | 0.36 to 1.44 um2 | about 10 um2 |
| rise ratio with rppd at res_wcs | 0.875 | at most 0.6 |

- The flag margins are smaller than three sigma in shd_psens_f (2.6 against 8.2 mV) and shd_psens_s, so on silicon some parts would miss more points than the schematic table shows.
- With rppd at its own corners F names 9 of 15 points and latches 0.702 (res_bcs) and 0.875 (res_wcs) on rise, section Resistor corners.
- The node branch draws 28 uA in shd_psens_f and 32 uA in shd_nsens_f at tt and 27 C (from `make node-check`). The chain's current at its trip and the settle time are not measured yet; `bench/sensor_settle.sp` is step 6.
- The first stage keeps its 10 um2. The node devices are far below it, since narrow fingers at the drift-matched density cost current for every um2 of gate.

All of these stay in `signoff/pending` (shard:case:sensor_ranked_by_spread, sensor_half_step and sensor_resistor_corners).

### What a next candidate needs

- shd_psens_s must read fs as slow at 125 C with margin, about 2 mV more than F plus its mismatch. The PMOS sensors see the NMOS step of the trip, so the node should also fall with a fast NMOS by about 21 mV a step. A small diode-connected NMOS beside the resistor, tried only in the scratch harness, moved the least margin of shd_psens_s from -1.6 to -1.0 mV, which is not enough.
- The sink current must not follow rppd's sheet resistance, or the node must move less with its current. F's PMOS nodes move by several mV across the resistor's corners, which is more than their margins.
- shd_nsens_f needs more gate at the same bias. Its 0.36 um2 gives three sigma of 18.5 mV and its drift is 18 mV.
- Larger node devices at the same drift cost current. A PMOS sensor with 10 um2 of node gate at F's density would draw about 195 uA, three times the 60 uA limit, so longer narrow fingers at a lower density are the direction to try.

## Code table and spread

The driver table (`bench/driver_table.csv`, see `doc/reports/driver_table.md`) holds the extracted shd_tbuf3 at 0.25 pF, every code, the fifteen points. `bench/code_table.tcl` chooses from it the nine rows of `block/rtl/shd_codes.vh`.

- A row that is a model corner takes the code whose slews over that corner's three temperatures stay closest to the nominal code's slew at tt and 27 C. Each of the other four rows takes its Pcode from the corners of its PMOS state and its Ncode from the corners of its NMOS state.
- Each edge's nominal code is the one whose own table gives the lowest perfect-sensor ratio, Pcode 5 and Ncode 6.

`bench/latched_spread.tcl` reads the flag table of a candidate, latches a state at each corner and latch temperature, and reads the code's slews at all three operating temperatures, 45 per edge. Over the fifteen points the fixed code gives a rise spread of 0.5205. By hand from three entries of the driver table, code 5 rises in 0.2181 ns at ss and 125 C, the largest, in 0.1291 ns at ff and -40 C, the smallest, and in 0.1710 ns at tt and 27 C, the median, and (0.2181 - 0.1291) / 0.1710 = 0.5205.

## Node check

`make node-check` holds the node of one sensor of each kind against a hand figure. It reads the diode's current and TOP from the sensor at tt and 27 C, takes the threshold and gm of the same diode alone at that current from an ngspice operating point, and puts the node one threshold and one overdrive (2 Id / gm) below TOP.

| sensor | node in the netlist | hand figure | ratio |
|---|---|---|---|
| shd_psens_f | 0.6201 V | 0.5783 V | 0.933 |
| shd_nsens_f | 0.5991 V | 0.5640 V | 0.941 |

Both agree within 10 %. The hand figure lies low because 2 Id / gm overstates the overdrive of a diode near moderate inversion.

## Mismatch check

The three sigma figures come from 30 samples. We held two of them against the threshold mismatch that the kit's models draw for the node device alone, sigma = delvto_mm / sqrt(W L), with delvto_mm 2.2 mV um for sg13_lv_pmos and 3.9 mV um for sg13_lv_nmos (sg13g2_moslv_mismatch.lib).

| sensor of F | node device | hand sigma of its threshold | sigma of the node over 30 samples |
|---|---|---|---|
| shd_psens_f | 4.8 um by 0.3 um, 1.44 um2 | 1.8 mV | 2.0 mV |
| shd_nsens_f | 2.4 um by 0.15 um, 0.36 um2 | 6.5 mV | 5.9 mV |

The node sigmas lie within 15 % of the hand figures. The rest of the node's spread comes from the current factor, the rppd sink and the switch, which the hand figure leaves out.

## Commands

| command | does |
|---|---|
| `make sensor-study` | all six candidates: schematics, sensor table with drift, 30 mismatch samples, latched spread, and the table and spread again with rppd at res_bcs and res_wcs, into build/sensor_study |
| `make sensor-table` | the same for the parameter file's own sensor |
| `make node-check` | the node against its hand figure |
| `make driver-table` | extracts shd_tbuf3 and writes `bench/driver_table.csv` (105 transients) |
| `make code-table` | writes `block/rtl/shd_codes.vh` from the driver table |

`signoff run` runs the sensor table on the schematics too, as the bench of the three sensor rows, until the sensors are drawn.
