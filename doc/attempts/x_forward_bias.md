# Forward bias of the junctions at X

The PMOS devices of the conveyor whose wells sit at X (the pair's M2, the push M3, its Z copy M4 and the replica M5) have their sources at VDD. Their source-to-well junctions are therefore forward-biased by VDD − V(X), and the current of these junctions reaches X without a copy at Z (Current gain of the 2 kHz conveyors, Cause). X follows Y, and in the channel Y of both conveyors sits at VCM: CCII B's directly, and CCII A's through LP, which follows IN's DC of VCM ± 25 mV. VCM is made by the stack of two diode-connected PMOS in the bias cell, so the level of VCM is the only lever on the forward bias that leaves the conveyor's devices alone. This record raises VCM above VDD/2 in three attempts. Each lowers the rise of f0 from 27 °C and 0.5 V to 70 °C and 0.55 V by 0.6 points in the 4 kHz channel and 1.1 points in the 2 kHz channel at tt, but none keeps every row, so none was kept.

## How the runs were made

Each attempt holds its own copies of `ip/bias.spice`, `ip/ccii.spice` and `layout/ccii.py` under `build/a1`, `build/a2` and `build/a3`, with configurations that point at them. Each drawn conveyor passed DRC and LVS (`signoff run build/aN/ccii.toml --only drc,lvs`) and the project's rule script. The landed circuit was run the same way from `signoff/nenwakefilter.toml` (runs under `build/runs/base`) and from a copy of its cells (`build/runs/b0`). The rows that were run on a2 alone (noise, start-up of the two-tone top and the models) come from `signoff/nenwakefilter.toml` with a2's cells copied into the tree (`build/runs/final`).

The conveyor's own testbenches (follower, stability, slew) hold VCM with an ideal source at VDD/2, so a raised VCM does not reach them. For these runs each of them was given a copy of the bias cell with its 10 nA reference, and after a first operating point the bench's VCM source (and the Y, Z and step sources that sit on it) was set to the bias cell's VCM with `alter`. The bias instance stands after the conveyors, so the conveyors keep their mismatch draws. With the landed stack this gives the figures of the committed benches, except that the bias cell's own draw moves VCM by under a millivolt per sample, which moves the worst follower sample at fast_hot from 1.155 to 1.135 %. The benches of the whole channel already align IN to VCM.

β at 70 °C and 0.55 V at tt and at ff with bcs passives, and at both of them at 27 °C and 0.5 V, comes from trial configurations under `build/` (corners tt70 and ffb70 at 0.55 V and 70 °C, and ffb27 at 0.5 V and 27 °C) that print beta_a and beta_b of both follower benches.

In the tables, "extracted" is the conveyor extracted from its layout in the follower, stability and slew benches, "schematic, ccii extracted" is the whole channel with the bias cell and the capacitor slices from their schematics, and "schematic" is every cell from its schematic.

## What sets the forward bias and the headroom

The headroom was read at three operating points of the schematic conveyors at 22 and 14 nA with their resistors, the 4 kHz currents, with Y of CCII A and Z of CCII B moved to VCM − 100 mV, VCM and VCM + 100 mV, which is LP's swing for a 100 mVpp tone (runs `build/runs/head_1_1` for the landed stack and `build/runs/head_4_4` for VCM raised as in attempt 1, schematic). Each device needs about its saturation voltage vdss.

| Figure, schematic | slow_cold, landed | slow_cold, raised 19 mV | fast_hot, landed | fast_hot, raised 35 mV | vdss |
|---|---|---|---|---|---|
| VSD of the push M3 (CCII A) at LP + 100 mV | 134 mV | 116 mV | 164 mV | 130 mV | 95 mV (slow_cold), 120 mV (fast_hot) |
| VSD of the Z copy M4 (CCII B) at LP + 100 mV | 125 mV | 106 mV | 175 mV | 140 mV | 94 mV, 118 mV |
| VDS of the cascode M8C (CCII A) at LP − 100 mV | 16 mV | 26 mV | 81 mV | 112 mV | 103 mV, 125 mV |
| VDS of the cascode M9C (CCII B) at LP − 100 mV | 18 mV | 29 mV | 60 mV | 91 mV | 100 mV, 123 mV |
| VSD of the pair's M1 (CCII A) at LP − 100 mV | 289 mV | 294 mV | 111 mV | 121 mV | 102 mV, 125 mV |
| Junction current of M3 (CCII A) at VCM | 0.14 pA | 0.09 pA | 292 pA | 159 pA | |

At slow_cold the low crest already leaves the NMOS cascodes far below saturation, and the PMOS side keeps 12 to 21 mV above vdss after the raise, so a raise of about 20 mV at slow_cold trades PMOS margin for NMOS margin. At fast_hot E sits high (VDD − E is near vdss of M1), and M1 runs at the edge of saturation. In the 2 kHz conveyors, whose push devices carry half the current on the same W/L, E sits about 20 mV higher still (VSD of M1 of CCII B at 7 nA is 94 mV at VCM − 50 mV, run `build/runs/diag1`, schematic).

The stack's raise is n UT/2 · ln r for a W/L ratio r between the upper and the lower diode. For r = 4 it is 22 mV at tt, 19 mV at slow_cold, 29 mV at tt and 70 °C and 35 mV at fast_hot, so it is largest where the junctions leak and smallest where the headroom is tightest. The stack current stays at 0.38 nA at tt when the two lengths move apart by the same factor.

## Attempts

| Attempt | Change and reason | Run | Result |
|---|---|---|---|
| a1 | VCM stack XMUP 1u/10u and XMLO 1u/40u (r = 4), VB divider MVU 1u/10u and MVL 1u/40u so that the bias devices' well follows the pair's bulk | `build/runs/a1` | Rejected. The 2 kHz follower gain error misses at fast_hot (2.52 % in the mismatch run) and startup misses at slow_cold (6.76 ms). |
| a2 | a1's stack, the decoupling split 5.4 pF to VDD and 4.6 pF to VSS (60.1 and 55.2 µm squares) so that VCM starts at its level after the supply ramp, and the VB divider MVU 2u/10u and MVL 0.5u/40u (r = 16), which sets VB 20 mV above VCM at tt and raises the pair current by 11 % | `build/runs/a2`, `build/runs/final` | Rejected. power_two_tone misses (562.0 nW), and the overshoot passes its 20 % target at every signed corner (22.0 % at fast_hot). |
| a3 | a2 with the VB divider MVU 2u/10u and MVL 1u/40u (r = 8), VB 10 mV above VCM at tt | `build/runs/a3` | Rejected. power_two_tone misses (551.2 nW), and the 2 kHz follower gain error keeps only 0.07 % of margin in the mismatch run. |

The lengths and widths of each attempt's MVU and MVL were mirrored in the DEVICES table of its copy of `layout/ccii.py`. The drawn conveyor grew from 196.0 to 206.0 µm in width.

## Figures

Every row of the follower, stability, slew and channel benches at the signed corners, worst corner named where it is not fast_hot. A missed row is marked.

| Row | Limit | Landed | a1 | a2 | a3 | Source |
|---|---|---|---|---|---|---|
| follower_gain_error | 2 % | 0.563 (slow_cold) | 0.734 (slow_cold) | 0.747 (slow_cold) | 0.740 (slow_cold) | extracted |
| follower_gain_error_2k | 2 % | 0.548 (tt) | 1.607 | 0.584 | 0.986 | extracted |
| follower mismatch, worst of 30 at tt / slow_cold / fast_hot | 2 % | 0.795 / 0.937 / 1.135 | 0.917 / 1.190 / 1.118 | 0.859 / 0.969 / 0.896 | 0.906 / 1.179 / 0.922 | extracted |
| follower mismatch, mean + 3 sigma | 2 % | 1.070 / 1.160 / 1.377 | 1.137 / 1.280 / 1.424 | 1.087 / 1.181 / 1.156 | 1.123 / 1.277 / 1.225 | extracted |
| follower_2k mismatch, worst of 30 | 2 % | 1.105 / 1.172 / 1.389 | 1.070 / 1.076 / **2.522** | 1.008 / 0.904 / 1.456 | 1.064 / 1.065 / 1.934 | extracted |
| follower_2k mismatch, mean + 3 sigma (no row) | | 1.345 / 1.198 / 1.823 | 1.254 / 1.261 / 2.770 | 1.278 / 1.070 / 1.772 | 1.245 / 1.255 / 2.141 | extracted |
| rz_a, rz_b (slow_cold) | 40 R, 150 R | 103.3, 180.4 | 117.8, 199.2 | 117.9, 199.4 | 117.9, 199.3 | extracted |
| rz_a_2k, rz_b_2k (slow_cold) | 40 R, 150 R | 128.2, 203.8 | 139.8, 219.0 | 140.0, 219.2 | 139.9, 219.1 | extracted |
| current_gain | 4 % | 2.43 | 1.56 | 1.57 | 1.56 | extracted |
| current_gain_2k | 4 % | **4.20** (pending) | 2.59 | 2.61 | 2.60 | extracted |
| stability | 25 %, target 20 % | 18.28 (slow_cold) | 18.07 (slow_cold) | 22.03 | 19.93 (slow_cold) | extracted |
| slew_ratio (slow_cold) | 0.6 | 0.693 | 0.682 | 0.692 | 0.686 | extracted |
| slew_each_edge | 2 V/ms | 8.32 | 8.32 | 9.41 | 8.86 | extracted |
| startup (slow_cold) | 5 ms | 1.23 | **6.76** | 2.08 | 2.06 | schematic, ccii extracted |
| power (tt) | 400 nW | 361.7 | 360.6 | 374.4 | 367.5 | schematic, ccii extracted |
| power_two_tone (tt) | 550 nW | 542.0 | 540.5 | **562.0** | **551.2** | schematic, ccii extracted |
| thd (tt, stretch) | 1 % | 1.300 | 1.236 | 1.090 | 1.160 | schematic, ccii extracted |
| function_typical (tt) | ±1 dB | −0.353 | −0.277 | −0.388 | −0.335 | schematic, ccii extracted |
| vcm_ripple (tt) | 100 µV | 1.67 | 1.65 | 1.63 | 1.65 | schematic, ccii extracted |
| function_typical_2k, vcm_ripple_two_tone (tt) | ±1 dB, 100 µV | −0.402, 1.88 | −0.332, 1.81 | −0.453, 1.80 | −0.395, 1.82 | schematic, ccii extracted |
| f0_trimmed | 3880 to 4120 Hz | 3901.2 to 4105.2 | 3899.0 to 4103.7 | 3899.2 to 4102.6 | 3899.1 to 4103.2 | schematic, ccii extracted |
| f0_over_temperature, highest | 4600 Hz | 4576.9 | 4560.1 | 4555.5 | 4557.9 | schematic, ccii extracted |
| f0_trimmed_load | 3880 to 4120 Hz | 3884.4 to 4114.3 | 3883.2 to 4113.3 | 3883.0 to 4112.8 | 3883.1 to 4113.1 | schematic, ccii extracted |
| gain_at_f0 | ±1 dB | −0.51 to 0.56 | −0.49 to 0.65 | −0.60 to 0.39 | −0.55 to 0.51 | schematic, ccii extracted |
| q | 1.7 to 2.3 | 1.832 to 2.094 | 1.835 to 2.107 | 1.813 to 2.043 | 1.824 to 2.073 | schematic, ccii extracted |
| function_corners, lowest | 14 dB | 15.98 | 15.98 | 15.87 | 15.93 | schematic, ccii extracted |
| f0_trimmed_2k | 1940 to 2060 Hz | 1950.5 to 2055.6 | 1949.6 to 2054.4 | 1949.6 to 2053.9 | 1949.7 to 2054.2 | schematic, ccii extracted |
| f0_over_temperature_2k, highest | 2300 Hz | 2299.8 | 2289.1 | 2284.2 | 2286.6 | schematic, ccii extracted |
| f0_trimmed_load_2k | 1940 to 2060 Hz | 1942.4 to 2059.2 | 1941.7 to 2058.3 | 1941.5 to 2058.1 | 1941.6 to 2058.2 | schematic, ccii extracted |
| gain_at_f0_2k | ±1 dB | −0.54 to 0.41 | −0.52 to 0.54 | −0.64 to 0.24 | −0.58 to 0.38 | schematic, ccii extracted |
| q_2k | 1.7 to 2.3 | 1.828 to 2.083 | 1.830 to 2.099 | 1.806 to 2.026 | 1.818 to 2.059 | schematic, ccii extracted |
| function_corners_2k, lowest | 14 dB | 15.96 | 15.97 | 15.85 | 15.91 | schematic, ccii extracted |
| cross_attenuation_4k_in_2k, 2k_in_4k | 8 dB | 8.38, 8.16 | 8.50, 8.16 | 8.27, 8.07 | 8.38, 8.12 | schematic, ccii extracted |

The trim and trim_2k runs used `--samples 0`, so q_mismatch and q_mismatch_2k were not run. For a2 the run `build/runs/final` also gave output_noise 147.1 µV and noise_2k 144.0 µV (landed 150.6 and 147.9 µV, `build/runs/b0/noise`), startup_two_tone 3.50 ms at slow_cold (landed 2.45 ms), model_f0 0.70 % and model_f0_2k 0.83 % (landed 1.07 and 1.15 %, `build/runs/b0/model`), all schematic with the conveyor extracted. Those were not run for a1 and a3. At the crossings of `make crossings` with the largest overshoot, the stability bench gave 20.2 % on the landed conveyor at ff with wcs passives, 0.45 V and 70 °C, 24.5 % for a2 and 22.4 % for a3 (`build/runs/*/stab_cross`, extracted). Two more draws of 30 samples of the 2 kHz follower at fast_hot (`--seed 2` and `--seed 3`, `build/runs/a2/f2k_seed*` and `build/runs/a3/f2k_seed*`, extracted) gave a worst sample of 1.53 and 1.58 % for a2 and 1.73 and 1.85 % for a3, with a mean plus three sigma of 1.70 and 1.99 % for a2 and 2.30 and 2.38 % for a3.

## Current gain and f0 over temperature

β of both conveyors of each channel (follower and follower_2k benches, runs `build/runs/*/beta`, extracted), and its rise from 27 °C and 0.5 V to 70 °C and 0.55 V.

| Point | Landed 4 kHz | a2 4 kHz | Landed 2 kHz | a2 2 kHz |
|---|---|---|---|---|
| tt, 27 °C, 0.5 V | 1.0062 / 1.0042 | 1.0058 / 1.0041 | 1.0062 / 1.0046 | 1.0060 / 1.0045 |
| tt, 70 °C, 0.55 V | 1.0313 / 1.0300 | 1.0209 / 1.0197 | 1.0543 / 1.0531 | 1.0353 / 1.0342 |
| ff bcs, 27 °C, 0.5 V | 1.0048 / 1.0038 | 1.0048 / 1.0038 | 1.0053 / 1.0043 | 1.0053 / 1.0043 |
| ff bcs, 70 °C, 0.55 V | 1.0243 / 1.0235 | 1.0157 / 1.0149 | 1.0420 / 1.0397 | 1.0261 / 1.0249 |
| Rise at tt, βA / βB | 2.50 / 2.56 % | 1.50 / 1.55 % | 4.78 / 4.83 % | 2.91 / 2.96 % |
| Rise at ff bcs, βA / βB | 1.95 / 1.96 % | 1.08 / 1.11 % | 3.64 / 3.53 % | 2.07 / 2.05 % |

a1 and a3 give the same β to within 0.0003, since β depends on VCM and not on VB: a rise at tt of 1.49 / 1.54 % (4 kHz) and 2.88 / 2.92 % (2 kHz) for a1, 1.49 / 1.54 % and 2.90 / 2.94 % for a3.

f0 of the picked code at 27 °C and 0.5 V and at 70 °C and 0.55 V (trim and trim_2k benches, schematic, ccii extracted). The codes are 6 at tt, 0 at slow_cold and 15 at fast_hot in every run.

| Corner | Landed | a1 | a2 | a3 |
|---|---|---|---|---|
| 4 kHz, tt | 3904.1 → 4388.4 Hz, +12.40 % | 3903.3 → 4363.8 Hz, +11.80 % | 3902.9 → 4361.6 Hz, +11.75 % | 3903.2 → 4362.8 Hz, +11.78 % |
| 4 kHz, slow_cold | +12.59 % | +11.96 % | +11.92 % | +11.94 % |
| 4 kHz, fast_hot | +11.67 % | +11.29 % | +11.19 % | +11.24 % |
| 2 kHz, tt | 1953.8 → 2226.1 Hz, +13.93 % | 1953.1 → 2203.5 Hz, +12.82 % | 1952.8 → 2202.1 Hz, +12.76 % | 1953.0 → 2202.8 Hz, +12.79 % |
| 2 kHz, slow_cold | +14.28 % | +13.16 % | +13.13 % | +13.15 % |
| 2 kHz, fast_hot | +12.12 % | +11.64 % | +11.42 % | +11.52 % |

## Findings

Raising VCM works on the mechanism. With r = 4 the junction current of M3 falls from 292 to 159 pA at fast_hot, the rise of β falls by about 40 % in both channels, and f0's rise falls by 0.60 to 0.65 points (4 kHz) and 1.11 to 1.17 points (2 kHz) at tt. current_gain_2k, which stands in the pending list as out of reach, is met by every attempt (2.59 to 2.61 % at fast_hot). For a2 the fall of f0's rise (0.65 and 1.17 points) is smaller than the product βA·βB of the follower benches predicts (1.0 and 1.9 points), and nearer to what βA alone predicts (0.5 and 0.9 points). In the channel CCII B's X stays at VCM, so its junction current hardly changes with the signal, and the follower bench, which sweeps Y of CCII B, overstates CCII B's share.

The limit is the 2 kHz conveyors' gain error at fast_hot. At that corner M1 runs at the edge of saturation, because E sits high, and the follower's gain error is the sum of two terms of opposite sign: the swing of E on the drain conductance of M7 and M1 raises the gain, and M1's falling triode loss at the low end lowers it. On the landed circuit they cancel (0.18 to 0.51 %). A raised VCM lowers E by about 9 mV, M1 leaves its triode edge, and the first term is left (1.61 % nominal, 2.52 % in the mismatch run for a1). With VB alone raised by a W/L ratio of 16, or with VCM raised and VB left at VDD/2, the error at fast_hot is larger still (2.53 % and 3.43 %, runs `build/runs/q4_v16` and `build/runs/q4_v1`, schematic).

A VB above VCM restores the cancellation by raising the pair current, but the same current speeds up the follower loop and costs power. The overshoot depends on VB − VCM and hardly on the raise of VCM (19.5 % at fast_hot for r = 2, 3 and 4 with twice that ratio in the VB divider, runs `build/runs/q7_*` and `build/runs/q8_*`, schematic), and so does the pair current that sets the extra power. The two-tone budget allows about 8 nW more (542.0 against 550 nW), and a3 already takes 9.2 nW, so no VB over VCM both cures the 2 kHz gain error and keeps power_two_tone.

a1 met every row of the 4 kHz channel and power_two_tone (540.5 nW) except startup, which the decoupling split mends in a2 and a3 (2.08 and 2.06 ms at slow_cold). Its other miss is the 2 kHz gain error at fast_hot, which comes from the 2 kHz conveyors running half the current on the 4 kHz conveyor's devices. It should be tried again on the impedance-scaled 2 kHz conveyor, whose E sits where the 4 kHz conveyor's does. If you do so, carry over the bench change described above, and give the model's block testbenches (`nenwakefilter/model.py`, which also hold VCM at VDD/2) the bias cell's VCM in the same way. The README, the datasheet and the port table of the architecture state VCM as VDD/2 and need the new level.
