# SHARD

SHARD is a cell library and Tcl generator for IHP SG13G2 at 1.2 V. It builds pitch-matched bit slices of segmented tri-state drivers and multiplexers for an on-chip result bus. The drive of each slice is chosen at power-up from the flags of an on-chip process-corner sensor, so that a 16-bit bus keeps its edge rate from -40 to 125 C.

Every leaf is a Magic layout on the kit's CoreSite row, drawn by a Tcl script from one row template and the kit's own rule values. Tcl scripts run Magic and ngspice in batch and write the other views. A KLayout Python script, `gen/template_check.py`, holds every built leaf to the row template, one named rule per template item.

## Cells

`gen/registry.tcl` holds one record per cell, with its ports, function and three-state enable. The default parameter file builds shd_endcap, shd_tbuf_leg and shd_tbuf3 with their layouts, and `doc/segmented_driver.md` describes them with their bench figures. It draws shd_mux2, the select cell that sets each leg's enable, which `doc/select_cells.md` describes beside the kit's sg13g2_mux2_1. It also draws the skew inverters shd_skinv_hi and shd_skinv_lo and the PMOS fast sensor shd_psens_f, which `doc/sensor_cells.md` describes. The other three corner sensors exist as schematics, CDL and Verilog models, and their layouts are not drawn yet. `doc/sensor_study.md` gives the sensors' design. The cells still to come, and every figure of the specification not met yet, are listed in `signoff/pending`.

Every drawn cell also has Liberty at the three signed-off corners in `lib/`, a Verilog model with specify delays in `verilog/shd_cells.v` and a one-page datasheet in `doc/datasheets/`. The characteriser in `char/` writes all three from the netlists that `signoff extract` writes, and `doc/characterisation.md` describes it.

## Use

Two commands do everything, from a clone on a machine with the tools below.

```
make library  # builds every view of the default parameter file into build/
make check    # the routed block, the second build, the tests and signoff run signoff/shd.toml
```

`make library` builds the layouts, GDS, CDL and LEF with `bin/shard build`, extracts every drawn cell with `signoff extract` into build/extracted and characterises it into build/lib, then writes build/verilog/shd_cells.v and build/datasheets from those files. signoff judges the committed copies and holds them equal to the ones just built.

`make library CONFIG=FILE BUILD=DIR` does the same for another parameter file in the folder DIR. `bin/shard vars CONFIG DIR` gives signoff that file's driver name and folder. A cell whose extracted netlist and LEF equal those of the default build in build/ takes its tables from build/lib, so another build characterises only what it changes. A missing or garbled parameter file, or a DIR that is the repository's root, is refused before anything is written.

`make check` runs `make library`, then `make block`, which places and routes shd_first_block, the first block with every drawn row cell, through ORFS from `block/config.mk` into build/block. `doc/block.md` describes it. It then builds `configs/two_legs.tcl`, two legs of weights 1 and 3, through `make library` into build/two_legs, runs the tests and `signoff run`, and holds the second build to drc, lvs, lef and liberty with `signoff run ... --only drc,lvs,lef,liberty`.

`make datasheet-pictures` writes the datasheets with a layout picture of each cell into build/datasheet_pictures, `make rc-check` holds two Liberty delays against the output devices' on-resistance, `make second-check` holds a disable delay and a max_capacitance, which signoff does not simulate, against decks of their own, and `make capacitance-check` holds each pin's rise capacitance to its fall and the released Z of both drivers to its small-signal admittance.

`make keeper-sweep` runs the keeper contention study at the fifteen process and temperature points. `make sensor-study` runs the second round's sensor candidates through the sensor table, the corner order at 27 C, the latched slew spread and the die bench, and `make sensor-table` does the same for the parameter file's own sensor. `make sensor-dies` runs the die bench alone on the default build's schematics. `make node-check` holds a sensor node against its hand figure, and `make settle-check` the node's settle time. `make sensor-extracted` runs the sensor table, the die bench and the settle check with the extracted shd_psens_f and skew inverters beside the other sensors' schematics. `make driver-table` and `make code-table` write the committed driver table and the nine-row code table of the slew study. `make select-check` holds the growth of a delay of the select bench against the output device's on-resistance on the extracted shd_mux2. `make driver-check` holds the driver benches' delays against 0.69 R C of the output devices and the leg ratio against the weights, and `tclsh bench/leg_study.tcl --folder OUT NAME=BUILD ...` sets the unit legs of several builds beside sg13g2_ebufn_2, _4 and _8, as "Segmented driver", section Topology study, describes.

`make update` copies the built layouts, schematics, Verilog models, CDL, LEF, Liberty, Verilog with specify and datasheets over the committed ones after a change to a cell's file, to `gen/sizes.tcl` or to the template. It copies from build/ alone and refuses another BUILD.

## CI and budgets

`.ci/run` must end within 60 minutes, on this 8-core machine or on a 2-core one. Every run appends its step times, with the cores it saw, to `runs/ci_times.csv`. The budgets are those of "SHARD architecture", section CI and budgets, and the two runs below are clean clones of dfdb096, the commit that brings `make library` and the second build's Liberty. The two-core run was pinned to cores 0 and 1 with `taskset -c 0,1`, so that nproc, the flow's, the characteriser's and signoff's job counts saw two cores, and nothing was left out or eased.

| step | budget on 8 cores | budget on 2 cores | run 20261221T003240Z, 8 cores | run 20261221T004720Z, 2 cores |
|---|---|---|---|---|
| leaves, GDS, LEF, CDL (views) | 2 min | 2 min | 2 s | 3 s |
| signoff extract, characterisation of three corners | 8 min | 12 min | 160 s | 596 s |
| second build with its characterisation and checks | 2 min | 4 min | 75 s | 184 s |
| Verilog, datasheets, tests | 2 min | 4 min | 163 s | 196 s |
| block synthesis, placement and routing | 6 min with STA | 6 min with STA | 78 s | 102 s |
| signoff run, with the benches inside it | 20 min | 30 min | 321 s | 1398 s |
| of which sensor die bench | 2 min | 8 min | 228 s | 1292 s |
| of which population slew bench | 4 min | 10 min | not built | not built |
| install | | | 4 s | 6 s |
| whole run | 60 min | 60 min | 803 s | 2485 s |

- Two steps are past their budgets and stand in `signoff/pending` under shard:budget. The die bench takes 228 s on 8 cores and 1292 s on 2, because the logic, abutment, routed, arcs and fault checks share the cores with it. The tests take 163 s on 8 cores against the 2 minutes of their row, of which tests/benches.test takes about 60 s.
- The second build characterises only its driver, 36 decks where the default build runs 132, since the other six drawn cells equal the default build's and take its tables. Its `make library` took 59 s on 8 cores and 159 s on 2, and its drc, lvs, lef and liberty checks 16 s and 25 s.
- The characteriser's runs project 599 s on two cores from the 8-core run (char_2core_projection in runs/ci_times.csv), and the two-core run took 592 s of characterisation.
- signoff's arcs check simulates the Liberty tables again, 405 items at three corners. It took 149 s of signoff run on 8 cores and 1295 s on 2, alongside the other checks.
- On this machine a step varies by up to a factor of two between runs. The clean-clone runs of e434279 took 700 s on 8 cores (20261220T213455Z) and 1618 s on 2 (20261220T214715Z), with a die bench of 250 s and 650 s. In the two-core run of dfdb096 signoff run took 1398 s against 873 s in run 20261220T214715Z, on the same cells, and its routed check 687 s against 166 s.
- The runs of 4a92e53, which add the driver benches, the EN swap's ratio fault and the tests of the three leg topologies, took 1035 s on 8 cores (20261221T031336Z) and 2208 s on 2 (20261221T033631Z). The tests took 228 s and 212 s, and signoff run 389 s and 1081 s, with a die bench of 323 s and 877 s.
- The rows of the sensor table and the die bench name typ_1p20V_25C alone, since both benches sweep the fifteen points themselves, so signoff runs each of them once.
- signoff takes a stand-in bench for the logic check only when the bench's rows name a typical and a slow corner, so the sensors' logic items do not run the sensor table. They stay pending with a reason that starts with "tool:".
- The block has no STA step yet, and the population bench has no step yet.

## Parameter files

A parameter file sets the driver and the corner sensor, one key and value a line. The generator refuses, by key and subkey, what it cannot draw well.

The four driver keys are required and the six sensor keys are optional. A sensor key that a file leaves out takes the library's sensor, from the parameter file that `gen/sizes.tcl` names as `library_sensor`.

| key | accepted |
|---|---|
| legs | 1 to 3, the leg enables that the slice plan routes |
| leg_weights | one weight a leg, each 1 to 5, the largest weight whose predriver meets its edge rule |
| leg_topology | split, stacked or grown, optional and split by default. The split leg has a NAND2 and a NOR2 before single output devices, the stacked leg an inverter on A before two-high output stacks with the enable outside, and the grown leg the split leg's gates with a predriver of k times the unit widths in as many fingers as the row needs |
| mux_width | 2 or 4 |
| slices | 1 to 64 |
| skinv_hi, skinv_lo | width, length and fingers of the PMOS and the NMOS |
| psens_f, psens_s, nsens_f, nsens_s | width, length and fingers of the node device and of the sink, and the sink's kind: rst, node, rppd or mixed, with the mixed sink's NMOS in mos_width, mos_length and mos_fingers |

Transistor lengths run from 0.13 to 10 um, the range of the device models, fingers from 0.15 to 10 um wide, and a device has at most 64 fingers. An rppd sink is one resistor 0.5 um (Rppd.a) to 10 um wide, one square long and at most 100 um long. A mixed sink is an rppd sink with an NMOS on RST beside it, so that part of the node's current follows the NMOS corner. The `configs/sensor_*.tcl` files are the candidates of the sensor study's two rounds.

A parameter file loads with any of these, but `bin/shard build` also refuses what the drawn cells cannot hold, before it writes anything or starts Magic: a skew inverter finger wider than its half of the row (0.96 um NMOS, 1.24 um PMOS), a node finger of shd_psens_f wider than 0.30 um, a sink other than rppd, or an rppd body wider than 0.51 um. These checks are the cells' own, run in tclsh with the kit's Magic rule values read from its Magic script. A parameter file whose name holds a control character is refused too, because the name goes into the notice of every view.

A refused or failed build prints its reason and exits with 1, and leaves its folder as it was. A step that fails after the stage folder exists has its log kept under `$TMPDIR`, and the message names it.

Weights 1, 2 and 4 build shd_tbuf3. Other weights are written into the driver's name, so {4 2 1} builds shd_tbuf3_w421 and {1 3} builds shd_tbuf2_w13. Cells that do not depend on the parameter file come out the same from any of them.

## Adding a cell

A cell is added in four files.

1. `gen/cells/CELL.tcl`, in a namespace of the cell's name, with a `devices` proc that returns the schematic's sections of devices and a `draw` proc that draws the layout in Magic and returns its width. A draw proc uses the row primitives of `gen/row.tcl` and takes every length from the template, from `gen/sizes.tcl` or from the rules of `gen/rules.tcl`, and from no bare number. shd_endcap and shd_tbuf_leg are the examples.
2. A record in `gen/registry.tcl`, with ports in their order, direction and use, the function and any three-state enable. The schematic, CDL, Verilog model and layout pins all follow it. A record with `layout none` gets its schematic, CDL and Verilog model only, and needs no draw proc yet.
3. The cell's name in the `cells` list of `signoff/shd.toml`, or a `[[cell]]` entry with `layout = ""` while it has no layout. `tests/registry.test` holds both to the registry.
4. A test file, or cases in one, for what the cell's own procs decide.

Then `make update` writes its committed views, and the new cell's row in `signoff/pending` goes.

## Sign-off

Only a run of `signoff run signoff/shd.toml` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the pending list, and it is not a sign-off. The specification's limits are `signoff/shd.limits.toml`, a locked copy that signoff compares with `../shared/lock`. In a clone with no `../shared/lock` beside it, the lock check reports N/A with "there is no ../shared/lock, so nothing was compared", and the other checks run as usual.

## Tools

The project needs Magic 8.3, ngspice, KLayout, netgen, Tcl 8.6 with tcllib and TclX, Python 3.11 or later (its tomllib reads the signoff configuration in a test), KLayout's klayout module in the Python that `$PYTHON_EXE` names (the template check runs on it), make, and the kit in `$PDK_ROOT/ihp-sg13g2`. It also needs OpenSTA (`sta`), which a test reads the Liberty files with, OpenROAD, Yosys and the ORFS flow in `$FLOW_HOME` (default /opt/orfs/flow) for the routed block, and `signoff`, the sign-off command of this machine. `.ci/run` installs the Debian packages among them.

## Notes

- `doc/characterisation.md` describes the characteriser, its arcs and measures, and its checks.
- `doc/segmented_driver.md` describes shd_tbuf_leg and shd_tbuf3 and gives their bench figures.
- `doc/sensor_cells.md` describes the drawn skew inverters and shd_psens_f, with their settle and current figures.
- `doc/block.md` describes the first routed block, its placement and its size.
- `doc/design_review.rst` keeps the thirty-four findings of the five rounds of the design review, with the test or step that covers each.
- `doc/sensor_study.md` gives the corner sensor candidates, their tables and the chosen design.
- `doc/parts.md` holds the rules for parts not built yet, and `doc/reports/` the study reports.

## Layout of the repository

| folder | holds |
|---|---|
| bin/ | shard, the command line |
| tech/ | the row template and the Magic start-up file |
| gen/ | the registry, rules, row primitives, view writers, the template check, the slice placement of the routed block and the ngspice runner that the benches and the characteriser share |
| gen/cells/ | one file per cell, with its devices and its drawing |
| mag/ | leaf layouts, generated by gen/leaves.tcl |
| cells/ | schematics and Verilog models, generated by gen/schematic.tcl and gen/verilog.tcl |
| char/ | the characteriser, the writers of the Verilog models with specify and of the datasheets, and the on-resistance cross-check |
| lib/ | Liberty at the three signed-off corners, generated by char/char.tcl |
| verilog/ | the Verilog models with specify delays, generated by char/verilog.tcl |
| cdl/, lef/ | committed views |
| configs/ | parameter files |
| bench/ | benches, the sensor and slew study scripts and the committed driver table |
| block/ | the first routed block's ORFS configuration and hooks |
| block/rtl/ | the first routed block's top level, flag senses and the nine-row code table |
| signoff/ | shd.toml, the locked shd.limits.toml, and pending |
| doc/ | design review table, notes, reports and the datasheets of doc/datasheets/, generated by char/datasheet.tcl |
| tests/ | tcltest files, cases, fixtures and planted faults |
| runs/ | step times of CI runs |
