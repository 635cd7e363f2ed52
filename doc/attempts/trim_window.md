# Trim window

The trim code is picked at 27 °C and 0.5 V and must then keep f0 within ±3 % at 27 °C and every supply and within ±15 % at 0 and 70 °C with the same code. f0 rises about 11 % from 27 to 70 °C through rhigh's temperature coefficient alone, and the conveyors add to that rise. The code must therefore put f0 at 27 °C and 0.5 V inside a window whose top is set by the 70 °C row and whose bottom by the 27 °C row at 0.45 V. This record holds the two dies that showed the window to be too narrow, the mechanism, and the attempts to widen it. The yield over the whole passive spread is in `doc/trim_yield.md`.

## Failing dies on the landed design

Both runs used the code sweep (`python -m nenwakefilter.codesweep`) on commit af3529f, whose circuit is that of the two-tone top as landed, with the conveyor extracted from its layout and the bias and capbank cells from their schematics. The die is set through the kit's spread parameters: rhigh's sheet resistance for the resistors and the MIM area capacitance for the capacitors. A sheet resistance 1.3056 times typical gives the same R1 and R2 as resistors 1.3056 times as long, apart from the contact resistance (about 0.02 % of R).

The 4 kHz channel of the one-channel top with rhigh 1.3056 times typical at tt (run `build/repro/dr31`, 135 s):

| Point | Code 0 (Hz) | Code 1 (Hz) | Code 2 (Hz) |
|---|---|---|---|
| 27 °C, 0.5 V | 4116.1 | 3875.6 | 3659.6 |
| 27 °C, 0.45 V | 4114.6 | 3874.2 | 3658.2 |
| 27 °C, 0.55 V | 4121.8 | 3880.9 | 3664.6 |
| 0 °C, 0.45 V | 3863.4 | 3637.8 | 3435.1 |
| 70 °C, 0.45 V | 4603.0 | 4333.7 | 4091.9 |
| 70 °C, 0.55 V | 4645.9 | 4374.0 | 4129.9 |

Code 0 misses f0_trimmed at 0.55 V (4121.8 Hz) and f0_over_temperature at 70 °C (4645.9 Hz). Code 1 misses f0_trimmed at 0.5 and 0.45 V. No code keeps both rows.

The 2 kHz channel of the two-tone top with the MIM 3.5 % low at tt (run `build/repro/dr35`):

| Point | Code 6 (Hz) | Code 7 (Hz) |
|---|---|---|
| 27 °C, 0.5 V | 2022.8 | 1935.5 |
| 27 °C, 0.45 V | 2019.3 | 1932.2 |
| 27 °C, 0.55 V | 2027.1 | 1939.7 |
| 0 °C, 0.45 V | 1895.9 | 1814.2 |
| 70 °C, 0.45 V | 2265.7 | 2167.9 |
| 70 °C, 0.55 V | 2304.7 | 2205.2 |

Code 6 misses f0_over_temperature_2k at 70 °C and 0.55 V (2304.7 Hz) and code 7 misses f0_trimmed_2k at every supply. The 4 kHz channel of the same die picks code 6 at 4042.0 Hz and keeps both rows (4542.7 Hz at 70 °C and 0.55 V).

## Mechanism

The rise of f0 from 27 °C and 0.5 V to 70 °C and 0.55 V at tt is 12.4 % in the 4 kHz channel and 13.9 % in the 2 kHz channel (typical die, every code within 0.1 %, from the ratio table of run `build/trim_yield_pre`). The PMOS devices whose wells sit at X (M2, M3, M4 and M5, sources at VDD) have their source-to-well junctions forward-biased by VDD − V(X), about half the supply. Their current enters X and reaches R without being copied to Z, so it acts as a conductance g from X, and the current gain is β = 1 + g·R (Current gain of the 2 kHz conveyors, Cause). f0 follows √(βA·βB). g does not depend on the bias current, and the 2 kHz channel's R is twice as long, so its share doubles.

β from the follower testbenches on commit af3529f (extracted conveyor; run `build/w/beta`):

| Point | 4 kHz, CCII A | 4 kHz, CCII B | 2 kHz, CCII A | 2 kHz, CCII B |
|---|---|---|---|---|
| tt, 27 °C, 0.5 V | 1.0062 | 1.0042 | 1.0062 | 1.0046 |
| tt, 70 °C, 0.55 V | 1.0313 | 1.0300 | 1.0543 | 1.0531 |
| ff, 27 °C, 0.5 V | 1.0062 | 1.0046 | 1.0069 | 1.0054 |
| ff, 70 °C, 0.55 V | 1.0323 | 1.0310 | 1.0559 | 1.0529 |
| ff with bcs passives, 27 °C, 0.5 V | 1.0048 | 1.0038 | 1.0053 | 1.0043 |
| ff with bcs passives, 70 °C, 0.55 V | 1.0243 | 1.0235 | 1.0420 | 1.0397 |

Between the two points at tt, √(βA·βB) rises 2.5 % in the 4 kHz channel and 4.8 % in the 2 kHz channel. rhigh's temperature coefficients (TC1 −2300 ppm/K, TC2 2.1 ppm/K²) give 1/0.905, a rise of 10.5 %. Together they would give 13.3 % and 15.8 %, against the 12.4 % and 13.9 % that the channels show, so other terms of the conveyors (Rz, the follower delay and the junction capacitances) take back about 0.9 % and 1.7 %. These were not separated.

The window for a typical die at tt is the tightest of 3880 Hz at 0.45 V (3883 Hz at 0.5 V), 4120 Hz at 0.55 V (4114 Hz) and 4600 Hz at 70 °C and 0.55 V (4091 Hz): 3883 to 4091 Hz, 5.4 % wide. For the 2 kHz channel it is 1943 to 2018 Hz, 3.8 % wide. The grid steps 6.2 % at code 0 and 4.0 % at code 9, so a 2 kHz die near the top of a step has no code.

## Attempts

Three ways to lower the conveyors' share of the rise were judged, each on the whole row set.

| Attempt | What and why | Run | Result |
|---|---|---|---|
| Half-current conveyor | A conveyor `ccii_half` with every device at half of ccii's W/L for half the current, so that the junction width at X halves with the current and g·R returns to the 4 kHz channel's. | `doc/attempts/trim_window_2k.md` | Kept. The 2 kHz channel's f0 rise is 12.56 % at tt against 12.39 % in the 4 kHz channel, and current_gain_2k is met (schematic of `ccii_half`). |
| The 4 kHz channel's R with twice the capacitance | R1 and R2 of the 4 kHz channel at the half currents (11 and 7 nA) with 40 and 10 slices, so that g·R is that of the 4 kHz channel. The follower testbench of the 2 kHz conveyors was run with one resistor segment each. | `build/w/r4k` (extracted ccii) | Rejected. The follower's gain error is 2.82 % at fast_hot (0.23 % at tt, 0.75 % at slow_cold), over its 2 % row, because the loop's gain falls with the current while R no longer rises to make up for it. It would also double the 2 kHz channel's MIM area. β's rise at tt is 2.4 %. |
| Less forward bias at X, both channels | VCM raised 19 to 35 mV above VDD/2 by the VCM stack's W/L, with the conveyors' well bias VB moved with it, in three sizings. | `doc/attempts/x_forward_bias.md` | Rejected. The 4 kHz channel's f0 rise at tt fell from 12.40 to 11.75 %, but each sizing missed a row: the 2 kHz follower mismatch (2.52 %) and start-up (6.76 ms), or power_two_tone (562.0 and 551.2 nW). Its runs were made on ccii in both channels, before ccii_half. |

## Yield before and after

The same interpolation as `doc/trim_yield.md` was run on the code sweeps of the landed design (ccii in both channels, runs `build/trim_yield_pre`, commit e3d47d9), with the window rule of the trim procedure. Its check against the trim bench was not completed, so these figures come from the interpolation alone. Shares are of dies under the kit's statistical spread.

| Transistors | 4 kHz, landed | 2 kHz, landed | 4 kHz, final | 2 kHz, final |
|---|---|---|---|---|
| tt | 99.41 % | 82.46 % | 99.39 % | 98.82 % |
| ss | 99.71 % | 87.77 % | 99.72 % | 99.17 % |
| ff | 99.56 % | 91.86 % | 99.55 % | 98.95 % |

The final figures are those of `doc/trim_yield.md`. The DR-31 die (rhigh 1.3056 times typical) lies in the band between codes 0 and 1 in both designs and misses by 0.15 %. The DR-35 die (MIM 3.5 % low) missed by 0.20 % in the 2 kHz channel of the landed design and keeps both rows with 1.08 % to spare on ccii_half.
