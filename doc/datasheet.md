# nenwakefilter datasheet

nenwakefilter is a trimmed band-pass channel for the baseband of a wake-up receiver on IHP SG13G2. It is centred at 4 kHz with a Q of 2 and unity gain at the centre, and draws about 342 nW from a 0.5 V supply. Two bulk-driven second-generation current conveyors (CCII+) with a class-AB X stage, two rhigh resistors and two cap_cmim capacitor banks form the filter. A static 4-bit code on T0 to T3 sets f0 at test, and Q holds because both capacitors are built from the same trimmed slice. All devices are sg13_lv.

The two-tone top `nenwakefilter2` adds a second channel at 2 kHz on the same bias cell, with its own output OUT2 and its own code on T4 to T7. It is described in its own section below.

## Block diagram

```
                  +-----------+
  IN ---[R1]----->| X         |
                  |  CCII A  Z|-----+---------------+-------- OUT
            +---->| Y         |     |               |
            |     +-----------+   = C1            [R2]
            |                       | 20 slices     |
            |                      VSS       +-----------+
            |                                | X         |
            |                    VCM ------->| Y  CCII B |
            |                                |          Z|--+
            |                                +-----------+  |
            +-------------------------------------------LP--+--= C2 (5 slices) -- VSS

  IBIAS --> bias mirror --> IB of CCII A (24 nA), IB of CCII B (10 nA), two sinks for the 2 kHz channel, VCM
```

OUT carries the inverted band-pass response, V(OUT)/V(IN) = −(s/(R1·C1)) / (s² + s/(R2·C1) + 1/(R1·R2·C1·C2)) for ideal conveyors. R1 is 611.7 µm of rhigh (1.98 MΩ) and R2 is 617.7 µm (1.01 R1). Each capbank slice holds a 31.07 µm base capacitor (1.45 pF) and fifteen switched units of 0.094 pF. LP carries the low-pass response and swings twice the output at f0.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 0.45 to 0.55 V |
| VSS | ground | substrate |
| IBIAS | input | 10 nA reference, sunk by a diode-connected NMOS |
| IN | input | signal through up to 20 kΩ, DC level within VCM ± 25 mV, source returned to VSS |
| OUT | output | band-pass output, high impedance, 0.1 to 0.9 pF load and no DC load |
| VCM | output | mid-supply reference for gates only, under 4 pA of DC load, load capacitance split equally between VDD and VSS |
| T0 to T3 | input | static trim code, CMOS levels, T3 is the MSB, code 0 gives the highest f0 |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 0.45 to 0.55 V |
| Temperature | 0 to 70 °C |
| Bias reference | 10 nA into IBIAS from a source of high output impedance |
| Input signal | up to 100 mVpp at f0, DC within VCM ± 25 mV |
| Source impedance | up to 20 kΩ, returned to VSS with its own DC level |
| Load on OUT | 0.1 to 0.9 pF, no DC load |
| Load on VCM | gates only, under 4 pA |

f0, Q and gain are taken from V(OUT)/V(IN) at the IN pin. A source resistance adds to R1, so f0 seen from the source is lower. The f0 and gain rows are met with 0.5 pF on OUT and the input's DC at VCM. At the ends of the load and input ranges some corners fail. f0 after trim fails +3 % at the fast corner at 0.55 V with 0.1 pF, and −3 % at the slow and typical corners at 0.45 V with 0.9 pF and the input 25 mV above VCM. f0 fails +15 % at the fast corner at 70 °C and 0.55 V with 0.1 pF and the input 25 mV below VCM, and the gain at f0 exceeds +1 dB at the fast corner at 70 °C and 0.45 V with the input 25 mV above VCM. The 2 kHz channel fails ±3 % at both load ends (the slow corner at 0.45 V with 0.9 pF, the fast corner at 0.55 V with 0.1 pF) and +15 % at the fast corner at 70 °C and 0.55 V with 0.1 pF.

VCM comes from a stack of two diode-connected PMOS devices, which carries only 12 pA at slow_cold. It cannot return the input source's current, so the source that drives IN must set its own DC level. A change of trim code takes 15 to 20 ms to settle, because a bank that is switched off keeps its bottom plate floating and charges it only through the switch leakage. A code that is set before power-up settles with the start-up.

## Performance

Every figure below comes from the run `signoff run -j 7 signoff/nenwakefilter.toml` of commit d6b5a44 on 2026-12-25, except model_f0_2k, which comes from `signoff sim -j 3 signoff/nenwakefilter.toml model_2k --corner tt,slow_cold,fast_hot` of commit 2007a41. The source column says what was simulated:

- extracted: the conveyor extracted from its layout by Magic (capacitance only), alone in its testbench;
- schematic, ccii extracted: the whole channel with both conveyors extracted and the bias cell and the capacitor slices from their schematics, with junction areas and estimated wire loads (the sign-off report labels these rows "on the schematic", because those two cells are not drawn);
- model against the channel: the Verilog-A model, against the channel at the same code.

The signed corners are tt (0.5 V, 27 °C), slow_cold (ss transistors with wcs passives, 0.45 V, 0 °C) and fast_hot (ff transistors with bcs passives, 0.55 V, 70 °C). The code is picked at 27 °C and 0.5 V and held. The rows f0_trimmed_load, follower_gain_error_mismatch_corners, follower_gain_error_3sigma, rz_a, rz_b, current_gain and vcm_ripple are the project's own, and the rest are the specification's.

| Row | Limit | tt | Worst, where | Source | Status |
|---|---|---|---|---|---|
| f0_trimmed | 3880 to 4120 Hz | 3901.2 to 3910.1 | 4105.2, fast_hot temp=27 vdd=0.55 | schematic, ccii extracted | met |
| f0_over_temperature | 3400 to 4600 Hz | 3664.1 to 4388.4 | 4576.9, fast_hot temp=70 vdd=0.55 | schematic, ccii extracted | met |
| gain_at_f0 | -1 to 1 dB | -0.09581 | 0.56, fast_hot | schematic, ccii extracted | met |
| q | 1.7 to 2.3 | 1.926 | 1.832, slow_cold | schematic, ccii extracted | met |
| q_mismatch | 1.7 to 2.3 | 1.844 to 2.019 | 1.844, tt sample 3 | schematic, ccii extracted | met |
| slew_ratio | at least 0.6 | 0.7215 | 0.6933, slow_cold | extracted | met |
| slew_each_edge | at least 2 V/ms | 9.354 | 8.319, fast_hot | extracted | met |
| follower_gain_error | at most 2 % | 0.3009 | 0.5632, slow_cold | extracted | met |
| follower_gain_error_mismatch | at most 2 % | 0.1077 to 0.7952 | 0.7952, tt sample 13 | extracted | met |
| output_noise | at most 250 uV | 150.6 | 150.6, tt | schematic, ccii extracted | met |
| power | at most 400 nW | 361.7 | 361.7, tt | schematic, ccii extracted | met |
| thd | at most 1 % | 1.3 | 1.3, tt | schematic, ccii extracted | missed (stretch) |
| f0_low_supply | 3800 to 4200 Hz | 3901.3 | 3901.3, tt vdd=0.4 | schematic, ccii extracted | met (stretch) |
| function_typical | -1 to 1 dB | -0.3528 to 0.06746 | -0.3528, tt | schematic, ccii extracted | met |
| function_corners | at least 14 dB | 17.02 | 15.98, slow_cold | schematic, ccii extracted | met |
| stability | at most 25 % | 16.12 | 18.28, slow_cold | extracted | met |
| startup | at most 5 ms | 0.8084 | 1.234, slow_cold | schematic, ccii extracted | met |
| model_f0 | at most 2 % | 0.3354 | 1.069, fast_hot | model against the channel | met |
| f0_trimmed_load | 3880 to 4120 Hz | 3923.4 to 4069.8 | 3884.4, slow_cold cload=9e-13 temp=27 vdd=0.5 | schematic, ccii extracted | met |
| follower_gain_error_mismatch_corners | at most 2 % | 0.1077 to 0.7952 | 1.155, fast_hot sample 9 | extracted | met |
| follower_gain_error_3sigma | at most 2 % | 1.07 | 1.378, fast_hot, 3sigma of 30 samples | extracted | met |
| rz_a | at least 40 R | 184.2 | 103.3, slow_cold | extracted | met |
| rz_b | at least 150 R | 292.8 | 180.3, slow_cold | extracted | met |
| current_gain | at most 4 % | 0.6158 | 2.435, fast_hot | extracted | met |
| vcm_ripple | at most 100 uV | 1.671 | 1.671, tt | schematic, ccii extracted | met |

## Trim procedure

The code is set once at test. You run the procedure with `make trim`. At 27 °C and 0.5 V with 0.5 pF on OUT, it measures the untrimmed f0 (code 0) and sweeps all 16 codes. Each code's f0 is carried to 27 °C at 0.45 and 0.55 V and to 0 and 70 °C at both supply ends by that code's own ratios at the same transistor corner, taken from code sweeps of the design with typical passives (`nenwakefilter/trim_ratios.toml`). The procedure picks the code that keeps both f0 rows with the largest margin, and prints the window it used. Where no code fits, it names the row that the closest code misses and by how much. The procedure runs the five process corners side by side, with the slow (wcs) passives at ss and the fast (bcs) ones at ff, and builds each corner's model header from the PDK under `$PDK_ROOT`.

The table below was printed by `make trim` on commit 166fca7 on 2026-12-25 (schematic, both conveyors extracted). It took 121 s with five corners at a time.

| Corner | Transistors | Passives | Channel | Untrimmed f0 (Hz) | Code | Trimmed f0 (Hz) | Q     | Gain at f0 (dB) |
|--------|-------------|----------|---------|-------------------|------|-----------------|-------|-----------------|
| tt     | tt          | typical  | 4 kHz   | 5368.8            | 6    | 3904.2          | 1.926 | -0.10           |
| tt     | tt          | typical  | 2 kHz   | 2683.4            | 6    | 1953.0          | 1.965 | +0.06           |
| ss     | ss          | wcs      | 4 kHz   | 3908.2            | 0    | 3908.2          | 1.837 | -0.49           |
| ss     | ss          | wcs      | 2 kHz   | 1954.2            | 0    | 1954.2          | 1.890 | -0.27           |
| ff     | ff          | bcs      | 4 kHz   | 7942.9            | 15   | 4098.4          | 2.044 | +0.42           |
| ff     | ff          | bcs      | 2 kHz   | 3964.5            | 15   | 2049.7          | 2.069 | +0.51           |
| sf     | sf          | typical  | 4 kHz   | 5369.3            | 6    | 3904.5          | 1.931 | -0.07           |
| sf     | sf          | typical  | 2 kHz   | 2682.6            | 6    | 1952.4          | 1.973 | +0.10           |
| fs     | fs          | typical  | 4 kHz   | 5369.2            | 6    | 3904.4          | 1.922 | -0.12           |
| fs     | fs          | typical  | 2 kHz   | 2684.5            | 6    | 1953.7          | 1.959 | +0.02           |

Note that the gain at f0 of ss with wcs passives is −0.79 dB at the search point, 0.21 dB inside the ±1 dB row, before the supply and temperature of slow_cold are applied.

The grid is linear in capacitance, with steps of 6.2 % of f0 at code 0 down to 3.3 % at code 15, so a trimmed f0 lies within about ±2.4 % of the target at a typical corner. Both ends of the grid are in use at the kit's passive corners. The grid covers an RC product of the passives from about 0.675 to 1.375 times the typical one (res and cap both bcs to both wcs). The capacitor base is placed so that the load row keeps equal slack at slow_cold with 0.9 pF and at fast_hot with 0.1 pF on OUT, which leaves 0.11 % at slow_cold (3884.4 Hz) and 0.14 % at fast_hot (4114.3 Hz) at 0.5 V in the run of commit d6b5a44. A channel whose RC product lies outside that band cannot be trimmed to within ±3 % of 4 kHz.

### Trim yield

A die whose passives sit between the signed corners still needs one code that keeps both f0 rows. `make trim-yield` takes every die of the kit's passive span (rhigh sheet resistance 0.75 to 1.25 and MIM area capacitance 0.9 to 1.1 times typical, swept apart) through the grid and the procedure, for both channels at tt, ss and ff transistors, and writes `doc/trim_yield.md`. Its figures come from code sweeps of the two-tone top with both conveyors extracted and the bias and capbank cells from their schematics, interpolated over the span, and the record checks the interpolation against the trim bench on seven dies (every code and verdict agreed).

| Transistors | 4 kHz dies kept | 2 kHz dies kept | 4 kHz span kept | 2 kHz span kept |
|---|---|---|---|---|
| tt | 99.39 % | 98.82 % | 97.57 % | 96.39 % |
| ss | 99.72 % | 99.17 % | 98.29 % | 97.05 % |
| ff | 99.55 % | 98.95 % | 97.90 % | 96.57 % |

Dies are weighed with the kit's statistical spread (rhigh sheet σ 8.33 %, MIM area σ 3.3 %), and the span counts every die alike. Almost every lost die has no code at all, because the window at 27 °C and 0.5 V (about 5.4 % wide at tt) is narrower than the grid's steps at the slow end (6.2, 5.9, 5.5 and 5.3 % at codes 0 to 3). At tt these dies lie in four bands of the RC product, one at the top of each of those steps: 1.305 to 1.322 (between codes 0 and 1, which no 4-bit linear grid that reaches both load ends can close), 1.231 to 1.243, 1.165 to 1.172 and 1.105 to 1.110. The conveyors of both channels still add to f0's rise at 70 °C (√(βA·βB) rises about 2.5 % at tt in the 4 kHz channel and 2.9 % in the 2 kHz channel), and the three attempts to lower that share are recorded in `doc/attempts/trim_window.md`. The 2 kHz channel's bands are therefore a little wider than the 4 kHz channel's. The record lists the bands at every transistor corner.

## Two-tone top

The two-tone top holds one bias cell and two channels on it. The 4 kHz channel is the cell `channel` of the one-channel top, unchanged, on IBA0, IBB0 and T0 to T3, and drives OUT. The 2 kHz channel `channel2k` drives OUT2 from its own code on T4 to T7. Its R1 and R2 are each two rhigh segments 0.1 % shorter than the 4 kHz channel's resistor (3.87 MΩ for R1 at tt), so the ratio between the channels is set by matching. It uses the same 20 and 5 capbank slices. Its conveyors are the cell ccii_half, with half of ccii's W/L in every device, at half the current (11 nA from IBA1 and 7 nA from IBB1). This keeps R/Rz and ω0·τ of the 4 kHz channel, so the same R2/R1 and C1/C2 centre both, and keeps the conveyors' share of f0's rise at 70 °C near the 4 kHz channel's. IN, VCM and IBIAS are shared.

```
                       +-------------------------------------+
  IN -------------+--->| channel, 4 kHz, 20 and 5 slices     |---------- OUT
                  |    +-------------------------------------+
                  |         ^ T0 to T3     ^ IBA0 22 nA, IBB0 14 nA, VCM
                  |                        |
  IBIAS ----------|------------------> bias cell -------------------------- VCM
                  |                        |
                  |         v T4 to T7     v IBA1 11 nA, IBB1 7 nA, VCM
                  |    +-------------------------------------+
                  +--->| channel2k, 2 kHz, R1 and R2 doubled |---------- OUT2
                       +-------------------------------------+
```

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 0.45 to 0.55 V |
| VSS | ground | substrate |
| IBIAS | input | 10 nA reference, shared by both channels |
| IN | input | signal into both channels, as in the one-channel top |
| OUT | output | 4 kHz band-pass output, high impedance, 0.1 to 0.9 pF load and no DC load |
| OUT2 | output | 2 kHz band-pass output, high impedance, 0.1 to 0.9 pF load and no DC load |
| VCM | output | mid-supply reference, feeds Y of both CCII B, same load limits as in the one-channel top |
| T0 to T3 | input | static trim code of the 4 kHz channel, T3 is the MSB, code 0 gives the highest f0 |
| T4 to T7 | input | static trim code of the 2 kHz channel, T7 is the MSB, code 0 gives the highest f0 |

The two channels' R1 load IN in parallel (1.98 and 3.96 MΩ), which is negligible beside the 20 kΩ source. You trim the 4 kHz channel first with the 2 kHz channel at code 0, and then the 2 kHz channel with the 4 kHz code held, both at 27 °C and 0.5 V and by the same window rule.

![Both channels of the two-tone top](datasheet_two_tone.png)

Both channels at tt, 27 °C and 0.5 V with their picked codes, from the run `curves-20261225-sheet` (schematic, ccii extracted): OUT peaks at 3904 Hz with Q 1.90 and −0.37 dB at code 6, and OUT2 at 1953 Hz with Q 1.88 and −0.44 dB at code 6.

### Power and area

| Figure | One-channel top | Two-tone top | Source | Run |
|---|---|---|---|---|
| Total power at 0.5 V, 27 °C, tt, reference included | 341.8 nW | 512.5 nW | schematic, ccii extracted | `build/sim_power_tt`, `build/sim_power_two_tone_tt` |
| Limit | 400 nW (specification) | 550 nW (project budget) | | |
| MIM area, slices (base and units) | 47,242 µm² (25 slices) | 94,484 µm² (50 slices) | counted from the netlists | |
| MIM area, VCM decoupling | 6,659 µm² | 6,659 µm² | counted from the netlists | |
| MIM area, total | 53,901 µm² | 101,143 µm² | counted from the netlists | |

At tt the two-tone top draws 1084.0 nA: 10 nA of reference, 434.1 nA and 276.6 nA in CCII A and CCII B of the 4 kHz channel, 219.3 nA and 138.5 nA in those of the 2 kHz channel, and 5.5 nA in the rest.

The MIM area is counted from the netlists `ip/*.spice` by `python -m nenwakefilter.mimarea nenwakefilter nenwakefilter2`, which `make datasheet` also writes to `doc/datasheet_runs.md`. It is the plate area (W × L) of every cap_cmim device, without spacing or wiring. A slice holds 1,889.7 µm², of which 965.3 µm² is its base and 924.3 µm² its fifteen units.

### Attenuation of the other tone

Each channel attenuates the other channel's tone. The figure is the channel's gain at its own f0 over its gain at the other tone, both codes held.

| Figure | Limit | tt, 27 °C, 0.5 V | tt, over 0 to 70 °C and 0.45 to 0.55 V | slow_cold, fast_hot | Source | Run |
|---|---|---|---|---|---|---|
| 4 kHz tone at OUT2, down by | 8 dB or more | 9.97 dB | | 8.38 dB at fast_hot | schematic, ccii extracted | signoff run of d6b5a44 |
| 2 kHz tone at OUT, down by | 8 dB or more | 9.39 dB | | 8.16 dB at slow_cold | schematic, ccii extracted | signoff run of d6b5a44 |

The rows judge the figure at the corner's own temperature and supply. The column over temperature and supply is given for information and gates nothing.

### Results of the 2 kHz channel

The figures come from the same runs as the Performance table, on ccii at half the current, except current_gain_2k, which comes from the run `signoff run -j 4 signoff/nenwakefilter.toml` of commit f68eb1d on ccii_half, the conveyor of the 2 kHz channel in this release, as in the README. The first seven rows are the specification's rows at 2 kHz, and the rest are the project's rows of the two-tone top.

| Row | Limit | tt | Worst, where | Source | Status |
|---|---|---|---|---|---|
| f0_trimmed_2k | 1940 to 2060 Hz | 1950.5 to 1958.0 | 2055.6, fast_hot temp=27 vdd=0.55 | schematic, ccii extracted | met |
| f0_over_temperature_2k | 1700 to 2300 Hz | 1831.3 to 2226.1 | 2299.8, fast_hot temp=70 vdd=0.55 | schematic, ccii extracted | met |
| gain_at_f0_2k | -1 to 1 dB | -0.1573 | -0.5352, slow_cold | schematic, ccii extracted | met |
| q_2k | 1.7 to 2.3 | 1.917 | 1.828, slow_cold | schematic, ccii extracted | met |
| q_mismatch_2k | 1.7 to 2.3 | 1.837 to 2.056 | 1.837, tt sample 9 | schematic, ccii extracted | met |
| function_typical_2k | -1 to 1 dB | -0.4019 to 0.04272 | -0.4019, tt | schematic, ccii extracted | met |
| function_corners_2k | at least 14 dB | 16.99 | 15.96, slow_cold | schematic, ccii extracted | met |
| follower_gain_error_2k | at most 2 % | 0.5474 | 0.5474, tt | extracted | met |
| follower_gain_error_mismatch_2k | at most 2 % | 0.2229 to 1.104 | 1.387, fast_hot sample 24 | extracted | met |
| rz_a_2k | at least 40 R | 195.9 | 128.2, slow_cold | extracted | met |
| rz_b_2k | at least 150 R | 294.7 | 203.9, slow_cold | extracted | met |
| current_gain_2k | at most 4 % | 0.68196 | 2.7591, fast_hot | extracted | met |
| power_two_tone | at most 550 nW | 542 | 542, tt | schematic, ccii extracted | met |
| startup_two_tone | at most 5 ms | 1.565 | 2.451, slow_cold | schematic, ccii extracted | met |
| noise_2k | at most 250 uV | 147.9 | 147.9, tt | schematic, ccii extracted | met |
| f0_trimmed_two_tone | 3880 to 4120 Hz | 3901.2 to 3910.1 | 4105.2, fast_hot temp=27 vdd=0.55 | schematic, ccii extracted | met |
| f0_trimmed_load_2k | 1940 to 2060 Hz | 1963.5 to 2036.7 | 2059.2, fast_hot cload=1e-13 temp=27 vdd=0.5 | schematic, ccii extracted | met |
| cross_attenuation_4k_in_2k | at least 8 dB | 9.966 | 8.377, fast_hot | schematic, ccii extracted | met |
| cross_attenuation_2k_in_4k | at least 8 dB | 9.39 | 8.165, slow_cold | schematic, ccii extracted | met |
| model_f0_2k | at most 2 % | 0.3087 | 1.148, fast_hot | model against the channel | met |
| vcm_ripple_two_tone | at most 100 uV | 1.88 | 1.88, tt | schematic, ccii extracted | met |

f0_over_temperature_2k is met by 0.2 Hz at fast_hot, 70 °C and 0.55 V, because the 2 kHz conveyors' current gain rises more with temperature than the 4 kHz conveyors' and the grid has no slack at code 15.

## Curves

The curves are drawn by `make datasheet` from the run `curves-20261225-sheet` of commit 83c6eda, and `doc/datasheet_runs.md` lists each curve's run folder and source. Note that this run predates the last change of the circuit (CCII A and CCII B at 22 and 14 nA instead of 24 and 10 nA, R1 599 µm and R2 629.3 µm instead of 611.7 and 617.7 µm). The curves were not drawn again, so their figures differ from the Performance table, which holds the final circuit's.

![Response at codes 0, 6 and 15](datasheet_response.png)

The response at tt and 27 °C at code 0 (5372 Hz), at the picked code 6 (3904 Hz, −0.37 dB, Q 1.90) and at code 15 (2768 Hz), from the channel (schematic, ccii extracted).

![f0 against temperature](datasheet_f0_temperature.png)

f0 from 0 to 70 °C at each signed corner's supply, with each corner's code held: 3666 to 4367 Hz at tt (code 6), 3661 to 4366 Hz at slow_cold (code 0) and 3855 to 4569 Hz at fast_hot (code 15), from the channel (schematic, ccii extracted). These curves come from the datasheet bench, not from the row f0_over_temperature, whose figures are in the Performance table.

![Slew edges](datasheet_slew.png)

Both edges of each conveyor, X into 10 pF with a 100 mV step at tt, from the extracted conveyor: CCII A rises at 14.96 V/ms and falls at 20.83 V/ms, CCII B at 6.85 and 9.20 V/ms. The slew ratio over both edge orders is 0.718.

![Output noise density](datasheet_noise.png)

The output noise density at tt and code 6, from .noise on the channel (schematic, ccii extracted): 2.86 µV/√Hz at 4 kHz and 159.3 µVrms from 1 to 10 kHz.

![THD against amplitude](datasheet_thd.png)

THD of a 4 kHz tone at tt against its amplitude, from the channel at code 6, recorded by `make thd-sweep` in the run `thd-20261225-resized` (commit 83c6eda, schematic, ccii extracted). It is 0.92 % at 80 mVpp and 1.17 % at 100 mVpp, over the stretch limit of 1 %, and rises to 3.29 % at 200 mVpp. The second harmonic dominates throughout. It is made in CCII A's follower, whose bulk-driven pair carries a current that follows LP's level, so its delay and the filter's damping are modulated at twice the signal frequency. This record was made at tt alone and is not part of the sign-off.

![Model against the transistors](datasheet_model.png)

The Verilog-A model against the channel at tt and code 6, from the model bench run `build/sim_model_tt`: 3882 Hz against 3904 Hz (−0.55 %).

## Model

`model/nenwakefilter.va` is a behavioural model of the channel for records too long for the transistors. It holds the two integrators with R1, R2, C1 and C2, each conveyor's current gain, follower gain, X and Z resistance, port capacitances and Z lag, and each X stage's push and pull limits as a tanh-limited current. It carries the resistors' thermal noise and white and 1/f noise at each follower and each Z. It has no event operators. Every parameter comes from block simulations of the extracted conveyor, the resistors and the capacitor banks at the same corner and code, never from the channel's own response.

The model's f0 against the transistors is held by the rows model_f0 (1.07 % at most, at fast_hot) and model_f0_2k (1.15 % at most, at fast_hot) in the Performance table. At fast_hot the model's Q is about 4 % high and its gain about 0.6 dB high, because it keeps only the resistance of CCII B's X impedance at 100 Hz and not its reactance at f0.

The response at every code at 0, 27 and 70 °C is recorded from the model in `doc/model_response.md`, written by `make model-record`. That record was made on the circuit before the resizing and was not run again.

Compile the model with `make model`, which runs `openvaf model/nenwakefilter.va -o build/model/nenwakefilter.osdi`. Load it in ngspice with `pre_osdi` in a `.control` block before the netlist is read, and instance it as a device whose name begins with N:

```
.model channel nenwakefilter r1=1.9811e6 r2=2.0005e6 c1=40.53p c2=10.16p beta_a=1.0058 tau_a=2.266u
NDUT vdd 0 in out vcm channel
.control
pre_osdi build/model/nenwakefilter.osdi
.endc
```

The trim code is not a pin of the model. Give C1 and C2 at the code you want, with the other parameters printed by the model bench at your corner. Parameters that are not given keep rough defaults that belong to no corner.

## Layout

![Layout of the conveyor](ccii_layout.png)

Only the conveyor is drawn. Its cell is 196.0 µm by 52.9 µm, and signoff reports an area of 10,361 µm². The run `signoff run -j 2 signoff/ccii.toml` of commit 2007a41 gave SIGNOFF PASS: DRC clean (antenna and density rules not run), LVS match, the planted layout fault caught, and a follower gain error of 0.30 % at tt, 0.64 % at slow_cold and 1.37 % at fast_hot on the extracted cell. The mirror M6/M7 is drawn as two whole devices side by side, and the Z copies (M3/M4, M8/M9 and their cascodes) are interleaved in common centroid between dummies. The input pair's devices M1 and M2 stand in two separate n-wells of equal size and surroundings, every well whose bulk carries a signal is a well of its own, and `make rules` on commit 83c6eda finds every N+ area within 6.0 µm of a substrate tie (LU.b asks for 20 µm) and no wide-line spacing violation. The bias cell and the capacitor slices are not drawn yet.

## Not met or not covered

- THD of a 100 mVpp tone at f0 is 1.30 % at tt, over the stretch limit of 1 %.
- f0 and the gain at f0 fail at the ends of the load and input ranges, as the operating conditions state.
- The bias cell and the capacitor slices are simulated from their schematics, with estimated wire loads. No layout of either top exists.
- The model record `doc/model_response.md` was made on the circuit before the resizing and was not run again.
