# Current gain of the 2 kHz conveyors

The 2 kHz channel runs CCII A at 12 nA with its R1 (two rhigh segments of 745 µm, 4.83 MΩ at tt) and CCII B at 5 nA with its R2 (two of 791 µm, 5.12 MΩ). The follower testbench of these conveyors (`follower_2k`) prints the X-to-Z current gain β of both, and the row current_gain_2k holds the worse error to 4 %. It misses at fast_hot. This record gives the cause and every attempt to remove it.

## Figures of the conveyor as drawn

These come from `signoff sim signoff/nenwakefilter.toml follower_2k --corner tt,slow_cold,fast_hot` on commit 3f26794, with the extracted conveyor (`build/sim_follower_2k`, and `build/sim_follower_2k_mm` for the mismatch samples).

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| β of CCII A, 12 nA | 1.0080 | 1.0149 | 1.0430 | |
| β of CCII B, 5 nA | 1.0039 | 1.0052 | 1.0376 | |
| Current-gain error | 0.80 % | 1.49 % | 4.30 % | 4 % |
| Follower gain error | 0.62 % | 0.45 % | 0.84 % | 2 % |
| Follower gain error, 30 mismatch samples, worst | 1.57 % | 1.90 % | 1.96 % | 2 % |
| Rz of CCII A over R1 | 140.6 | 75.3 | 165.3 | 40 |
| Rz of CCII B over R2 | 354.9 | 212.0 | 248.4 | 150 |

The schematic gives the same current-gain error (4.30 % at fast_hot, `build/sim_follower_2k_sch`), so the cause is in the circuit and not in the extraction. The 4 kHz conveyors give 2.55 % at fast_hot in the same cell.

## Cause

The excess was traced on the schematic at fast_hot. The follower testbench was run with its control block replaced by two operating points, Y at VCM − 50 mV and VCM + 50 mV, printing the terminal currents of every device of both current-gain instances (`ide`, `ibe` and the junction components of the PSP instances, such as `@n.xca.xm3.nsg13_lv_pmos[ibe]`). The currents close Kirchhoff's law at X and Z to within 0.1 pA. The change of the Z current minus the change of the X current then splits into three terms.

| Term, CCII A at 12 nA with R1 of 3.28 MΩ | Share of ΔIx |
|---|---|
| Push copy, ΔI(M4) − ΔI(M3) | +0.29 % |
| Pull copy, ΔI(M8C) − ΔI(M9C) | +0.31 % |
| Well current into X from M2, M3, M4 and M5 | +3.71 % |
| Sum, equal to β − 1 | +4.30 % |

CCII B gives +0.22 %, +0.21 % and +3.33 % (β − 1 = 3.76 %).

The four PMOS devices whose wells sit at X (the pair's M2, the push M3, its Z copy M4 and its replica M5) have their sources at VDD, so each source-to-well junction is forward-biased by VDD − V(X), about 0.27 V at fast_hot. Almost all of the current is the gate-edge component of the junction model (`ijsgat`, 499 of 511 pA in M3), about 24.5 pA per µm of source width at V(X) = 0.24 V. The four devices have 54.5 µm of source width, so 1.37 nA enters X at V(X) = 0.24 V and 0.22 nA at 0.34 V. This current reaches R without passing through M3 or M8, so Z does not copy it. Its slope acts as a conductance of about 11 nS from X, and its share of β is that conductance times R. The share does not depend on the bias current, so doubling R doubles it: 2.0 % with R1 of the 4 kHz channel and 3.7 % with R1 of the 2 kHz channel. The junction current grows about sixfold per 100 mV of forward bias and falls steeply with temperature, so the term is 0.04 to 0.1 % at tt and at ff with 0.5 V and 27 °C.

The other suspects were read in the same operating points and are not the cause.

| Suspect | Reading at fast_hot, 2 kHz currents |
|---|---|
| NMOS mirrors near VGS = 0 | At quiescence M12 of CCII B carries 1.63 nA at VGS = 29 mV, with VDS under one thermal voltage, and M8 carries 18.7 nA (11.5 times M12, not 7). M8 and M9 see the same gate and almost the same drain voltage, so the pull copy term stays at 0.2 to 0.3 %. |
| Junction leakage at X or Z from the NMOS drains | 0.1 pA in M8C and M9C |
| The M5 replica's subtraction | Acts on M8 and M9 alike, so it moves the quiescent current and not β |
| The cascode bias MCD | M8C and M9C differ in drain voltage only as X and Z differ, which is the pull copy term above |
| The bias-well divider | Sets the pair current and not β |

What matters for f0 at 70 °C is the rise of β from the trim point (27 °C and 0.5 V) to the hot end, because the trim absorbs a fixed ratio. With ff transistors and bcs passives at 27 °C and 0.5 V, β is 1.0060 and 1.0037 at the 2 kHz currents and 1.0061 and 1.0032 at the 4 kHz currents. The rise to fast_hot is 3.7 % and 3.4 % in the 2 kHz channel and 1.9 % in both conveyors of the 4 kHz channel.

## Attempts

Each attempt changed a copy of the conveyor's schematic, on the tree of commit 3f26794. Every figure was run through `signoff sim` with a configuration generated under `build/dr30/` that holds the three signed corners plus ff with bcs passives at 0.5 V and 27 °C, and it comes from the schematic. The run of each attempt is `build/dr30/run_NAME`, with NAME in the table (base for the conveyor as drawn). The figures in the table are taken at fast_hot unless stated. The baseline on the schematic gives 18.75 % overshoot at fast_hot, 0.694 slew ratio at slow_cold and a follower delay of CCII A from 1.57 to 2.25 µs.

| Attempt | Run | What and why | Current-gain error, 2 kHz | 4 kHz rows | Result |
|---|---|---|---|---|---|
| 1 | a1 | M3 and M4 at 10.2/3.9 µm (half W and half L, W/L kept) to halve their source width | 3.01 % | overshoot 310 % at tt | Rejected. Their gate-to-well area is the loop's only Miller capacitance, and a quarter of it leaves the follower oscillating. |
| 2 | a2 | M3 and M4 at 10.2/7.8 µm, M5 at 4.1/3.9 µm (half W, same L, K kept) | 2.77 % | overshoot 57 %, gain error 2.37 % at slow_cold and 3.83 % in the 2 kHz conveyors | Rejected for the same reason, and E leaves its range. |
| 3 | a4 | M3 and M4 at 10.2/15.6 µm, M5 at 4.1/7.8 µm (half W, gate area kept) | 2.81 % | overshoot 28.4 %, slew ratio 0.535, gain error 6.81 % at slow_cold | Rejected. W/L of a quarter moves E by about 50 mV and out of its range. |
| 4 | a9 | M3 and M4 at 11.2/4.3 µm and M5 at 4.2/2 µm (W/L kept), with a 20 × 20 µm cap_cmim from E to X in place of the lost Miller area (runs a6_16 to a8 sized the capacitor and the devices) | 2.86 % (β rise 2.2 % and 2.1 %) | β error 2.59 % at slow_cold, overshoot 18.0 %, slew ratio 0.717, Rz of CCII B 153 R at slow_cold, delay 1.84 to 1.95 µs | Every conveyor row is met, but the specification allows no compensation capacitor, so this cannot be used. |
| 5 | a10 | M5 alone at 4.2/2 µm (K kept), to shed 4 µm of source width | 4.04 % | overshoot 20.8 % | Rejected. The row still misses and the overshoot passes its 20 % target. |
| 6 | a11 | M5's well moved from X to the bias well, so its junction current no longer enters X | 3.74 % | overshoot 40 %, gain error 2.10 % in the 2 kHz conveyors | Rejected. M5's well at X is part of the loop. |

The variants of current and resistor are recorded in `doc/attempts/current_gain_2k_currents.md`, and the resized conveyor in `doc/attempts/current_gain_2k_resized.md`.

## Findings

No change to the conveyor within the specification brings the 2 kHz conveyors' current-gain error at fast_hot to the 4 kHz channel's 2.55 %. The error is the forward current of the source-to-well junctions at X times R. Without a compensation capacitor, the width of M3 and M4 is fixed by their gate area (the Miller capacitance) and their W/L (the range of E), and M5 and M2 hold only 25 % of the width. The fallback to the 4 kHz channel's currents makes the error larger, not smaller, because the junction term does not depend on the current. Halving R instead of doubling it fixes β but moves the follower gain error over its row at half the current.

The row current_gain_2k stays pending, with 4.28 % on the resized conveyor. The 2 kHz channel's f0 at 70 °C will rise about 1.6 % more than the 4 kHz channel's, which the 2 kHz trim grid must be placed to absorb (for example with a lower trim target), or which f0_over_temperature_2k will show.

## Outcome

The row is met on the half-current conveyor `ccii_half` (`ip/ccii_half.spice`), which halves the junction width at X with the current, so that g·R of the 2 kHz conveyors comes back near the 4 kHz conveyors'. On its schematic the current-gain error is 2.72 % at fast_hot (run `build/runs/a3_follower` of the record `doc/attempts/trim_window_2k.md`). The row is no longer marked out of reach.
