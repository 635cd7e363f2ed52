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

## THD above 1 % at tt
The stretch row thd gives 1.89 % for a 100 mVpp tone at f0 at tt (0.50 % at slow_cold in a single run). LP swings twice the output and compresses in the class-AB stage of CCII A. This is open and listed in `signoff/pending`.

## Slow pull edge at fast_hot
At fast_hot the conveyor slews 17.5 V/ms up but 9.84 V/ms down into 10 pF, a ratio of 0.563 against 0.6. The pull current is five times the J branch less the push replica, so it can never exceed five times J (about 100 nA), while the push device gives more at ff and 70 C. This is open until the X stage is resized with the corners.

## Overshoot at fast_hot
The follower overshoots 26.8 % into R and 10 pF at fast_hot, against 25 %. It has no compensation capacitor. The cause has not been analysed yet, and the row is open.
