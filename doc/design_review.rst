Design review
=============

The plan was reviewed against the specification before design work, and a second review of the plan found two more cases (DR-7 and DR-8). Each finding below gives the failing case, its severity, the fix or the reason for none, and the run that covers it. Figures come from schematic simulations with ``signoff sim signoff/nenwakefilter.toml BENCH --corner CORNER``. A run marked "passed" was run and its row met. A run marked "open" has not been run at every corner it names, or has a figure that is not met yet.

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
     - Noise deck at tt, each device's contribution listed in its log: 178.9 uVrms (passed). The follower deck prints gm and gmb of M1.
   * - DR-2
     - With the pair's gates at a fixed bias and two free drains, nothing forms Y - X, and X latches through the pull device.
     - high
     - The non-tailed pair is loaded by an NMOS mirror (M6 diode on the X side, M7 on the Y side), so the error forms at node E. M3 pushes from E. The pull current is J minus a one-fifth replica of the push current (M5, M10 to M12), mirrored five times into M8, so push and pull move in antiphase and the quiescent current is set by J from the IB branch.
     - Follower deck: gain +0.9930 at tt (error 0.70 %), +0.9867 at slow_cold (1.33 %); 30 seeds at tt from 0.986 to 1.005 (worst error 1.38 %) and at slow_cold worst 1.92 % (passed at tt and slow_cold, fast_hot open). Slew deck in both edge orders: 11.65 V/ms and ratio 0.866 at tt, 10.26 V/ms and 0.860 at slow_cold (passed).
   * - DR-3
     - The follower's delay at f0 removes damping in the biquad, so Q and gain rise and move with corner.
     - high
     - No compensation capacitor is used. The follower is stable into 10 pF without one (17.4 % overshoot at tt, 4.3 % at slow_cold). Its delay at 4 kHz loaded by R is 3.3 us at tt, above the 2 us target, so Q and gain are centred with R2 = 0.97 R1 and C1/C2 = 4.
     - Stability deck with the delay printed beside the overshoot (passed at tt and slow_cold, fast_hot open). Trim bench at tt: Q = 2.02, gain -0.09 dB (passed); other corners open.
   * - DR-4
     - Rz of 50 R or less gives -0.8 to -1.4 dB of gain, and centring one knob moves the other row out.
     - high
     - Cascoded NMOS pull devices at X and Z (the LV NMOS has only 1 to 4 V of Early voltage), long PMOS Z devices, R = 2.41 Mohm.
     - Follower deck prints Rz: 376 Mohm into a 2 Mohm load at tt, 255 Mohm at slow_cold (127 R). The 150 R target is missed at slow_cold, and the trim bench's gain at that corner is the binding check (open).
   * - DR-5
     - The first grid left gaps between codes at the slow passive corner, and fixed parasitics widen the span.
     - high
     - Both capacitors are built from one slice (base 1.52 pF drawn, unit 0.0975 pF), sixteen slices for C1 and four for C2. The effective base is placed near 0.748 of the typical need with the parasitics counted.
     - Trim bench at tt: f0 = 5330 Hz at code 0 and 2762 Hz at code 15, code 5 picked, 4070.5 Hz trimmed (passed). Corner and crossing runs open.
   * - DR-6
     - LP follows IN's DC and swings twice the output, so a low input DC starves CCII B's Z PMOS.
     - high
     - IN's DC is held within VCM +/- 25 mV.
     - Tone bench at tt with IN's DC at VCM - 25 mV and VCM + 25 mV (see the README for the figures). slow_cold open.
   * - DR-7
     - VCM is an output with no stated load, so a user returns the 20 kohm source to VCM. The VCM stack carries 0.38 nA at tt (12 pA at slow_cold), so the signal current through R1 moves CCII B's Y. A bench that sets IN's DC with a controlled source from VCM hides this.
     - high
     - VCM's permitted load is stated as a high-impedance one (gates only, under 4 pA at slow_cold). The input source is returned to VSS with its own DC, and every bench sets that DC from V(VCM) numerically after an operating point, with no controlled source.
     - Project row vcm_ripple: the 4 kHz amplitude on VCM during the tone run (1.3 uV at tt, passed).
   * - DR-8
     - The trim grid was checked only with the bench's 0.5 pF on OUT, while OUT may carry 0 to 1 pF.
     - medium
     - Both load extremes run through the trim search.
     - Project row f0_trimmed_load at 0 and 1 pF at every corner (open until the corner runs pass).
