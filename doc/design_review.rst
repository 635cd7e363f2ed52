Design review
=============

The plan was reviewed against the specification before design work, and a second review of the plan found two more cases (DR-7 and DR-8). A third reading of the conveyor's corners and of the revised plan gave DR-9 to DR-17, the work on them gave DR-18 to DR-20, and the model and the datasheet curves gave DR-21 and DR-22. DR-23 to DR-30 and DR-40 stand in their own table, and DR-31 to DR-39 in the last one. Each finding below gives the failing case, its severity, the fix or the reason for none, and the run that covers it. Figures of DR-1 to DR-8 come from the schematic of the first conveyor, in the run ``signoff run signoff/nenwakefilter.toml`` of commit b9b0fe9 (repeated by CI on commit 920b4ca), and describe that conveyor. Figures of DR-9 and on come from the extracted conveyor, with the bias and capacitor cells from their schematics, in the run ``signoff run signoff/nenwakefilter.toml -j 7`` of commit e6a4121, unless another run is named. The crossing figures come from ``make crossings`` and stand in ``doc/crossings.md`` with the commit they ran on. A run marked "passed" was run and its row met. A run marked "open" has not been run at every corner it names, or has a figure that is not met yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR-1
     - The pair's gmb/gm was taken as 0.41. At the bias of the channel the LV PMOS gives less, so a pair at 15 nA a side misses the 250 uVrms noise row once CCII B's input, R2, VCM and the Z shot noise are each counted through their own transfer.
     - high
     - Pair at 41.5 nA a side, CCII B's noise counted first. Measured at M1's bias (bulk forward-biased at VDD/2): gm = 1.18 uS, gmb = 0.268 uS, gm/gmb = 4.39 at tt and 4.67 at slow_cold, so (gm/gmb)^2 is about 19, not 50.
     - Noise deck at tt, each device's contribution listed in its log: 179.4 uVrms (passed). The follower deck prints gm and gmb of M1.
   * - DR-2
     - With the pair's gates at a fixed bias and two free drains, nothing forms Y - X, and X latches through the pull device.
     - high
     - The non-tailed pair is loaded by an NMOS mirror (M6 diode on the X side, M7 on the Y side), so the error forms at node E. M3 pushes from E. The pull current is J minus a one-fifth replica of the push current (M5, M10 to M12), mirrored five times into M8, so push and pull move in antiphase and the quiescent current is set by J from the IB branch.
     - Follower deck prints the gain with its sign: +0.9952 at tt (error 0.48 %), errors of 1.19 % at slow_cold and 1.37 % at fast_hot, worst 1.16 % over 30 seeds at tt (passed). Slew deck in both edge orders: 11.65 V/ms and ratio 0.866 at tt, ratio 0.860 at slow_cold (passed), ratio 0.563 at fast_hot (open, the pull edge is capped at five times the J branch).
   * - DR-3
     - The follower's delay at f0 removes damping in the biquad, so Q and gain rise and move with corner.
     - high
     - No compensation capacitor is used. Into R and 10 pF the follower overshoots 18.6 % at tt and 4.9 % at slow_cold. Its delay at 4 kHz loaded by R is 3.3 us at tt (4.7 us at slow_cold, 2.6 us at fast_hot), above the 2 us target, so Q and gain are centred with R2 = 0.97 R1 and C1/C2 = 4.
     - Stability deck with the delay printed beside the overshoot (passed at tt and slow_cold, open at fast_hot with 26.8 %). Trim bench: Q = 2.02 and -0.11 dB at tt, Q up to 2.12 and gain up to +0.29 dB at slow_cold (passed at every corner).
   * - DR-4
     - Rz of 50 R or less gives -0.8 to -1.4 dB of gain, and centring one knob moves the other row out.
     - high
     - Cascoded NMOS pull devices at X and Z (the LV NMOS has only 1 to 4 V of Early voltage), long PMOS Z devices, R = 2.41 Mohm.
     - Follower deck prints Rz: 376 Mohm (156 R) at tt, 255 Mohm (106 R) at slow_cold and 417 Mohm (173 R) at fast_hot. The 150 R target is missed at slow_cold, and the trim bench's gain there (+0.29 dB) is the binding check (passed).
   * - DR-5
     - The first grid left gaps between codes at the slow passive corner, and fixed parasitics widen the span.
     - high
     - Both capacitors are built from one slice (base 1.51 pF drawn, unit 0.0968 pF), sixteen slices for C1 and four for C2. The effective base is placed near 0.744 of the typical need with the parasitics counted.
     - Trim bench prints f0 at codes 0 and 15: 5362 and 2781 Hz at tt (code 6 picked, 3911 Hz), 3914 and 2029 Hz at slow_cold (code 0), 7895 and 4096 Hz at fast_hot (code 15). f0 after trim lies within 3904 to 4109 Hz at every corner and supply (passed). The crossing runs are open.
   * - DR-6
     - LP follows IN's DC and swings twice the output, so a low input DC starves CCII B's Z PMOS.
     - high
     - IN's DC is held within VCM +/- 25 mV.
     - Tone bench at tt with IN's DC at VCM - 25 mV and VCM + 25 mV: -0.54 dB and +0.05 dB (passed). At slow_cold, in single ``signoff sim`` runs of the tone and thd benches on the same commit: -0.67 dB and -0.09 dB, and 0.50 % THD for 100 mVpp at f0 (passed).
   * - DR-7
     - VCM is an output with no stated load, so a user returns the 20 kohm source to VCM. The VCM stack carries 0.38 nA at tt (12 pA at slow_cold), so the signal current through R1 moves CCII B's Y. A bench that sets IN's DC with a controlled source from VCM hides this.
     - high
     - VCM's permitted load is stated as a high-impedance one (gates only, under 4 pA at slow_cold). The input source is returned to VSS with its own DC, and every bench sets that DC from V(VCM) numerically after an operating point, with no controlled source.
     - Project row vcm_ripple: the 4 kHz amplitude on VCM during the tone run (1.27 uV at tt, passed).
   * - DR-8
     - The trim grid was checked only with the bench's 0.5 pF on OUT, while the plan allows 0 to 1 pF. At slow_cold code 0 is already near the low limit, and 1 pF on OUT lowers f0 by about another 1 %, with no lower code left. With fast passives and no load, code 15 lands high in the same way.
     - medium
     - The OUT load is specified as 0.1 to 0.9 pF, and the grid was moved up by 0.6 % of f0 for it. A single run at slow_cold with 1 pF had given 3855.5 Hz at code 0 before that move.
     - Project row f0_trimmed_load with 0.1 and 0.9 pF at every corner: 3886 to 4115 Hz (passed).
   * - DR-9
     - The X stage was class-AB on one edge only. The pull was J minus a one-fifth push replica mirrored five times, so push plus pull was fixed at 5 J and the pull never exceeded twice its quiescent current. The slew ratio was 0.866 at tt and 0.563 at fast_hot, and the step into 10 pF rang at fast_hot.
     - high
     - The replica ratio is K = 1.25 (M5) and the pull mirror has N = 7 (M8, seven 0.5u/4u fingers), so N/K is 5.6 and the pull's ceiling is 7 J, well above the push edge's need. The slew deck prints each edge's peak current and the pull's peak over 0.7 x 10 pF x the push edge's largest slope.
     - Slew deck at every corner: ratio 0.735 at tt, 0.685 at slow_cold, 0.755 at fast_hot, slower edge at least 8.26 V/ms, pull peak 1.30 to 1.46 times the need for CCII A and 1.11 to 1.21 times for CCII B (passed). Crossings: ratio 0.685 to 0.764 (passed). Planted fault ``tests/faults/pull_mirror_two_fingers.patch`` (N = 2) is caught by the slew_ratio row (passed).
   * - DR-10
     - CCII A's follower delay at 4 kHz was 3.3 us at tt and 4.9 us with ss transistors and bcs passives at 0 C and 0.45 V, where the trimmed channel gave Q = 2.36 and +1.25 dB.
     - high
     - CCII A takes 24 nA, its pair is biased at a fixed multiple of IB through a well held at VDD/2 (DR-18), and M3 is sized for the output transconductance (W/L 2.6). R2 = 1.06 R1 and C1/C2 = 4 centre Q and gain over the corners and crossings.
     - Stability deck prints the delay: 1.86 us at tt, 1.64 us at slow_cold, 2.35 us at fast_hot, 1.64 to 2.29 us at the crossings (passed, within 2 us at tt and +-0.9 us of spread). Trim bench: Q from 1.85 to 2.10 and gain from -0.43 to +0.62 dB over the signed corners, Q 1.85 to 2.07 and gain -0.48 to +0.51 dB at the crossings (passed).
   * - DR-11
     - The overshoot of 26.8 % at fast_hot had not been analysed, and tuning to the 25 % row alone would move the failure to another corner.
     - high
     - The loop's second pole is the pull gate (node S). The pull mirror is built from short 0.5u/4u fingers, so that pole stays well above the crossover; a long 1u/8u mirror gave 32 % (see the failures record). No capacitor is added at X. The deck prints the Y-to-X peaking and bandwidth loaded by R alone and by R with 10 pF beside the step overshoot.
     - Stability deck: CCII A 19.6 % at tt, 20.4 % at slow_cold, 19.7 % at fast_hot, CCII B 8.9 to 11.1 %. With R alone there is no peaking. With R and 10 pF CCII A peaks 1.64 to 1.87 dB with a bandwidth of 91 to 140 kHz. Crossings: 17.7 to 21.8 % (passed against 25 %; 20 % was aimed at and slow_cold is 0.4 % over that aim).
   * - DR-12
     - f0 after trim was 4109 Hz at fast_hot and 0.55 V and 4584 Hz at 70 C, 0.3 % inside both rows with the grid at its end.
     - medium
     - The capacitor base was placed again on the extracted conveyor (DR-16), and the trim code is aimed at 3985 Hz, a little under 4 kHz, because rhigh lifts f0 by about 12 % at 70 C but lowers it by only 6.5 % at 0 C.
     - Trim bench (run of commit e6a4121): 4103.9 Hz at fast_hot and 0.55 V, 4568.5 Hz at fast_hot and 70 C. At tt that run picked code 5 and gave 4596.6 Hz at 70 C; with the 3985 Hz aim, ``signoff sim signoff/nenwakefilter.toml trim --corner tt`` on commit 5085d15 picks code 6 and gives 3904.8 to 3909.6 Hz at 27 C and 4387.1 Hz at 70 C (passed).
   * - DR-13
     - The speed-up of DR-10 needs more output transconductance for the stability row, which the old 100 nA window and a uniform 150 R Rz target forbid, because Rz falls as 1/I.
     - high
     - CCII A may take up to 150 nA in each X device. Rz is split by weight: 40 R for CCII A and 150 R for CCII B. CCII B was moved from 12 to 10 nA because at 12 nA its Rz was 141 R at slow_cold (DR-20). The project rows rz_a and rz_b gate both.
     - Follower deck: Rz of CCII A 114 R at tt, 54 R at slow_cold, 183 R at fast_hot; CCII B 331 R, 180 R and 361 R (passed). Power bench: 344.5 nW at tt (passed). At four crossings at 70 C and 0.45 V CCII B gives 107 to 147 R, under its target, and Q and gain there are met (open, listed in the pending list).
   * - DR-14
     - The push edge is the loop's linear step response, so it grows with the loop. A pull ceiling of three times the quiescent current would give a ratio of 0.42 at fast_hot after the speed-up.
     - high
     - The pull's ceiling is 7 J against a push need of 0.7 x 10 pF x the push edge's largest slope, printed as a ratio by the slew deck.
     - Slew deck, as DR-9: the pull's peak is at least 1.10 times the need at every corner for both biases (passed).
   * - DR-15
     - A second high-impedance error node, or a stacked translinear loop, fails at 0.45 V or under mismatch.
     - high
     - Neither is used. The replica stage uses a small replica ratio K = 1.25 and a mirror ratio N = 7. The NMOS mirrors stay at W/L 1/8 or less so they turn off at ff and 70 C (DR-19).
     - The schematic-only xstage deck prints the X stage's operating point and its peak currents when run with ``signoff sim signoff/nenwakefilter.toml xstage --schematic``; no row reads it, so signoff does not run it. Follower deck with 30 mismatch samples: worst gain error 1.41 % at tt (passed).
   * - DR-16
     - A linear 4-bit grid with a first step of at most 6.2 % leaves about 0.3 % of f0 slack at each end, and the schematic's base gave 3852 Hz at slow_cold on the extracted conveyor.
     - medium
     - The base was placed again on the extracted conveyor (31.07 um square) so that the project row f0_trimmed_load, the tightest, keeps equal slack at slow_cold (code 0, 0.9 pF) and fast_hot (code 15, 0.1 pF).
     - Trim bench: f0_trimmed 3911.9 Hz at slow_cold and 4103.9 Hz at fast_hot; f0_trimmed_load 3882.4 Hz at slow_cold and 4117.2 Hz at fast_hot (passed, 0.06 % and 0.07 % inside).
   * - DR-17
     - A dummy with its diffusion at VDD in M1's well forward-biases 0.23 to 0.28 V onto LP, or onto VCM in CCII B.
     - medium
     - Dummies in a signal well tie source, drain and gate to the well's net. The layout script refuses a device in a well of another bulk.
     - ``signoff run signoff/ccii.toml``: DRC clean and LVS match (passed). Project row vcm_ripple on the extracted conveyor: 1.16 uV (passed). Planted fault ``tests/faults/merged_pair_well.patch`` is caught by LVS (passed).
   * - DR-18
     - With the bias devices' bulk at IB the pair's current, set by matching to the IB branch, spread by a factor of 2.9 over the corners. With their well at Y, J followed the input and the follower gave 1.9 % of gain error.
     - high
     - The bias devices sit in a well held at VDD/2 by a PMOS divider (MVU, MVL) inside the cell.
     - Follower deck: gain error 0.41 % at tt, 0.56 % at slow_cold, 0.72 % at fast_hot (passed).
   * - DR-19
     - The pair's offset moves the bulk bias of M1 against M2 and turns into gain error at about 0.14 % per mV, so 30 mismatch samples gave up to 2.8 %. An LV NMOS wider than W/L 1/8 conducts nanoamperes near VGS = 0 at ff and 70 C, so a wide mirror loses its ratio.
     - high
     - The NMOS load mirror is 2u/32u for matching, M3's W/L of 2.6 keeps node E inside its window at both ends of the corners, and every NMOS mirror stays at W/L 1/8 or less.
     - Follower deck with 30 mismatch samples: 0.10 to 1.41 % (passed).
   * - DR-20
     - At 12 nA CCII B's Z gave 141 R at slow_cold, on the schematic and on the extracted cell. At 0.45 V the cascode and the pull device share 0.225 V, about two weak-inversion saturation voltages, so the stack leaves saturation at the low end of the +-50 mV sweep.
     - medium
     - CCII B takes 10 nA, which raises Rz to 180 R at slow_cold. Its delay grows to 3.9 to 6.5 us, which the trim bench's Q and gain absorb.
     - Follower deck: 180 R at slow_cold (passed). Trim bench at tt: Q 1.94, gain -0.04 dB (passed).
   * - THD
     - The stretch row thd missed at tt: 1.08 % for 100 mVpp at 4 kHz with code 5 picked, in the run of commit e6a4121.
     - low
     - No circuit fix. The second harmonic dominates and is made in CCII A's follower. The bulk-driven pair's current follows LP's level, so the follower's delay, and with it the damping, is modulated at twice the signal frequency. With the trim aimed at 3985 Hz (DR-12) tt picked code 6, and the row was met. The resizing of DR-23 lengthened the delay, and the row has read 1.30 % since (DR-33).
     - THD bench at tt, run of commit e6a4121 (code 5): H2 1.81 % and H3 0.16 % at X of CCII A, H2 0.62 % at LP, H2 1.07 % and H3 0.08 % at OUT. Run ``signoff run -j 6 signoff/nenwakefilter.toml`` of commit 1c58039 (code 6): 0.91 % (passed, a stretch row). ``make thd-sweep`` (``doc/thd_sweep.md``): over 1 % from 120 mVpp.
   * - DR-21
     - A 100 mV step on Y with X into 10 pF and no resistive load, as the slew row asks, rings: X overshoots about 40 % for CCII A and 30 % for CCII B and settles within about 35 us at tt.
     - low
     - No fix. In the channel each X is loaded by its filter resistor, which damps the loop, and the overshoot there is held by the stability row. The datasheet states the ringing beside the slew curve.
     - ``make datasheet`` run curves-20261225-033006 (``doc/datasheet_slew.png``). Stability deck with R and 10 pF: 20.4 % at most (passed).
   * - DR-22
     - The model's f0 must agree with the transistors within 2 % at every corner, with every parameter from block simulations, never from the channel's own response.
     - high
     - The model bench picks the code on the transistors, then takes R1, R2, the bank capacitances and wire loads, and each conveyor's current gain, X and Z resistance, port capacitances, lag, push and pull limits and noise from block simulations at that code and corner. At fast_hot the model leaves out the reactive part of CCII B's X impedance, and its Q is 2.3 % high.
     - Row model_f0 in the run of commit 1c58039: 0.25 % at tt, 0.01 % at slow_cold, 0.93 % at fast_hot (passed). Planted fault ``tests/faults/z_copy_ratio.patch`` moves the model's Q from 1.944 to 1.773 at tt and is caught by the current_gain row (passed).

Review of the drawn conveyor, the model and the plan of the second channel
---------------------------------------------------------------------------

DR-23 to DR-30 come from a review of the drawn conveyor and of the plan of the 2 kHz channel. DR-40 comes from the work on them (it was numbered DR-31 before the review of the two-tone top took that number). Unless another run is named, their figures come from the run ``signoff run -j 7 signoff/nenwakefilter.toml`` of commit d6b5a44 (verdict FAIL only on the 2 kHz model row, whose bench stopped on a solver warning, and on a fault build that two drawings started at once broke, both mended in commit 2007a41). The conveyor is extracted, and the bias and capacitor cells are schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR-23
     - fast_hot, follower deck with 30 mismatch samples: 1.88 % in the configured draw and 2.19 and 2.44 % in two others, mean plus three sigma 2.07 %, while CI ran the mismatch at tt only.
     - high
     - The sources were ranked first, on the schematic at fast_hot, each with the mismatch of all other devices off (``mm_ok=0``). Standard deviation of the signed gain error, CCII A and CCII B: NMOS mirror M6/M7 0.32 and 0.48 %, pair M1/M2 0.26 and 0.36 %, X stage 0.11 and 0.43 % (of which the replica mirror M10/M11 0.09 and 0.40 %), bias devices 0.03 and 0.10 %. The gain error follows the offset at 0.09 to 0.18 % per mV, and the systematic offset is about 0.057 times V(E) - V(D). The mirror went to 3.2u/51.2u (2.56 times the area), the pair and bias devices to twice the area at the same W/L (7.7u/5.6u), the replica mirror to 1.5u/12u, and the gate area of M3/M4 to 1.6 times (25.8u/9.9u) to keep the loop stable with the slower mirror. CCII B was moved to 14 nA and CCII A to 22 nA so that CCII B drives the shorter R2 (DR-40).
     - Project rows follower_gain_error_mismatch_corners and follower_gain_error_3sigma, 30 samples at tt, slow_cold and fast_hot: worst 1.15 % (fast_hot sample 9), mean plus three sigma 1.38 % (passed). Two more draws outside CI (``signoff sim ... follower --seed 101`` and ``--seed 202``, commit 1f8594d): worst 1.43 and 1.14 %, mean plus three sigma 1.77 and 1.48 %, both at fast_hot.
   * - DR-24
     - Layout of ccii. M3/M4, M8/M9 and M8C/M9C were two PCells side by side, so a gradient moved beta with no mismatch draw to show it.
     - medium
     - M3/M4 and M8C/M9C are drawn ABBA between dummies, the two B pieces as one PCell that shares the Z drain. M8/M9 are six and six pieces in two rows, ABABAB over BABABA, whose centres coincide. M6/M7 are drawn whole, side by side between dummies (centres 52.6 um apart), because narrow ABBA pieces raised CCII B's nominal gain error at fast_hot from 0.48 to 1.0 % (see ``doc/failures.md``). A gradient across M6/M7 therefore still appears as an offset.
     - ``make gds`` prints every pair's centre offset (0 for M3/M4, M8/M9, M8C/M9C). ``signoff run -j 3 signoff/ccii.toml`` of commit 2007a41: SIGNOFF PASS. current_gain: 2.43 % at fast_hot (passed).
   * - DR-25
     - The two-tone top draws about 505 nW, over the specification's 400 nW if that row were read as the two-tone top's.
     - high
     - Not adopted as a limit on the two-tone top. The power row belongs to the one-channel top, and the two-tone top is held to 550 nW by the project row power_two_tone.
     - Rows power 361.7 nW and power_two_tone 542.0 nW at tt (passed). Split at tt: 10 nA reference, 434.1 and 276.6 nA in CCII A and B of the 4 kHz channel, 219.3 and 138.5 nA in those of the 2 kHz channel.
   * - DR-26
     - The fallback of the 2 kHz conveyors to the 4 kHz currents halves omega0 tau and doubles R/Rz, so Q and gain move.
     - medium
     - Not taken. The half currents hold every 2 kHz row except current_gain_2k, which the fallback makes worse (5.08 % against 4.30 % in the trial of the 2 kHz follower bench at full current).
     - trim_2k rows at every corner: Q 1.83 to 2.08, gain -0.54 to +0.41 dB (passed).
   * - DR-27
     - The off banks' switch leakage damps the 2 kHz channel twice as hard, largest at ff and 70 C with most banks off.
     - medium
     - No change. One slice at code 0 conducts 0.0206 nS at fast_hot, so the twenty slices on OUT add 0.057 % of 1/R2 to the 4 kHz channel's damping and 0.114 % to the 2 kHz channel's.
     - ``signoff sim ... capbank_off --corner fast_hot`` of commit 1f8594d. trim_2k at the crossing ff_wcs_70c in ``make crossings`` (``doc/crossings.md``).
   * - DR-28
     - Seven and seven pull fingers cannot share a centroid in one row.
     - low
     - The pull mirror now has six fingers (N = 6, needed for the slew ratio, DR-40), drawn in two rows of three and three with the order reversed, whose centres coincide in x and y.
     - As DR-24.
   * - DR-29
     - CI time. Step 4 adds the follower at four bias points and three corners, the trim and tone of the two-tone top with 30 Q samples, and the two-tone power and start-up.
     - low
     - The trim searches align IN once per search instead of at every code, and sweep only the band the figures read, which cut trim from 1632 to 499 s and trim_2k from 2881 to 883 s of CPU at the same figures. Every row stays in CI. The README lists the CPU time of one run of each bench.
     - The whole ``signoff run`` of the models configuration took 13 min 21 s on 7 jobs (85 min of CPU). The time of ``.ci/run`` is in the README.
   * - DR-30
     - 2 kHz channel at fast_hot and 70 C: the current-gain error of its conveyors is 4.3 % against 2.55 % in the 4 kHz channel.
     - high
     - The cause is the forward current of the source-to-well junctions at X (M2, M3, M4, M5, sources at VDD, wells at X), about 11 nS, which reaches R without passing M3 or M8, so Z does not copy it. Its share is that conductance times R, so doubling R doubles it. No conveyor change within the specification removed it (``doc/attempts/current_gain_2k.md``). current_gain_2k stays unmet and pending, marked out of reach. f0 of the 2 kHz channel at 70 C is met, with no margin.
     - current_gain_2k: 4.20 % at fast_hot (missed, pending). f0_over_temperature_2k: 2299.8 Hz at fast_hot and 0.55 V against 2300 Hz (passed by 0.2 Hz).
   * - DR-40
     - The resizing of DR-23 raised CCII A's X capacitance from 1.10 to 1.88 pF, and the Z current that charges it damps OUT by about Cx/C2: Q 1.74 and -0.88 dB at slow_cold. The larger pair and Z devices add fixed capacitance at LP and OUT, which compressed the grid's span so that the load row missed by 0.16 %. The slower loop cut the slew ratio to 0.629 at slow_cold, and with the shorter R2 CCII B at 10 nA gave 1.37 % of gain error at fast_hot.
     - high
     - Both channels use 20 and 5 slices, R1 599 um and R2 629.3 um of rhigh per segment (R2/R1 = 1.05), wire loads scaled with the slice count, the base 31.07 um. The pull mirror has six fingers. CCII A takes 22 nA and CCII B 14 nA.
     - trim rows: Q 1.83 to 2.09, gain -0.51 to +0.56 dB, f0_trimmed_load 3884.4 and 4114.3 Hz, f0_over_temperature up to 4576.9 Hz (passed). slew_ratio 0.693 at slow_cold, stability 18.3 % at most (passed).

Review of the two-tone top and of the trim across the passive spread
--------------------------------------------------------------------

DR-31 to DR-34 come from a run of the landed design from a clean clone and from a reading of its records, DR-35 to DR-39 from a reading of the plan for the trim window, the yield record and the drawn capacitor bank. DR-34, DR-37 and DR-38 belong to the drawing of the capacitor bank and stay open until it is drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR-31
     - tt transistors with rhigh 1.3056 times typical. No code keeps both f0 rows of the 4 kHz channel: code 0 gives 4121.8 Hz at 27 C and 0.55 V and 4645.9 Hz at 70 C and 0.55 V, code 1 gives 3875.6 Hz at 27 C and 0.5 V.
     - high
     - The code is picked from both rows (window rule of the trim procedure), and the trim yield is recorded over the passive spread. The die lies in the band between codes 0 and 1 that a 4-bit linear grid cannot trim (DR-39).
     - Code sweep ``build/repro/dr31`` on commit af3529f, tables in ``doc/attempts/trim_window.md`` (reproduced). ``doc/trim_yield.md`` holds the die in its check against the trim bench, as a loss.
   * - DR-32
     - Every ngspice run of trim_2k and tone_2k kept every vector, 2.04 GB at its peak, and CI runs eight at once.
     - medium
     - The trim and tone benches save only V(IN), V(VCM) and the outputs.
     - trim_2k at tt, 70 C and 0.55 V (three conditions) through ``/usr/bin/time -v signoff sim -j 1``: 2.04 GB before (``build/w/mem0``), 0.11 GB after (``build/w/mem1``), the same figures (passed). The peak memory is kept in the README's bench table.
   * - DR-33
     - The stretch row thd reads 1.30 % at tt and no list named it.
     - medium
     - The row stands in ``signoff/pending`` under ``thd_stretch`` with its figure. One attempt in CCII A's input stage held a quarter of the pair's current against LP's level: THD fell to 0.95 % at code 6 but the follower's gain error under mismatch reached 2.17 % (mean plus three sigma at fast_hot) and four other rows missed, so it was not kept (``doc/attempts/thd.md``).
     - thd bench at tt, runs ``build/runs/thd_before`` and ``build/runs/thd_split`` of the attempt's record (open, stretch).
   * - DR-34
     - The datasheet and README quote figures and curves from runs before the last bias and resistor change, and the README repeats the datasheet.
     - medium
     - Open. Every figure and curve is regenerated on the final commit once the capacitor bank is drawn.
     - Open.
   * - DR-35
     - 2 kHz channel, tt, MIM 3.5 % low: code 6 gives 2304.7 Hz at 70 C and 0.55 V, code 7 gives 1935.5 Hz at 27 C and 0.5 V. The 2 kHz conveyors' share of the rise is twice the 4 kHz conveyors', because g·R doubles with R.
     - high
     - The 2 kHz channel runs on ``ccii_half``, with half of ccii's W/L in every device at half the current, so the junction width at X halves with the current (``doc/attempts/trim_window_2k.md``). Its f0 rise at tt fell from 13.94 to 12.56 % (4 kHz channel 12.39 %), and current_gain_2k is met (2.76 % at fast_hot, extracted).
     - Code sweep ``build/repro/dr35`` on commit af3529f (reproduced). ``doc/trim_yield.md`` holds the die in its check against the trim bench.
   * - DR-36
     - The conveyors' share of the rise had a target without a mechanism.
     - high
     - The mechanism was shown on the follower testbenches: β of both conveyors of both channels at 27 C and 0.5 V and at 70 C and 0.55 V, at tt and ff. At tt √(βA·βB) rises 2.5 % in the 4 kHz channel and 4.8 % in the 2 kHz channel on ccii, 2.9 % on ccii_half. Three ways to lower it were judged on every row: ccii_half (kept), the 4 kHz channel's resistors with twice the capacitance at half the current (follower gain error 2.82 % at fast_hot, rejected) and less forward bias on the junctions at X through VCM raised 19 to 35 mV in three sizings (``doc/attempts/x_forward_bias.md``). The last cut the 4 kHz channel's f0 rise at tt from 12.40 to 11.75 %, but each sizing missed a row (the 2 kHz follower mismatch, start-up, or power_two_tone), so the 4 kHz channel keeps its share of the rise (2.5 % in √(βA·βB) at tt).
     - Follower testbench runs ``build/w/beta``, ``build/runs/a3_beta`` and ``build/w/r4k``, and the runs of ``doc/attempts/x_forward_bias.md``; tables in ``doc/attempts/trim_window.md`` and ``doc/attempts/trim_window_2k.md``.
   * - DR-37
     - An off bank's floating plate keeps its capacitance to substrate on the filter node, which shrinks the extracted span by 0.6 to 1.6 %.
     - high
     - Open, with the drawing of the capacitor bank.
     - Open.
   * - DR-38
     - capbank_dnl divides by the slice's own average step, so a span loss shared by every bank cancels out of it.
     - medium
     - Open. The locked row is 0.1 LSB, and project rows for the extracted span and each channel's largest f0 step come with the drawn slice.
     - Open.
   * - DR-39
     - Even with no conveyor share, the 27 C row limits the window to about 6 %, under the grid's first step of 6.2 %, so the band between codes 0 and 1 near RC 1.30 at tt cannot be trimmed.
     - medium
     - The window is the tightest of the bounds at 27 C at both supplies and at 0 and 70 C at both supplies, each carried back by the code's own ratios. The yield record names every band that no code can trim, and the datasheet quotes it.
     - ``make trim-yield`` (``doc/trim_yield.md``).
