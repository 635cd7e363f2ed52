* Stand-in channel for the measurement tests
* Tow-Thomas band-pass with ideal amplifiers. The trim code scales both integrator capacitors
* by the same factor, so f0 moves as 1/C and Q stays at RQ/R. Code 7 is nearest 4 kHz at the typical corner.

.subckt nenwakefilter VDD VSS IBIAS IN OUT VCM T0 T1 T2 T3

* Mid-supply reference
XRD1 VDD MID VSS rhigh w=0.5u l=100u $ equal halves set VCM at VDD/2
XRD2 MID VSS VSS rhigh w=0.5u l=100u $ equal halves set VCM at VDD/2
EVCM VCM VSS MID VSS 1 $ stiff reference for the amplifiers
RBIAS IBIAS VSS 1meg $ gives the bias pin a DC path

* Lossy integrator with band-pass output
XRIN IN N1 VSS rhigh w=0.5u l=200u $ 2R for unity gain at f0
XRQ OUT N1 VSS rhigh w=0.5u l=200u $ 2R for Q = 2
C1 OUT N1 105.6p $ base capacitance, code 0 gives about 4.65 kHz
E1 OUT VCM VCM N1 1e5 $ ideal amplifier

* Integrator
XR2 OUT N2 VSS rhigh w=0.5u l=100u $ R = 324 kohm
C2 OUT2 N2 105.6p $ matches C1
E2 OUT2 VCM VCM N2 1e5 $ ideal amplifier

* Inverter closing the loop
XR3 OUT3 N1 VSS rhigh w=0.5u l=100u $ R = 324 kohm
XR4 OUT2 N3 VSS rhigh w=0.5u l=50u $ unity inverter
XR5 OUT3 N3 VSS rhigh w=0.5u l=50u $ unity inverter
E3 OUT3 VCM VCM N3 1e5 $ ideal amplifier

* Trim banks, one LSB is 2 % of the capacitance at code 7
* Each capacitor hangs on the summing node, and its far plate is driven to the integrator output
* while the bit is asserted, else to the summing node so that it carries no current.
* A voltage-controlled switch is not used because ngspice leaves it open in AC.
C1B0 N1 X1B0 2.455p $ 1 LSB
B1B0 X1B0 VSS V = V(N1) + (V(T0) > 0.2 ? 1 : 0) * (V(OUT) - V(N1)) $ far plate on OUT while T0 is asserted
C1B1 N1 X1B1 4.91p $ 2 LSB
B1B1 X1B1 VSS V = V(N1) + (V(T1) > 0.2 ? 1 : 0) * (V(OUT) - V(N1)) $ far plate on OUT while T1 is asserted
C1B2 N1 X1B2 9.82p $ 4 LSB
B1B2 X1B2 VSS V = V(N1) + (V(T2) > 0.2 ? 1 : 0) * (V(OUT) - V(N1)) $ far plate on OUT while T2 is asserted
C1B3 N1 X1B3 19.64p $ 8 LSB
B1B3 X1B3 VSS V = V(N1) + (V(T3) > 0.2 ? 1 : 0) * (V(OUT) - V(N1)) $ far plate on OUT while T3 is asserted
C2B0 N2 X2B0 2.455p $ 1 LSB
B2B0 X2B0 VSS V = V(N2) + (V(T0) > 0.2 ? 1 : 0) * (V(OUT2) - V(N2)) $ far plate on OUT2 while T0 is asserted
C2B1 N2 X2B1 4.91p $ 2 LSB
B2B1 X2B1 VSS V = V(N2) + (V(T1) > 0.2 ? 1 : 0) * (V(OUT2) - V(N2)) $ far plate on OUT2 while T1 is asserted
C2B2 N2 X2B2 9.82p $ 4 LSB
B2B2 X2B2 VSS V = V(N2) + (V(T2) > 0.2 ? 1 : 0) * (V(OUT2) - V(N2)) $ far plate on OUT2 while T2 is asserted
C2B3 N2 X2B3 19.64p $ 8 LSB
B2B3 X2B3 VSS V = V(N2) + (V(T3) > 0.2 ? 1 : 0) * (V(OUT2) - V(N2)) $ far plate on OUT2 while T3 is asserted

.ends nenwakefilter
