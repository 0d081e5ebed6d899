# Sensor table of the chosen sensor

The table holds candidate O of "Corner sensor study", the library's sensor, which `configs/default.tcl` builds, on its schematics. `make sensor-table` made every figure here. It runs `bench/sensor_study.tcl configs/default.tcl`, which writes the schematics and runs `bench/sensor_table.tcl` with its drift lines, `bench/latched_spread.tcl` on the committed code table and `bench/sensor_dies.tcl` on 30 dies and the two resistor corners. The logs lie in build/sensor_study/default.

## Flags

Each flag is its level at the sensor's output (1 above VDD/2) with its margin in mV, the node's distance from its chain's trip point, positive where the flag reads as expected. PF and NF are low when asserted and PS and NS high.

| point | PF | PS | NF | NS | named |
|---|---|---|---|---|---|
| tt, -40 C | 1 (+16.3) | 0 (+21.9) | 1 (+12.1) | 0 (+52.6) | yes |
| tt, 27 C | 1 (+21.0) | 0 (+23.1) | 1 (+1.0) | 0 (+57.5) | yes |
| tt, 125 C | 1 (+32.0) | 0 (+23.8) | 0 (-3.3), miss | 0 (+51.0) | no |
| ss, -40 C | 1 (+62.2) | 1 (+26.4) | 1 (+69.8) | 1 (+10.1) | yes |
| ss, 27 C | 1 (+66.0) | 1 (+24.6) | 1 (+57.6) | 1 (+2.1) | yes |
| ss, 125 C | 1 (+72.8) | 1 (+22.1) | 1 (+48.0) | 1 (+3.6) | yes |
| ff, -40 C | 0 (+41.1) | 0 (+82.0) | 0 (+44.8) | 0 (+112.9) | yes |
| ff, 27 C | 0 (+34.8) | 0 (+82.2) | 0 (+52.5) | 0 (+114.3) | yes |
| ff, 125 C | 0 (+16.4) | 0 (+81.0) | 0 (+47.3) | 0 (+102.6) | yes |
| sf, -40 C | 1 (-6.7), miss | 0 (+32.1) | 1 (+68.2) | 1 (+5.8) | no |
| sf, 27 C | 1 (-11.1), miss | 0 (+33.6) | 1 (+58.2) | 1 (+1.0) | no |
| sf, 125 C | 1 (-21.2), miss | 0 (+34.2) | 1 (+53.7) | 1 (+7.5) | no |
| fs, -40 C | 1 (+20.6) | 0 (-17.0), miss | 0 (+43.1) | 0 (+109.2) | no |
| fs, 27 C | 1 (+25.6) | 0 (-17.9), miss | 0 (+54.4) | 0 (+114.1) | no |
| fs, 125 C | 1 (+38.0) | 0 (-18.8), miss | 0 (+57.6) | 0 (+107.7) | no |

| figure | value | row |
|---|---|---|
| named_27C | 3 corners | sensor_named_27C, at least 5 |
| named_m40C | 3 corners | sensor_named_m40C, at least 4 |
| named_125C | 2 corners | sensor_named_125C, at least 4 |
| named_all | 8 points | sensor_named_all_stretch, 15 |

O misses the three named rows on purpose. Its PMOS sensors read sf and fs as a typical PMOS, since the committed code table (`block/rtl/shd_codes.vh`, written by `bench/code_table.tcl --reach`) gives those misreads the codes that hold the spread ("Corner sensor study", Choice). PF reads sf as slow by 6.7 to 21.2 mV and PS reads fs as fast by 17.0 to 18.8 mV, so O names only tt, ss and ff at 27 and -40 C.

At 125 C tt is missed as well. NF reads tt as typical by only 1.0 mV at 27 C, where a misread is free, and at 125 C it reads tt as a fast NMOS by 3.3 mV. That leaves ss and ff, 2 corners.

The rows are judged on extracted netlists, so they stay in `signoff/pending` with O's counts until all four sensors are drawn.

## Nodes

Node voltages in V with the first stage's switching point, the input at which a shd_skinv_hi with its input on its output settles.

| point | switching point | shd_psens_f | shd_psens_s | shd_nsens_f | shd_nsens_s |
|---|---|---|---|---|---|
| tt, -40 C | 0.5939 | 0.5805 | 0.6157 | 0.5847 | 0.6464 |
| tt, 27 C | 0.6072 | 0.5901 | 0.6302 | 0.6100 | 0.6646 |
| tt, 125 C | 0.6411 | 0.6174 | 0.6647 | 0.6527 | 0.6919 |
| ss, -40 C | 0.5862 | 0.5261 | 0.5598 | 0.5186 | 0.5761 |
| ss, 27 C | 0.5971 | 0.5339 | 0.5724 | 0.5424 | 0.5949 |
| ss, 125 C | 0.6274 | 0.5596 | 0.6051 | 0.5844 | 0.6237 |
| ff, -40 C | 0.6038 | 0.6488 | 0.6857 | 0.6525 | 0.7166 |
| ff, 27 C | 0.6198 | 0.6601 | 0.7020 | 0.6778 | 0.7340 |
| ff, 125 C | 0.6575 | 0.6890 | 0.7382 | 0.7199 | 0.7597 |
| sf, -40 C | 0.6186 | 0.6147 | 0.6507 | 0.5532 | 0.6127 |
| sf, 27 C | 0.6325 | 0.6251 | 0.6660 | 0.5781 | 0.6314 |
| sf, 125 C | 0.6674 | 0.6533 | 0.7014 | 0.6207 | 0.6597 |
| fs, -40 C | 0.5706 | 0.5530 | 0.5875 | 0.6166 | 0.6797 |
| fs, 27 C | 0.5832 | 0.5617 | 0.6011 | 0.6416 | 0.6973 |
| fs, 125 C | 0.6161 | 0.5881 | 0.6346 | 0.6837 | 0.7236 |

## Margins and drift

The drift lines give node minus trip in mV at tt over the three temperatures. The least margin is over all fifteen points, and for every sensor but shd_nsens_s it is one of the misses above.

| sensor | -40 C | 27 C | 125 C | drift at tt, -40 to 125 C | least margin |
|---|---|---|---|---|---|
| shd_psens_f | -16.3 | -21.0 | -32.0 | 15.7 mV | -21.2 mV |
| shd_psens_s | +21.9 | +23.1 | +23.8 | 1.9 mV | -18.8 mV |
| shd_nsens_f | -12.1 | -1.0 | +3.3 | 15.4 mV | -3.3 mV |
| shd_nsens_s | +52.6 | +57.5 | +51.0 | 6.5 mV | 1.0 mV |

shd_psens_f and shd_nsens_f drift about 15 mV over the range. At tt that costs nothing in shd_psens_f, which keeps 16 mV or more, and takes shd_nsens_f past its threshold at 125 C.

## Latched spread

| edge | fixed spread | latched spread | ratio | perfect sensor |
|---|---|---|---|---|
| rise | 0.5205 | 0.2982 | 0.573 | 0.434 |
| fall | 0.5270 | 0.2753 | 0.522 | 0.522 |

sf latches as TYPICAL_SLOW and fs as TYPICAL_FAST at all three temperatures, and tt at 125 C latches as TYPICAL_FAST. Every other point latches its own corner's state.

- TYPICAL_FAST carries the codes of SLOW_FAST and of TYPICAL_TYPICAL, so the fs and tt misreads cost nothing.
- TYPICAL_SLOW keeps sf's fall code and gives it the nominal rise code. That lifts the rise ratio from the perfect sensor's 0.434 to 0.573, within 0.6.
- The fall ratio is the perfect sensor's.

## Dies

A die is one seed of the kit's mos_CORNER_mismatch and res_typ_mismatch sections, seeds 1 to 30, run at all fifteen points and latched with the committed code table. A die holds when its worse ratio is at most 0.6.

| figure | value | row |
|---|---|---|
| dies_within_ratio | 30 of 30 | sensor_dies_within_ratio, at least 27 |
| median_worse_ratio | 0.573 | |
| largest_worse_ratio | 0.573 | |
| mean_named | 7.47 points | |
| least_named | 5 points | |
| resistor_worst_ratio | 0.575 | sensor_resistor_ratio, at most 0.6 |

Every die rises at 0.573. Seven dies fall at 0.516 and the other 23 at 0.522.

| point | latched as | dies of 30 |
|---|---|---|
| fs, 125 C | TYPICAL_FAST | 30 |
| fs, 27 C | TYPICAL_FAST | 30 |
| fs, -40 C | TYPICAL_FAST | 30 |
| sf, 125 C | TYPICAL_SLOW | 30 |
| sf, -40 C | TYPICAL_SLOW | 28 |
| sf, 27 C | TYPICAL_SLOW | 23 |
| tt, 125 C | TYPICAL_FAST | 20 |
| tt, 27 C | TYPICAL_FAST | 15 |
| sf, 27 C | TYPICAL_TYPICAL | 7 |
| ss, 27 C | SLOW_TYPICAL | 7 |
| ss, 125 C | SLOW_TYPICAL | 4 |
| sf, -40 C | TYPICAL_TYPICAL | 2 |

Every die misreads sf and fs at all three temperatures, as the nominal table does. Where sf latches as TYPICAL_TYPICAL, NS reads it as typical too. The other misreads are NF at tt and NS at ss, both points where a misread alone is free.

The next table gives each flag's least margin over sigma across the dies, with the mean margin and its sigma, once over every point and once over the points where a misread costs.

| flag | at every point | where a misread costs | misread free at |
|---|---|---|---|
| PF | -8.27 at sf, 125 C (-21.6 mV, sigma 2.6 mV) | 6.00 at ff, 125 C (+16.0 mV, sigma 2.7 mV) | sf and fs |
| PS | -8.80 at fs, 125 C (-18.2 mV, sigma 2.1 mV) | 10.77 at tt, -40 C (+21.3 mV, sigma 2.0 mV) | sf and fs |
| NF | -0.49 at tt, 125 C (-2.9 mV, sigma 6.0 mV) | 6.85 at fs, -40 C (+42.7 mV, sigma 6.2 mV) | tt, ss and sf |
| NS | 0.44 at sf, 27 C (+1.4 mV, sigma 3.1 mV) | 16.26 at tt, 125 C (+50.7 mV, sigma 3.1 mV) | ss and sf |

Each flag's least margin over all points falls where its misread is free. Where a misread costs, every flag keeps at least 6 sigma.

| sensor | node minus trip at tt and 27 C, mean | sigma over 30 dies |
|---|---|---|
| shd_psens_f | -21.4 mV | 2.52 mV |
| shd_psens_s | +22.5 mV | 2.01 mV |
| shd_nsens_f | -1.4 mV | 6.14 mV |
| shd_nsens_s | +57.1 mV | 3.16 mV |

The flags above hold rppd typical. In the same run, two more sets of fifteen points hold nominal devices with rppd at its two corners.

| section | rise ratio | fall ratio | worse ratio | named of 15 |
|---|---|---|---|---|
| res_bcs | 0.573 | 0.522 | 0.573 | 9 |
| res_wcs | 0.575 | 0.486 | 0.575 | 5 |

The worse of the four ratios is 0.575, within sensor_resistor_ratio's 0.6. O names only 9 and 5 points at the resistor corners, so the code table holds the ratio there rather than the flags.

Both die rows hold on the schematics. They are judged on extracted netlists too, so they stay in `signoff/pending` until all four sensors are drawn.

## Not done

- Supply current, settle time and the off current are the rows of `bench/sensor_settle.sp`, which is not written yet.
- The table and the dies are on schematics. The extracted figures follow once the sensors are drawn.
