# Characterisation

The characteriser in `char/` gives every drawn cell its timing and power views. It reads only the netlists that `signoff extract` writes into the build's extracted folder, runs them in ngspice with the kit's models and `.spiceinit`, and writes one Liberty file per signed-off corner. The Verilog models with specify delays and the datasheets are written from those files.

| view | made by | committed |
|---|---|---|
| build/lib/shd_CORNER.lib | `make char`, char/char.tcl, from build/extracted | lib/ |
| build/verilog/shd_cells.v | `make verilog`, char/verilog.tcl, from the typical Liberty | verilog/ |
| build/datasheets/CELL.md | `make datasheets`, char/datasheet.tcl, one page of at most 60 lines from the three Liberty files, the LEF and the kit's Liberty | doc/datasheets/ |

`make library` runs these steps after the views and the extraction, and `make update` copies them over the committed ones. signoff's rebuilt check holds the committed views equal to the ones just built. Two characterisations of one build gave byte-identical Liberty files.

## Other parameter files

`make library CONFIG=FILE BUILD=DIR` writes the same views for another parameter file into DIR. `bin/shard vars` gives signoff the file's driver name and the folder, so `signoff extract` reads DIR's layouts and schematics and writes into DIR/extracted, and the characteriser writes DIR/lib with its runs in DIR/char.

Most cells do not depend on the parameter file, and characterising them again would cost a second build the whole library's time. So a build other than build/ is characterised with `--reuse build`. A cell whose extracted netlist and LEF equal the default build's, byte for byte, takes its cell group from build/lib at each corner, and only the others get decks. A default build with no Liberty at some corner gives nothing, and every cell is characterised. A reference Liberty that lacks the group of a cell whose netlist it matches, or whose group does not close, stops the run.

The reused groups come from whatever build/lib holds, so a change to the characteriser shows in a second build only after the default build is characterised again. `make check` builds the default library first for that reason.

## What is characterised

Each cell's registry record decides its arcs. The characteriser tries every input vector and sorts each input's move from each side state by what it does to each output.

| move | Liberty | when |
|---|---|---|
| the output changes between 0 and 1 | combinational arc with its sense | every other input, so shd_tbuf3 has one A to Z arc per enable code |
| the output leaves high impedance | three_state_enable, output starting at the other rail | the other inputs of the enable, such as !EN[1]&!EN[2] |
| the output goes to high impedance | three_state_disable | the same |
| no output moves | the input's own internal_power | that side state |

Where several side states give one edge of an arc, each table entry is the slowest state's, with the slew and energy of that state. The cells with a three-state output are drivers, and their loads reach 0.6 pF.

| cell | arcs and groups |
|---|---|
| shd_tbuf_leg | A to Z when EN, enable and disable from EN, quiet A |
| shd_tbuf3 | A to Z for each of the seven codes, enable and disable from each EN[i] with the other legs off, quiet A and EN[i] |
| shd_mux2 | A0 and A1 to X for each level of the other data input, S to X for A0&!A1 (negative) and !A0&A1 (positive), quiet A0, A1 and S |
| shd_skinv_hi, shd_skinv_lo | A to ZN |
| shd_psens_f | RST capacitance and leakage only, since PF follows the corner and not RST |
| shd_endcap | area, marked dont_use and dont_touch |

The three sensors that are not drawn yet have no extracted netlist, so they have no Liberty and stay pending.

## Decks

There is one ngspice deck per cell, corner and arc, and one each per cell for the quiet inputs, the pin capacitance and the leakage, 132 in all. Each arc deck loops over the whole grid in its own control block and echoes one line per figure, which the reader takes. The runner of `gen/sim.tcl`, shared with the benches, runs them one ngspice thread each, as many at once as there are cores, each in its own folder under build/char.

| item | value |
|---|---|
| input slews | 0.02, 0.1, 0.35, 1.0 and 2.5 ns, 20 % to 80 % |
| driver loads | 0.001, 0.02, 0.08, 0.25 and 0.6 pF |
| other loads | 0.001, 0.02, 0.06, 0.15 and 0.3 pF |
| thresholds | 50 % delay, 20 % and 80 % slew, the kit's, read from its Liberty header |
| input | a straight ramp, rail to rail in the slew over 0.6 |
| options | method=gear, reltol=1e-3, trtol=0.15 and ngspice's own time step |
| corners | typ_1p20V_25C (tt), slow_1p08V_125C (ss), fast_1p32V_m40C (ff) |

The header's units and thresholds are copied from the kit's own Liberty file of the same corner, and a kit whose thresholds differ from the decks' is refused.

- An arc's pin moves at 0.2 ns and back after the output has settled, so one transient gives both edges. The settle time is 1 ns, the ramp and 400 ns per pF, and the reader refuses an output that is not within 2 % of its rail before the next edge. With 100 ns per pF the weak pull-up of shd_skinv_lo at the slow corner did not settle, and the reader stopped the run.
- An enable trial pulls the output to the far rail and lets go 0.1 ns before the edge.
- Internal energy is the supply's energy over each half of the trial, less its standing current. That current is taken a fiftieth of the settle time before the half ends, because the pin's next ramp starts at the end and ngspice's time point there already carries part of that edge's current. A rising output's table is that less the C V2 the supply gives the load, and a falling output's is the supply energy itself, so rise and fall added are the cell's own energy for a full cycle.
- Pin capacitance is the input source's charge over the swing at a 0.05 ns edge into 1 fF, the mean over every side state, with rise and fall apart. Z's capacitance is taken the same way with every enable off, driven by a source in place of its load.
- Each edge of a capacitance trial has a window of 20 ns, since shd_psens_f takes about 12 ns to settle after RST rises. Its standing current is taken 0.4 ns before the window ends, ahead of the next ramp, and the reader refuses an edge whose charge still moves by more than 1 % over the second half of its window.
- Leakage is the supply power at the operating point of each input vector, and cell_leakage_power is their mean. For shd_psens_f with RST high that is the sensor's static current.
- max_capacitance is the last load, or, where the worst output slew there passes 2.5 ns, the load where it reaches 2.5 ns. shd_skinv_lo gets 0.085 pF at typ_1p20V_25C and shd_tbuf3 0.483 pF at slow_1p08V_125C.

The disable delay needs a definition of its own, since a released output makes no edge. The output is held a tenth of the swing off the rail it is driven to by a source, so the leg carries a standing current, and the delay runs from the enable's 50 % point to the last time that current falls through a tenth of its standing value. It does not depend on the load, so its table runs over slew alone, and its transition is written as zero. signoff does not simulate disable arcs again, and "Checks" below gives the second simulation that stands in.

The reader refuses a run that has any ngspice error or failed measure, a line it cannot read, a grid index past the last, a figure printed twice or one missing, and then no Liberty file is written.

## Verilog and datasheets

Each specify delay is the typical table's entry at slew index 1 and load index 1, 0.1 ns and 0.02 pF, which `char/verilog.tcl` states once. Conditional arcs become `if` paths, and each enable pin gives one path with six delays, the enable's rise and fall for 0-1, Z-1, 1-0 and Z-0 and the disable's for 0-Z and 1-Z. signoff holds each delay to its tables' range, and `tests/specify.test` holds one delay of shd_tbuf_leg to its table entry exactly.

A datasheet is one page of at most 60 lines of Markdown. It opens with the cell's function, its pins with their capacitance at the three corners and its size from the LEF. One timing table follows, read at 0.1 ns input slew into 0.25 pF for the drivers and 0.02 pF for the others, with a row per input and output pair at each corner. Each delay, slew and energy in a row is the worst over the pair's conditions, taken figure by figure. A pair with a disable arc gives its disable delay in a column of its own. Leakage at each corner comes next, as the mean with the least and greatest state.

Where the kit has a like cell, sg13g2_ebufn_2 for the legs and sg13g2_mux2_1 for shd_mux2, one table gives our worst delay of each data pair over the kit's worst from the same input, read from the kit's Liberty at the same point, and our area over the kit's. The kit's own pins, delays and leakage are not repeated. The page ends with its sources, named once. These are the file names of our three Liberty files, the LEF and the kit's Liberty files, and the `make library` step that writes ours. No folder is named, so a page reads the same in whichever folder it is built.

The writer makes every page before it writes any. It stops with the reason if a page runs past 60 lines, or if the Liberty lacks a figure the page prints, and then it names the cell, the pin or arc and the corner. A sensor's page has no timing table. It gives the leakage state by state and a note on how the flag settles.

`make datasheet-pictures` also writes each page with its layout, drawn by char/picture.py in KLayout with the kit's layer colours, into build/datasheet_pictures. The picture adds two lines under the title. Those pages are not committed, so that the committed ones can be compared word by word.

## Checks

signoff's logic, liberty and arcs checks simulate the committed files again. In the clean-clone CI run 20261220T200331Z the arcs check passed 405 of 405 items at the three corners, delays, slews, capacitances, energies and leakage among them, rebuilt passed 55 of 55, and the liberty items failed only for the three sensors that are not drawn. The logic check passed every item but the sensors' stand-in, which stays pending with a reason that starts with "tool:".

The first characterisation ran with ngspice's default truncation tolerance. Its slews were up to 12 % above signoff's at long input slews, where the output edge is short against the time step, and a run of one such deck with a 1 ps step agreed with signoff's figure. We set trtol=0.15, which signoff also uses, and the slews then agreed.

The specify delays are only held to their tables' range by signoff, and Liberty delays are simulated again with the same method, so two figures are compared by hand as well.

- `tests/specify.test` compares one specify delay with its table entry as text.
- `make rc-check` holds the growth of a typical delay over the last load step against 0.69 R C, where R is the output device's on-resistance from two ngspice operating points of the extracted cell. The band is 0.71 to 1.41, the select check's. `tests/specify.test` runs it on the built files, and also on copies with shd_skinv_lo's rise and fall tables exchanged and with shd_tbuf_leg's rise delays doubled, which must fail. The table gives a run of char/rc_check.tcl on the committed typical Liberty file and the extracted cells.

| cell, edge | on-resistance | table growth | hand figure | ratio |
|---|---|---|---|---|
| shd_skinv_lo, rise | 30.3 kOhm | 3026 ps for 150 fF | 3136 ps | 1.036 |
| shd_skinv_lo, fall | 2.04 kOhm | 205 ps for 150 fF | 211 ps | 1.030 |
| shd_tbuf_leg, rise | 3.03 kOhm | 715 ps for 350 fF | 732 ps | 1.024 |
| shd_tbuf_leg, fall | 3.25 kOhm | 769 ps for 350 fF | 786 ps | 1.021 |

The two devices of shd_skinv_lo differ about fifteenfold, so a rise table that held the fall figures would fall far outside the band.

signoff does not simulate the disable delay or max_capacitance again, so `make second-check` runs each against a deck of its own, written by hand in char/second_check.tcl rather than by the deck writer, at a step of at most 1 ps for the delays and 10 ps for the slews with ngspice's default method. `tests/specify.test` runs it on the built files, and on copies with the leg's disable rise and fall exchanged and with shd_skinv_lo's max_capacitance doubled, which must fail. The table gives a run on the committed typical Liberty file.

| figure | table | own deck | ratio | band |
|---|---|---|---|---|
| shd_tbuf_leg EN to Z disable, 0 to Z, at 0.1 ns | 119.02 ps | 118.80 ps | 1.0019 | 0.97 to 1.03 |
| shd_tbuf_leg EN to Z disable, 1 to Z, at 0.1 ns | 129.33 ps | 129.34 ps | 0.9999 | 0.97 to 1.03 |
| shd_skinv_lo max_capacitance, 84.92 fF, worst output slew | 2.5 ns | 2.458 ns | 0.983 | 0.95 to 1.05 |

The two disable edges differ by about 8 %, and the check also fails where an entry agrees with the other edge's deck, so a swapped edge shows.

signoff's arcs check holds an input's capacitance within a factor of 1.35 and does not simulate the capacitance of a released output. So `make capacitance-check` runs char/capacitance_check.tcl, which needs every pin's rise and fall capacitance within 5 % of each other at each corner, since a gate or a released drain gives back on its fall the charge that it took on its rise. It also holds Z of shd_tbuf3 and of shd_tbuf_leg, with every enable off, against a second method. That is the small-signal admittance at 10 MHz, at the middle of each tenth of the swing and with A at 0 and at 1, whose mean stands for the charge over the swing. Each of capacitance, rise_capacitance and fall_capacitance must lie within 0.95 to 1.05 of it. `tests/capacitance.test` runs it on the built files, on copies with Z's figures 6 % high and 6 % low, and on a copy whose fast corner gives that Z 28.37 fF, 38.95 fF on the rise and 17.79 fF on the fall, all of which must fail. The table gives a run on the committed Liberty files and the extracted cells.

| corner | widest pin, rise over fall | shd_tbuf3 Z admittance | capacitance | rise_capacitance | fall_capacitance |
|---|---|---|---|---|---|
| typ_1p20V_25C | EN[1] of shd_tbuf3, 1.0127 | 18.04 fF | 1.0000 | 0.9998 | 1.0001 |
| slow_1p08V_125C | EN[2] of shd_tbuf3, 1.0120 | 18.40 fF | 0.9999 | 0.9998 | 0.9999 |
| fast_1p32V_m40C | EN[2] of shd_tbuf3, 1.0115 | 17.78 fF | 1.0000 | 0.9998 | 1.0000 |

The Z of shd_tbuf_leg gives 3.82, 3.89 and 3.77 fF at the three corners, and its three figures lie within 0.9998 to 1.0000 of the admittance.

The leakage of shd_psens_f with RST high is not simulated again by signoff either, since a bench stands in for the sensor. It is 70.24 uW at typ_1p20V_25C and 102.5 uW at fast_1p32V_m40C, which at 1.2 V and 1.32 V is 58.5 uA and 77.6 uA, the on currents that the settle bench gives for the extracted shd_psens_f in "Corner sensor cells", section Settle and current.

## Time

In the clean-clone runs of dfdb096 the default build's characterisation took 157 s on 8 cores (20261221T003240Z) and 592 s on 2 (20261221T004720Z), and the second build's, its driver alone, 51 s in a `make library` of 59 s on 8 cores. Earlier runs follow.

In the clean-clone CI run 20261220T200331Z on this 8-core machine the characterisation of the three corners took 112 s against the budget's 8 minutes, and its 132 runs took 859 s of their own, so the projection for two cores is 429 s. `.ci/run` records both in runs/ci_times.csv, as char and char_2core_projection. The extraction before it took 2 s.

The next commit's run 20261220T201351Z, pinned to two cores with `taskset -c 0,1`, took 505 s of characterisation. Its runs took 1005 s of their own, so each ran slower than in the 8-core run and the projection from eight cores came out 15 % short. That whole run took 1530 s.

## Not done yet

- The variant file of shd_tbuf3, one cell per code with the code's enables switching together, for the OE to Z row. Its form follows the netlist copy that block_sta loads it into (step 9), and it is pending as shard:case:oe_code_variant.
- Liberty for shd_psens_s, shd_nsens_f and shd_nsens_s, which are not drawn yet (step 6).
