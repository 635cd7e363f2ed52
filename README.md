# nenwakefilter

nenwakefilter is a nanowatt band-pass channel for the baseband of a wake-up receiver on IHP SG13G2. It is centred at 4 kHz with a Q of 2 and unity gain at the centre, runs from 0.45 to 0.55 V at 0 to 70 °C on sg13_lv devices, and draws about 362 nW at 0.5 V. Two bulk-driven second-generation current conveyors (CCII+) with a class-AB push-pull X stage, two rhigh resistors and two trimmed cap_cmim capacitors make the filter. A 4-bit trim code on pins T0 to T3 moves f0 in steps of about 5 %, with Q held because both capacitors are built from the same trimmed slice. The two-tone top adds a 2 kHz channel on the same bias.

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

  IBIAS --> bias mirror --> IB of CCII A, IB of CCII B, two half-current sinks for a 2 kHz channel, VCM
```

The output is the inverted band-pass response, V(OUT)/V(IN) = −(s/(R1·C1)) / (s² + s/(R2·C1) + 1/(R1·R2·C1·C2)) for ideal conveyors. R1 is 599 µm of rhigh (1.94 MΩ) and R2 is 629.3 µm (1.05 R1). Each capbank slice is a 31.07 µm base capacitor and fifteen switched units of 7.85 µm. LP carries the low-pass response and swings twice the output at f0.

## Results

The figures below come from the run `signoff run -j 4 signoff/nenwakefilter.toml` of commit f68eb1d, whose circuit is that of this release, with the trim ratio table that commit 727d345 holds, on 2026-12-25, which ended in SIGNOFF PASS with 44 of 44 rows met and both faults caught (report in `build/signoff/nenwakefilter/spec/table.md`). The stretch row thd is missed and stands in `signoff/pending` under `thd_stretch`. The margin is the distance of the worst figure from its limit. "Extracted" is a conveyor extracted from its layout, alone in its bench. "Schematic, both conveyors extracted" is the whole channel with ccii and ccii_half extracted and the bias cell and the capacitor slices from their schematics, with junction areas and the estimated wire loads of `ip/channel.spice` and `ip/channel2k.spice`. signoff labels those rows "on the schematic" because the two cells are not drawn. The three signed corners are tt, slow_cold (ss, wcs passives, 0.45 V, 0 °C) and fast_hot (ff, bcs passives, 0.55 V, 70 °C).

| Row | Limit | tt | Worst, where | Margin | Source | Status |
|---|---|---|---|---|---|---|
| f0_trimmed | 3880 to 4120 Hz | 3901.2 to 3910.1 | 4105.2, fast_hot temp=27 vdd=0.55 | 14.79 Hz (0.36 %) | schematic, both conveyors extracted | met |
| f0_over_temperature | 3400 to 4600 Hz | 3664.1 to 4388.4 | 4576.9, fast_hot temp=70 vdd=0.55 | 23.15 Hz (0.50 %) | schematic, both conveyors extracted | met |
| gain_at_f0 | -1 to 1 dB | -0.095814 | 0.56003, fast_hot | 0.43997 dB | schematic, both conveyors extracted | met |
| q | 1.7 to 2.3 | 1.926 | 1.8319, slow_cold | 0.13186 | schematic, both conveyors extracted | met |
| q_mismatch | 1.7 to 2.3 | 1.8441 to 2.0195 | 1.8441, tt sample 3 | 0.14412 | schematic, both conveyors extracted | met |
| slew_ratio | at least 0.6 | 0.72148 | 0.69329, slow_cold | 0.093286 | extracted | met |
| slew_each_edge | at least 2 V/ms | 9.3543 | 8.3187, fast_hot | 6.3187 V/ms | extracted | met |
| follower_gain_error | at most 2 % | 0.3009 | 0.5632, slow_cold | 1.4368 % | extracted | met |
| follower_gain_error_mismatch | at most 2 % | 0.1077 to 0.7952 | 0.7952, tt sample 13 | 1.2048 % | extracted | met |
| output_noise | at most 250 uV | 150.56 | 150.56, tt | 99.444 uV | schematic, both conveyors extracted | met |
| power | at most 400 nW | 361.65 | 361.65, tt | 38.346 nW | schematic, both conveyors extracted | met |
| thd | at most 1 % | 1.2997 | 1.2997, tt | -0.29972 % | schematic, both conveyors extracted | missed (stretch) |
| f0_low_supply | 3800 to 4200 Hz | 3901.3 | 3901.3, tt vdd=0.4 | 101.3 Hz (2.67 %) | schematic, both conveyors extracted | met (stretch) |
| function_typical | -1 to 1 dB | -0.35275 to 0.067463 | -0.35275, tt | 0.64725 dB | schematic, both conveyors extracted | met |
| function_corners | at least 14 dB | 17.021 | 15.975, slow_cold | 1.9751 dB | schematic, both conveyors extracted | met |
| stability | at most 25 % | 16.118 | 18.281, slow_cold | 6.7189 % | extracted | met |
| startup | at most 5 ms | 0.80844 | 1.2342, slow_cold | 3.7658 ms | schematic, both conveyors extracted | met |
| model_f0 | at most 2 % | 0.3354 | 1.0687, fast_hot | 0.93127 % | schematic, both conveyors extracted | met |
| f0_trimmed_load | 3880 to 4120 Hz | 3923.4 to 4069.8 | 3884.4, slow_cold cload=9e-13 temp=27 vdd=0.5 | 4.4 Hz (0.11 %) | schematic, both conveyors extracted | met |
| follower_gain_error_mismatch_corners | at most 2 % | 0.1077 to 0.7952 | 1.1549, fast_hot sample 9 | 0.84514 % | extracted | met |
| follower_gain_error_3sigma | at most 2 % | -0.18617 to 1.0702 | 1.3776, fast_hot, 3sigma of 30 samples | 0.6224 % | extracted | met |
| rz_a | at least 40 R | 184.22 | 103.31, slow_cold | 63.309 R | extracted | met |
| rz_b | at least 150 R | 292.77 | 180.35, slow_cold | 30.345 R | extracted | met |
| current_gain | at most 4 % | 0.61583 | 2.4346, fast_hot | 1.5654 % | extracted | met |
| vcm_ripple | at most 100 uV | 1.6709 | 1.6709, tt | 98.329 uV | schematic, both conveyors extracted | met |

Note the thin margins. f0 after trim with 0.9 pF at slow_cold is 0.11 % inside its limit and with 0.1 pF at fast_hot 0.14 % at 0.5 V (0.12 and 0.11 % in the 2 kHz channel), because the 4-bit grid has no span to spare, and cross_attenuation_2k_in_4k has 0.16 dB. THD of a 100 mVpp tone is 1.30 % at tt, over the 1 % stretch limit (0.91 % before the conveyor was resized, `doc/attempts/thd.md`). Both planted circuit faults were checked on patched copies of commit 1f8594d: two pull fingers give a slew ratio of 0.575 at tt, and the narrow Z copy a current-gain error of 19.4 % at fast_hot. In the run above both were caught again.

### Second channel

The figures of the 2 kHz channel and of the two-tone top are listed in the section Two-tone top below.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 0.45 to 0.55 V |
| VSS | ground | substrate |
| IBIAS | input | 10 nA reference, sunk by a diode-connected NMOS |
| IN | input | signal through up to 20 kΩ, DC level within VCM ± 25 mV, source returned to VSS |
| OUT | output | band-pass output, high impedance, 0.1 to 0.9 pF load and no DC load |
| VCM | output | mid-supply reference for gates only, under 4 pA of DC load, load capacitance split equally between VDD and VSS |
| T0 to T3 | input | static trim code, CMOS levels, T3 is the MSB, code 0 is the highest f0 |

The two-tone top adds OUT2 and T4 to T7 (section Two-tone top).

VCM comes from a stack of two diode-connected PMOS devices that carries 0.38 nA at tt and only 12 pA at slow_cold. It cannot return the input source's current, so the source that drives IN must have its own DC level, returned to VSS. f0, Q and gain are taken from V(OUT)/V(IN) at the IN pin. A source resistance adds to R1, so f0 seen from the source is lower. The f0 and gain rows are met with 0.5 pF on OUT and the input's DC at VCM. At the ends of the load and input ranges some corners fail. f0 after trim fails +3 % at the fast corner at 0.55 V with 0.1 pF, and −3 % at the slow and typical corners at 0.45 V with 0.9 pF and the input 25 mV above VCM. f0 fails +15 % at the fast corner at 70 °C and 0.55 V with 0.1 pF and the input 25 mV below VCM, and the gain at f0 exceeds +1 dB at the fast corner at 70 °C and 0.45 V with the input 25 mV above VCM. The 2 kHz channel fails ±3 % at both load ends (the slow corner at 0.45 V with 0.9 pF, the fast corner at 0.55 V with 0.1 pF) and +15 % at the fast corner at 70 °C and 0.55 V with 0.1 pF.

A change of trim code needs 15 to 20 ms to settle, because a bank that is switched off keeps its bottom plate floating and charges it only through the switch leakage. A code that is set before power-up settles with the start-up.

## Cells

| Cell | File | Ports |
|---|---|---|
| ccii | ip/ccii.spice | VDD VSS IB Y X Z |
| ccii_half | ip/ccii_half.spice | VDD VSS IB Y X Z |
| bias | ip/bias.spice | VDD VSS IBIAS IBA0 IBB0 IBA1 IBB1 VCM |
| capbank | ip/capbank.spice | TOP VDD VSS T0 T1 T2 T3 |
| channel | ip/channel.spice | VDD VSS IN OUT VCM IBA IBB T0 T1 T2 T3 |
| nenwakefilter | ip/nenwakefilter.spice | VDD VSS IBIAS IN OUT VCM T0 T1 T2 T3 |
| channel2k | ip/channel2k.spice | VDD VSS IN OUT VCM IBA IBB T0 T1 T2 T3 |
| nenwakefilter2 | ip/nenwakefilter2.spice | VDD VSS IBIAS IN OUT OUT2 VCM T0 T1 T2 T3 T4 T5 T6 T7 |

The conveyor's input pair is non-tailed, with M1's bulk at Y and M2's bulk at X and an NMOS mirror load, so the Y − X error forms at one node (E). M3 pushes X from that node. M8 pulls with six times the current that J leaves after a replica of the push (M5, K = 1.25) is taken from it, so the pull can rise to 6 J on a falling edge while the push rises freely on a rising one, and the quiescent current is set by matching to the IB branch. The bias devices sit in a well held at VDD/2 by a PMOS divider, so the pair's current does not follow the process through their bulk. M4 and M9 copy both halves to Z. The pull devices are cascoded because the LV NMOS has an Early voltage of only a few volts. The capbank slice needs VDD for the PMOS keepers that hold an off switch's middle node high, which keeps the off banks from damping the filter.

## Two-tone top

The two-tone top `nenwakefilter2` holds one bias cell and two channels on it. The 4 kHz channel is the cell `channel`, unchanged, on IBA0, IBB0 and T0 to T3, and drives OUT. The 2 kHz channel `channel2k` drives OUT2 from its own code on T4 to T7. Its R1 and R2 are each two rhigh segments of 598.4 and 628.67 µm, 0.1 % shorter than the 4 kHz channel's resistors, so the ratio between the channels is set by matching, and it uses the same 20 and 5 capbank slices. Its conveyors are the cell `ccii_half`, which has half of ccii's W/L in every device and runs at half the current (11 nA from IBA1, 7 nA from IBB1). That keeps the node voltages, R/Rz and ω0·τ of the 4 kHz channel, so the same R2/R1 and C1/C2 centre both, and it halves the junction width at X with the current, so the forward current of those junctions lifts f0 at 70 °C about as much as in the 4 kHz channel (doc/attempts/trim_window_2k.md). The 0.1 % of resistor length centres the 2 kHz grid on the extracted ccii_half, whose loads on OUT and LP differ from ccii's. IN, VCM and IBIAS are shared. IBA1 is five fingers of the reference's unit device and IBB1 three, each plus a stacked pair of single fingers, which carries half a finger. In the one-channel top both sinks are open and draw nothing.

| Port | Direction | Description |
|---|---|---|
| OUT2 | output | 2 kHz band-pass output, high impedance, 0.1 to 0.9 pF load and no DC load |
| T4 to T7 | input | static trim code of the 2 kHz channel, T7 is the MSB, code 0 is the highest f0 |

Every other port is as in the one-channel top. Note that the two channels' R1 load IN in parallel (1.98 and 3.96 MΩ), which is negligible beside the 20 kΩ source.

The bench `trim_2k` picks the 4 kHz code with the 2 kHz channel at code 0, then the 2 kHz code with the 4 kHz code held, both at 27 °C and 0.5 V and by the window rule of the trim procedure (see Using the project). It then measures both channels with both codes held at the condition's temperature and supply. OUT carries 0.5 pF, and OUT2 takes the row's load (0.5 pF unless a row gives one). The 2 kHz figures keep the names of the trim bench (`f0_hz`, `q`, `gain_db`, `reject_db` at 0.5 and 8 kHz, `code`, `f0_untrimmed_hz`, `f0_code15_hz`). The 4 kHz figures carry `4k` in their names (`f0_4k_hz`, `q_4k`, `gain_4k_db`, `code_4k` and so on). `atten_4k_in_2k_db` is the 2 kHz channel's gain at its f0 over its gain at 4 kHz, and `atten_2k_in_4k_db` the reverse. The bench `tone_2k` trims both channels the same way and passes 100 mVpp tones at 2 and 4 kHz together into IN, with IN's DC at VCM − 25 mV and at VCM + 25 mV. It prints the gain of OUT2 at 2 kHz as `passband_db`, that of OUT at 4 kHz beside it, and the 4 kHz amplitude on VCM as `vcm_ripple_uv`. Run either one at one corner with:

```
signoff sim -j 2 signoff/nenwakefilter.toml trim_2k --corner tt --samples 0 --out build/sim_trim_2k_tt
```

![Both channels of the two-tone top](doc/datasheet_two_tone.png)

The plot shows both channels at tt, 27 °C and 0.5 V with their picked codes, drawn by `make datasheet` from the `sheet_2k` bench in the run `curves-20261225-sheet` of commit 83c6eda (schematic, ccii extracted), before CCII A and CCII B moved to 22 and 14 nA and the resistors to 599 and 629.3 µm.

The table below holds every 2 kHz row of the specification and every project row of the two-tone top, from the same runs as the Results table.

| Row | Limit | tt | Worst, where | Margin | Source | Status |
|---|---|---|---|---|---|---|
| f0_trimmed_2k | 1940 to 2060 Hz | 1950.5 to 1956.2 | 2053.4, fast_hot temp=27 vdd=0.55 | 6.62 Hz (0.32 %) | schematic, both conveyors extracted | met |
| f0_over_temperature_2k | 1700 to 2300 Hz | 1833.3 to 2197.9 | 2292.6, fast_hot temp=70 vdd=0.55 | 7.36 Hz (0.32 %) | schematic, both conveyors extracted | met |
| gain_at_f0_2k | -1 to 1 dB | 0.055132 | 0.59683, fast_hot | 0.40317 dB | schematic, both conveyors extracted | met |
| q_2k | 1.7 to 2.3 | 1.9648 | 1.8789, slow_cold | 0.17888 | schematic, both conveyors extracted | met |
| q_mismatch_2k | 1.7 to 2.3 | 1.845 to 2.0303 | 1.845, tt sample 17 | 0.14501 | schematic, both conveyors extracted | met |
| function_typical_2k | -1 to 1 dB | -0.12698 to 0.17674 | 0.17674, tt | 0.82326 dB | schematic, both conveyors extracted | met |
| function_corners_2k | at least 14 dB | 17.193 | 16.181, slow_cold | 2.1812 dB | schematic, both conveyors extracted | met |
| follower_gain_error_2k | at most 2 % | 0.2387 | 0.836, slow_cold | 1.164 % | extracted | met |
| follower_gain_error_mismatch_2k | at most 2 % | 0.0338 to 1.0266 | 1.5322, slow_cold sample 12 | 0.4678 % | extracted | met |
| rz_a_2k | at least 40 R | 171.88 | 111.49, slow_cold | 71.492 R | extracted | met |
| rz_b_2k | at least 150 R | 243.66 | 163.41, slow_cold | 13.41 R | extracted | met |
| current_gain_2k | at most 4 % | 0.68196 | 2.7591, fast_hot | 1.2409 % | extracted | met |
| power_two_tone | at most 550 nW | 537.42 | 537.42, tt | 12.582 nW | schematic, both conveyors extracted | met |
| startup_two_tone | at most 5 ms | 1.751 | 2.4713, slow_cold | 2.5287 ms | schematic, both conveyors extracted | met |
| noise_2k | at most 250 uV | 154.63 | 154.63, tt | 95.375 uV | schematic, both conveyors extracted | met |
| f0_trimmed_two_tone | 3880 to 4120 Hz | 3901.2 to 3910.1 | 4105.2, fast_hot temp=27 vdd=0.55 | 14.78 Hz (0.36 %) | schematic, both conveyors extracted | met |
| f0_trimmed_load_2k | 1940 to 2060 Hz | 1962.6 to 2035.7 | 2057.7, fast_hot cload=1e-13 temp=27 vdd=0.5 | 2.32 Hz (0.11 %) | schematic, both conveyors extracted | met |
| cross_attenuation_4k_in_2k | at least 8 dB | 10.165 | 8.5342, fast_hot | 0.5342 dB | schematic, both conveyors extracted | met |
| cross_attenuation_2k_in_4k | at least 8 dB | 9.3902 | 8.1645, slow_cold | 0.16448 dB | schematic, both conveyors extracted | met |
| model_f0_2k | at most 2 % | 0.25945 | 0.96996, fast_hot | 1.03 % | schematic, both conveyors extracted | met |
| vcm_ripple_two_tone | at most 100 uV | 1.7833 | 1.7833, tt | 98.217 uV | schematic, both conveyors extracted | met |

The 2 kHz channel's f0 at fast_hot, 70 °C and 0.55 V is 2292.6 Hz against its 2300 Hz limit (2299.8 Hz on ccii at half the current, before ccii_half). Its conveyors' share of f0's rise is now near the 4 kHz conveyors' (`doc/attempts/trim_window.md`), and current_gain_2k is met with 2.76 % at fast_hot. Each channel attenuates the other's tone by at least 8.16 dB.

At tt both channels pick code 6, at slow_cold code 0 and at fast_hot code 15.

| Figure | One-channel top | Two-tone top | Source |
|---|---|---|---|
| Total power at 0.5 V, 27 °C, tt | 361.7 nW, limit 400 nW | 537.4 nW, budget 550 nW | schematic, both conveyors extracted |
| MIM area of the slices | 47,242 µm² (25 slices) | 94,484 µm² (50 slices) | counted from the netlists |
| MIM area of the VCM decoupling | 6,659 µm² | 6,659 µm² | counted from the netlists |
| MIM area in all | 53,901 µm² | 101,143 µm² | counted from the netlists |

At tt the two-tone top draws 1074.8 nA: 10 nA of reference, 434.1 nA and 276.6 nA in CCII A and CCII B of the 4 kHz channel, 213.0 nA and 135.6 nA in those of the 2 kHz channel, and 5.5 nA in the rest (run above). Of the 2 kHz channel's output noise, 20.0 % of the power comes from 1/f sources at tt (run above). The MIM area is the plate area (W × L) of every cap_cmim device, counted from `ip/*.spice` by `python -m nenwakefilter.mimarea nenwakefilter nenwakefilter2`, which `make datasheet` also writes into `doc/datasheet_runs.md`.

current_gain_2k was the one row that stayed unmet on ccii at half the current (4.20 % at fast_hot, DR-30). On ccii_half it is met (DR-35).

## Using the project

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), Python 3.11 with `venv`, GNU make, and the `signoff` command. `signoff` is the project's sign-off. Its last line is its verdict, and only SIGNOFF PASS is signed off.

Run the trim procedure with:

```
make trim
```

It draws and extracts the conveyor, then searches both trim codes of the two-tone top at 27 °C and 0.5 V with 0.5 pF on OUT and on OUT2 at each of the five process corners, as the trim_2k bench does (see Two-tone top). The ss and ff transistors are simulated with the slow (wcs) and fast (bcs) resistor, capacitor and HBT models, as in the signed corners, and sf and fs with the typical ones. The corner headers are built from the PDK under `$PDK_ROOT`. Every corner runs in its own process, five at a time (`make trim JOBS=2` runs two), and prints its progress, including f0 at every code of both channels, with its name in front. When all have finished, one table is printed with a row for each channel at each corner. The untrimmed f0 is the one at code 0.

The code must keep two rows with one setting: f0 within ±3 % at 27 °C and every supply, and within ±15 % at 0 and 70 °C at both supply ends. For each code the procedure carries its f0 at 27 °C and 0.5 V to those seven points with that code's own ratios, which come from code sweeps of the two-tone top with typical passives at the same transistor corner (`nenwakefilter/trim_ratios.toml`, written by `make trim-yield`), never from a measurement of the part at another temperature. It picks the code whose predicted f0 keeps the largest margin to every bound, and prints the window of f0 at 27 °C and 0.5 V that the picked code may take, with its margin and the bound that sets it. Where no code fits, it picks the code that misses least and prints the row it misses and by how much. The window is about 5.4 % wide at tt (3883 to 4091 Hz in the 4 kHz channel), narrower than the grid's first steps, so some dies have no code (see Trim yield). Each run is kept in `build/trim/CORNER/` with its header, deck, ngspice log and sweeps. If the PDK or ngspice is missing, or a simulation fails or writes output that cannot be read, the command prints a one-line error for each failed corner and exits non-zero without printing a table.

The table below was printed by `make trim` on commit 166fca7 on 2026-12-25, with both conveyors extracted from their layouts and the bias and capbank cells from their schematics. The five corners took 121 s on this 8-core machine while other simulations ran beside them.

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

The untrimmed f0 and the code of the 4 kHz channel come from its search with the 2 kHz channel at code 0, and the trimmed figures of both channels from sweeps with both codes held.

The table covers the search point alone. The signed trim and trim_2k benches also measure the picked codes over supply and temperature, and `make bench BENCH=trim_2k CORNER=slow_cold` runs one of them through `signoff sim` at one signed corner.

### Trim yield

Record the trim yield over the kit's passive spread with:

```
make trim-yield
```

It sweeps every code of both channels of the two-tone top at the seven points of the two f0 rows, for the typical die and for the edges of the span (rhigh sheet resistance 0.75 and 1.25, MIM area capacitance 0.9 and 1.1 times typical, swept apart), at tt, ss and ff transistors, and the typical die at sf and fs. From the typical dies it writes the ratio table that the code rule reads (`nenwakefilter/trim_ratios.toml`). It interpolates f0 over the span, takes every die through the code rule, and writes `doc/trim_yield.md` with the share of dies and of the span that keep both rows, the worst die and every band that no code can trim. Last, it runs the trim bench's search and measurement on seven dies at tt and requires the same code and verdict as the interpolation. Its sweeps are stored under `build/trim_yield/sweeps/` and reused by a later run in the same folder, so delete that folder after any change to the circuit. A whole run took about 40 min with seven simulations at a time.

At tt the procedure keeps both rows on 99.4 % of the 4 kHz dies and 98.8 % of the 2 kHz dies under the kit's statistical spread (`doc/trim_yield.md`, extracted conveyors). The lost dies lie in narrow bands of the RC product at the tops of the first four grid steps, which are wider than the window of about 5.4 % that the two rows leave.

Run the tests of the measurement package:

```
make test
```

Both commands create the Python environment in `build/venv` on first use. `make model` compiles the Verilog-A model (see Model). `make bench BENCH=slew CORNER=fast_hot` runs one bench at one corner, `make signoff` runs the whole sign-off, and `make pending` prints the open items. `make crossings` runs the trim, follower, slew and stability benches at thirteen corners that the specification does not sign, such as ss at 0.45 V and 0 °C with typical passives or ff with wcs passives, and writes every figure, its limit and the misses to `doc/crossings.md`. It gates nothing, is not part of CI, and took 383 s for a full run with three simulations at a time. `make datasheet` draws the datasheet's curves into `doc/` from a named run under `build/datasheet/` (`make datasheet RUN=NAME` names it) and writes the run, its commit and the source of every curve to `doc/datasheet_runs.md`. It took 141 s with two simulations at a time. `make model-record` runs the Verilog-A model at every code and at 0, 27 and 70 °C at each signed corner, with its parameters taken from block simulations at each temperature and code, and writes `doc/model_response.md`. Its figures come from the model alone. It took 3 min 44 s with the three corners side by side. `make thd-sweep` measures the THD of 20 to 200 mVpp tones at tt and writes `doc/thd_sweep.md`, which `make datasheet` plots. It took 185 s with two ngspice processes. Neither target is part of CI. `.ci/run` installs what it needs, runs the tests, draws the conveyor and runs `make rules` on it, then runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. A whole CI run took 1536 s on this 8-core machine (clean clone of commit dc135a9 with the shared lock beside it, empty HOME, 2026-12-25), of which the tests took 54 s and the channel configuration's spec 1416 s. Every configuration gave SIGNOFF PASS (ccii, ccii_half and the channel, whose 44 rows were met with the same worst figures as the Results table and whose two faults were caught), and the lock was compared and passed. The earlier run on commit 9a085da took 910 s, before the 2 kHz conveyors became a drawn cell of their own; the added time was not broken down by bench.

### Bench run times

The CPU time of one run of each bench was measured on commit a0d1b6c on 2026-12-25 with `/usr/bin/time` around `signoff sim -j 1 CONFIG BENCH --corner tt --samples 0`, as user plus system time of the whole command, so it includes signoff's own work and the Python of the command benches besides ngspice. Where the rows give a bench several conditions at tt, the command ran all of them and the table gives the mean (11 runs of trim, 10 of trim_2k). xstage was run with `--schematic`, because its device probes find nothing in the extracted cell, and the model bench's time is that of the after run of Measurement package. The runs of a CI run are counted from the rows of each configuration: every corner that a row names (all three unless it says otherwise), every combination of its `at` conditions, and 30 samples for a row with samples, with a run counted once where several rows read the same corner, condition and sample, and with three more runs for each fault, which reruns its row at every corner. The corner's own condition is a run of its own, apart from an `at` condition with the same temperature and supply, as `signoff sim` runs it. The CI column is the product of the two, and only the first column is measured.

| Configuration | Bench | CPU time of one run at tt, measured | Runs in a CI run, counted | CPU time in a CI run, computed |
|---|---|---|---|---|
| nenwakefilter | follower | 3.2 s | 93, and 3 for a fault | 310 s |
| nenwakefilter | follower_2k | 3.3 s | 93 | 303 s |
| nenwakefilter | stability | 10.4 s | 3 | 31 s |
| nenwakefilter | slew | 7.9 s | 3, and 3 for a fault | 48 s |
| nenwakefilter | xstage | 5.0 s | 0 | 0 s |
| nenwakefilter | noise | 5.8 s | 1 | 6 s |
| nenwakefilter | noise_2k | 38.2 s | 1 | 38 s |
| nenwakefilter | power | 4.9 s | 1 | 5 s |
| nenwakefilter | power_two_tone | 15.5 s | 1 | 15 s |
| nenwakefilter | trim | 17.5 s (mean of 11) | 61 | 1069 s |
| nenwakefilter | model_record | 168.0 s | 0 | 0 s |
| nenwakefilter | tone | 53.9 s | 1 | 54 s |
| nenwakefilter | model | 29.9 s | 3 | 90 s |
| nenwakefilter | model_2k | not measured (added after this table) | 3 | not computed |
| nenwakefilter | trim_2k | 53.3 s (mean of 10) | 60 | 3196 s |
| nenwakefilter | tone_2k | 114.7 s | 1 | 115 s |
| nenwakefilter | thd | 32.7 s | 1 | 33 s |
| nenwakefilter | startup | 7.9 s | 3 | 24 s |
| nenwakefilter | startup_two_tone | 16.9 s | 3 | 51 s |
| nenwakefilter | capbank_off | 1.3 s | 0 | 0 s |
| ccii | follower | 3.2 s | 3 | 10 s |
| | every bench | | | 5397 s (90 min) |

The trim and tone benches save only V(IN), V(VCM) and the outputs. The largest ngspice process of a trim_2k run at tt (three conditions, `/usr/bin/time -v signoff sim -j 1 signoff/nenwakefilter.toml trim_2k --corner tt --samples 0 --at temp=70 --at vdd=0.55`, commit af3529f) held 0.11 GB at its peak, against 2.04 GB when every vector was kept (same figures). A tone_2k run at tt (`/usr/bin/time -v signoff sim -j 1 signoff/nenwakefilter.toml tone_2k --corner tt --samples 0`, commit 030a2e8) held 0.11 GB as well, so eight benches at once stay near 1 GB in all.

The 90 min of CPU time spread over 8 cores come to about 11 min, before the tests, the drawing and the layout checks. The trim_2k figure is on the high side, because its 30 samples run at the search point, which costs less than the mean of its tt conditions. With the earlier search (49.5 s a trim run and 144 s a trim_2k run, from the runs of Measurement package), trim and trim_2k alone came to about 11 700 s of CPU time in a CI run, against 4265 s now. xstage, model_record and capbank_off are read by no row and are not run in CI.

## Measurement package

The `nenwakefilter` package drives ngspice and holds the measurements that the benches print.

| Module | Does |
|---|---|
| spice | runs ngspice in pipe mode, one process per search so that a mismatch sample holds across runs |
| measure | f0 as the interpolated peak of \|H\|, gain at f0, Q from the −3 dB points, rejection at two frequencies (1 and 16 kHz unless given), attenuation at another channel's tone |
| trim | searches the code of one channel at 27 °C and 0.5 V, then measures at the corner's own temperature and supply |
| trim_2k | searches the 4 kHz code and then the 2 kHz code of the two-tone top, and measures both channels with both codes held |
| tone_2k | runs 2 and 4 kHz tones together through the trimmed two-tone top and measures each channel's passband gain and the 4 kHz ripple on VCM |
| modelrecord | runs the model at every code and temperature and writes its record |
| procedure | builds each process corner's header from the PDK and runs trim_2k at the five corners side by side |
| tone | runs the 4 kHz tone with IN's DC at VCM ± 25 mV and measures the passband gain and the ripple on VCM |
| slew, settle, thd | post-process the slew, start-up and THD transients (settle reads `startup.dat` or the record it is given) |
| power | runs a top for 4 ms and splits its supply current into the reference, each conveyor and the rest |
| noiseshare | reads the integrated noise of each source from `.noise` and gives the share of 1/f sources |
| crossings | runs the crossing corners through `signoff sim` and judges their figures against the specification's rows |
| model | extracts the model's parameters from block simulations and compares the model with the transistors |
| model_2k | runs the model comparison on the 2 kHz channel of the two-tone top, with its blocks at their own bias |

A failed or garbled simulation ends the command with a non-zero exit and an error, never a number.

A search sets the DC of IN to V(VCM) once, with three operating points, and checks it once before its 16 AC sweeps, because the trim code only switches capacitor banks and leaves the DC of IN alone. The 2 kHz search of the two-tone top keeps the alignment of the 4 kHz search, which runs at the same point just before it, and at the search point trim_2k takes the 2 kHz channel's figures from that search and sweeps only the 4 kHz channel again. A measurement at another temperature or supply aligns IN again there. The sweeps of the searches and of the measurements span only the band that their figures read, 0.998 to 16.2 kHz for OUT and 0.499 to 8.09 kHz for OUT2, on the same 200 points a decade as the full sweeps, so every figure is the one the full sweep gives. The datasheet and the model bench keep the full sweeps (500 Hz to 40 kHz) for their curves.

The faster search was checked against the search of commit ebf1209, which aligned IN at every code and swept 500 Hz to 40 kHz, by running `signoff sim -j 2 signoff/nenwakefilter.toml trim --corner tt,slow_cold,fast_hot --samples 0` on both commits (ebf1209 and ebe40e8), the same for trim_2k at tt and fast_hot, and the model bench at tt with `-j 1`, all from the schematics of bias and capbank and the extracted conveyor. Over the 16 codes of every search, f0 moved by at most 0.0005 %, Q by 0.00003, the gain at f0 by 0.00003 dB and the rejection by 0.00015 dB. Every picked code stayed the same, and the printed figures of the trimmed channels moved by at most 0.0005 % in f0, 0.00003 in Q, 0.00006 dB in gain and 0.0001 dB in rejection and attenuation. The model bench's f0_error_pct went from 0.545982 % to 0.545964 %. The CPU time is the user and system time of the whole `signoff sim` command, taken with `/usr/bin/time`.

| Bench and runs | CPU time before | CPU time after | Wall time before | Wall time after |
|---|---|---|---|---|
| trim, 33 conditions at three corners | 1632 s | 499 s | 832 s | 256 s |
| trim_2k, 20 conditions at tt and fast_hot | 2881 s | 883 s | 1443 s | 449 s |
| model, tt | 56.7 s | 29.9 s | 56.0 s | 29.3 s |

## Model

`model/nenwakefilter.va` describes the channel by its equations, for records too long for the transistors. The module `nenwakefilter` holds the two integrators of the signal path with R1, R2, C1 and C2 connected as in `ip/channel.spice`, and each conveyor as a follower, an X stage and a Z copy. The follower sets the X target at VCM + α·(V(Y) − VCM). The X stage drives its port from that target through Rx, and its current is limited by a tanh to separate push and pull currents, so an edge into a capacitor slews at the push or the pull current over the capacitance. Z delivers β times the X stage current after a first-order lag τ, in parallel with Rz and Cz. The X capacitance Cx is charged by the X stage, so its current is copied to Z. The model carries the thermal noise of R1 and R2, a white and a 1/f voltage noise at each follower, and a white and a 1/f current noise at each Z. It uses `ddt` and `tanh` and no event operator. The module `nenwakefilter_ccii` is one conveyor alone with the same equations, for the slew testbench.

| Port | Description |
|---|---|
| VDD, VSS | supply, which sets VCM at its middle |
| IN | input, through R1 into X of CCII A |
| OUT | band-pass output, Z of CCII A |
| VCM | mid-supply output, a stiff source |

The trim code is not a port. The model takes C1 and C2 at the picked code as parameters, with every other parameter.

| Parameter | Meaning | Block simulation |
|---|---|---|
| r1, r2, cr1, cr2 | filter resistors and the capacitance at each of their ends | each rhigh alone, driven at one end and held at the other, AC |
| c1, g1, c2, g2 | capacitance and conductance on OUT and LP at 4 kHz | the 16 and 4 capbank slices at the picked code with the wire loads of `ip/channel.spice`, AC |
| cin, cxa, cxb | wire loads on IN, XA and XB | as c1 |
| beta, alpha, rx | current gain, follower gain and X resistance at 100 Hz | conveyor with X into its filter resistor and Z held at VCM, AC from Y and into X |
| tau | lag of the Z copy at 4 kHz | CCII A from Y to Z, CCII B from the X current to Z through R2 |
| cx, cy, cz, rz | port capacitances and Z output resistance | as beta, and AC into Z |
| ipush, ipull | X stage current limits | largest load current on each edge of the slew testbench, over 10 pF, plus the share of Cx |
| sv, kv, si, ki | white and 1/f densities of the follower and Z noise | .noise of the conveyor at X and at Z, fitted from 1 to 10 kHz |

Each conveyor is biased by the bias cell from the 10 nA reference, at the corner's own temperature and supply. The lag of CCII A is taken from Y to Z because its Y carries the signal, and that of CCII B from the X current to Z because its Y sits at VCM. The model's own follower has no lag, so a step on Y reaches the X stage at once and the edges slew at the current limits, as the transistors do.

Compile the model with:

```
make model
```

This runs `openvaf model/nenwakefilter.va -o build/model/nenwakefilter.osdi`. Load the compiled model in ngspice with `pre_osdi` in a `.control` block, because it must be read before the netlist, and instance it as a device whose name begins with N:

```
.model channel nenwakefilter r1=1.9427e6 r2=2.0410e6 c1=40.53p c2=10.16p beta_a=1.0058 tau_a=2.27u
VVDD vdd 0 dc 0.5
VSRC src 0 dc 0.25 ac 1
RSRC src in 20k
NDUT vdd 0 in out vcm channel
.control
pre_osdi build/model/nenwakefilter.osdi
.endc
```

Parameters that are not given keep their defaults, which are rough values and no corner of the design.

The `model` bench (`make bench BENCH=model CORNER=tt`) picks the trim code on the transistors at 27 °C and 0.5 V as the trim bench does, measures the transistors at the corner's own temperature and supply, runs the block simulations there with that code, compiles the model into its run folder, and runs the model in the same testbench. It prints `f0_error_pct`, which the row model_f0 holds to 2 %, and the model's and the transistors' figures side by side, followed by every extracted parameter. The transistors are the extracted conveyor with the bias cell and the capbank slices from the schematic. The figures below come from the model bench in the run `signoff run -j 7 signoff/nenwakefilter.toml` of commit d6b5a44, with the conveyor extracted and the bias and capbank cells from their schematics.

| Figure | tt, model | tt, transistors | slow_cold, model | slow_cold, transistors | fast_hot, model | fast_hot, transistors |
|---|---|---|---|---|---|---|
| Trim code | 6 | 6 | 0 | 0 | 15 | 15 |
| f0 | 3891.0 Hz | 3904.1 Hz | 3657.4 Hz | 3664.2 Hz | 4527.9 Hz | 4576.9 Hz |
| f0 error (model_f0, limit 2 %) | 0.34 % | | 0.19 % | | 1.07 % | |
| Q | 1.931 | 1.926 | 1.824 | 1.832 | 2.153 | 2.094 |
| Gain at f0 | −0.08 dB | −0.10 dB | −0.53 dB | −0.51 dB | +0.91 dB | +0.56 dB |
| Slew ratio into 10 pF | 0.723 | 0.722 | 0.698 | 0.701 | 0.735 | 0.729 |
| Output noise, 1 to 10 kHz | 152.6 µVrms | 150.6 µVrms | 156.5 µVrms | 153.7 µVrms | 159.6 µVrms | 159.2 µVrms |

Note that the figures at slow_cold and fast_hot are taken at 0 °C and 0.45 V and at 70 °C and 0.55 V, with the code picked at 27 °C and 0.5 V. The largest gap is at fast_hot, where the model's Q is 2.8 % high and its gain 0.35 dB high. The X impedance of CCII B at 4 kHz is then 38 + j50 kΩ, of which the model keeps only the resistance at 100 Hz (33 kΩ) and the phase that it gives the Z current, so the current that R2 draws from OUT is not modelled exactly.

### Model of the 2 kHz channel

The `model_2k` bench compares the same Verilog-A module with the 2 kHz channel of the two-tone top. It picks both codes on the transistors as the trim_2k bench does, measures OUT2 with both codes held at the corner's own temperature and supply, and takes every parameter from block simulations of the 2 kHz channel's own parts. These are the conveyors at 11 and 7 nA from IBA1 and IBB1 of the bias cell, R1 and R2 as their two rhigh segments with the wire load between them, the twenty and five capbank slices at the 2 kHz code, and the wire loads of `ip/channel2k.spice`. The block sweeps end at 2 kHz instead of 4 kHz, and the noise is fitted and integrated from 0.5 to 5 kHz, the band of the noise_2k row. Each slew order takes a bias cell of its own, because both orders draw from IBA1 and IBB1. The bench prints the figures of the `model` bench, with `code_4k` after `code`, and the row model_f0_2k holds its `f0_error_pct` to 2 % at every corner. Run it with:

```
signoff sim -j 2 signoff/nenwakefilter.toml model_2k --corner tt,slow_cold,fast_hot --samples 0 --out build/sim_model_2k
```

The figures below come from `signoff sim -j 3 signoff/nenwakefilter.toml model_2k --corner tt,slow_cold,fast_hot --samples 0 --out build/fin_model2k` on the tree of commit 2007a41 on 2026-12-25, with the conveyor extracted from its layout and the bias and capbank cells from their schematics. Both codes are 6 at tt, 0 at slow_cold and 15 at fast_hot.

| Figure | tt, model | tt, transistors | slow_cold, model | slow_cold, transistors | fast_hot, model | fast_hot, transistors |
|---|---|---|---|---|---|---|
| f0 | 1947.8 Hz | 1953.8 Hz | 1828.5 Hz | 1832.2 Hz | 2273.4 Hz | 2299.8 Hz |
| f0 error (model_f0_2k, limit 2 %) | 0.31 % | | 0.20 % | | 1.15 % | |
| Q | 1.923 | 1.917 | 1.816 | 1.828 | 2.176 | 2.083 |
| Gain at f0 | −0.13 dB | −0.16 dB | −0.58 dB | −0.54 dB | +1.06 dB | +0.41 dB |
| Slew ratio into 10 pF | 0.760 | 0.744 | 0.770 | 0.757 | 0.800 | 0.769 |
| Output noise, 0.5 to 5 kHz | 149.3 µVrms | 147.9 µVrms | 154.0 µVrms | 151.7 µVrms | 161.0 µVrms | 158.2 µVrms |

As in the 4 kHz channel, the largest gap is at fast_hot, where the model's Q is 4.1 % high and its gain 0.58 dB high. The X impedance of the 2 kHz CCII B there is 114 kΩ at 100 Hz and 133 + j147 kΩ at 2 kHz, against 2.72 MΩ of R2, and the model keeps only the resistance at 100 Hz and the phase that it gives the Z current. At tt the same impedance is 25 kΩ at 100 Hz and 33 + j74 kΩ at 2 kHz.

The current gain of both conveyors is held by the project row current_gain (follower bench, limit 4 %), which gives 0.62 % at tt and 2.43 % at fast_hot over ±50 mV on Y. The planted fault `tests/faults/z_copy_ratio.patch` gives M4 one finger's width as its total width, in the schematic and in the layout, so LVS still matches. On a patched copy of commit 1f8594d the row gave 19.4 % at fast_hot, and the model bench at tt read a current gain β of 0.906 instead of 1.006 and gave a model Q of 1.708 instead of 1.931 and a model gain of −1.13 dB instead of −0.08 dB, with code 3 instead of 6.

## Layout of the conveyor

`layout/ccii.py` draws ccii from the kit's PCells (SG13_dev `pmos`, `nmos`, `ntap1`, `ptap1` and `via_stack`) and writes `build/gds/ccii.gds`, which is built and never committed. Like the rule script, it runs under `PYTHON_EXE`. Draw the cell, draw and check it, or draw it and render its picture with:

```
make gds
make rules
make layout-png
```

![Layout of ccii](doc/ccii_layout.png)

The cell is 196.0 µm wide and 52.9 µm high (10,376 µm²). The script holds a device table, with the size and nets of every device and of the pair's dummies, and a row table that places them. Each row faces its routing channel. Gates and drains are strapped on Metal2 along the row's front, sources run to a rail at its back, and Metal3 stubs drop from the straps to Metal2 tracks in the channel. Metal4 links carry C, S, X, R and Z between the two channels. VDD rises on a Metal1 bar at the right and VSS on one at the left, and ptap1 rails tie the substrate under every NMOS row.

| Row | Faces | Groups, left to right (d is a dummy) |
|---|---|---|
| bias and pair | down, into channel A | well Y (DY1 M1 DY2), well X (DX1 M2 DX2), well VB (MVL MB1 MJ MC), well VDD (MVU), well X (d M3 M4 M4 M3 d M5) |
| mirror | up, into channel A | substrate (d M6 M7 d) |
| pull | down, into channel B | substrate (d M8 M9 M8 M9 M8 M9 d M10 M11 M12) |
| pull and cascode | up, into channel B | substrate (d M9 M8 M9 M8 M9 M8 d d M8C M9C M9C M8C d MCD) |

Each n-well holds only devices whose bulk is its net, and an ntap1 strip along its front ties it to that net. M1 and M2 stand in two equal wells side by side with the same orientation, each between two dummies. A dummy in a signal well ties its source, drain and gate to the well's net, and an NMOS dummy ties them to VSS.

The Z copies (M3/M4, M8/M9 and their cascodes M8C/M9C) are interleaved in common centroid, because β is the ratio of each pair and a gradient across two devices drawn side by side moves it with no mismatch draw to show it. The row table names each pair with a pattern such as `("ABBA", "M6", "M7")`. The script cuts every device of a pattern into as many equal pieces as its letter appears over all the patterns that name it, each piece a PCell of its own with the same orientation, and puts a dummy at each end. A dummy is as wide as the finger beside it and as long, up to 4 µm. The pieces take their width and finger count from the device table, so a new W, L or finger count there is drawn without other edits. The script stops if a device's fingers or width do not share out evenly on the 10 nm grid. The schematic is unchanged, because LVS merges the parallel pieces of a device.

| Pair | Order | Piece W/L (µm) | Dummy W/L (µm) | Centre of the second against the first |
|---|---|---|---|---|
| M3/M4 | ABBA | 12.9/9.9 | 12.9/4 | 0 |
| M6/M7 | AB | 3.2/51.2 | 3.2/4 | 52.58 µm in x |
| M8/M9 | ABABAB over BABABA | 0.5/4 | 0.5/4 | 0 |
| M8C/M9C | ABBA | 5/8 | 5/4 | 0 |

The mirror M6/M7 is drawn as two whole devices side by side, because narrow pieces of it raised the current-gain error at fast_hot. M8 and M9 are laid in the two pull rows, three pieces of each in a row, with the order reversed in the lower one, so each piece of a row stands straight above one of the other device and both centres coincide. Because the lower pull row faces the same channel with the other device above each piece, it takes its drain pins at the left of each piece to keep its P8 and P9 stubs clear of the upper row's. `make gds` prints the row table and the centre offset of every pair as it draws.

The script refuses a row table that leaves a device out, places one twice or puts one in a well of another bulk, and it stops if two nets of its wiring come closer than their metal's spacing.

`signoff extract signoff/ccii.toml ccii` writes the netlist that every bench simulates to `build/extracted/ccii.spice`. Its devices are renumbered (X0, X1 and so on), each piece of a pair in the row table and each finger of M8 and M9 is a device of its own, and the dummies stay in it with all their terminals on one net. The ports keep their names, and the inner nets are named by their labels in lower case (e, d, s, r, c, p8, p9 and vb), so a deck probes them as `v(xa.e)`. A device probe such as `@n.xa.xm3.nsg13_lv_pmos[ids]` finds nothing in the extracted cell, so the xstage bench runs with `signoff sim signoff/nenwakefilter.toml xstage --schematic`.

Magic counts the gate area of each PMOS as poly over its well, at about 90 aF/µm², on top of the gate capacitance that the model already holds. M3, M4 and M5 thus add about 25 fF between E and X to the extracted wiring. In the extraction of commit ff2d676, E carries about 70 fF in all, 41 fF of it to X and 11 fF to D, whose track runs beside E's along the 140 µm mirror row.

`signoff/ccii.toml` signs the cell off on its own: DRC in the kit's KLayout deck, LVS, extraction, the follower row on the extracted cell at every corner, and one planted layout fault. The fault, `tests/faults/merged_pair_well.patch`, abuts the two pair wells so that M1 and M2 share one n-well, and LVS finds Y and X shorted. A run of `signoff run -j 2 signoff/ccii.toml` on commit 2007a41 (2026-12-25) gave SIGNOFF PASS, with a cell area of 10,361 µm² and the figures below from the extracted cell, and `make rules` found no violation.

| Check | Result |
|---|---|
| DRC (density and antenna rules not run) | clean |
| LVS | match |
| Follower gain error, limit 2 % | 0.30 % at tt, 0.56 % at slow_cold, 0.49 % at fast_hot |
| Layout fault | caught by LVS |

The conveyor's rows in the channel configuration (current gain, Rz, slew, stability and the gain error under mismatch) are in the Results table. The two circuit faults were checked on patched copies of commit 1f8594d, each drawn with `make gds` at the same time as the other: two pull fingers give a slew ratio of 0.575 at tt and the narrow Z copy a current-gain error of 19.4 % at fast_hot.

### Conveyor of the 2 kHz channel

`layout/ccii_half.py` holds the device and row tables of ccii_half and draws it with the machinery of `layout/ccii.py`, into `build/gds/ccii_half.gds`. `make gds` draws both conveyors, and `make rules`, `make extract` and `make layout-png` take both. The rows, wells and channels are those of ccii. M12 is drawn as its two stacked fingers, M12A and M12B, in the upper pull row, and their middle net N12 has a track of its own in channel B.

![Layout of ccii_half](doc/ccii_half_layout.png)

The cell is 229.7 µm wide and 43.4 µm high (9,952 µm²). It is wider than ccii, because the pair, bias and push devices are longer at half the W/L.

| Pair | Order | Piece W/L (µm) | Dummy W/L (µm) | Centre of the second against the first |
|---|---|---|---|---|
| M3/M4 | ABBA | 7.1/12.9 | 7.1/4 | 0 |
| M6/M7 | AB | 1.6/51.2 | 1.6/4 | 52.58 µm in x |
| M8/M9 | ABA over BAB | 0.5/4 | 0.5/4 | 4.29 µm in y |
| M8C/M9C | ABBA | 2.5/8 | 2.5/4 | 0 |

Three fingers of M8 and three of M9 cannot share a centre in two rows. The upper pull row holds two fingers of M8 and one of M9, the lower row the reverse, so the centres coincide in x and lie a third of the row distance apart in y. Note that the cascodes cut into 2.5 µm pieces carry a narrow-width shift that lowers rz_b_2k at slow_cold from 184 R to 163 R against whole 5 µm devices.

`signoff/ccii_half.toml` signs the cell off on its own (DRC, LVS, extraction and the gain-error row of follower_2k on the extracted cell). No locked limits file exists for ccii_half, so that configuration states its own corners, which are those of ccii.

## Layout rules

`layout/rules.py` measures the kit's latch-up rule LU.b and its wide-line spacing rules on a GDS. It needs a Python with the `klayout` module, which the project environment does not have, so it runs under `PYTHON_EXE` (default `/opt/eda/bin/python3`). Draw the conveyor and check it with:

```
make rules
```

To check another file, give the GDS and, if it has more than one top cell, the cell:

```
/opt/eda/bin/python3 layout/rules.py FILE.gds [CELL]
```

| Rule | Layer | Space | Beside a line wider than | Over a parallel run above |
|---|---|---|---|---|
| M1.e | Metal1 | 0.22 µm | 0.3 µm | 1 µm |
| M1.f | Metal1 | 0.6 µm | 10 µm | 10 µm |
| M2.e to M5.e | Metal2 to Metal5 | 0.24 µm | 0.39 µm | 1 µm |
| M2.f to M5.f | Metal2 to Metal5 | 0.6 µm | 10 µm | 10 µm |
| TM2.bR | TopMetal2 (width taken outside IND) | 5 µm | 5 µm | 50 µm |

LU.b requires every point of an N+ area in the substrate to lie within 20 µm of a substrate tie. N+ is Activ not under pSD or nSD.block, a tie is Activ under pSD, and both must lie outside NWell and PWell.block. The ties are grown by a 64-sided polygon inscribed in a 20 µm circle, so the reach is never longer than 20 µm and at most 0.12 % shorter, and any part of N+ left outside is a violation. This is stricter than the kit's rule deck, which only asks that each N+ area touch its grown ties. The spacing is measured with shielding off, so two wide lines facing each other are reported too. The kit's deck, which measures with shielding, reports nothing for two 0.4 µm Metal2 lines 0.22 µm apart.

Each violation is printed with its location, followed by a summary row for each rule (clean, violated, or absent when the layer is not drawn).

| Exit status | Meaning |
|---|---|
| 0 | every rule measured is clean |
| 1 | at least one rule is violated |
| 2 | the file cannot be read, the cell is missing or not named, or a required layer (Activ, pSD, NWell, Metal1) is absent |

`make test` draws the test cases with `tests/cases/rule_cases.py` into a temporary folder and checks each of them.

## Documents

`doc/design_review.rst` holds the review findings and the runs that cover them. The records under `doc/attempts/` hold the attempts on a row that stays unmet. `doc/failures.md` records each design failure with its cause and fix. `doc/crossings.md` is written by `make crossings` and holds the figures of its last run. `doc/ccii_layout.png` and `doc/ccii_half_layout.png` are the pictures of the drawn conveyors, written by `make layout-png`. The `doc/datasheet_*.png` plots and `doc/datasheet_runs.md` are written by `make datasheet`, and `doc/thd_sweep.md` by `make thd-sweep`.
