# THD of the channel at f0

The stretch row thd holds the THD of a 100 mVpp tone at 4 kHz through the channel at tt to 1 %. The thd testbench runs the one-channel top at code 6 for 6 ms and takes the first nine harmonics over the last 3 ms at OUT, at LP and at X of CCII A. On the landed conveyor it reads 1.30 %, against 0.91 % before the conveyor was resized for matching. This record gives the cause, the one attempt in CCII A's input stage that the review finding DR-33 asks for, and the result. The attempt was not kept, so the conveyor is unchanged.

Every run below was made with `signoff sim signoff/nenwakefilter.toml BENCH -j 1 --out build/runs/NAME` on commit e3d47d9, in a worktree of its own, with the attempt applied to the schematic and to the layout script's device table for the runs named `*_split`. The channel benches (thd, trim, power, noise) simulate ccii extracted from its layout with bias and capbank from their schematics. The follower, follower_2k, stability and slew benches simulate the extracted ccii alone.

## Figures before the attempt

Run `build/runs/thd_before` (channel, ccii extracted), code 6, tone at 4000 Hz.

| Node | Fundamental (mV) | THD (%) | H2 (%) | H3 (%) |
|---|---|---|---|---|
| X of CCII A | 90.53 | 2.500 | 2.482 | 0.296 |
| LP | 90.95 | 0.721 | 0.721 | 0.011 |
| OUT | 48.55 | 1.300 | 1.297 | 0.080 |

## Cause

The second harmonic is made in CCII A's follower. Taken as phasors from the same run, X minus LP holds 5.83 mV at f0, almost in quadrature with LP, which is the follower's delay, and 1.65 mV at 2·f0. That error drives R1 like an input, so OUT's H2 is the follower's H2 through the band-pass at 8 kHz. LP's H2 is OUT's H2 carried back through the integrator, which halves it at twice the frequency (0.72 % against 1.30 %).

The delay follows LP's level. A deck of CCII A alone (extracted cell from `build/runs/thd_before`, 22 nA, X into R1, AC at 4 kHz, in `build/analysis`) gives these delays.

| Y level against VCM (mV) | −100 | −50 | 0 | +50 | +100 |
|---|---|---|---|---|---|
| Delay at 4 kHz (µs) | 1.46 | 1.92 | 2.59 | 3.52 | 4.84 |

The delay rises by a factor of about 1.35 for every 50 mV, an exponent of about 6 per volt. That is gmb/I of the bulk-driven pair in weak inversion, whose current falls as its bulks rise (130.9, 73.7 and 41.0 nA a side at −100, 0 and +100 mV on the schematic). The loop's delay is the Miller term C/gmb less the phase advance of the NMOS mirror's pole at D, and both scale as one over the pair current. With the delay written as τ0·exp(a·v), the error e = −τ(v)·dv/dt holds a second harmonic of a·A/2 times the error at f0. With a = 6.2 per volt and A = 91 mV this predicts 1.64 mV at X, against 1.65 mV simulated.

The second harmonic is therefore a·τ0 times the tone, so THD falls only if the delay at f0 falls or the pair's current follows LP less. The resizing raised the Miller area of M3 and M4 by 1.6 and lowered CCII A's bias from 24 to 22 nA (Design failures, Larger NMOS mirror without more Miller area, and CCII B against the shorter R2). Both lengthen the delay, and THD rose from 0.91 to 1.30 %. Each route back has its cost.

- A larger pair current lowers τ0, but the pairs of the two-tone top carry about 360 nA (schematic), so each 10 % more costs about 18 nW where 8 nW are left (542 of 550 nW).
- A larger NMOS mirror adds lead and lowers τ0, but its pole sits inside the loop, which is why the Miller area of M3 and M4 was raised with it (Design failures, Larger NMOS mirror without more Miller area).
- A pair current held against LP's level removes the modulation, but the mirror diode D then stands still while E moves with the bulk of M3, and M7's drain voltage turns that into a gain error. On the schematic, a pair biased from its own diode with its bulk at X gives a flat delay (3.74 to 3.84 µs) and a follower gain error of −1.30 % at tt, against +0.29 %.

Every change of τ0 moves Q and gain of the trimmed channel, which the trim bench holds at −0.51 to +0.56 dB and 1.83 to 2.09 (`build/runs/trim_before`).

## Attempt

The attempt holds a quarter of the pair's current against LP's level and gives back the delay that this costs with a longer mirror.

| Device | Before | Attempt |
|---|---|---|
| MB1 (IB diode, VB well) | 2.1/5.6 µm | 1.575/5.6 µm |
| MB1X (IB diode, X well) | none | 0.525/5.6 µm |
| MJ (J, VB well) | 6/5.6 µm | 4.5/5.6 µm |
| MJX (J, X well) | none | 1.5/5.6 µm |
| MC (cascode bias, VB well) | 2.1/5.6 µm | 1.575/5.6 µm |
| MCX (cascode bias, X well) | none | 0.525/5.6 µm |
| M6, M7 (NMOS mirror) | 3.2/51.2 µm | 3.2/64 µm |

A quarter of each bias device sits in the X well of M3, M4 and M5, so IB moves against X and the pair's current follows LP about a quarter less. MJ and MC are split in the same ratio as MB1, so J and the cascode bias keep their ratio to IB. No current is added. The longer mirror adds lead to offset the quarter of the mirror path that the feedback loses. The change was mirrored in the layout script's device table and drawn (216.98 × 52.93 µm, 27 devices). The layout passed the project's rule script and signoff's DRC, LVS and extraction of the conveyor configuration.

The split and the mirror length were chosen on the schematic with the same deck (CCII A at 22 nA, X into R1, `build/analysis`). The slope is the delay at +100 mV minus the delay at −100 mV, over 200 mV. A share of 0.25 keeps the delay at tt and slow_cold and cuts the slope by about a third, while each further tenth of share costs about 0.3 % of gain error at slow_cold.

| Share on X, mirror length | Corner | Delay (µs) | Slope (µs/V) | Gain error, signed (%) |
|---|---|---|---|---|
| 0, 51.2 µm (as landed) | tt | 2.46 | 16.2 | +0.29 |
| | slow_cold | 2.21 | 14.1 | −0.66 |
| | fast_hot | 3.06 | 22.8 | +0.60 |
| 0.25, 64 µm (attempt) | tt | 2.52 | 10.9 | −0.09 |
| | slow_cold | 2.16 | 9.3 | −1.27 |
| | fast_hot | 3.35 | 16.9 | −0.07 |
| 0.4, 76.8 µm | tt | 2.44 | 7.3 | −0.27 |
| | slow_cold | 2.11 | 6.1 | −1.77 |
| | fast_hot | 3.17 | 12.5 | −0.39 |

## Figures of the attempt

The tone at code 6 is the row as configured. After the attempt the trim search at tt picks code 5, because code 6 fell from 3904.1 to 3893.2 Hz and lost its margin to code 5 (4078.9 Hz). Both codes were therefore run, with `--at code=5` for code 5.

| Run | Code | X: THD, H2, H3 (%) | LP: THD, H2, H3 (%) | OUT: THD, H2, H3 (%) |
|---|---|---|---|---|
| `build/runs/thd_before` | 6 | 2.500, 2.482, 0.296 | 0.721, 0.721, 0.011 | 1.300, 1.297, 0.080 |
| `build/runs/thd_split` | 6 | 1.771, 1.760, 0.196 | 0.548, 0.548, 0.012 | 0.950, 0.947, 0.064 |
| `build/runs/thd_before_code5` | 5 | 2.700, 2.680, 0.324 | 0.850, 0.850, 0.015 | 1.526, 1.522, 0.094 |
| `build/runs/thd_split_code5` | 5 | 1.920, 1.908, 0.212 | 0.647, 0.647, 0.015 | 1.115, 1.113, 0.076 |

The follower's error at 2·f0 fell from 1.65 to 1.12 mV at code 6, while its error at f0 stayed at 5.9 mV. THD fell by 27 % at either code.

Every other row that the change could move is listed below, each at its worst corner. The runs are `build/runs/follower_before` and `follower_split` (follower, 30 samples at each corner), `loop_before` and `loop_split` (stability and slew), `power_before` and `power_split` (power, power_two_tone, noise), `trim_before` and `trim_split` (trim, no samples) and `follower_2k_before` and `follower_2k_split`.

| Row | Limit | Before | Attempt | Source |
|---|---|---|---|---|
| thd, code 6 as configured | at most 1 % | 1.300 | 0.950 | schematic, ccii extracted |
| thd, code 5 picked after the attempt | at most 1 % | 1.526 | 1.115 | schematic, ccii extracted |
| follower_gain_error | at most 2 % | 0.563, slow_cold | 1.377, fast_hot | extracted |
| follower_gain_error_mismatch, tt | at most 2 % | 0.795 | 0.617 | extracted |
| follower_gain_error_mismatch_corners | at most 2 % | 1.155, fast_hot | 1.910, fast_hot | extracted |
| follower_gain_error_3sigma, tt | at most 2 % | 1.070 | 0.720 | extracted |
| follower_gain_error_3sigma, slow_cold | at most 2 % | 1.161 | 1.675 | extracted |
| follower_gain_error_3sigma, fast_hot | at most 2 % | 1.378 | 2.168, missed | extracted |
| current_gain | at most 4 % | 2.435, fast_hot | 2.533, fast_hot | extracted |
| rz_a | at least 40 R | 103.3, slow_cold | 102.4, slow_cold | extracted |
| rz_b | at least 150 R | 180.3, slow_cold | 178.3, slow_cold | extracted |
| stability | at most 25 %, target 20 % | 18.28, slow_cold | 22.37, slow_cold (target missed) | extracted |
| slew_ratio | at least 0.6 | 0.693, slow_cold | 0.602, slow_cold | extracted |
| slew_each_edge | at least 2 V/ms | 8.32, fast_hot | 7.42, fast_hot | extracted |
| gain_at_f0 | −1 to 1 dB | −0.51 to 0.56 | −0.61 to 0.74 | schematic, ccii extracted |
| q | 1.7 to 2.3 | 1.83 to 2.09 | 1.81 to 2.13 | schematic, ccii extracted |
| f0_trimmed | 3880 to 4120 Hz | 3901.2 to 4105.2 | 3895.4 to 4091.4 | schematic, ccii extracted |
| f0_over_temperature | 3400 to 4600 Hz | 3664.1 to 4576.9 | 3652.1 to 4584.2 | schematic, ccii extracted |
| f0_trimmed_load | 3880 to 4120 Hz | 3884.4, slow_cold 0.9 pF | 3874.7, slow_cold 0.9 pF, missed | schematic, ccii extracted |
| power | at most 400 nW | 361.65 | 352.38 | schematic, ccii extracted |
| power_two_tone | at most 550 nW | 542.00 | 528.27 | schematic, ccii extracted |
| output_noise | at most 250 µV | 150.56 | 150.87 | schematic, ccii extracted |
| follower_gain_error_2k | at most 2 % | 0.547, tt | 2.149, fast_hot, missed | extracted |
| follower_gain_error_mismatch_2k | at most 2 % | 1.387, fast_hot | 3.665, fast_hot, missed (15 of 90) | extracted |
| current_gain_2k (out of reach) | at most 4 % | 4.196, fast_hot | 4.405, fast_hot | extracted |

The stability bench prints CCII A's follower delay at 4 kHz, which the attempt was meant to keep: 2.61, 2.30 and 3.39 µs at tt, slow_cold and fast_hot before, and 2.66, 2.24 and 3.71 µs after. The rise at fast_hot is why the gain there grew by 0.18 dB.

The tone, startup, model, trim_2k, tone_2k and noise_2k benches, the mismatch run of Q and the crossings were not run on the attempt.

## Result

The attempt is rejected and the conveyor stays as landed. THD meets 1 % only at code 6, which the trim no longer picks at tt, and reads 1.12 % at code 5. The change misses four rows that the landed conveyor meets: follower_gain_error_3sigma at fast_hot (2.17 %), follower_gain_error_2k (2.15 %) and its mismatch row (3.67 %), and f0_trimmed_load at slow_cold with 0.9 pF (3874.7 Hz). It also passes the overshoot target of 20 % and leaves the slew ratio 0.002 above its limit.

The gain error moves as the cause section predicts. Holding part of the pair's current keeps D still while E moves with M3's bulk, and the slope added reaches −1.0 % at fast_hot in CCII B at 14 nA, more than in CCII A (the deck of `build/analysis` with CCII B into R2, schematic, gives +0.23 % before and −0.79 % after). At the 2 kHz channel's currents it is larger still. The split bias devices also add 2.55 µm of source width at VDD to the X well, whose forward-biased junctions feed X without a copy at Z. The current gain error at fast_hot rose by 0.10 % in the 4 kHz conveyors and by 0.21 % in the 2 kHz conveyors. f0 at a fixed code fell by 0.28 % at tt, enough to move the tt pick to code 5 and the slow_cold load end under its limit.

The second harmonic and the follower's gain accuracy rest on the same property of the non-tailed pair, whose current follows its bulks. Within CCII A's input stage, the delay at f0 is the only other lever, and it moves only with the pair's current, which the power budget of the two-tone top does not allow, or with the mirror's lead, which costs overshoot. The row stays a stretch row at 1.30 %.

To run the figures again, apply the device table above to the conveyor's schematic and to its layout script, run `make gds`, and run the benches as listed with the same `--out` names.
