* Stand-in two-tone top for the measurement tests
* Two Tow-Thomas band-pass channels with ideal amplifiers, as in the one-channel stand-in.
* The 2 kHz channel has every capacitor doubled, so it picks the same code at half the f0.

.subckt towthomas IN OUT VCM VSS T0 T1 T2 T3 scale=1

* Lossy integrator with band-pass output
XRIN IN N1 VSS rhigh w=0.5u l=200u $ 2R for unity gain at f0
XRQ OUT N1 VSS rhigh w=0.5u l=200u $ 2R for Q = 2
C1 OUT N1 {105.6e-12*scale} $ base capacitance
E1 OUT VCM VCM N1 1e5 $ ideal amplifier

* Integrator
XR2 OUT N2 VSS rhigh w=0.5u l=100u $ R = 324 kohm
C2 OUT2 N2 {105.6e-12*scale} $ matches C1
E2 OUT2 VCM VCM N2 1e5 $ ideal amplifier

* Inverter closing the loop
XR3 OUT3 N1 VSS rhigh w=0.5u l=100u $ R = 324 kohm
XR4 OUT2 N3 VSS rhigh w=0.5u l=50u $ unity inverter
XR5 OUT3 N3 VSS rhigh w=0.5u l=50u $ unity inverter
E3 OUT3 VCM VCM N3 1e5 $ ideal amplifier

* Trim banks switched by their far plates, as in the one-channel stand-in
C1B0 N1 X1B0 {2.455e-12*scale} $ 1 LSB
B1B0 X1B0 VSS V = V(N1) + (V(T0) > 0.2 ? 1 : 0) * (V(OUT) - V(N1)) $ far plate on OUT while T0 is asserted
C1B1 N1 X1B1 {4.91e-12*scale} $ 2 LSB
B1B1 X1B1 VSS V = V(N1) + (V(T1) > 0.2 ? 1 : 0) * (V(OUT) - V(N1)) $ far plate on OUT while T1 is asserted
C1B2 N1 X1B2 {9.82e-12*scale} $ 4 LSB
B1B2 X1B2 VSS V = V(N1) + (V(T2) > 0.2 ? 1 : 0) * (V(OUT) - V(N1)) $ far plate on OUT while T2 is asserted
C1B3 N1 X1B3 {19.64e-12*scale} $ 8 LSB
B1B3 X1B3 VSS V = V(N1) + (V(T3) > 0.2 ? 1 : 0) * (V(OUT) - V(N1)) $ far plate on OUT while T3 is asserted
C2B0 N2 X2B0 {2.455e-12*scale} $ 1 LSB
B2B0 X2B0 VSS V = V(N2) + (V(T0) > 0.2 ? 1 : 0) * (V(OUT2) - V(N2)) $ far plate on OUT2 while T0 is asserted
C2B1 N2 X2B1 {4.91e-12*scale} $ 2 LSB
B2B1 X2B1 VSS V = V(N2) + (V(T1) > 0.2 ? 1 : 0) * (V(OUT2) - V(N2)) $ far plate on OUT2 while T1 is asserted
C2B2 N2 X2B2 {9.82e-12*scale} $ 4 LSB
B2B2 X2B2 VSS V = V(N2) + (V(T2) > 0.2 ? 1 : 0) * (V(OUT2) - V(N2)) $ far plate on OUT2 while T2 is asserted
C2B3 N2 X2B3 {19.64e-12*scale} $ 8 LSB
B2B3 X2B3 VSS V = V(N2) + (V(T3) > 0.2 ? 1 : 0) * (V(OUT2) - V(N2)) $ far plate on OUT2 while T3 is asserted

.ends towthomas

.subckt nenwakefilter2 VDD VSS IBIAS IN OUT OUT2 VCM T0 T1 T2 T3 T4 T5 T6 T7

* Mid-supply reference
XRD1 VDD MID VSS rhigh w=0.5u l=100u $ equal halves set VCM at VDD/2
XRD2 MID VSS VSS rhigh w=0.5u l=100u $ equal halves set VCM at VDD/2
EVCM VCM VSS MID VSS 1 $ stiff reference for the amplifiers
RBIAS IBIAS VSS 1meg $ gives the bias pin a DC path

* Channels on their own trim bits
X4K IN OUT VCM VSS T0 T1 T2 T3 towthomas scale=1 $ code 7 is nearest 4 kHz at the typical corner
X2K IN OUT2 VCM VSS T4 T5 T6 T7 towthomas scale=2 $ twice the capacitance, half the f0

.ends nenwakefilter2
