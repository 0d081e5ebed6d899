# Driver table of shd_tbuf3

## Design

The slew study ranks sensor candidates by the slew spread that their flags give through the code table ("SHARD architecture", Benches and specification). Its first half is the driver table, the 20 % to 80 % slews of the extracted shd_tbuf3 at every code and at the fifteen process and temperature points. The spread calculation and the code table generator read it, so it is written once and committed as `bench/driver_table.csv`.

A code is EN[2:0] as a binary number, so code k turns on k units of weight (EN[0] weight 1, EN[1] weight 2, EN[2] weight 4). The rise slew is Z rising through the output PMOS of the code's legs, and the fall slew is Z falling through their output NMOS.

## Run

`bench/driver_table.tcl` writes one deck per corner, temperature and code, 105 in all, each into its own folder under build/driver_table/, which it empties first. Every deck holds the code's enables at VDD or 0, drives A with straight 0.1 ns ramps as `bench/leg_internal.sp` does, loads Z with 0.25 pF and measures both edges of Z with `meas`. A deck whose edge is not found stops with exit code 1. The runner of `gen/sim.tcl` adds the corner, temperature and 1.2 V supply, and runs all decks with as many jobs as there are cores, one ngspice thread each.

The script refuses a netlist without a shd_tbuf3 whose ports are in the schematic's order, a failed run, a missing or garbled figure and a missing row, each with the run folder in its message. The CSV goes to a temporary name and is renamed only once complete.

We ran it in a copy of the committed tree, from its root.

```
make views
signoff extract signoff/shd.toml shd_tbuf3
tclsh bench/driver_table.tcl build/extracted/shd_tbuf3.spice bench/driver_table.csv
```

The 105 decks took 266 s on this machine's 8 cores (1007 s of CPU time) while other jobs held its load average between 15 and 24. A repeat wrote the same file in 197 s. `tests/driver_table.test` holds the script's reading, refusals and CSV format.

## Results

All figures in this section are from that run. The first table gives tt and 27 C, and the second the range over the three temperatures of each corner.

| code | rise | fall |
|---|---|---|
| 1 | 0.8010 ns | 0.8048 ns |
| 2 | 0.4030 ns | 0.4072 ns |
| 3 | 0.2716 ns | 0.2760 ns |
| 4 | 0.2106 ns | 0.2211 ns |
| 5 | 0.1710 ns | 0.1809 ns |
| 6 | 0.1445 ns | 0.1551 ns |
| 7 | 0.1259 ns | 0.1361 ns |

| corner | code 1 rise | code 1 fall | code 7 rise | code 7 fall |
|---|---|---|---|---|
| tt | 0.755 to 0.836 ns | 0.774 to 0.898 ns | 0.119 to 0.133 ns | 0.131 to 0.150 ns |
| ss | 0.918 to 1.023 ns | 0.946 to 1.094 ns | 0.143 to 0.161 ns | 0.159 to 0.181 ns |
| ff | 0.595 to 0.653 ns | 0.645 to 0.772 ns | 0.096 to 0.107 ns | 0.108 to 0.127 ns |
| sf | 0.672 to 0.742 ns | 0.854 to 0.988 ns | 0.108 to 0.121 ns | 0.139 to 0.159 ns |
| fs | 0.831 to 0.924 ns | 0.707 to 0.832 ns | 0.129 to 0.145 ns | 0.124 to 0.144 ns |

- Every slew grows with temperature. From -40 to 125 C the fall grows by 14 to 20 % and the rise by 10 to 12 % at codes 1 and 7.
- The fall is the slower edge at every point except those of fs, where the fast NMOS makes it the quicker one. At sf the fall is 25 to 33 % slower than the rise.
- The slews do not scale as 1/code. Code 7 is 6.4 times faster than code 1 in rise and 5.9 times in fall at tt and 27 C, because the 0.1 ns input ramp and the predriver edges are a larger share of a short edge.
- Code 1 is about 6 % slower than the unit leg alone (0.758 and 0.761 ns at typ_1p20V_25C, "Segmented driver", Measurements), since the drains of the two legs that are off, and the longer Z wiring, also load Z.

## Second figures

We compared tt, 27 C and code 7 with the same deck on the schematic and with a hand estimate. The schematic table and the estimates came from the same script in the repository, into files under build/ that are not committed. The schematic table's first line is the fixed header, which names the extracted cell all the same.

```
tclsh bench/driver_table.tcl cells/shd_tbuf3.spice build/schematic_table.csv
```

The estimate takes the saturation current of the code's output devices from an ngspice op with VGS = VDD and VDS = VDD/2 (seven NMOS fingers of 0.74 um and fourteen PMOS fingers of 0.75 um for code 7), and a ramp of that current into 0.25 pF gives slew = 0.6 C VDD / Idsat. `driver_table::estimate` in the same script writes and runs that deck.

```
echo 'source bench/driver_table.tcl; foreach corner {tt sf fs} { puts "$corner [driver_table::estimate 7 $corner 27 build/estimate/$corner]" }; puts "tt code 1 [driver_table::estimate 1 tt 27 build/estimate/tt_c1]"' | tclsh
```

| code 7, 27 C | extracted rise | schematic | estimate | extracted fall | schematic | estimate |
|---|---|---|---|---|---|---|
| tt | 0.1259 ns | 0.1185 ns | 0.0984 ns | 0.1361 ns | 0.1268 ns | 0.1017 ns |
| sf | 0.1144 ns | 0.1071 ns | 0.0871 ns | 0.1443 ns | 0.1356 ns | 0.1133 ns |
| fs | 0.1372 ns | 0.1294 ns | 0.1091 ns | 0.1301 ns | 0.1202 ns | 0.0926 ns |

The op gave 1829 uA for the PMOS and 1770 uA for the NMOS at tt.

- The extracted cell is 6 to 7 % slower than the schematic at tt, and 3 to 8 % over the whole table, which is the wiring the schematic leaves out.
- The estimate is 0.78 of the extracted rise and 0.75 of the fall. A constant current ignores the gate's own edge and the fall of current once the device leaves saturation, and both make the real edge longer. At code 1 the same estimate gives 0.689 and 0.712 ns, 0.86 and 0.88 of the table, where the gate's edge is a smaller share. A factor of 2 in either edge would stand far outside this.
- At tt the two edges lie within 8 % of each other, so a swapped edge would not show there. At sf the estimate puts the rise 23 % below the fall and the table 21 % below. At fs the estimate puts the rise 18 % above the fall and the table 5 % above. A swapped edge would reverse both senses.

## What was not done

- The enables are static. In a slice each EN follows A by one shd_mux2 delay, so the first part of each edge is driven by the previous code's legs. The slew sweep of the whole slice measures that and this table does not.
- Only 0.25 pF and 1.2 V were run. Z carries no keeper load, which "Design review of the SHARD plan" put at about 39 fF and 5 % on code 7.
- No mismatch runs were made, and the table was not compared with Liberty tables, because the characteriser does not exist yet.
- The sf and fs estimates above and the whole schematic table were run once for this note and are not committed.
