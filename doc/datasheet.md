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

VCM comes from a stack of two diode-connected PMOS devices, which carries only 12 pA at slow_cold. It cannot return the input source's current, so the source that drives IN must set its own DC level. A change of trim code takes 15 to 20 ms to settle, because a bank that is switched off keeps its bottom plate floating and charges it only through the switch leakage. A code that is set before power-up settles with the start-up.

## Performance

The circuit was resized after the last whole sign-off run, and that run's figures no longer apply. The table gives the figures of the runs listed below it, made on the resized circuit, and marks every other figure "from the final sign-off run". The source column says what was simulated:

- extracted: the conveyor extracted from its layout by Magic (capacitance only), alone in its testbench;
- schematic, ccii extracted: the whole channel with both conveyors extracted and the bias cell and the capacitor slices from their schematics, with junction areas and estimated wire loads (the sign-off report labels these rows "on the schematic", because those two cells are not drawn);
- model: the Verilog-A model, against the channel at the same code.

The signed corners are tt (0.5 V, 27 °C), slow_cold (ss transistors with wcs passives, 0.45 V, 0 °C) and fast_hot (ff transistors with bcs passives, 0.55 V, 70 °C). The code is picked at 27 °C and 0.5 V and held.

| Figure | Limit | tt | Worst, where | Source | Run |
|---|---|---|---|---|---|
| f0 after trim, 27 °C, 0.45 to 0.55 V | 3880 to 4120 Hz | from the final sign-off run | from the final sign-off run | schematic, ccii extracted | |
| f0 over 0 to 70 °C, code held | 3400 to 4600 Hz | from the final sign-off run | from the final sign-off run | schematic, ccii extracted | |
| Gain at f0, trimmed | ±1 dB | from the final sign-off run | from the final sign-off run | schematic, ccii extracted | |
| Q, trimmed | 1.7 to 2.3 | from the final sign-off run | from the final sign-off run | schematic, ccii extracted | |
| Q, 30 fixed-seed mismatch samples at tt | 1.7 to 2.3 | from the final sign-off run | from the final sign-off run | schematic, ccii extracted | |
| Rejection at 1 and 16 kHz against f0 | 14 dB or more | from the final sign-off run | from the final sign-off run | schematic, ccii extracted | |
| 4 kHz tone of 100 mVpp, output over input | ±1 dB | from the final sign-off run | tt only | schematic, ccii extracted | |
| Output noise, 1 to 10 kHz, from .noise | 250 µVrms | from the final sign-off run | tt only | schematic, ccii extracted | |
| Total power at 0.5 V, reference included | 400 nW | 341.8 nW | tt only | schematic, ccii extracted | power, tt |
| Start-up after a 100 µs supply ramp | 5 ms | from the final sign-off run | from the final sign-off run | schematic, ccii extracted | |
| THD, 100 mVpp at 4 kHz (stretch) | 1 % | from the final sign-off run | tt only | schematic, ccii extracted | |
| f0 at 0.40 V, code held (stretch) | 3800 to 4200 Hz | from the final sign-off run | tt only | schematic, ccii extracted | |
| f0 after trim with 0.1 and 0.9 pF on OUT | 3880 to 4120 Hz | from the final sign-off run | from the final sign-off run | schematic, ccii extracted | |
| 4 kHz ripple on VCM during the tone | 100 µV | from the final sign-off run | tt only | schematic, ccii extracted | |
| Conveyor slew ratio, X into 10 pF, 100 mV step | 0.6 or more | 0.718 | from the final sign-off run | extracted | curves, tt |
| Conveyor's slower edge into 10 pF | 2 V/ms or more | 6.85 V/ms | from the final sign-off run | extracted | curves, tt |
| Conveyor Y-to-X gain error, X loaded by R | under 2 % | 0.30 % | 1.37 %, fast_hot | extracted | ccii sign-off |
| Same, 30 fixed-seed mismatch samples at tt | under 2 % | from the final sign-off run | from the final sign-off run | extracted | |
| Follower overshoot, 5 mV step into R and 10 pF | 25 % | from the final sign-off run | from the final sign-off run | extracted | |
| Z output resistance of CCII A over R1 | 40 or more | from the final sign-off run | from the final sign-off run | extracted | |
| Z output resistance of CCII B over R2 | 150 or more | from the final sign-off run | from the final sign-off run | extracted | |
| X-to-Z current gain error | 4 % | from the final sign-off run | from the final sign-off run | extracted | |
| Model f0 against the channel | 2 % | 0.55 % | from the final sign-off run | model | model, tt |

The runs were made on the resized circuit:

| Run | Command | Commit |
|---|---|---|
| power, tt | `signoff sim -j 1 signoff/nenwakefilter.toml power --corner tt --samples 0 --out build/sim_power_tt` | ebf1209 |
| curves, tt | `make datasheet RUN=curves-20261225-sheet`, the slew bench at tt in `build/datasheet/curves-20261225-sheet/slew` | 83c6eda |
| model, tt | `signoff sim -j 1 signoff/nenwakefilter.toml model --corner tt --samples 0 --out build/sim_model_tt` | ebf1209 |
| ccii sign-off | `signoff run -j 1 signoff/ccii.toml`, the follower row at the three corners on the extracted cell | ebf1209 |

The rows of the load on OUT, the ripple on VCM, both Z output resistances and the current gain are the project's own. The rest are the specification's. The crossing corners (`make crossings`, recorded in `doc/crossings.md`) were last run on the circuit before the resizing and were not run again.

## Trim procedure

The code is set once at test. You run the procedure with `make trim`. At 27 °C and 0.5 V with 0.5 pF on OUT, it measures the untrimmed f0 (code 0), sweeps all 16 codes and picks the one whose f0 lies nearest 3985 Hz. The target sits a little under 4 kHz because rhigh's temperature coefficient lifts f0 by about 12 % at 70 °C and lowers it by only 6.5 % at 0 °C. The procedure runs the five process corners side by side, with the slow (wcs) passives at ss and the fast (bcs) ones at ff, and builds each corner's model header from the PDK under `$PDK_ROOT`.

The table below was printed by `make trim` on commit 83c6eda on 2026-12-25 (schematic, ccii extracted). It took 135 s with two corners at a time.

| Corner | Transistors | Passives | Untrimmed f0 | Code | Trimmed f0 | Q | Gain at f0 |
|---|---|---|---|---|---|---|---|
| tt | tt | typical | 5372.3 Hz | 6 | 3903.8 Hz | 1.897 | −0.37 dB |
| ss | ss | wcs | 3907.4 Hz | 0 | 3907.4 Hz | 1.805 | −0.79 dB |
| ff | ff | bcs | 7960.2 Hz | 15 | 4100.2 Hz | 2.036 | +0.26 dB |
| sf | sf | typical | 5373.3 Hz | 6 | 3904.4 Hz | 1.902 | −0.34 dB |
| fs | fs | typical | 5372.8 Hz | 6 | 3903.9 Hz | 1.894 | −0.38 dB |

Note that the gain at f0 of ss with wcs passives is −0.79 dB at the search point, 0.21 dB inside the ±1 dB row, before the supply and temperature of slow_cold are applied.

The grid is linear in capacitance, with steps of 6.2 % of f0 at code 0 down to 3.3 % at code 15, so a trimmed f0 lies within about ±2.4 % of the target at a typical corner. Both ends of the grid are in use at the kit's passive corners. The grid covers an RC product of the passives from about 0.675 to 1.375 times the typical one (res and cap both bcs to both wcs). The capacitor base is placed so that the load row keeps equal slack at slow_cold with 0.9 pF and at fast_hot with 0.1 pF on OUT, and that slack comes from the final sign-off run. A channel whose RC product lies outside that band cannot be trimmed to within ±3 % of 4 kHz.

## Two-tone top

The two-tone top holds one bias cell and two channels on it. The 4 kHz channel is the cell `channel` of the one-channel top, unchanged, on IBA0, IBB0 and T0 to T3, and drives OUT. The 2 kHz channel `channel2k` drives OUT2 from its own code on T4 to T7. Its R1 and R2 are each two rhigh segments equal to the 4 kHz channel's resistor (3.96 MΩ for R1), so the ratio between the channels is set by matching. It uses the same 20 and 5 capbank slices and the same conveyors, at half the current (12 nA from IBA1 and 5 nA from IBB1). This keeps R/Rz and ω0·τ of the 4 kHz channel, so the same R2/R1 and C1/C2 centre both. IN, VCM and IBIAS are shared.

```
                       +-------------------------------------+
  IN -------------+--->| channel, 4 kHz, 20 and 5 slices     |---------- OUT
                  |    +-------------------------------------+
                  |         ^ T0 to T3     ^ IBA0 24 nA, IBB0 10 nA, VCM
                  |                        |
  IBIAS ----------|------------------> bias cell -------------------------- VCM
                  |                        |
                  |         v T4 to T7     v IBA1 12 nA, IBB1 5 nA, VCM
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

The two channels' R1 load IN in parallel (1.98 and 3.96 MΩ), which is negligible beside the 20 kΩ source. You trim the 4 kHz channel first with the 2 kHz channel at code 0, and then the 2 kHz channel nearest 1992.5 Hz with the 4 kHz code held, both at 27 °C and 0.5 V.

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

At tt the two-tone top draws 1025.0 nA: 10 nA of reference, 472.9 nA and 198.1 nA in CCII A and CCII B of the 4 kHz channel, 239.4 nA and 99.1 nA in those of the 2 kHz channel, and 5.5 nA in the rest.

The MIM area is counted from the netlists `ip/*.spice` by `python -m nenwakefilter.mimarea nenwakefilter nenwakefilter2`, which `make datasheet` also writes to `doc/datasheet_runs.md`. It is the plate area (W × L) of every cap_cmim device, without spacing or wiring. A slice holds 1,889.7 µm², of which 965.3 µm² is its base and 924.3 µm² its fifteen units.

### Attenuation of the other tone

Each channel attenuates the other channel's tone. The figure is the channel's gain at its own f0 over its gain at the other tone, both codes held.

| Figure | Limit | tt, 27 °C, 0.5 V | tt, over 0 to 70 °C and 0.45 to 0.55 V | slow_cold, fast_hot | Source | Run |
|---|---|---|---|---|---|---|
| 4 kHz tone at OUT2, down by | 8 dB or more | 9.84 dB | 8.37 to 10.60 dB | from the final sign-off run | schematic, ccii extracted | trim_2k, tt |
| 2 kHz tone at OUT, down by | 8 dB or more | 9.27 dB | 8.30 to 10.96 dB | from the final sign-off run | schematic, ccii extracted | trim_2k, tt |

The rows judge the figure at the corner's own temperature and supply. The column over temperature and supply is given for information and gates nothing.

### Results of the 2 kHz channel

| Row | Figure | Limit | tt | slow_cold, fast_hot | Source | Run |
|---|---|---|---|---|---|---|
| f0_trimmed_2k | f0 after trim, 27 °C, 0.45 to 0.55 V | 1940 to 2060 Hz | 1949.6 to 1957.1 Hz | from the final sign-off run | schematic, ccii extracted | trim_2k, tt |
| f0_over_temperature_2k | f0 at 0 and 70 °C, 0.45 and 0.55 V, code held | 1700 to 2300 Hz | 1830.2 to 2225.9 Hz | from the final sign-off run | schematic, ccii extracted | trim_2k, tt |
| gain_at_f0_2k | gain at f0, trimmed | ±1 dB | −0.44 dB | from the final sign-off run | schematic, ccii extracted | trim_2k, tt |
| q_2k | Q, trimmed | 1.7 to 2.3 | 1.885 | from the final sign-off run | schematic, ccii extracted | trim_2k, tt |
| q_mismatch_2k | Q, 30 fixed-seed mismatch samples | 1.7 to 2.3 | from the final sign-off run | | schematic, ccii extracted | |
| function_typical_2k | 100 mVpp tone at 2 kHz, OUT2 over IN, IN at VCM − 25 and + 25 mV | ±1 dB | −0.62 and −0.25 dB | tt only | schematic, ccii extracted | tone_2k, tt |
| function_corners_2k | rejection at 0.5 and 8 kHz | 14 dB or more | 16.8 dB | from the final sign-off run | schematic, ccii extracted | trim_2k, tt |
| follower_gain_error_2k | Y-to-X gain error at 12 and 5 nA, loaded by the 2 kHz R | under 2 % | 0.55 % | 0.47 %, 0.60 % | extracted | follower_2k |
| follower_gain_error_mismatch_2k | same, 30 fixed-seed mismatch samples at each corner | under 2 % | 0.22 to 1.05 % | 0.15 to 1.24 %, 0.09 to 2.17 % (missed in samples 2 and 19) | extracted | follower_2k |
| rz_a_2k | Z output resistance of CCII A at 12 nA over the 2 kHz R1 | 40 or more | 175 R | 113 R, 187 R | extracted | follower_2k |
| rz_b_2k | Z output resistance of CCII B at 5 nA over the 2 kHz R2 | 150 or more | 427 R | 298 R, 299 R | extracted | follower_2k |
| current_gain_2k | X-to-Z current gain error at 12 and 5 nA | 4 % | 0.68 % | 0.97 %, 4.36 % (missed) | extracted | follower_2k |
| power_two_tone | total power of the two-tone top | 550 nW | 512.5 nW | tt only | schematic, ccii extracted | power_two_tone, tt |
| startup_two_tone | start-up of both channels after a 100 µs supply ramp | 5 ms | 1.56 ms | 2.43 ms, 1.19 ms | schematic, ccii extracted | startup_two_tone |
| noise_2k | output noise at OUT2, 0.5 to 5 kHz, from .noise | 250 µVrms | 156.1 µVrms | tt only | schematic, ccii extracted | noise_2k, tt |
| f0_trimmed_two_tone | f0 of the 4 kHz channel in the two-tone top after trim, 27 °C, 0.45 to 0.55 V | 3880 to 4120 Hz | 3901.4 to 3909.5 Hz | from the final sign-off run | schematic, ccii extracted | trim_2k, tt |
| f0_trimmed_load_2k | f0 after trim with 0.1 and 0.9 pF on OUT2 | 1940 to 2060 Hz | 1962.7 and 2035.9 Hz | from the final sign-off run | schematic, ccii extracted | trim_2k, tt |
| cross_attenuation_4k_in_2k | 4 kHz tone at OUT2, down by | 8 dB or more | 9.84 dB | from the final sign-off run | schematic, ccii extracted | trim_2k, tt |
| cross_attenuation_2k_in_4k | 2 kHz tone at OUT, down by | 8 dB or more | 9.27 dB | from the final sign-off run | schematic, ccii extracted | trim_2k, tt |
| vcm_ripple_two_tone | 4 kHz ripple on VCM with both tones passing | 100 µV | 2.63 µV | tt only | schematic, ccii extracted | tone_2k, tt |

The first seven rows are the specification's rows at 2 kHz. The rest are the project's rows of the two-tone top. Two rows miss on the resized conveyor. The current-gain error of the 2 kHz conveyors reaches 4.36 % at fast_hot, as it did before the resizing (4.30 %), and two of the 30 mismatch samples of the follower's gain error at fast_hot exceed 2 % (2.17 % and 2.02 %). Both stay in the pending list. Of the 2 kHz channel's output noise, 13.8 % of the power comes from 1/f sources at tt. The runs are:

| Run | Command | Commit |
|---|---|---|
| trim_2k, tt | `signoff sim -j 2 signoff/nenwakefilter.toml trim_2k --corner tt --samples 0 --out build/sim_trim_2k_tt` (13 min with two processes) | ebf1209 |
| tone_2k, tt | `signoff sim -j 1 signoff/nenwakefilter.toml tone_2k --corner tt --samples 0 --out build/sim_tone_2k_tt` | ebf1209 |
| follower_2k | `signoff sim -j 1 signoff/nenwakefilter.toml follower_2k --corner tt,slow_cold,fast_hot --out build/sim_follower_2k`, 30 mismatch samples at each corner | ebf1209 |
| power_two_tone, tt | `signoff sim -j 1 signoff/nenwakefilter.toml power_two_tone --corner tt --samples 0 --out build/sim_power_two_tone_tt` | ebf1209 |
| noise_2k, tt | `signoff sim -j 1 signoff/nenwakefilter.toml noise_2k --corner tt --samples 0 --out build/sim_noise_2k_tt` | ebf1209 |
| startup_two_tone | `signoff sim -j 1 signoff/nenwakefilter.toml startup_two_tone --corner tt,slow_cold,fast_hot --samples 0 --out build/sim_startup_two_tone` | ebf1209 |

At tt both channels pick code 6. The 2 kHz channel's f0 is 2686.5 Hz at code 0 and 1385.3 Hz at code 15, and the 4 kHz channel's 5372.3 and 2768.3 Hz. With 0.9 pF on OUT2 the 2 kHz search picks code 5. The 4 kHz channel in the two-tone top gives 3903.8 Hz at 27 °C and 0.5 V, the same f0 as the datasheet run of the one-channel top at that point.

## Curves

The curves are drawn by `make datasheet` from the run `curves-20261225-sheet` of commit 83c6eda, and `doc/datasheet_runs.md` lists each curve's run folder and source.

![Response at codes 0, 6 and 15](datasheet_response.png)

The response at tt and 27 °C at code 0 (5372 Hz), at the picked code 6 (3904 Hz, −0.37 dB, Q 1.90) and at code 15 (2768 Hz), from the channel (schematic, ccii extracted).

![f0 against temperature](datasheet_f0_temperature.png)

f0 from 0 to 70 °C at each signed corner's supply, with each corner's code held: 3666 to 4367 Hz at tt (code 6), 3661 to 4366 Hz at slow_cold (code 0) and 3855 to 4569 Hz at fast_hot (code 15), from the channel (schematic, ccii extracted). These curves come from the datasheet bench, not from the row f0_over_temperature, whose figures come from the final sign-off run.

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

| Figure | tt, model | tt, channel | slow_cold, fast_hot |
|---|---|---|---|
| Code | 6 | 6 | from the final sign-off run |
| f0 | 3882.5 Hz | 3903.8 Hz | from the final sign-off run |
| Q | 1.901 | 1.897 | from the final sign-off run |
| Gain at f0 | −0.36 dB | −0.37 dB | from the final sign-off run |
| Slew ratio into 10 pF | 0.667 | 0.718 | from the final sign-off run |
| Output noise, 1 to 10 kHz | 161.9 µVrms | 159.1 µVrms | from the final sign-off run |

These come from `signoff sim signoff/nenwakefilter.toml model --corner tt --samples 0 -j 1 --out build/sim_model_tt` on the circuits of commit ebf1209. Note that the model's slew ratio lies 7 % under the transistors' at tt.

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

Only the conveyor is drawn. Its cell is 196.0 µm by 52.9 µm, and signoff reports an area of 10,361 µm². The run `signoff run -j 1 signoff/ccii.toml` with the layout script of commit ebf1209 gave SIGNOFF PASS: DRC clean (antenna and density rules not run), LVS match, the planted layout fault caught, and a follower gain error of 0.30 % at tt, 0.64 % at slow_cold and 1.37 % at fast_hot on the extracted cell. The mirror M6/M7 is drawn as two whole devices side by side, and the Z copies (M3/M4, M8/M9 and their cascodes) are interleaved in common centroid between dummies. The input pair's devices M1 and M2 stand in two separate n-wells of equal size and surroundings, every well whose bulk carries a signal is a well of its own, and `make rules` on commit 83c6eda finds every N+ area within 6.0 µm of a substrate tie (LU.b asks for 20 µm) and no wide-line spacing violation. The bias cell and the capacitor slices are not drawn yet.

## Not met or not covered

- Most figures of the resized circuit come from the final sign-off run, which had not been made when this datasheet was written. Each is marked in its table.
- The current-gain error of the 2 kHz conveyors (current_gain_2k) is 4.36 % at fast_hot, over its 4 % limit.
- The follower's gain error of the 2 kHz conveyors under mismatch (follower_gain_error_mismatch_2k) exceeds 2 % in two of 30 samples at fast_hot.
- The THD sweep at tt gives 1.17 % at 100 mVpp, over the stretch limit of 1 %. The stretch row itself comes from the final sign-off run.
- Q of the 2 kHz channel under mismatch (q_mismatch_2k) has not been run, because each of its 30 samples is a whole trim search of both channels.
- The bias cell and the capacitor slices are simulated from their schematics, with estimated wire loads. No layout of either top exists.
- The crossing corners and the model record have not been run again on the resized circuit.
