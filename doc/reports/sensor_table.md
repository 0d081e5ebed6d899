# Sensor table of the chosen sensor

The table holds candidate O of "Corner sensor study", the library's sensor, which `configs/default.tcl` builds, with the finger counts that the layout draws ("Corner sensor cells", Sizes as drawn). Two runs made every figure here.

- `make sensor-table` runs `bench/sensor_study.tcl configs/default.tcl` on the schematics. It writes them and runs `bench/sensor_table.tcl` with its drift lines, `bench/latched_spread.tcl` on the committed code table and `bench/sensor_dies.tcl` on 30 dies and the two resistor corners. The logs lie in build/sensor_study/default.
- `make sensor-extracted` runs the same sensor table and die bench on the extracted shd_skinv_hi, shd_skinv_lo and shd_psens_f beside the schematics of the other three sensors, whose chains are then the extracted inverters. The logs lie in build/sensor_extracted.

The DC table of the extracted run equals the schematics' to the 0.1 mV that the bench prints, at every point, for every node, trip and flag. The extracted shd_psens_f has the schematic's devices split into fingers of the same width, and its wiring adds no DC path. The tables below therefore stand for both runs, and only the dies differ.

## Flags

Each flag is its level at the sensor's output (1 above VDD/2) with its margin in mV, the node's distance from its chain's trip point, positive where the flag reads as expected. PF and NF are low when asserted and PS and NS high.

| point | PF | PS | NF | NS | named |
|---|---|---|---|---|---|
| tt, -40 C | 1 (+22.0) | 0 (+15.8) | 1 (+18.1) | 0 (+46.5) | yes |
| tt, 27 C | 1 (+24.7) | 0 (+19.1) | 1 (+5.0) | 0 (+53.4) | yes |
| tt, 125 C | 1 (+33.7) | 0 (+21.8) | 0 (-1.2), miss | 0 (+49.0) | no |
| ss, -40 C | 1 (+71.0) | 1 (+35.5) | 1 (+78.9) | 1 (+19.3) | yes |
| ss, 27 C | 1 (+72.9) | 1 (+31.9) | 1 (+64.8) | 1 (+9.5) | yes |
| ss, 125 C | 1 (+77.3) | 1 (+27.3) | 1 (+53.0) | 1 (+8.8) | yes |
| ff, -40 C | 0 (+38.2) | 0 (+79.0) | 0 (+41.7) | 0 (+109.8) | yes |
| ff, 27 C | 0 (+33.8) | 0 (+81.3) | 0 (+51.2) | 0 (+113.3) | yes |
| ff, 125 C | 0 (+16.1) | 0 (+82.0) | 0 (+46.7) | 0 (+103.5) | yes |
| sf, -40 C | 1 (-14.9), miss | 0 (+23.6) | 1 (+76.8) | 1 (+14.4) | no |
| sf, 27 C | 1 (-17.1), miss | 0 (+27.2) | 1 (+64.6) | 1 (+7.5) | no |
| sf, 125 C | 1 (-24.9), miss | 0 (+30.0) | 1 (+57.9) | 1 (+11.9) | no |
| fs, -40 C | 1 (+24.0) | 0 (-13.3), miss | 0 (+39.4) | 0 (+105.5) | no |
| fs, 27 C | 1 (+27.1) | 0 (-16.2), miss | 0 (+52.6) | 0 (+112.4) | no |
| fs, 125 C | 1 (+38.1) | 0 (-19.0), miss | 0 (+57.2) | 0 (+107.9) | no |

| figure | value | row |
|---|---|---|
| named_27C | 3 corners | sensor_named_27C, at least 5 |
| named_m40C | 3 corners | sensor_named_m40C, at least 4 |
| named_125C | 2 corners | sensor_named_125C, at least 4 |
| named_all | 8 points | sensor_named_all_stretch, 15 |

O misses the three named rows on purpose. Its PMOS sensors read sf and fs as a typical PMOS, since the committed code table (`block/rtl/shd_codes.vh`, written by `bench/code_table.tcl --reach`) gives those misreads the codes that hold the spread ("Corner sensor study", Choice). PF reads sf as slow by 14.9 to 24.9 mV and PS reads fs as fast by 13.3 to 19.0 mV, so O names only tt, ss and ff at 27 and -40 C.

At 125 C tt is missed as well. NF reads tt as typical by 5.0 mV at 27 C, where a misread is free, and at 125 C it reads tt as a fast NMOS by 1.2 mV. That leaves ss and ff, 2 corners.

signoff judges the named rows on the schematics until all four sensors are drawn, so they stay in `signoff/pending` with O's counts.

## Nodes

Node voltages in V with the first stage's switching point, the input at which a shd_skinv_hi with its input on its output settles, and the trip of the hi, lo, lo chain, the node voltage at which PF changes. The trip lies 2 to 17 mV above the switching point, since the second stage loads the first.

| point | switching point | trip of the psens_f chain | shd_psens_f | shd_psens_s | shd_nsens_f | shd_nsens_s |
|---|---|---|---|---|---|---|
| tt, -40 C | 0.6003 | 0.6032 | 0.5812 | 0.6161 | 0.5851 | 0.6468 |
| tt, 27 C | 0.6117 | 0.6155 | 0.5908 | 0.6307 | 0.6105 | 0.6650 |
| tt, 125 C | 0.6437 | 0.6521 | 0.6183 | 0.6653 | 0.6532 | 0.6924 |
| ss, -40 C | 0.5959 | 0.5979 | 0.5269 | 0.5603 | 0.5190 | 0.5765 |
| ss, 27 C | 0.6049 | 0.6076 | 0.5348 | 0.5730 | 0.5429 | 0.5954 |
| ss, 125 C | 0.6332 | 0.6380 | 0.5606 | 0.6058 | 0.5850 | 0.6243 |
| ff, -40 C | 0.6072 | 0.6111 | 0.6493 | 0.6861 | 0.6528 | 0.7169 |
| ff, 27 C | 0.6212 | 0.6269 | 0.6608 | 0.7024 | 0.6782 | 0.7344 |
| ff, 125 C | 0.6571 | 0.6737 | 0.6898 | 0.7387 | 0.7203 | 0.7602 |
| sf, -40 C | 0.6276 | 0.6303 | 0.6154 | 0.6512 | 0.5536 | 0.6131 |
| sf, 27 C | 0.6394 | 0.6430 | 0.6259 | 0.6665 | 0.5785 | 0.6318 |
| sf, 125 C | 0.6722 | 0.6791 | 0.6542 | 0.7020 | 0.6212 | 0.6602 |
| fs, -40 C | 0.5746 | 0.5776 | 0.5536 | 0.5879 | 0.6170 | 0.6800 |
| fs, 27 C | 0.5854 | 0.5894 | 0.5624 | 0.6015 | 0.6421 | 0.6977 |
| fs, 125 C | 0.6165 | 0.6271 | 0.5889 | 0.6352 | 0.6842 | 0.7241 |

## Margins and drift

The drift lines give node minus trip in mV at tt over the three temperatures. The least margin is over all fifteen points, and for every sensor but shd_nsens_s it is one of the misses above.

| sensor | -40 C | 27 C | 125 C | drift at tt, -40 to 125 C | least margin |
|---|---|---|---|---|---|
| shd_psens_f | -22.0 | -24.7 | -33.7 | 11.7 mV | -24.9 mV |
| shd_psens_s | +15.8 | +19.1 | +21.8 | 6.0 mV | -19.0 mV |
| shd_nsens_f | -18.1 | -5.0 | +1.2 | 19.2 mV | -1.2 mV |
| shd_nsens_s | +46.5 | +53.4 | +49.0 | 6.9 mV | 7.5 mV |

With the drawn fingers shd_psens_f drifts 11.7 mV over the range and shd_nsens_f 19.2 mV. At tt that costs nothing in shd_psens_f, which keeps 22 mV or more, and takes shd_nsens_f past its threshold at 125 C.

## Latched spread

Both ratios are taken with static enables, as the driver table holds them. "Corner sensor study", What O misses, gives what the slice as wired does.

| edge | fixed spread | latched spread | ratio | perfect sensor |
|---|---|---|---|---|
| rise | 0.5205 | 0.2982 | 0.573 | 0.434 |
| fall | 0.5270 | 0.2753 | 0.522 | 0.522 |

sf latches as TYPICAL_SLOW and fs as TYPICAL_FAST at all three temperatures, and tt at 125 C latches as TYPICAL_FAST. Every other point latches its own corner's state. The extracted run latches the same states, so its ratios are these.

- TYPICAL_FAST carries the codes of SLOW_FAST and of TYPICAL_TYPICAL, so the fs and tt misreads cost nothing.
- TYPICAL_SLOW keeps sf's fall code and gives it the nominal rise code. That lifts the rise ratio from the perfect sensor's 0.434 to 0.573, within 0.6.
- The fall ratio is the perfect sensor's.

## Dies

A die is one seed of the kit's mos_CORNER_mismatch and res_typ_mismatch sections, seeds 1 to 30, run at all fifteen points and latched with the committed code table and static enables. A die holds when its worse ratio is at most 0.6.

| figure | schematics | extracted shd_psens_f | row |
|---|---|---|---|
| dies_within_ratio | 30 of 30 | 30 of 30 | sensor_dies_within_ratio, at least 27 |
| median_worse_ratio | 0.573 | 0.573 | |
| largest_worse_ratio | 0.573 | 0.573 | |
| mean_named | 8.17 points | 8.47 points | |
| least_named | 7 points | 7 points | |
| resistor_worst_ratio | 0.573 | 0.573 | sensor_resistor_ratio, at most 0.6 |

Every die rises at 0.573. On the schematics every die falls at 0.522, and with the extracted shd_psens_f one die falls at 0.516 and the other 29 at 0.522.

| point | latched as | schematics, dies of 30 | extracted, dies of 30 |
|---|---|---|---|
| fs at -40, 27 and 125 C | TYPICAL_FAST | 30 each | 30 each |
| sf, -40 and 125 C | TYPICAL_SLOW | 30 each | 30 each |
| sf, 27 C | TYPICAL_SLOW | 30 | 29 |
| sf, 27 C | TYPICAL_TYPICAL | 0 | 1 |
| tt, 125 C | TYPICAL_FAST | 19 | 14 |
| tt, 27 C | TYPICAL_FAST | 6 | 2 |

Every die misreads sf and fs at all three temperatures, as the nominal table does. The other misreads are NF at tt, where a misread alone is free.

The next table gives each flag's least margin over sigma across the dies where a misread costs, with the mean margin and its sigma. The least over every point falls where a misread is free, as in the nominal table.

| flag | schematics | extracted shd_psens_f |
|---|---|---|
| PF, at ff and 125 C | 5.75 (+15.5 mV, sigma 2.7 mV) | 7.60 (+17.2 mV, sigma 2.3 mV) |
| PS, at tt and -40 C | 9.00 (+15.5 mV, sigma 1.7 mV) | 8.02 (+15.2 mV, sigma 1.9 mV) |
| NF, at fs and -40 C | 6.26 (+39.1 mV, sigma 6.3 mV) | 9.51 (+38.0 mV, sigma 4.0 mV) |
| NS, at tt and -40 C | 14.19 (+46.4 mV, sigma 3.3 mV) | 15.56 (+46.1 mV, sigma 3.0 mV) |

| sensor | node minus trip at tt and 27 C, mean | sigma over 30 dies, schematics | extracted shd_psens_f |
|---|---|---|---|
| shd_psens_f | -25.3 mV | 2.45 mV | 2.19 mV |
| shd_psens_s | +18.7 mV | 1.75 mV | 1.82 mV |
| shd_nsens_f | -5.3 mV | 6.18 mV | 3.91 mV |
| shd_nsens_s | +53.3 mV | 3.23 mV | 2.90 mV |

shd_nsens_f's sigma changes from 6.2 to 3.9 mV although that sensor is a schematic in both runs. ngspice hands out a seed's draws in the order in which the deck's devices are read, and the extracted shd_psens_f, first in the deck, holds 53 devices where its schematic holds 8 devices and 3 inverter instances, so every sensor after it gets other draws. Thirty dies give each sigma to about 13 %. We take the two columns as two samples of the same spread rather than an effect of the layout, though no run isolates the draw order.

The flags above hold rppd typical. In the same runs two more sets of fifteen points hold nominal devices with rppd at its two corners.

| section | rise ratio | fall ratio | worse ratio | named of 15 |
|---|---|---|---|---|
| res_bcs | 0.573 | 0.522 | 0.573 | 9 |
| res_wcs | 0.573 | 0.516 | 0.573 | 6 |

Both runs give the same resistor figures. The worse of the four ratios is 0.573 with static enables, within sensor_resistor_ratio's 0.6.

Both die rows hold with static enables on the schematics and with the extracted shd_psens_f. signoff judges them on the schematics until all four sensors are drawn, so they stay in `signoff/pending`.

## Not done

- shd_psens_s, shd_nsens_f and shd_nsens_s are schematics in both runs. Their extracted figures follow when step 6 draws them.
- The settle time and the supply currents are in "Corner sensor cells", Settle and current.
