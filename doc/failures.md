# Design failures

Each entry is a failure met while designing the channel, with its cause and the fix that was made. The figures come from schematic simulations at tt unless another corner is named.

## Z output resistance of 28 Mohm
The first conveyor had plain NMOS pull devices at X and Z. Its Rz was 28 Mohm against the 150 R target. The kit's LV NMOS has an Early voltage of only 1 to 4 V in weak inversion, even at L = 32 um (the PMOS reaches 15 to 28 V), so the Z pull device set Rz. The fix was a cascode on both pull devices (M8C, M9C), with equal cascodes so that M8 and M9 keep the same drain voltage and the current gain stays near one.

## Cascode too close to the rail
With the cascode gate taken from a W/L 1/40 diode, the cascode sources sat at 67 mV, under three thermal voltages, and Rz reached only 143 Mohm. A weaker diode (0.3/40) lifts the sources to 0.12 V, and Rz is 376 Mohm into a 2 Mohm load.

## Leaky trim switches damped the filter
A single NMOS switch per bank gave Q = 1.18 and -3.3 dB at tt. An off LV NMOS (threshold near 0.2 V) leaks enough that its off resistance is comparable to the bank's reactance at 4 kHz, so every off bank acts as a resistor in series with its capacitor. The bank switch is now two NMOS in series with a PMOS that lifts the middle node to VDD when the bit is low, so the upper NMOS sees a negative VGS and the bottom plate floats. The capbank slice gained a VDD port for this.

## Capacitors sized for another resistor
The slices were first sized for R = 2.4 Mohm while the resistors were drawn at 2 Mohm, so code 0 gave 6.47 kHz against the planned 5.35 kHz. The resistors are now 2.41 Mohm and the slices were rescaled.

## Q and gain high from the follower delay
With R1 = R2 and C1/C2 = 4 the channel gave Q = 2.14 and +0.5 dB. CCII A's follower delay at 4 kHz (3.3 us) removes part of the damping. R2 is now 0.97 R1, with C1/C2 = 4 from sixteen and four slices, which gives Q = 2.02 and -0.09 dB.

## Bias mirror out of saturation at fast_hot
Wider mirror devices left the reference diode with only 0.05 to 0.1 V of VGS at fast_hot. The mirror now uses W/L = 1/80, which lifts VGS to 0.16 to 0.27 V.

## VCM cannot take a load
The VCM stack carries 0.38 nA at tt and 12 pA at slow_cold. A 1 nA load moves VCM by -35 mV at tt and -127 mV at slow_cold, and a 5 pF load to VSS alone takes 74 ms to settle at slow_cold. No fix was made in the stack. VCM is specified as a high-impedance reference (gates only) and the input source must be returned to VSS (see the design review, DR-7).

## Pull capped at five times J
The first X stage pulled with J minus a one-fifth push replica, mirrored five times, so push plus pull was fixed at 5 J and the pull never exceeded twice its quiescent current while the push grew freely. The slew ratio into 10 pF was 0.563 at fast_hot (17.5 V/ms up, 9.84 V/ms down). The pull is now J minus a replica with K = 1.25 (M5), mirrored seven times (M8), so its ceiling is 7 J and both edges are class-AB. The slew deck prints each edge's peak current and the pull's peak over 0.7 x 10 pF x the push edge's largest slope.

## Overshoot at fast_hot
The first conveyor overshot 26.8 % into R and 10 pF at fast_hot. The loop's crossover moved up at ff and 70 C while the pull gate's own pole (node S) stayed put. A long pull mirror (1u/8u) made it worse: 32 % overshoot from the S-node pole. The pull mirror is now in 0.5u/4u fingers, M3 carries the output transconductance at W/L 2.6, and no capacitor is added at X: a capacitor at X was tried and taken out again, because the specification's conveyor has no compensation capacitor.

## Pair current spread by its own bias well
With the bias devices' bulk tied to IB, the pair's current (set by matching to the IB branch) spread by a factor of 2.9 between slow_cold and fast_hot, because the IB node moves with the threshold. The bias devices now sit in a well held at VDD/2 by a PMOS divider (MVU, MVL), so their bulk bias no longer follows the process.

## Bias well at Y
Tying the bias devices' well to Y made J follow the input: the follower gave 1.9 % of gain error and a peaking of its response into R alone. The well was moved to the VDD/2 node VB.

## Wide NMOS that will not turn off
At ff and 70 C an LV NMOS wider than W/L = 1/8 still conducts nanoamperes with VGS near zero, so the pull mirror lost its ratio and the replica subtraction failed. The NMOS mirrors are kept at W/L 1/8 or less, and the pull mirror is built from 0.5u/4u fingers.

## Offset turned into gain error
The pair's offset moves the bulk bias of M1 against M2, and the bulk coefficient turns it into a gain error of about 0.14 % per mV. Thirty mismatch samples gave up to 2.8 % against the 2 % row. The NMOS load mirror was enlarged to 2u/32u for matching, M3 was sized to W/L 2.6 so that node E stays inside its window at slow_cold (M7's VDS) and at fast_hot (M1's VSD), and the biases were set to 24 nA for CCII A and 12 nA for CCII B.

## Rz of CCII B under 150 R at slow_cold
At 12 nA, CCII B's Z gave 481 Mohm, 141 R, at slow_cold over +-50 mV, on the schematic and on the extracted cell alike. At 0.45 V the cascode M9C and M9 share 0.225 V, about two saturation voltages in weak inversion, so the stack leaves saturation at the low end of the sweep. CCII B now takes 10 nA, which gives 613 Mohm, 180 R, at slow_cold.

## Capacitor base placed on the schematic
With the base placed on the schematic and its estimated wire loads, the extracted conveyor gave 3852 Hz at slow_cold and code 0, under the 3880 Hz limit. The base was placed again on the extracted conveyor (31.07 um square), so that the load row's ends at slow_cold (0.9 pF) and at fast_hot (0.1 pF) keep equal slack.

## X-well group too close
With M3 and M4 enlarged, the X-well group in the push and mirror row sat 3 um from its neighbour and the well spacing rule failed in the layout script. The group gap is now 5 um.

## THD above 1 % at tt
The stretch row thd gave 1.89 % for a 100 mVpp tone at 4 kHz at tt with the first X stage, and 1.08 % with the class-AB one on the extracted conveyor at code 5. The second harmonic dominates and is made in CCII A's follower: the thd bench prints it at X of CCII A, at LP and at OUT. The bulk-driven pair's current follows LP's level, so the follower's delay, and with it the filter's damping, is modulated at twice the signal frequency. No circuit change was made for it. Once the trim was aimed at 3985 Hz, tt picks code 6 and the row gives 0.91 %, but THD still passes 1 % from 120 mVpp (`doc/thd_sweep.md`).

## Code at the top of a step at 70 C
With the trim aimed at 4 kHz, tt picked code 5 at 4091 Hz, the top of a 4.7 % step, and rhigh's temperature coefficient took it to 4596.6 Hz at 70 C and 0.55 V, 3.4 Hz inside the 4600 Hz limit. f0 rises about 12 % from 27 to 70 C but falls only 6.5 % from 27 to 0 C, so the code is now aimed at 3985 Hz. tt then picks code 6 at 3904.8 Hz and gives 4387.1 Hz at 70 C.

## Model edges limited by its own lag
With the follower lag τ placed on the model's X target, a step reached the X stage late and the model's edges were set by the lag rather than by its push and pull limits. The model gave a slew ratio of 0.985 against 0.734 for the transistors at tt. The lag now sits on the Z copy, so X slews at its current limits, and the model gives 0.739.

## Model Q low at tt from CCII B's lag
CCII B's lag was first measured from Y to Z, as CCII A's is, although B's Y sits at VCM and its signal enters as the X current through R2. The model gave Q = 1.920 against 1.938 for the transistors at tt. The lag of CCII B is now measured from the X current to Z, and the model gives 1.939 at the same code.

## Larger NMOS mirror without more Miller area
The mismatch run ranked the NMOS load mirror first among the sources of gain error. Doubling its area alone raised the follower's overshoot into R and 10 pF from 15.4 % to 32.3 % at tt on the schematic, because the mirror's pole at D sits inside the follower loop. The mirror is now 2.56 times its old area and the gate area of M3 and M4 grew by 1.6 at the same W/L, which brings the overshoot back to 18.4 % at most.

## Pair enlarged at the wrong W/L
Doubling the pair's width at L = 4 um gave a nominal gain error of 1.3 % at fast_hot, and doubling its length at W = 5.5 um gave up to 3.4 % under mismatch. Both move the pair's inversion level, which sets how strongly the offset turns into gain error. The pair and the bias devices were scaled at constant W/L instead (7.7u/5.6u).

## Slew ratio with the slower loop
With the larger Miller area the push edge slowed and the slew ratio fell to 0.629 at slow_cold with N = 7. The pull mirror now has six fingers (N = 6), which gives 0.69, and six and six fingers also share a centroid in two rows.

## Mirror drawn in narrow pieces
Cutting M6 and M7 into 1.6 um pieces for an ABBA row raised CCII B's nominal gain error at fast_hot from 0.48 % to 1.0 %, and a schematic with the same split showed it, so the cause is the narrow device and not the wiring. Series halves of the full width gave 1.56 %. M6 and M7 are drawn whole, side by side.

## Q and gain low after the resizing
The larger conveyor raised the X capacitance of CCII A from 1.10 to 1.88 pF at tt. The X stage charges it and Z copies that current onto OUT, which adds a damping of about Cx/C2, so Q fell to 1.74 and the gain to -0.88 dB at slow_cold. Q and gain were centred again with C1/C2 and R2/R1.

## Grid span short of the load row
The larger pair and Z devices add fixed capacitance at LP and OUT that does not scale with the code, which compresses the span of the trim grid. With 16 and 4 slices the load row missed by 0.16 %. Both channels now use 20 and 5 slices with shorter resistors, which dilutes the fixed part, and each Z copy shares its drain between its two pieces in the layout.

## CCII B against the shorter R2
With R2 at 1.99 Mohm CCII B at 10 nA gave a nominal gain error of 1.37 % at fast_hot and up to 2.85 % under mismatch. CCII B now takes 14 nA and CCII A 22 nA, which keeps the power about where it was, and the 2 kHz channel takes half of each.

## Half conveyor with half the Miller area
With every width of ccii halved at the same length for the 2 kHz channel, the push pair's gate-to-well capacitance halved with the loop's transconductances, so the follower kept its speed while the pole of X with the 10 pF load of the stability testbench fell to half. The overshoot into R and 10 pF rose to 34.7 % at slow_cold on the schematic, over the 25 % row, and the narrower NMOS mirror gave one mismatch sample of 2.09 % at fast_hot. The push pair of ccii_half now keeps 0.71 of ccii's gate area (14.2u/12.9u), which gives 17.7 % at most.

## Half conveyor with the push and mirror areas of ccii
Keeping ccii's gate areas on M3, M4, M5, M6 and M7 at half the width quartered the push pair's W/L and kept the mirror's at half the current. E fell by about 20 mV and D by about 40 mV, so E reached 0.10 V at slow_cold, where M7 leaves saturation, and D 0.10 V at fast_hot. The follower's gain error rose to 1.73 % at slow_cold and 3.14 % at fast_hot, and every mismatch sample at fast_hot passed 2 %. The mirror of ccii_half now has half of ccii's width at the same length, and the push pair sits between the two sizings.

## Pair current held against LP for THD
On the resized conveyor the stretch row thd reads 1.30 % at tt. Its second harmonic comes from CCII A's follower delay, which scales as one over the pair's current, and that current falls by a factor of about 1.35 for every 50 mV that LP rises. A quarter of MB1, MJ and MC was moved into the X well, so the pair's current follows LP a quarter less, and M6 and M7 were lengthened to 64 µm to keep the delay. These figures come from the channel and the conveyor with ccii extracted (runs `build/runs/thd_split`, `thd_split_code5`, `follower_split`, `follower_2k_split` and `trim_split` of the THD worktree). THD fell to 0.95 % at code 6, but the trim then picks code 5 at tt, where it reads 1.12 %. The follower gain error's mean plus three sigma reached 2.17 % at fast_hot and the 2 kHz conveyors' gain error 2.15 %, because D no longer moves with E, and f0_trimmed_load fell to 3874.7 Hz at slow_cold. No fix was kept. The gain accuracy of the non-tailed pair relies on the same current swing that makes the harmonic, and the delay falls only with more pair current, which the two-tone power budget does not allow, or with a larger mirror, which costs overshoot. The figures and the reasoning are in THD of the channel at f0 (Figures of the attempt, and Result).

## Raised VCM and the 2 kHz gain error at fast_hot
VCM was raised by a W/L ratio of 4 in its stack (22 mV at tt, 35 mV at fast_hot), with the conveyor's VB divider moved alike, to take forward bias off the junctions at X. The 2 kHz conveyors' gain error at fast_hot rose from 0.51 to 1.61 %, and to 2.52 % in the mismatch run (extracted, `build/runs/a1`). At that corner M1 sits at the edge of saturation, and its triode loss cancels the gain that the swing of E adds through the drain conductance of M7 and M1. The raised VCM lowers E by about 9 mV and the cancellation is lost. No fix was kept (Forward bias of the junctions at X).

## VCM start-up with equal decoupling halves
With VCM above VDD/2, equal capacitors to VDD and VSS start VCM at VDD/2 after the supply ramp, and the stack's 12 pA at slow_cold took 6.76 ms to move it the last 19 mV (schematic with the conveyor extracted, `build/runs/a1`). Splitting the 10 pF as 5.4 pF to VDD and 4.6 pF to VSS, the ratio of VCM to VDD at slow_cold, brought start-up back to 2.06 ms (`build/runs/a3`). The split was not kept, because the raised VCM was not.

## Pair current against the two-tone power budget
Setting VB above VCM (by a W/L ratio of 16 or 8 in the divider against 4 in the VCM stack) cures the 2 kHz gain error at fast_hot by raising the pair current, but it raised power_two_tone to 562.0 and 551.2 nW against its budget of 550 nW, and the overshoot at fast_hot to 22.0 and 19.5 % (power from the schematic with the conveyor extracted, overshoot from the extracted conveyor, `build/runs/a2` and `build/runs/a3`). The two-tone budget leaves about 8 nW, less than the pair current that the cure needs. No fix was kept.

## Load and input ranges wider than the rows
The pin tables allow 0.1 to 0.9 pF on OUT and OUT2 and an input DC level within VCM ± 25 mV, and the README said that the trim grid covered OUT's load range at every corner. The f0 and gain rows are met at every supply and temperature with 0.5 pF and the input at VCM, but not at some ends of those ranges. The capacitor base was balanced for the load rows at 0.5 V alone, and the input's DC level moves f0 and the gain at f0 through CCII A's bulk-driven pair. The load rows run at 0.5 V, the trim benches hold the input at VCM and the tone benches run the input's ends at tt alone, so no bench crosses the load or input ends with the supply ends at the passive corners. The circuit was not changed: the README and the datasheet state where the rows are met and which crossings fail, and that f0, Q and gain are referred to the IN pin.
