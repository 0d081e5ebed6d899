# Corner sensor study

The four corner sensors are designed here as schematics, before any of them is drawn. "Corner sensor cells" describes the cells drawn since, shd_skinv_hi, shd_skinv_lo and shd_psens_f. The first round held each candidate to the DC table over the fifteen process and temperature points and ranked it by the slew spread that its own flags give once latched, as "SHARD architecture" asks in section Corner sensor. The second round judges each candidate on 30 dies and at the resistor corners, as the same section now asks. The second round's choice, candidate O, is the library's sensor.

The flags are measured and the codes chosen at 1.2 V. The node moves with VDD, so a part measured at another supply can latch another row's code, and the compensation is not claimed there. At 1.32 V the latched codes were seen to spread the rising edge more than the fixed code.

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

The figures of this study were taken with the finger counts above. To fit the row the drawn cells split the same widths into more fingers ("Corner sensor cells", Sizes as drawn), which moves the chains' trips by a few mV. "Sensor table of the chosen sensor" gives O's figures as drawn.

## What the first stage reads

A flag turns where NODE crosses its chain's trip point. The sensor table measures that trip on a copy of each chain. At 27 C the fast chain trips at 0.6246 V at tt, 0.6160 V at ss, 0.6366 V at ff, 0.6512 V at sf and 0.5994 V at fs. The cross corners lie halfway between tt and the extremes, so these five values split by hand into +31 mV per full PMOS step and -21 mV per full NMOS step. From -40 to 125 C the trip rises 47 mV at tt (0.6127 to 0.6601 V).

- The trip follows its own PMOS, which takes away part of a PMOS diode's signal, as the plan expected.
- The trip also falls with a fast NMOS. A node made of one PMOS device does not follow that, so a PMOS sensor sees the sum of both steps rather than the PMOS step alone. At sf and fs the sum is near zero and the PMOS sensors read them almost as tt.
- A node that matches the trip's drift within a few mV must drift about 0.29 mV/K itself.

## First round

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

From `make sensor-study` as it stood in the first round, which ran `bench/sensor_study.tcl --samples 30` on the six files. The study now runs the second round's candidates, and these figures were not run again. Each sensor cell gives its least margin over the fifteen points, its drift at tt from -40 to 125 C (the range of node minus trip) and three sigma of node minus trip over 30 samples, all in mV. The ratios are latched spread over fixed spread, with static enables (driver table).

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

The fifteen points hold the kit's resistors typical. `make sensor-study` also runs each candidate's table with cornerRES at res_bcs and res_wcs, where rppd is 234 and 286 ohm a square against 260. The ratios are again with static enables.

| candidate | named of 15, res_bcs | rise ratio | fall ratio | named of 15, res_wcs | rise ratio | fall ratio |
|---|---|---|---|---|---|---|
| A, B, C, E | as at res_typ | | | as at res_typ | | |
| D | 12 | 0.676 | 0.522 | 13 | 0.672 | 0.613 |
| F | 9 | 0.702 | 0.522 | 9 | 0.875 | 0.613 |

The MOS-only candidates do not change. The rppd candidates move with the sink current. At res_bcs the lower resistance draws more current, the PMOS nodes fall, and F reads tt as a slow PMOS (PS) and sf as a typical one (PF) at all three temperatures. At res_wcs the PMOS nodes rise and F reads tt as a fast PMOS (PF) and fs as typical. D names 12 and 13 points there, and its worse ratio over all three resistor sections is 0.676 against F's 0.875. We have not worked out why D's nodes keep more of their margin, since its PMOS margins at res_typ were the smaller ones.

### First choice

We chose F, by the ranking the plan set, the latched spread over the fifteen points. It names tt, ss and ff at all fifteen points, gives the best latched spread of the six with static enables (0.434 on rise, and 0.613 on fall, which D shares), and names 5, 5 and 4 corners at 27, -40 and 125 C on the schematics, which meets all three sensor rows as written. It was the library's sensor until the second round.

At the resistor corners the order turns over. F falls to 9 points and 0.875 on rise at res_wcs, while D holds 0.676. Neither stays within 0.6 there, so the resistor's spread decides the next candidate as much as the MOS corners do.

#### What F misses

| target | F | aim |
|---|---|---|
| fall ratio, static enables | 0.613 | at most 0.6 |
| rise ratio, static enables | 0.434 | at most 0.6 |
| drift plus three sigma, shd_psens_f | 11.1 mV | about 10 mV |
| drift plus three sigma, shd_psens_s | 11.3 mV | about 10 mV |
| drift plus three sigma, shd_nsens_f | 36.7 mV | about 10 mV |
| drift plus three sigma, shd_nsens_s | 16.0 mV | about 10 mV |
| gate of each node device | 0.36 to 1.44 um2 | about 10 um2 |
| rise ratio with rppd at res_wcs, static enables | 0.875 | at most 0.6 |

- The flag margins are smaller than three sigma in shd_psens_f (2.6 against 8.2 mV) and shd_psens_s, so on silicon some parts would miss more points than the schematic table shows.
- With rppd at its own corners F names 9 of 15 points and latches 0.702 (res_bcs) and 0.875 (res_wcs) on rise, section Resistor corners.
- The node branch draws 28 uA in shd_psens_f and 32 uA in shd_nsens_f at tt and 27 C (from `make node-check`). The chain's current at its trip and the settle time are not measured yet; `bench/sensor_settle.sp` is step 6.
- The first stage keeps its 10 um2. The node devices are far below it, since narrow fingers at the drift-matched density cost current for every um2 of gate.

#### What the first round asked of the next candidate

- shd_psens_s must read fs as slow at 125 C with margin, about 2 mV more than F plus its mismatch. The PMOS sensors see the NMOS step of the trip, so the node should also fall with a fast NMOS by about 21 mV a step. A small diode-connected NMOS beside the resistor, tried only in the scratch harness, moved the least margin of shd_psens_s from -1.6 to -1.0 mV, which is not enough.
- The sink current must not follow rppd's sheet resistance, or the node must move less with its current. F's PMOS nodes move by several mV across the resistor's corners, which is more than their margins.
- shd_nsens_f needs more gate at the same bias. Its 0.36 um2 gives three sigma of 18.5 mV and its drift is 18 mV.
- Larger node devices at the same drift cost current. A PMOS sensor with 10 um2 of node gate at F's density would draw about 195 uA, three times the 60 uA limit, so longer narrow fingers at a lower density are the direction to try.

## Second round

"Design review of the SHARD plan", third round, drew 40 dies of F and found that none held the 0.6 ratio. A die keeps its device offsets at every corner and temperature, and its resistors move together. The second round therefore judges each candidate with `bench/sensor_dies.tcl`, on 30 dies and at the resistor corners.

### Die bench

A die is one ngspice deck that holds the four sensors, run at each of the fifteen points with the kit's mos_CORNER_mismatch and res_typ_mismatch sections and the die's seed. Dies are the seeds 1 to 30.

- The deck reads each node and flag at the operating point. Each node also has a probe, a voltage-controlled current that pulls the node toward a source of its own. The probe's gain is zero for the reading, so it draws nothing, and then 100 S, which holds the node within a microvolt of the source. The deck bisects the source in 18 steps until the flag turns, which gives the trip point of the die's own chain to 5 uV. The flag is read again 0.1 mV either side of it, and a flag that does not turn there fails the run.
- The probe reaches the node by the name that ngspice gives it when it flattens the sensor (xpsens_f.node). The test sensor_dies-search-vs-sweep holds the trip found this way within 0.2 mV of the sensor table's swept chain copy, with no mismatch drawn.
- Per die the bench latches the flags at each point and reads the code table and the driver table, whose enables are static, as `bench/latched_spread.tcl` does. A die holds when its worse latched ratio is at most 0.6.
- Two more sets of fifteen runs hold nominal devices with rppd at res_bcs and at res_wcs. The worse of their four ratios is `resistor_worst_ratio`.
- A run that fails, is missing, cannot be read or was drawn with another seed or section fails the bench. It is never counted as a die.

The 480 runs of candidate O took 62 s on 8 cores in the study below. The deck has no sweep, which is where the sensor table spends its time.

One seed gives a die the same silicon at every point. `tclsh bench/sensor_dies.tcl --offsets 4 build/sensors.spice` prints the threshold offset of each sensor's node device and first-stage devices and the current factor of each node device. All sixteen were equal at all fifteen points on O's schematics, for example 0.724 mV for the node device of shd_psens_f and 14.3 mV for that of shd_nsens_f. The first-stage NMOS offsets are half of what the same seed gives F's 1 by 1 um NMOS, as the 4 um2 gate predicts. The sensors come first in the deck, in the sensor table's order, so die k at tt and 27 C reads exactly as sample k of `bench/sensor_table.tcl --samples`, which the test sensor_dies-die-is-sample holds for k = 2.

### A code table that absorbs misreads

The first code table gave each row that is not a model corner the codes of the corners that share its device states. A one-step misread of a cross corner then often took a code of another corner. `bench/code_table.tcl --reach` also gives such a row the model corners that a one-step misread of that edge's device lands on it. The five model rows do not change, so the perfect-sensor ratios stay 0.434 on rise and 0.522 on fall. `make code-table` now writes this table into `block/rtl/shd_codes.vh`, and the Ncodes of TYPICAL_FAST and SLOW_TYPICAL change from 5 to 6 and from 6 to 7.

With this table, a flag misread at one point alone costs nothing at some points and pushes the ratio over 0.6 at others. The die bench works this out from the tables for every flag and point.

| flag | points where a misread alone keeps the ratio within 0.6 | points where it does not |
|---|---|---|
| PF, PS | sf and fs | tt, ff and ss |
| NF | tt, ss and sf | ff and fs |
| NS | ss and sf | tt, ff and fs |

A PMOS flag that misreads tt moves the rise code of tt, the median corner, and costs 0.672. The cross corners are the cheap misreads. The bench gives each flag's least margin over sigma both at every point and at the points where a misread costs, and the study ranks by the second.

### Candidates

Each candidate is a parameter file. F is the baseline. Every second-round candidate starts from F's node devices and changes one thing. Their sink lengths were set with a scratch harness, not committed, that ran the sensor table and moved each sink until its threshold sat where the candidate asks. Every figure below is from the committed benches on the resulting files.

| candidate | file | change from F |
|---|---|---|
| G | `configs/sensor_stage_n2.tcl` | the first stage's NMOS at 2 by 2 um (4 um2), and each threshold 1 mV past the corner whose misread is cheap at 27 C (sf for PF, fs for PS, tt for NF, ss or sf for NS) |
| H | `configs/sensor_stage_n3.tcl` | G with the first stage's NMOS at 3 by 3 um |
| I | `configs/sensor_stage_n2_margin2.tcl` | G with 2 mV in place of 1 |
| J | `configs/sensor_stage_n2_wide_diode.tcl` | G with PMOS node devices of 9.6 by 0.6 um, four times the gate at a lower current density |
| K | `configs/sensor_stage_n2_wide_nsens.tcl` | G with shd_nsens_f's node device at 4.8 by 0.3 um, four times the gate |
| L | `configs/sensor_stage_n2_midpoint.tcl` | G's devices with each threshold midway between the corners it separates, as in the first round |
| M | `configs/sensor_stage_n2_short_diode.tcl` | L with 0.15 um PMOS node devices, which move more between corners |
| N | `configs/sensor_stage_n2_mixed_sink.tcl` | G with mixed sinks in the PMOS sensors, an NMOS on RST of 0.3 by 4 um beside a longer rppd |
| O | `configs/sensor_stage_n2_extremes.tcl` | G with the PMOS thresholds midway between tt and ff or ss over the three temperatures |

N is the mixed sink that the plan suggests. Its NMOS makes the PMOS node fall at a fast NMOS, which cancels part of the trip's NMOS step, and it takes part of the current away from rppd.

### Results

From `make sensor-study` on the committed files, 745 s on 8 cores with the code table above. Ratios and dies are with static enables (driver table). Every candidate holds its corner order at 27 C. Margins over sigma are for PF, PS, NF and NS, across the 30 dies.

| candidate | dies within 0.6 | median worse ratio | least margin over sigma where a misread costs | at every point | resistor worst ratio | mean points named | node gate (um2) |
|---|---|---|---|---|---|---|---|
| O | 30 | 0.573 | 6.00 / 10.77 / 6.85 / 16.26 | -8.27 / -8.80 / -0.49 / 0.44 | 0.575 | 7.47 | 4.4 |
| G | 26 | 0.575 | 2.51 / 0.23 / 6.85 / 16.26 | -2.88 / 0.00 / -0.49 / 0.44 | 0.849 | 11.03 | 4.4 |
| I | 24 | 0.575 | 2.12 / -0.33 / 6.70 / 15.85 | -2.36 / -0.33 / -0.29 / 0.76 | 0.849 | 11.67 | 4.4 |
| H | 24 | 0.575 | 2.04 / -0.50 / 7.10 / 15.40 | -4.01 / -0.95 / -0.10 / 0.46 | 0.849 | 10.83 | 4.4 |
| K | 17 | 0.575 | 2.51 / 0.23 / 8.49 / 16.26 | -2.88 / 0.00 / 0.18 / 0.44 | 0.849 | 11.43 | 5.5 |
| F | 11 | 0.672 | 1.56 / -0.11 / 2.74 / 7.44 | 0.71 / -0.44 / 2.74 / 7.44 | 0.875 | 12.47 | 4.4 |
| L | 6 | 0.674 | 0.32 / -0.19 / 3.55 / 7.43 | 0.00 / -0.19 / 3.55 / 7.43 | 0.875 | 12.83 | 4.4 |
| M | 4 | 0.672 | 0.99 / -0.70 / 3.55 / 7.43 | 0.92 / -0.70 / 3.55 / 7.43 | 0.693 | 13.13 | 2.3 |
| N | 4 | 0.676 | 4.07 / -1.36 / 7.78 / 17.48 | -2.16 / -6.14 / -0.49 / 0.34 | 0.693 | 9.80 | 6.8 |
| J | 0 | 1.298 | -2.39 / -4.55 / 6.85 / 16.26 | -4.99 / -4.55 / -0.49 / 0.44 | 0.875 | 8.87 | 13.1 |

The same run's nominal tables, margins and drift in mV as in the first round:

| candidate | named 27 C | -40 C | 125 C | of 15 | shd_psens_f | shd_psens_s | shd_nsens_f | shd_nsens_s | rise ratio | fall ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| O | 3 | 3 | 2 | 8 | -21.2 / 15.7 | -18.8 / 1.9 | -3.3 / 15.4 | 1.0 / 6.5 | 0.573 | 0.522 |
| G | 5 | 4 | 3 | 12 | -7.1 / 12.3 | -0.5 / 4.1 | -3.3 / 15.4 | 1.0 / 6.5 | 0.575 | 0.522 |
| I | 5 | 5 | 3 | 13 | -5.7 / 12.0 | -0.2 / 4.4 | -2.1 / 15.1 | 2.0 / 6.7 | 0.575 | 0.522 |
| H | 5 | 4 | 3 | 12 | -9.5 / 16.8 | -2.3 / 8.0 | -0.9 / 11.4 | 1.1 / 9.0 | 0.575 | 0.522 |
| K | 5 | 4 | 4 | 13 | -7.1 / 12.3 | -0.5 / 4.1 | 0.5 / 9.7 | 1.0 / 6.5 | 0.575 | 0.522 |
| F | 5 | 5 | 4 | 14 | 2.6 / 2.9 | -1.6 / 5.0 | 18.2 / 18.1 | 26.0 / 6.3 | 0.434 | 0.522 |
| L | 5 | 5 | 5 | 15 | 0.4 / 10.4 | 0.1 / 4.3 | 21.8 / 10.5 | 23.5 / 10.7 | 0.434 | 0.522 |
| M | 5 | 4 | 4 | 13 | 4.1 / 6.5 | -1.1 / 14.2 | 21.8 / 10.5 | 23.5 / 10.7 | 0.672 | 0.635 |
| N | 5 | 3 | 3 | 11 | -4.4 / 8.5 | -11.1 / 20.6 | -3.3 / 15.4 | 1.0 / 6.5 | 0.676 | 0.635 |
| J | 4 | 3 | 3 | 10 | -9.0 / 17.6 | -7.2 / 12.7 | -3.3 / 15.4 | 1.0 / 6.5 | 1.298 | 0.722 |

- **The code table.** F holds 11 dies with the new table and none with the first, both from `bench/sensor_dies.tcl --codes` on the study's netlists (the first table written by `bench/code_table.tcl` without --reach into build/codes_first.vh). None of 30 matches the review's none of 40.
- **The first stage.** A 4 um2 NMOS in the first stage (G) takes its share of the trip's mismatch down, and moving each threshold toward the cheap misread gives tt more room. 26 dies hold. H's larger NMOS does not add to that.
- **Larger node devices.** J's PMOS diodes at a quarter of the current density drift 17.6 and 12.7 mV over the range against G's 12.3 and 4.1. Every die then reads tt at -40 C as a fast PMOS and fs at -40 C as FAST_FAST, two steps away, and no die holds. K's larger NMOS diode halves shd_nsens_f's sigma (2.9 against 6.1 mV). NF then reads tt at 125 C as typical more often, and a die whose PS misreads tt there latches SLOW_TYPICAL, whose rise code costs (13 of 30 dies). In G the same misread mostly came with NF fast and latched SLOW_FAST, whose codes equal tt's.
- **Mixed sink.** N moves PF's tt margin from 9.1 to 12.1 mV at 27 C, as the NMOS step it cancels predicts, and cuts the resistor ratio from 0.849 to 0.693. But PS reads tt at -40 C as slow even nominally (-2.3 mV) and in 26 of 30 dies, and PS's drift at tt grows to 20.6 mV. We expect the sink NMOS's current, which rises as it cools, to be the cause, and did not check it further.
- **Midpoint thresholds.** L names all fifteen points nominally, but at each temperature tt sits only 0.1 to 4.4 mV from the nearer PMOS threshold, under 2 sigma, so only 6 dies hold. M's short diodes leave PS reading tt at -40 C as slow nominally (-1.1 mV) and hold 4 dies.
- **Thresholds past the cross corners.** O puts each PMOS threshold midway between tt and its extreme corner, over all three temperatures. tt then sits 16 to 32 mV from both thresholds, and the least margin where a misread costs is 16 mV on PF (ff at 125 C) and 21 mV on PS (tt at -40 C), 6 and 11 sigma. sf and fs read as a typical PMOS, whose misread the code table absorbs. Every die holds, and at both resistor corners the ratio stays within 0.575.

### Choice

We choose O, by the ranking the issue and the plan set: dies within 0.6 first, then the least margin over sigma where a misread costs, then the resistor ratio. O is the only candidate that meets both new rows with static enables, and its flags keep at least 6 sigma wherever a misread would cost. `gen/sizes.tcl` names it as the library's sensor, so `configs/default.tcl`, `configs/two_legs.tcl` and every parameter file that leaves the sensor keys out build it. `doc/reports/sensor_table.md` gives its full table.

O gives up the named-count rows on purpose. Its PMOS sensors read sf and fs as a typical PMOS, so on the schematics it names 3, 3 and 2 corners at 27, -40 and 125 C against 5, 4 and 4. No candidate of this round meets the named rows and the die row together. To name sf and fs at 27 C a PMOS threshold must sit between tt and the cross corner, 9 to 11 mV apart in G, and tt is then at most 4 sigma from it before drift. The candidates that meet all three named rows (F, K and L) hold 11, 17 and 6 dies. The named rows stay in `signoff/pending` with O's counts.

### Mismatch check

The die bench gives the sigma of node minus trip at tt and 27 C over the 30 dies. We held it against a hand figure from the kit's threshold mismatch, delvto_mm / sqrt(W L), with 2.2 mV um for sg13_lv_pmos and 3.9 mV um for sg13_lv_nmos. The node device counts fully. The first stage's NMOS (2 by 2 um, 1.95 mV) and PMOS (9 by 1 um, 0.73 mV) count with the trip's share of a threshold step, 0.47 for the NMOS and 0.66 for the PMOS, from the first round's 21 and 31 mV per step against steps of about 45 mV.

| sensor of O | node device | hand sigma | die bench sigma | ratio |
|---|---|---|---|---|
| shd_psens_f | 4.8 by 0.3 um, 1.83 mV | 2.09 mV | 2.52 mV | 1.21 |
| shd_psens_s | 4.8 by 0.3 um, 1.83 mV | 2.09 mV | 2.01 mV | 0.96 |
| shd_nsens_f | 2.4 by 0.15 um, 6.50 mV | 6.58 mV | 6.14 mV | 0.93 |
| shd_nsens_s | 2.4 by 0.5 um, 3.56 mV | 3.70 mV | 3.16 mV | 0.85 |

All four lie within 25 % of the hand figure. The hand figure leaves out the current factor and the sink.

### What O misses and what a next candidate needs

| target | O | aim |
|---|---|---|
| dies within 0.6, static enables | 30 of 30 | at least 27 |
| resistor worst ratio, static enables | 0.575 | at most 0.6 |
| least margin over sigma where a misread costs | 6.0 / 10.8 / 6.9 / 16.3 | 3 |
| named at 27, -40 and 125 C, schematics | 3, 3, 2 | 5, 4, 4 |
| node drift at tt, shd_psens_f and shd_nsens_f | 15.7 and 15.4 mV | about 10 mV |

- All figures are on the schematics. The die and resistor rows are judged again on the extracted netlists once all four sensors are drawn.
- The slice as wired, whose enables follow A by one shd_mux2 delay, fails 0.6 on the rising edge. That is the bit slice of shd_first_block ("First routed block"). The fallback is the leg with separate pull-up and pull-down enables of "Parts not built yet", section Slew spread bench.
- A sensor that meets the named rows as well must separate tt from sf and fs in the PMOS sensors by about 6 sigma plus drift, 25 mV or more against G's 9 to 11 mV. The trip's NMOS step is what takes the PMOS signal away at the cross corners. N's mixed sink cancels part of it, and a sink whose NMOS current does not rise on cooling, or a first stage whose trip does not follow the NMOS, is the direction to try.
- The resistor ratio holds with 0.025 to spare. At res_bcs and res_wcs O names 9 and 5 points, so the margin that keeps the ratio is the code table's, not the flags'.
- The node branch draws 36.0 uA in shd_psens_f and 27.8 uA in shd_nsens_f at tt and 27 C (`make node-check`). The whole sensor's current and the settle time came with the drawn sensor, in "Corner sensor cells". shd_psens_f draws 58.5 uA at typ_1p20V_25C and 77.6 uA at fast_1p32V_m40C, where its first stage takes about 30 uA near its trip, so O misses the 60 uA row there.

## Code table and spread

The driver table (`bench/driver_table.csv`, see `doc/reports/driver_table.md`) holds the extracted shd_tbuf3 at 0.25 pF with static enables, every code, the fifteen points. `bench/code_table.tcl` chooses from it the nine rows of `block/rtl/shd_codes.vh`.

- A row that is a model corner takes the code whose slews over that corner's three temperatures stay closest to the nominal code's slew at tt and 27 C. Each of the other four rows takes its Pcode from the corners of its PMOS state and its Ncode from the corners of its NMOS state. With --reach, as committed since the second round, each of those four also takes the model corners that a one-step misread lands on it.
- Each edge's nominal code is the one whose own table gives the lowest perfect-sensor ratio, Pcode 5 and Ncode 6.

`bench/latched_spread.tcl` reads the flag table of a candidate, latches a state at each corner and latch temperature, and reads the code's slews at all three operating temperatures, 45 per edge. Over the fifteen points the fixed code gives a rise spread of 0.5205. By hand from three entries of the driver table, code 5 rises in 0.2181 ns at ss and 125 C, the largest, in 0.1291 ns at ff and -40 C, the smallest, and in 0.1710 ns at tt and 27 C, the median, and (0.2181 - 0.1291) / 0.1710 = 0.5205.

## Node check

`make node-check` holds the node of one sensor of each kind against a hand figure. It reads the diode's current and TOP from the sensor at tt and 27 C, takes the threshold and gm of the same diode alone at that current from an ngspice operating point, and puts the node one threshold and one overdrive (2 Id / gm) below TOP.

On candidate F in the first round:

| sensor | node in the netlist | hand figure | ratio |
|---|---|---|---|
| shd_psens_f | 0.6201 V | 0.5783 V | 0.933 |
| shd_nsens_f | 0.5991 V | 0.5640 V | 0.941 |

On candidate O, the library's sensor since the second round, where the node branch draws 36.0 uA in shd_psens_f and 27.8 uA in shd_nsens_f:

| sensor | node in the netlist | hand figure | ratio |
|---|---|---|---|
| shd_psens_f | 0.5901 V | 0.5525 V | 0.936 |
| shd_nsens_f | 0.6100 V | 0.5721 V | 0.938 |

All four agree within 10 %. The hand figure lies low because 2 Id / gm overstates the overdrive of a diode near moderate inversion.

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
| `make sensor-study` | F and the second round's candidates: schematics, sensor table with drift, corner order at 27 C, latched spread and the die bench, into build/sensor_study |
| `make sensor-table` | the same for the parameter file's own sensor |
| `make sensor-dies` | the die bench alone on the default build's schematics |
| `make node-check` | the node against its hand figure |
| `make sensor-extracted` | the sensor table, the die bench and the settle check with the extracted shd_psens_f and inverters beside the other sensors' schematics |
| `make settle-check` | the node settle of shd_psens_f against its hand figure, on the schematics |
| `make driver-table` | extracts shd_tbuf3 and writes `bench/driver_table.csv` (105 transients) |
| `make code-table` | writes `block/rtl/shd_codes.vh` from the driver table, with --reach |

`signoff run` runs the sensor table and the die bench on the schematics, as the benches of the five sensor rows, until all four sensors are drawn.
