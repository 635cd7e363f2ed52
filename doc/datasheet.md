# nenwakefilter datasheet

nenwakefilter is a trimmed band-pass channel for the baseband of a wake-up receiver on IHP SG13G2. It is centred at 4 kHz with a Q of 2 and unity gain at the centre, and draws about 345 nW from a 0.5 V supply. Two bulk-driven second-generation current conveyors (CCII+) with a class-AB X stage, two rhigh resistors and two cap_cmim capacitor banks form the filter. A static 4-bit code on T0 to T3 sets f0 at test, and Q holds because both capacitors are built from the same trimmed slice. All devices are sg13_lv.

## Block diagram

```
                  +-----------+
  IN ---[R1]----->| X         |
                  |  CCII A  Z|-----+---------------+-------- OUT
            +---->| Y         |     |               |
            |     +-----------+   = C1            [R2]
            |                       | 16 slices     |
            |                      VSS       +-----------+
            |                                | X         |
            |                    VCM ------->| Y  CCII B |
            |                                |          Z|--+
            |                                +-----------+  |
            +-------------------------------------------LP--+--= C2 (4 slices) -- VSS

  IBIAS --> bias mirror --> IB of CCII A (24 nA), IB of CCII B (10 nA), two reserved sinks, VCM
```

OUT carries the inverted band-pass response, V(OUT)/V(IN) = −(s/(R1·C1)) / (s² + s/(R2·C1) + 1/(R1·R2·C1·C2)) for ideal conveyors. R1 is 2.41 MΩ and R2 is 1.06 R1 at tt. LP carries the low-pass response and swings twice the output at f0.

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
| Input signal | up to 100 mVpp at f0 for THD under 1 % at tt, DC within VCM ± 25 mV |
| Source impedance | up to 20 kΩ, returned to VSS with its own DC level |
| Load on OUT | 0.1 to 0.9 pF, no DC load |
| Load on VCM | gates only, under 4 pA |

VCM comes from a stack of two diode-connected PMOS devices, which carries only 12 pA at slow_cold. It cannot return the input source's current, so the source that drives IN must set its own DC level. A change of trim code takes 15 to 20 ms to settle, because a bank that is switched off keeps its bottom plate floating and charges it only through the switch leakage. A code that is set before power-up settles with the start-up.

## Performance

Every figure below comes from the run `signoff run -j 6 signoff/nenwakefilter.toml` of commit 1c58039 on 2026-12-25, which gave SIGNOFF PASS, unless the table names another run. The source column says what was simulated:

- extracted: the conveyor extracted from its layout by Magic (capacitance only), alone in its testbench;
- channel: the whole channel with both conveyors extracted and the bias cell and the capacitor slices from their schematics, with junction areas and estimated wire loads (the sign-off report labels these rows "on the schematic", because those two cells are not drawn);
- model: the Verilog-A model, against the channel at the same code.

The signed corners are tt (0.5 V, 27 °C), slow_cold (ss transistors with wcs passives, 0.45 V, 0 °C) and fast_hot (ff transistors with bcs passives, 0.55 V, 70 °C). The code is picked at 27 °C and 0.5 V and held.

| Figure | Limit | tt | Worst, where | Source |
|---|---|---|---|---|
| f0 after trim, 27 °C, 0.45 to 0.55 V | 3880 to 4120 Hz | 3904.8 Hz | 4103.9 Hz, fast_hot at 0.55 V | channel |
| f0 over 0 to 70 °C, code held | 3400 to 4600 Hz | 3667 to 4387 Hz | 4568.5 Hz, fast_hot at 70 °C and 0.55 V | channel |
| Gain at f0, trimmed | ±1 dB | −0.02 dB | +0.62 dB, fast_hot | channel |
| Q, trimmed | 1.7 to 2.3 | 1.94 | 1.85, slow_cold | channel |
| Q, 30 fixed-seed mismatch samples at tt | 1.7 to 2.3 | 1.86 to 2.03 | 1.86, sample 14 | channel |
| Rejection at 1 and 16 kHz against f0 | 14 dB or more | 17.1 dB | 16.1 dB, slow_cold | channel |
| 4 kHz tone of 100 mVpp, output over input | ±1 dB | −0.24 and +0.06 dB | tt only | channel |
| Output noise, 1 to 10 kHz, from .noise | 250 µVrms | 176.5 µVrms | tt only | channel |
| Total power at 0.5 V, reference included | 400 nW | 344.5 nW | tt only | channel |
| Start-up after a 100 µs supply ramp | 5 ms | 0.80 ms | 1.18 ms, slow_cold | channel |
| THD, 100 mVpp at 4 kHz (stretch) | 1 % | 0.91 % | tt only | channel |
| f0 at 0.40 V, code held (stretch) | 3800 to 4200 Hz | 3912.8 Hz | tt only | channel |
| f0 after trim with 0.1 and 0.9 pF on OUT | 3880 to 4120 Hz | 3928.8 and 4065.2 Hz | 3882.4 Hz, slow_cold with 0.9 pF | channel |
| 4 kHz ripple on VCM during the tone | 100 µV | 1.16 µV | tt only | channel |
| Conveyor slew ratio, X into 10 pF, 100 mV step | 0.6 or more | 0.735 | 0.685, slow_cold | extracted |
| Conveyor's slower edge into 10 pF | 2 V/ms or more | 9.41 V/ms | 8.26 V/ms, fast_hot | extracted |
| Conveyor Y-to-X gain error, X loaded by R | under 2 % | 0.41 % | 0.72 %, fast_hot | extracted |
| Same, 30 fixed-seed mismatch samples at tt | under 2 % | 0.10 to 1.41 % | 1.41 %, sample 10 | extracted |
| Follower overshoot, 5 mV step into R and 10 pF | 25 % | 19.6 % | 20.4 %, slow_cold | extracted |
| Z output resistance of CCII A over R1 | 40 or more | 114 | 54, slow_cold | extracted |
| Z output resistance of CCII B over R2 | 150 or more | 331 | 180, slow_cold | extracted |
| X-to-Z current gain error | 4 % | 0.94 % | 2.55 %, fast_hot | extracted |
| Model f0 against the channel | 2 % | 0.25 % | 0.93 %, fast_hot | model |

The rows of the load on OUT, the ripple on VCM, both Z output resistances and the current gain are the project's own. The rest are the specification's. The channel was also run outside the sign-off at thirteen crossings of process, supply, temperature and passives (`make crossings`, commit 05c9da2, in `doc/crossings.md`). Every row that applies there is met, with Q from 1.85 to 2.07 and the gain at f0 from −0.48 to +0.51 dB.

## Trim procedure

The code is set once at test. You run the procedure with `make trim`. At 27 °C and 0.5 V with 0.5 pF on OUT, it measures the untrimmed f0 (code 0), sweeps all 16 codes and picks the one whose f0 lies nearest 3985 Hz. The target sits a little under 4 kHz because rhigh's temperature coefficient lifts f0 by about 12 % at 70 °C and lowers it by only 6.5 % at 0 °C. The procedure runs the five process corners side by side, with the slow (wcs) passives at ss and the fast (bcs) ones at ff, and builds each corner's model header from the PDK under `$PDK_ROOT`.

The table below was printed by `make trim` on commit 280d864 on 2026-12-25 (channel), when it searched the one-channel top. It took 61 s on an 8-core machine. `make trim` now searches both channels of the two-tone top, and the README (Using the project) gives its table.

| Corner | Transistors | Passives | Untrimmed f0 | Code | Trimmed f0 | Q | Gain at f0 |
|---|---|---|---|---|---|---|---|
| tt | tt | typical | 5366.5 Hz | 6 | 3904.8 Hz | 1.942 | −0.02 dB |
| ss | ss | wcs | 3911.9 Hz | 0 | 3911.9 Hz | 1.864 | −0.39 dB |
| ff | ff | bcs | 7934.3 Hz | 15 | 4097.3 Hz | 2.046 | +0.45 dB |
| sf | sf | typical | 5368.8 Hz | 6 | 3906.4 Hz | 1.947 | −0.01 dB |
| fs | fs | typical | 5365.4 Hz | 6 | 3903.8 Hz | 1.940 | −0.03 dB |

The grid is linear in capacitance, with steps of 6.2 % of f0 at code 0 down to 3.3 % at code 15, so a trimmed f0 lies within about ±2.4 % of the target at a typical corner. Both ends of the grid are in use at the kit's passive corners. The grid covers an RC product of the passives from about 0.675 to 1.375 times the typical one (res and cap both bcs to both wcs), with 0.06 % of slack at slow_cold with 0.9 pF and 0.07 % at fast_hot with 0.1 pF on OUT. A channel whose RC product lies outside that band cannot be trimmed to within ±3 % of 4 kHz.

## Curves

The curves are drawn by `make datasheet` from the run `curves-20261225-033006` of commit 1c58039, and `doc/datasheet_runs.md` lists each curve's run folder and source. The THD curve comes from `make thd-sweep`, run `thd-20261225-032652`, recorded in `doc/thd_sweep.md`.

![Response at codes 0, 6 and 15](datasheet_response.png)

The response at tt and 27 °C at code 0 (5367 Hz), at the picked code 6 (3905 Hz, −0.02 dB, Q 1.94) and at code 15 (2772 Hz), from the channel.

![f0 against temperature](datasheet_f0_temperature.png)

f0 from 0 to 70 °C at each signed corner's supply, with each corner's code held: 3668 to 4366 Hz at tt (code 6), 3671 to 4382 Hz at slow_cold (code 0) and 3854 to 4569 Hz at fast_hot (code 15), from the channel.

![Slew edges](datasheet_slew.png)

Both edges of each conveyor, X into 10 pF with a 100 mV step at tt, from the extracted conveyor: CCII A rises at 19.4 V/ms and falls at 26.4 V/ms, CCII B at 9.4 and 11.8 V/ms. Note that the step response into 10 pF with no resistive load rings, with an overshoot of about 40 % for CCII A and 30 % for CCII B, and settles within about 35 µs. In the channel each X is loaded by its filter resistor, where the overshoot is 20.4 % at most.

![Output noise density](datasheet_noise.png)

The output noise density at tt and code 6, from .noise on the channel: 3.2 µV/√Hz at 4 kHz and 176.7 µVrms from 1 to 10 kHz.

![THD against amplitude](datasheet_thd.png)

THD of a 4 kHz tone at tt against its amplitude, from the channel at code 6. It is 0.91 % at 100 mVpp and passes 1 % from 120 mVpp (1.16 %) up to 2.89 % at 200 mVpp. The second harmonic dominates throughout. It is made in CCII A's follower, whose bulk-driven pair carries a current that follows LP's level, so its delay and the filter's damping are modulated at twice the signal frequency. This record was made at tt alone and is not part of the sign-off.

![Model against the transistors](datasheet_model.png)

The Verilog-A model against the channel at tt and code 6, from the model bench run `build/sim_model_tt` of commit c05ab54: 3895 Hz against 3905 Hz (−0.25 %).

## Model

`model/nenwakefilter.va` is a behavioural model of the channel for records too long for the transistors. It holds the two integrators with R1, R2, C1 and C2, each conveyor's current gain, follower gain, X and Z resistance, port capacitances and Z lag, and each X stage's push and pull limits as a tanh-limited current. It carries the resistors' thermal noise and white and 1/f noise at each follower and each Z. It has no event operators. Every parameter comes from block simulations of the extracted conveyor, the resistors and the capacitor banks at the same corner and code, never from the channel's own response.

| Figure | tt, model | tt, channel | slow_cold, model | slow_cold, channel | fast_hot, model | fast_hot, channel |
|---|---|---|---|---|---|---|
| Code | 6 | 6 | 0 | 0 | 15 | 15 |
| f0 | 3895.2 Hz | 3904.8 Hz | 3670.9 Hz | 3670.7 Hz | 4526.0 Hz | 4568.5 Hz |
| Q | 1.944 | 1.942 | 1.848 | 1.854 | 2.149 | 2.101 |
| Gain at f0 | +0.02 dB | −0.02 dB | −0.36 dB | −0.43 dB | +0.97 dB | +0.62 dB |
| Slew ratio into 10 pF | 0.739 | 0.734 | 0.697 | 0.694 | 0.751 | 0.741 |
| Output noise, 1 to 10 kHz | 178.4 µVrms | 176.5 µVrms | 183.2 µVrms | 180.3 µVrms | 187.3 µVrms | 186.4 µVrms |

These come from `signoff sim signoff/nenwakefilter.toml model --corner CORNER --samples 0 -j 1`, at tt on commit c05ab54 and at slow_cold and fast_hot on commit 4ee1ee0, with the same circuits. slow_cold and fast_hot are measured at 0 °C and 0.45 V and at 70 °C and 0.55 V. The model's Q is 2.3 % high at fast_hot, where CCII B's X impedance at 4 kHz has a reactive part that the model leaves out.

The response at every code at 0, 27 and 70 °C, at each signed corner's process, passives and supply, is recorded from the model in `doc/model_response.md`, written by `make model-record` (commit cfe5a34, 3 min 44 s with the three corners side by side). Those figures come from the model alone. At tt, code 6 gives 3661 Hz at 0 °C and 4342 Hz at 70 °C there.

Compile the model with `make model`, which runs `openvaf model/nenwakefilter.va -o build/model/nenwakefilter.osdi`. Load it in ngspice with `pre_osdi` in a `.control` block before the netlist is read, and instance it as a device whose name begins with N:

```
.model channel nenwakefilter r1=2.4127e6 r2=2.5617e6 c1=30.92p c2=7.753p beta_a=1.0078 tau_a=1.795u
NDUT vdd 0 in out vcm channel
.control
pre_osdi build/model/nenwakefilter.osdi
.endc
```

The trim code is not a pin of the model. Give C1 and C2 at the code you want, with the other parameters printed by the model bench at your corner. Parameters that are not given keep rough defaults that belong to no corner.

## Layout

![Layout of the conveyor](ccii_layout.png)

Only the conveyor is drawn. Its cell is 174.2 µm by 47.0 µm (8180 µm²), and the run `signoff run -j 1 signoff/ccii.toml` of commit ff2d676 found it DRC clean (antenna and density rules not run) and matching its schematic in LVS. The NMOS mirror and the Z copies with their cascodes are interleaved in common centroid between dummies. The input pair's devices M1 and M2 stand in two separate n-wells of equal size and surroundings, every well whose bulk carries a signal is a well of its own, and `make rules` finds every N+ area within 20 µm of a substrate tie (LU.b) and no wide-line spacing violation. The bias cell and the capacitor slices are not drawn yet.

## Not met or not covered

- At four crossings at 70 °C and 0.45 V, CCII B's Z output resistance falls to 107 to 147 times R2, under its design target of 150. Q and the gain at f0 are met there.
- THD exceeds 1 % from 120 mVpp at tt. The specification asks for 100 mVpp, which is met.
- The bias cell and the capacitor slices are simulated from their schematics, with estimated wire loads. No layout of the whole channel exists.
- A second channel at another tone, sharing the bias through the reserved sinks, is not built.
