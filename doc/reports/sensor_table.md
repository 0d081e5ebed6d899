# Sensor table of the chosen sensor

The table holds candidate F of "Corner sensor study", the sensor of `configs/default.tcl`, on its schematics. `make sensor-table` made every figure here. It runs `bench/sensor_table.tcl` with its drift lines, 30 mismatch samples and `bench/latched_spread.tcl`, and the logs lie in build/sensor_study/default.

## Flags

Each flag is its level at the sensor's output (1 above VDD/2) with its margin in mV, the node's distance from its chain's trip point, positive where the flag reads as expected. PF and NF are low when asserted and PS and NS high.

| point | PF | PS | NF | NS | named |
|---|---|---|---|---|---|
| tt, -40 C | 1 (+5.8) | 0 (+0.3) | 1 (+38.0) | 0 (+27.3) | yes |
| tt, 27 C | 1 (+4.4) | 0 (+3.2) | 1 (+25.5) | 0 (+33.6) | yes |
| tt, 125 C | 1 (+7.4) | 0 (+5.3) | 1 (+19.9) | 0 (+27.8) | yes |
| ss, -40 C | 1 (+55.0) | 1 (+49.9) | 1 (+97.4) | 1 (+37.2) | yes |
| ss, 27 C | 1 (+53.2) | 1 (+46.9) | 1 (+84.0) | 1 (+28.3) | yes |
| ss, 125 C | 1 (+52.5) | 1 (+43.2) | 1 (+73.7) | 1 (+29.2) | yes |
| ff, -40 C | 0 (+54.9) | 0 (+62.4) | 0 (+20.7) | 0 (+89.6) | yes |
| ff, 27 C | 0 (+54.9) | 0 (+64.5) | 0 (+30.1) | 0 (+92.6) | yes |
| ff, 125 C | 0 (+45.5) | 0 (+64.8) | 0 (+26.9) | 0 (+81.6) | yes |
| sf, -40 C | 0 (+2.8) | 0 (+8.9) | 1 (+95.2) | 1 (+32.3) | yes |
| sf, 27 C | 0 (+4.6) | 0 (+12.1) | 1 (+83.5) | 1 (+26.0) | yes |
| sf, 125 C | 0 (+2.6) | 0 (+14.2) | 1 (+77.8) | 1 (+31.7) | yes |
| fs, -40 C | 1 (+9.1) | 1 (+3.0) | 0 (+18.2) | 0 (+85.0) | yes |
| fs, 27 C | 1 (+8.2) | 1 (+0.4) | 0 (+30.9) | 0 (+91.3) | yes |
| fs, 125 C | 1 (+12.5) | 0 (-1.6), miss | 0 (+35.4) | 0 (+85.3) | no |

| figure | value | row |
|---|---|---|
| named_27C | 5 corners | sensor_named_27C, at least 5 |
| named_m40C | 5 corners | sensor_named_m40C, at least 4 |
| named_125C | 4 corners | sensor_named_125C, at least 4 |
| named_all | 14 points | sensor_named_all_stretch, 15 |

The only miss is PS at fs and 125 C, by 1.6 mV. The rows are judged on extracted netlists, so they stay pending until all four sensors are drawn.

## Nodes

Node voltages in V with the first stage's switching point, the input at which a shd_skinv_hi with its input on its output settles.

| point | switching point | shd_psens_f | shd_psens_s | shd_nsens_f | shd_nsens_s |
|---|---|---|---|---|---|
| tt, -40 C | 0.6091 | 0.6069 | 0.6094 | 0.5747 | 0.6363 |
| tt, 27 C | 0.6199 | 0.6201 | 0.6229 | 0.5991 | 0.6534 |
| tt, 125 C | 0.6510 | 0.6527 | 0.6561 | 0.6402 | 0.6786 |
| ss, -40 C | 0.6037 | 0.5514 | 0.5537 | 0.5090 | 0.5664 |
| ss, 27 C | 0.6124 | 0.5628 | 0.5655 | 0.5319 | 0.5841 |
| ss, 125 C | 0.6402 | 0.5936 | 0.5968 | 0.5724 | 0.6108 |
| ff, -40 C | 0.6168 | 0.6765 | 0.6791 | 0.6422 | 0.7063 |
| ff, 27 C | 0.6300 | 0.6915 | 0.6944 | 0.6667 | 0.7225 |
| ff, 125 C | 0.6649 | 0.7257 | 0.7292 | 0.7072 | 0.7460 |
| sf, -40 C | 0.6354 | 0.6417 | 0.6442 | 0.5437 | 0.6030 |
| sf, 27 C | 0.6466 | 0.6557 | 0.6586 | 0.5677 | 0.6205 |
| sf, 125 C | 0.6786 | 0.6892 | 0.6926 | 0.6088 | 0.6467 |
| fs, -40 C | 0.5843 | 0.5789 | 0.5813 | 0.6062 | 0.6693 |
| fs, 27 C | 0.5945 | 0.5912 | 0.5939 | 0.6303 | 0.6856 |
| fs, 125 C | 0.6247 | 0.6228 | 0.6261 | 0.6707 | 0.7098 |

## Margins, drift and mismatch

| sensor | least margin | drift at tt, -40 to 125 C | three sigma of 30 samples | drift plus three sigma |
|---|---|---|---|---|
| shd_psens_f | 2.6 mV | 2.9 mV | 8.2 mV | 11.1 mV |
| shd_psens_s | -1.6 mV | 5.0 mV | 6.3 mV | 11.3 mV |
| shd_nsens_f | 18.2 mV | 18.1 mV | 18.5 mV | 36.7 mV |
| shd_nsens_s | 26.0 mV | 6.3 mV | 9.7 mV | 16.0 mV |

The samples are seeds 1 to 30 of the mos_tt_mismatch and res_typ_mismatch sections at 27 C. Three sigma combines the sigma of each node with that of a separate copy of its chain, since the two are different devices.

## Latched spread

| edge | fixed spread | latched spread | ratio | perfect sensor |
|---|---|---|---|---|
| rise | 0.5205 | 0.2258 | 0.434 | 0.434 |
| fall | 0.5270 | 0.3230 | 0.613 | 0.522 |

fs at 125 C latches as TYPICAL_FAST, which gives it the fall code of the fast NMOS rows and lifts the fall ratio above 0.6. Every other point latches its own corner's state.

## Resistor corners

The flags above hold rppd typical. With cornerRES at res_bcs and res_wcs, in the same run, the sensor names 9 of 15 points at each.

| section | misses | rise ratio | fall ratio |
|---|---|---|---|
| res_bcs, 234 ohm a square | PS at tt, PF at sf, each at all three temperatures | 0.702 | 0.522 |
| res_wcs, 286 ohm a square | PF at tt at all three temperatures, PS at fs at all three, PF at fs at 27 C | 0.875 | 0.613 |

## Not done

- Supply current, settle time and the off current are the rows of `bench/sensor_settle.sp`, which is not written yet.
- The table is on schematics. The extracted table follows once the sensors are drawn.
