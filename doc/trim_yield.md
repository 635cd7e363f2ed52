# Trim yield

The trim code is picked at 27 °C and 0.5 V and must then keep both f0 rows of its channel: within ±3 % at 27 °C and every supply, and within ±15 % at 0 and 70 °C at both supply ends. This record takes every die of the passive spread through the 4-bit grid and the trim procedure, for both channels at tt, ss and ff transistors. It was written by `make trim-yield` (`nenwakefilter/trimyield.py`) on commit 727d345, 2026-12-25, from the runs in `build/trim_yield`, in 6 min, reusing 17 code sweeps that an earlier invocation stored in that folder. Every figure comes from the two-tone top with both conveyors extracted from their layouts and the bias and capbank cells from their schematics.

## Method

A die is rhigh's sheet resistance r and the MIM area capacitance c over their typical values, swept apart over the kit's span (r 0.75 to 1.25, c 0.9 to 1.1), because the conveyors' share of f0's rise follows R and not RC. At each transistor corner the code sweep runs the two-tone top with every code of each channel at the seven points of both rows for the typical die, and at the edges of the span (r 0.75 and 1.25, c 0.9 and 1.1) with every code at the search point and codes 0, 5, 10, 15 elsewhere. log f0 at the search point and each code's log ratio at every other point are interpolated in log r and log c through those five dies (quadratic along each axis, the ratio's spread interpolated in code between the swept codes), and evaluated on a grid of 201 by 101 dies. The share of the span counts every grid die alike. The share of dies weighs them with the kit's statistical spread (rhigh sheet σ 8.33 %, MIM area σ 3.3 %), truncated at the span, which holds about 99.5 % of them.

The procedure picks the code whose f0 at the search point, carried to each point by that code's ratio at the typical die of the same transistor corner (`nenwakefilter/trim_ratios.toml`, written by the same run), keeps the largest margin to every bound. A die passes when the picked code meets every point. A die that no code can bring inside both rows is a loss of the grid; a die where a code exists but another is picked is a loss of the procedure.

## Yield

| Transistors | Channel | Span kept | Dies kept | Dies with a code | Worst die | Its code and margin | Bound |
|---|---|---|---|---|---|---|---|
| tt | 4 kHz | 97.57 % | 99.39 % | 99.48 % | r 1.250, c 1.048 | 0, -0.68 % | f0_over_temperature at 70 C and 0.55 V |
| tt | 2 kHz | 96.39 % | 98.82 % | 98.84 % | r 1.235, c 1.062 | 0, -0.79 % | f0_over_temperature_2k at 70 C and 0.55 V |
| ss | 4 kHz | 98.29 % | 99.72 % | 99.78 % | r 1.232, c 1.060 | 0, -0.57 % | f0_over_temperature at 70 C and 0.55 V |
| ss | 2 kHz | 97.05 % | 99.17 % | 99.17 % | r 1.232, c 1.060 | 0, -0.72 % | f0_over_temperature_2k at 70 C and 0.55 V |
| ff | 4 kHz | 97.90 % | 99.55 % | 99.68 % | r 1.242, c 1.056 | 0, -0.68 % | f0_over_temperature at 70 C and 0.55 V |
| ff | 2 kHz | 96.57 % | 98.95 % | 98.96 % | r 1.235, c 1.064 | 0, -0.83 % | f0_over_temperature_2k at 70 C and 0.55 V |

The margin is the smallest distance in percent from a bound, negative where the die misses it.

## Bands that no code can trim

| Transistors | Channel | RC product band | Share of dies | r alone, c typical | c alone, r typical |
|---|---|---|---|---|---|
| tt | 4 kHz | 1.1048 to 1.1073 | 0.12 % | 1.1065 to 1.1072, 1.1659 to 1.1695, 1.2306 to 1.2399 | none |
| tt | 4 kHz | 1.1650 to 1.1702 | 0.26 % | 1.1065 to 1.1072, 1.1659 to 1.1695, 1.2306 to 1.2399 | none |
| tt | 4 kHz | 1.2314 to 1.2408 | 0.13 % | 1.1065 to 1.1072, 1.1659 to 1.1695, 1.2306 to 1.2399 | none |
| tt | 4 kHz | 1.3050 to 1.3195 | 0.01 % | 1.1065 to 1.1072, 1.1659 to 1.1695, 1.2306 to 1.2399 | none |
| tt | 2 kHz | 1.1048 to 1.1098 | 0.56 % | 1.1065 to 1.1093, 1.1658 to 1.1719, 1.2305 to 1.2426 | none |
| tt | 2 kHz | 1.1650 to 1.1723 | 0.43 % | 1.1065 to 1.1093, 1.1658 to 1.1719, 1.2305 to 1.2426 | none |
| tt | 2 kHz | 1.2314 to 1.2432 | 0.16 % | 1.1065 to 1.1093, 1.1658 to 1.1719, 1.2305 to 1.2426 | none |
| tt | 2 kHz | 1.3050 to 1.3222 | 0.01 % | 1.1065 to 1.1093, 1.1658 to 1.1719, 1.2305 to 1.2426 | none |
| ss | 4 kHz | 1.1625 to 1.1660 | 0.10 % | 1.1636 to 1.1650, 1.2282 to 1.2350 | none |
| ss | 4 kHz | 1.2288 to 1.2362 | 0.11 % | 1.1636 to 1.1650, 1.2282 to 1.2350 | none |
| ss | 4 kHz | 1.3024 to 1.3025 | 0.00 % | 1.1636 to 1.1650, 1.2282 to 1.2350 | none |
| ss | 4 kHz | 1.3032 to 1.3145 | 0.01 % | 1.1636 to 1.1650, 1.2282 to 1.2350 | none |
| ss | 2 kHz | 1.1004 to 1.1050 | 0.31 % | 1.1030 to 1.1045, 1.1622 to 1.1666, 1.2267 to 1.2369 | none |
| ss | 2 kHz | 1.1603 to 1.1616 | 0.01 % | 1.1030 to 1.1045, 1.1622 to 1.1666, 1.2267 to 1.2369 | none |
| ss | 2 kHz | 1.1623 to 1.1675 | 0.33 % | 1.1030 to 1.1045, 1.1622 to 1.1666, 1.2267 to 1.2369 | none |
| ss | 2 kHz | 1.2270 to 1.2376 | 0.16 % | 1.1030 to 1.1045, 1.1622 to 1.1666, 1.2267 to 1.2369 | none |
| ss | 2 kHz | 1.3013 to 1.3162 | 0.01 % | 1.1030 to 1.1045, 1.1622 to 1.1666, 1.2267 to 1.2369 | none |
| ff | 4 kHz | 1.1066 to 1.1079 | 0.01 % | 1.1679 to 1.1708, 1.2328 to 1.2417 | none |
| ff | 4 kHz | 1.1675 to 1.1712 | 0.19 % | 1.1679 to 1.1708, 1.2328 to 1.2417 | none |
| ff | 4 kHz | 1.2325 to 1.2326 | 0.00 % | 1.1679 to 1.1708, 1.2328 to 1.2417 | none |
| ff | 4 kHz | 1.2336 to 1.2420 | 0.11 % | 1.1679 to 1.1708, 1.2328 to 1.2417 | none |
| ff | 4 kHz | 1.3074 to 1.3213 | 0.01 % | 1.1679 to 1.1708, 1.2328 to 1.2417 | none |
| ff | 2 kHz | 1.1070 to 1.1111 | 0.48 % | 1.1086 to 1.1111, 1.1681 to 1.1742, 1.2330 to 1.2454 | none |
| ff | 2 kHz | 1.1675 to 1.1743 | 0.41 % | 1.1086 to 1.1111, 1.1681 to 1.1742, 1.2330 to 1.2454 | none |
| ff | 2 kHz | 1.2338 to 1.2455 | 0.15 % | 1.1086 to 1.1111, 1.1681 to 1.1742, 1.2330 to 1.2454 | none |
| ff | 2 kHz | 1.3083 to 1.3252 | 0.01 % | 1.1086 to 1.1111, 1.1681 to 1.1742, 1.2330 to 1.2454 | none |

## Check against the trim bench

The trim_2k bench's search, code rule and measurement (`run_points` of `nenwakefilter/trim_2k.py`, one search and then the seven points in one ngspice process) were run on the dies below at tt, through a header with the die's passives. The fit must give the same code and verdict as the bench.

| Die | r | c | Channel | Bench code | Fit code | Bench margin | Fit margin | Bench verdict | Agrees |
|---|---|---|---|---|---|---|---|---|---|
| RC 1.3751 | 1.2500 | 1.1000 | 4 kHz | 0 | 0 | +0.95 % | +0.94 % | keeps both rows | yes |
| RC 1.3751 | 1.2500 | 1.1000 | 2 kHz | 0 | 0 | +0.94 % | +0.94 % | keeps both rows | yes |
| RC 1.2225 | 1.2225 | 1.0000 | 4 kHz | 2 | 2 | +0.65 % | +0.65 % | keeps both rows | yes |
| RC 1.2225 | 1.2225 | 1.0000 | 2 kHz | 2 | 2 | +0.64 % | +0.65 % | keeps both rows | yes |
| RC 1.0998 | 1.0998 | 1.0000 | 4 kHz | 4 | 4 | +0.60 % | +0.60 % | keeps both rows | yes |
| RC 1.0998 | 1.0998 | 1.0000 | 2 kHz | 4 | 4 | +0.59 % | +0.60 % | keeps both rows | yes |
| RC 0.9568 | 0.9568 | 1.0000 | 4 kHz | 7 | 7 | +0.52 % | +0.52 % | keeps both rows | yes |
| RC 0.9568 | 0.9568 | 1.0000 | 2 kHz | 7 | 7 | +0.52 % | +0.52 % | keeps both rows | yes |
| RC 0.8797 | 0.8797 | 1.0000 | 4 kHz | 8 | 8 | +0.89 % | +0.89 % | keeps both rows | yes |
| RC 0.8797 | 0.8797 | 1.0000 | 2 kHz | 8 | 8 | +0.74 % | +0.74 % | keeps both rows | yes |
| rhigh 1.3056 times typical | 1.3056 | 1.0000 | 4 kHz | 1 | 1 | -0.15 % | -0.15 % | misses | yes |
| rhigh 1.3056 times typical | 1.3056 | 1.0000 | 2 kHz | 1 | 1 | -0.16 % | -0.16 % | misses | yes |
| MIM 3.5 % low | 1.0000 | 0.9650 | 4 kHz | 6 | 6 | +1.25 % | +1.25 % | keeps both rows | yes |
| MIM 3.5 % low | 1.0000 | 0.9650 | 2 kHz | 6 | 6 | +1.08 % | +1.08 % | keeps both rows | yes |

Bench codes covered: 4 kHz [0, 1, 2, 4, 6, 7, 8], 2 kHz [0, 1, 2, 4, 6, 7, 8]. All 14 rows agree.

f0 of the picked code at each point on the bench, in Hz:

| Die | Channel | 27 C, 0.5 V | 27 C, 0.45 V | 27 C, 0.55 V | 0 C, 0.45 V | 0 C, 0.55 V | 70 C, 0.45 V | 70 C, 0.55 V |
|---|---|---|---|---|---|---|---|---|
| RC 1.3751 | 4 kHz | 3918.7 | 3917.0 | 3924.2 | 3678.1 | 3684.5 | 4378.8 | 4418.7 |
| RC 1.3751 | 2 kHz | 1960.4 | 1958.3 | 1963.3 | 1840.4 | 1844.0 | 2188.3 | 2214.4 |
| RC 1.2225 | 4 kHz | 3907.2 | 3905.4 | 3912.7 | 3667.3 | 3673.8 | 4364.8 | 4404.1 |
| RC 1.2225 | 2 kHz | 1954.6 | 1952.5 | 1957.6 | 1835.0 | 1838.6 | 2181.4 | 2207.0 |
| RC 1.0998 | 4 kHz | 3905.7 | 3903.3 | 3911.5 | 3665.7 | 3672.8 | 4357.9 | 4395.4 |
| RC 1.0998 | 2 kHz | 1953.8 | 1951.5 | 1956.9 | 1834.2 | 1838.0 | 2178.0 | 2202.1 |
| RC 0.9568 | 4 kHz | 3903.5 | 3900.3 | 3909.5 | 3663.4 | 3671.2 | 4349.1 | 4384.4 |
| RC 0.9568 | 2 kHz | 1952.6 | 1950.1 | 1955.8 | 1832.9 | 1837.1 | 2173.7 | 2196.0 |
| RC 0.8797 | 4 kHz | 4063.1 | 4059.4 | 4069.6 | 3813.0 | 3821.6 | 4523.6 | 4559.3 |
| RC 0.8797 | 2 kHz | 2032.3 | 2029.6 | 2035.7 | 1907.6 | 1912.2 | 2260.8 | 2283.0 |
| rhigh 1.3056 times typical | 4 kHz | 3875.6 | 3874.2 | 3880.9 | 3637.8 | 3643.9 | 4332.8 | 4373.2 |
| rhigh 1.3056 times typical | 2 kHz | 1938.9 | 1936.9 | 1941.8 | 1820.3 | 1823.8 | 2165.4 | 2191.9 |
| MIM 3.5 % low | 4 kHz | 4042.0 | 4039.0 | 4048.2 | 3793.4 | 3801.3 | 4505.7 | 4542.9 |
| MIM 3.5 % low | 2 kHz | 2021.8 | 2019.3 | 2025.1 | 1897.9 | 1902.1 | 2251.7 | 2275.4 |
