Design review
=============

The plan was reviewed against the specification before design work, and a second review of the plan found two more cases (DR-7 and DR-8). Each finding below gives the failing case, its severity, the fix or the reason for none, and the run that covers it. Figures come from the schematic, in the run ``signoff run signoff/nenwakefilter.toml`` of commit b9b0fe9 (repeated by CI on commit 920b4ca with the same circuits and the same figures), unless a single ``signoff sim`` run is named. A run marked "passed" was run and its row met. A run marked "open" has not been run at every corner it names, or has a figure that is not met yet.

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
