# Trim window of the 2 kHz channel

The 2 kHz channel runs CCII A and CCII B on the cell `ccii_half` (`ip/ccii_half.spice`), a copy of `ccii` scaled in impedance for half the current. Each device has half the W/L of its counterpart in `ccii`, so the current densities and node voltages stay as in `ccii`, while the widths of the PMOS devices whose wells sit at X shrink with the current.

## Cause

The pair's M2, the push M3, its Z copy M4 and the replica M5 have their sources at VDD and their wells at X. Their source-to-well junctions are forward-biased by VDD − V(X), about VDD/2, and their current reaches the filter resistor without passing through M3 or M8, so Z does not copy it. It acts as a conductance g at X, and the current gain is β = 1 + g·R. The junction current grows steeply with temperature and supply, so β rises from 27 °C and 0.5 V to 70 °C and 0.55 V, and with it f0. The trim absorbs β at 27 °C but not its rise, so the rise narrows the trim window (architecture, section Trim window and yield, and design review, DR-35 and DR-36).

g does not scale with the bias current. On `ccii` at half the current with R twice as long, the 2 kHz conveyors' β therefore rose about twice as much as the 4 kHz conveyors'. `ccii_half` halves the junction width with the current, so g·R comes back near the 4 kHz channel's value.

The table gives β of CCII A and CCII B on the follower testbench at the six points and at slow_cold. The 4 kHz conveyors are `ccii` at 22 and 14 nA with R1 and R2 of the 4 kHz channel (run `build/runs/ref4k_beta`, extracted). The middle column is `ccii` at 11 and 7 nA with the 2 kHz resistors, as the channel was before (run `build/runs/ref2k_beta`, extracted). The last column is `ccii_half` at 11 and 7 nA (run `build/runs/a3_beta`, schematic). The points that are not signed corners are tt70 (tt, 0.55 V, 70 °C), ff27 and ff70 (ff with typical passives, at 0.5 V and 27 °C and at 0.55 V and 70 °C) and ffb27 (ff with bcs passives, 0.5 V, 27 °C), run through a trial configuration under `build/` with the signed corners beside them.

| Point | 4 kHz, ccii, βA / βB | 2 kHz, ccii, βA / βB | 2 kHz, ccii_half, βA / βB |
|---|---|---|---|
| tt, 27 °C, 0.5 V | 1.0062 / 1.0042 | 1.0062 / 1.0046 | 1.0062 / 1.0046 |
| tt, 70 °C, 0.55 V | 1.0313 / 1.0300 | 1.0543 / 1.0531 | 1.0349 / 1.0339 |
| ff, 27 °C, 0.5 V, typical passives | 1.0062 / 1.0046 | 1.0069 / 1.0054 | 1.0062 / 1.0048 |
| ff, 70 °C, 0.55 V, typical passives | 1.0323 / 1.0310 | 1.0559 / 1.0529 | 1.0360 / 1.0350 |
| ff, bcs, 27 °C, 0.5 V | 1.0048 / 1.0038 | 1.0053 / 1.0043 | 1.0048 / 1.0040 |
| fast_hot (ff, bcs, 70 °C, 0.55 V) | 1.0243 / 1.0235 | 1.0420 / 1.0397 | 1.0272 / 1.0265 |
| slow_cold | 1.0112 / 1.0064 | 1.0086 / 1.0055 | 1.0102 / 1.0064 |

The rise of β from 27 °C and 0.5 V to 70 °C and 0.55 V follows from the same runs. The schematic of `ccii` gives the same rise as its extraction (2.49 and 2.57 % at tt, run `build/runs/ref4k_sch_beta`), so the schematic figures of `ccii_half` can be set beside the extracted ones.

| Process | 4 kHz, ccii, A / B | 2 kHz, ccii, A / B | 2 kHz, ccii_half, A / B |
|---|---|---|---|
| tt | 2.50 / 2.56 % | 4.78 / 4.83 % | 2.86 / 2.92 % |
| ff, typical passives | 2.60 / 2.63 % | 4.87 / 4.73 % | 2.97 / 3.00 % |
| ff, bcs passives | 1.95 / 1.96 % | 3.64 / 3.53 % | 2.23 / 2.24 % |

The rise of `ccii_half` is 0.3 to 0.4 % above the 4 kHz conveyors', because its push pair keeps more than half of the width of `ccii`'s (attempt 3). Attempt 2, whose junction width at X is half of `ccii`'s but for the pair, gives 2.52 and 2.56 % at tt, the 4 kHz conveyors' rise.

## Attempts

Every attempt was run on the schematic of `ccii_half` through a trial configuration under `build/`, with `follower_2k` (30 mismatch samples at each signed corner) and copies of the stability and slew testbenches at 11 and 7 nA with the 2 kHz resistors and `ccii_half` (`build/benches2k/`). The stability copy prints the follower's delay at 2 kHz. Figures given in threes are at tt, slow_cold and fast_hot. On the same copies `ccii` at 11 and 7 nA gives at most 11.4 % overshoot and a slew ratio of 0.743 to 0.777 (runs `build/runs/s_ccii2k` and `build/runs/ref2k_slew`, extracted).

| Attempt | Sizing and reason | Runs (`build/runs/`) | Figures | Result |
|---|---|---|---|---|
| 1 | Every W of `ccii` halved at the same L, so M3 and M4 are 12.9u/9.9u, M5 4.1u/3.9u and M6/M7 1.6u/51.2u. The pair (5.445u/7.92u) and the replica mirror M10/M11 (1.06u/17u) keep `ccii`'s gate area at half the W/L, and the bias devices take the pair's L. M12 is two of M8's fingers in series, M8 and M9 have three fingers, MCD is 0.3u/40u. | a1_beta, a1_follower, a1_stability, a1_slew | β rise 2.63 / 2.69 % at tt. Overshoot 33.4, 34.7 and 31.1 %. Slew ratio 0.81 at least. Gain error 0.29, 0.60 and 0.82 %, mismatch worst 1.10, 1.36 and 2.09 % (fast_hot sample 18). | Rejected. The 10 pF load of the stability testbench does not scale, so the pole at X falls to half while the loop keeps its speed. The mirror at half its area also gives a sample over 2 %. |
| 2 | As 1, with `ccii`'s gate area kept on M3 and M4 (12.9u/19.8u), M5 (4.1u/7.8u) and the mirror M6/M7 (3.2u/51.2u), to keep the Miller capacitance and the mirror's matching. | a2_beta, a2_follower, a2_stability, a2_slew | β rise 2.52 / 2.56 % at tt. Overshoot 13.7 % at most. Slew ratio 0.64 at least. Gain error 0.02, 1.73 and 3.14 %, every fast_hot sample over 2 % (worst 3.84 %). | Rejected. M3's W/L is a quarter at half the current and the mirror's is unchanged, so E falls by about 20 mV and D by about 40 mV. E reaches 0.10 V at slow_cold, where M7 leaves saturation, and D 0.10 V at fast_hot. |
| 3 | As 1, with M3 and M4 at 14.2u/12.9u (0.55 of `ccii`'s W, 0.71 of its gate area) and M5 at 4.1u/4.65u, the same current density as M3. E sits 5 to 7 mV below attempt 1's. | a3_beta, a3_follower, a3_stability, a3_slew and the runs of the next section | β rise 2.86 / 2.92 % at tt. Overshoot 17.7 % at most. Slew ratio 0.69 at least. Every row of the 2 kHz channel met. | Kept. |

The sizing of attempt 3 was picked from a sweep of M3 and M4's W and L (M5 following M3's current density) and of the mirror's size at W/L 1/32, with `follower_2k` and the stability copy at the signed corners (runs `build/runs/sw_NAME_f`, `_s` and `_mm`, schematic). A longer push pair adds Miller capacitance but lowers E, which raises the gain error at slow_cold. A wider one adds junction width at X, which raises β at fast_hot. A larger mirror improves matching but lowers the mirror's pole.

| Run name | M3, M4 | M6, M7 | Gain error, tt / slow_cold / fast_hot | Overshoot, worst | βA at fast_hot | Mismatch worst, tt / slow_cold / fast_hot |
|---|---|---|---|---|---|---|
| g_1_1.2_1 | 12.9u/11.88u | 1.6u/51.2u | 0.25 / 0.84 / 0.41 % | 25.0 % | 1.0257 | not run |
| g_1_1.4_1 | 12.9u/13.86u | 1.6u/51.2u | 0.20 / 1.14 / 0.51 % | 19.3 % | 1.0258 | not run |
| g_1.1_1.3_1 | 14.19u/12.87u | 1.6u/51.2u | 0.24 / 0.82 / 0.37 % | 17.9 % | 1.0272 | 1.04 / 1.42 / 1.56 % |
| g_1.2_1.3_1 | 15.48u/12.87u | 1.6u/51.2u | 0.26 / 0.70 / 0.63 % | 14.7 % | 1.0286 | 1.06 / 1.39 / 1.86 % |
| g_1.2_1.4_1.19 | 15.48u/13.86u | 1.905u/60.93u | 0.24 / 0.79 / 0.41 % | 17.5 % | 1.0288 | 0.94 / 1.28 / 1.48 % |
| g_1.1_1.5_1.19 | 14.19u/14.85u | 1.905u/60.93u | 0.21 / 1.07 / 0.44 % | 18.8 % | 1.0274 | 0.90 / 1.57 / 1.13 % |

Attempt 3 is g_1.1_1.3_1 rounded to 14.2u/12.9u.

## Rows of the 2 kHz channel on ccii_half

The conveyor rows come from `signoff sim signoff/nenwakefilter.toml follower_2k --corner tt,slow_cold,fast_hot` (run `build/runs/a3_follower_rows`) and the stability and slew copies (runs `build/runs/a3_stability` and `build/runs/a3_slew`), all on the schematic of `ccii_half`. The channel rows come from `signoff sim` of `trim_2k` at the three corners with `--samples 0` (run `build/runs/a3_trim_2k`), `noise_2k`, `power_two_tone`, `tone_2k` and `model_2k` at tt, and `startup_two_tone` at the three corners (runs `build/runs/a3_BENCH`). These take `ccii_half`, `bias` and `capbank` from their schematics and `ccii` extracted. The trim grid was not placed again.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| follower_gain_error_2k | at most 2 % | 0.24 % | 0.83 % | 0.38 % | met |
| follower_gain_error_mismatch_2k, worst of 30 | at most 2 % | 1.04 % | 1.44 % | 1.54 % | met |
| mean plus three sigma of the same samples | no row | 1.39 % | 1.71 % | 1.61 % | |
| rz_a_2k | at least 40 R | 189.2 R | 115.5 R | 252.0 R | met |
| rz_b_2k | at least 150 R | 281.3 R | 184.4 R | 328.3 R | met |
| current_gain_2k | at most 4 % | 0.62 % | 1.02 % | 2.72 % | met |
| Overshoot, stability copy | at most 25 % (target 20 %) | 15.4 % | 17.1 % | 17.7 % | met |
| Slew ratio, slew copy | at least 0.6 | 0.747 | 0.692 | 0.768 | met |
| Slower edge, slew copy | at least 2 V/ms | 5.58 V/ms | 5.90 V/ms | 4.98 V/ms | met |
| f0_trimmed_2k | 1940 to 2060 Hz | 1951.1 to 1956.4 Hz | 1952.2 to 1957.9 Hz | 2046.4 to 2053.4 Hz | met |
| f0_over_temperature_2k | 1700 to 2300 Hz | 1833.2 to 2198.6 Hz | 1831.5 to 2204.0 Hz | 1923.3 to 2292.9 Hz | met |
| f0_trimmed_load_2k, 0.1 and 0.9 pF | 1940 to 2060 Hz | 1962.8, 2036.1 Hz | 1967.0, 1943.1 Hz | 2057.6, 2041.8 Hz | met |
| gain_at_f0_2k | −1 to 1 dB | 0.119 dB | −0.239 dB | 0.637 dB | met |
| q_2k | 1.7 to 2.3 | 1.981 | 1.896 | 2.126 | met |
| function_corners_2k | at least 14 dB | 17.26 dB | 16.26 dB | 16.76 dB | met |
| cross_attenuation_4k_in_2k | at least 8 dB | 10.23 dB | 10.68 dB | 8.58 dB | met |
| cross_attenuation_2k_in_4k | at least 8 dB | 9.39 dB | 8.16 dB | 12.05 dB | met |
| f0_trimmed_two_tone | 3880 to 4120 Hz | 3901.2 to 3910.1 Hz | 3906.5 to 3913.2 Hz | 4092.8 to 4105.2 Hz | met |
| noise_2k | at most 250 µV | 155.3 µV | | | met |
| power_two_tone | at most 550 nW | 537.6 nW | | | met |
| function_typical_2k | −1 to 1 dB | −0.081 to 0.235 dB | | | met |
| vcm_ripple_two_tone | at most 100 µV | 1.73 µV | | | met |
| model_f0_2k | at most 2 % | 0.249 % | | | met |
| startup_two_tone | at most 5 ms | 1.76 ms | 2.48 ms | 1.19 ms | met |

q_mismatch_2k (30 trim searches) was not run, and model_f0_2k was run at tt only.

The figure that sets the trim window is the rise of f0 from 27 °C and 0.5 V to 70 °C and 0.55 V with the code held. The table compares it with the channel on `ccii` (run `build/runs/ref2k_trim_2k`, `ccii` extracted in both channels) and with the 4 kHz channel of the same two-tone top (run `build/runs/a3_trim_2k`).

| Corner, code | 2 kHz on ccii | 2 kHz on ccii_half | 4 kHz channel |
|---|---|---|---|
| tt, code 6 | 1953.8 to 2226.1 Hz, +13.94 % | 1953.2 to 2198.6 Hz, +12.56 % | 3904.2 to 4387.8 Hz, +12.39 % |
| slow_cold, code 0 | 1954.3 to 2233.5 Hz, +14.29 % | 1955.0 to 2204.0 Hz, +12.74 % | 3908.2 to 4398.2 Hz, +12.54 % |
| fast_hot, code 15 | 2051.2 to 2299.8 Hz, +12.12 % | 2049.7 to 2292.9 Hz, +11.87 % | 4098.4 to 4576.8 Hz, +11.67 % |

The 2 kHz channel's rise now lies within 0.2 % of the 4 kHz channel's at all three corners, against 0.45 to 1.75 % before. At fast_hot f0 at 70 °C and 0.55 V keeps 7.1 Hz (0.31 %) from the 2300 Hz limit, against 0.2 Hz before. The smallest load margin is f0_trimmed_load_2k at fast_hot with 0.1 pF (2.4 Hz, 0.12 %).

## Notes

The wire loads of `ccii_half` are estimates, at about 0.6 of the extracted net capacitances of the drawn `ccii`, with 43 fF between E and X against 60 fF. The junction areas come from the kit's formulas: when `as` is not given, `sg13_lv_pmos` and `sg13_lv_nmos` compute `as`, `ad`, `ps` and `pd` from W and ng (an operating point of `ccii_half` lists `as` = 4.83 µm² and `ps` = 29.8 µm for M3). Every figure of `ccii_half` here is from its schematic, and the rows must be checked again once it is drawn and extracted.

The gain error of `ccii_half` at slow_cold is 0.83 %, against 0.60 % for attempt 1 and 0.38 % for `ccii` at the same currents. `ccii` at half the current runs its push pair at half the current density, which lifts E, while attempt 1 keeps E of the 4 kHz conveyors (0.56 % there) and attempt 3 lowers it by 5 to 7 mV more. Q and the gain at f0 of the 2 kHz channel moved up (Q 1.896 against 1.828 at slow_cold, 2.126 against 2.083 at fast_hot), and both stay inside their rows.

## Layout

`ccii_half` is drawn by `layout/ccii_half.py` with the rows, wells and channels of `ccii`. The cell is 229.7 × 43.4 µm (9,952 µm²). The script printed these centre offsets of the second device of each pair against the first:

| Pair | Order | Offset |
|---|---|---|
| M3/M4 | ABBA | 0 |
| M6/M7 | AB, whole devices | 52.58 µm in x |
| M8/M9 | ABA over BAB | 4.29 µm in y |
| M8C/M9C | ABBA | 0 |

Three and three fingers cannot share a centre in two rows, so M8 and M9 keep a third of the row distance between their centres in y. `signoff run -j 3 signoff/ccii_half.toml` gave SIGNOFF PASS on commit 5431b35, with DRC clean, LVS matched, extraction done and the gain-error row met (0.84 % at slow_cold). `layout/rules.py` found no LU.b or wide-line spacing violation (farthest N+ point 3.5 µm from a tie). The extracted cell carries 420 fF of wiring capacitance against 435 fF in `ccii` and 325 fF in the estimates that it replaces, with 48 fF between E and X (43 fF estimated).

The rows were run again on commit 5431b35 with both conveyors extracted, the follower rows with `signoff sim signoff/nenwakefilter.toml follower_2k --corner tt,slow_cold,fast_hot -j 3` (run `build/runs/draw_follower_2k`) and the channel rows with `trim_2k` at the same corners and `--samples 0` (run `build/runs/draw_trim_2k`). The schematic column repeats the figures of the section above.

| Row | Limit | Schematic, worst | Extracted, worst | Where (extracted) |
|---|---|---|---|---|
| follower_gain_error_2k | at most 2 % | 0.83 % | 0.84 % | slow_cold |
| follower_gain_error_mismatch_2k, 30 samples at each corner | at most 2 % | 1.54 % | 1.53 % | slow_cold, sample 12 |
| rz_a_2k | at least 40 R | 115.5 R | 111.4 R | slow_cold |
| rz_b_2k | at least 150 R | 184.4 R | 163.2 R | slow_cold |
| current_gain_2k | at most 4 % | 2.72 % | 2.76 % | fast_hot |
| f0_trimmed_2k | 1940 to 2060 Hz | 1951.1 to 2053.4 Hz | 1948.6 to 2051.3 Hz | tt at 0.45 V |
| f0_over_temperature_2k | 1700 to 2300 Hz | 1831.5 to 2292.9 Hz | 1829.3 to 2290.4 Hz | fast_hot at 70 °C and 0.55 V |
| f0_trimmed_load_2k | 1940 to 2060 Hz | 1943.1 to 2057.6 Hz | 1940.5 to 2055.6 Hz | slow_cold with 0.9 pF |
| gain_at_f0_2k | −1 to 1 dB | −0.239 to 0.637 dB | −0.312 to 0.594 dB | fast_hot |
| q_2k | 1.7 to 2.3 | 1.896 to 2.126 | 1.879 to 2.114 | slow_cold |
| function_corners_2k | at least 14 dB | 16.26 dB | 16.17 dB | slow_cold |
| cross_attenuation_4k_in_2k | at least 8 dB | 8.58 dB | 8.55 dB | fast_hot |
| cross_attenuation_2k_in_4k | at least 8 dB | 8.16 dB | 8.16 dB | slow_cold |

Every row is met. The extracted wiring is larger than the estimate, so f0 drops by about 2 Hz at every corner. The 0.9 pF end of f0_trimmed_load_2k at slow_cold now keeps only 0.5 Hz (0.02 %) from its limit, and the grid's base must be placed again before any further capacitance is added to the 2 kHz channel.

rz_b_2k falls from 184.4 R to 163.2 R because the cascodes M8C and M9C are cut into two 2.5 µm pieces for their ABBA order. A schematic with each cascode split into two parallel 2.5u/8u devices gives 163.1 R at slow_cold (run `build/runs/draw_trial_split_cascode`), so the cause is the narrow pieces and not the wiring. Drawing each cascode whole, as M6 and M7 are, would give the schematic's 184 R back at the cost of their common centre. The follower rows on the schematic without its wire loads, at slow_cold and fast_hot (run `build/runs/draw_follower_2k_schematic`), equal those of the section above, since every follower figure is taken at DC.
