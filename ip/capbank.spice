* nenwakefilter capacitor bank slice
.subckt capbank TOP VDD VSS T0 T1 T2 T3

* set the base capacitance
XCBASE TOP VSS cap_cmim w=31.07u l=31.07u $ 1.45 pF, placed on the extracted conveyor so that the rows f0_trimmed_load at slow_cold (code 0, 0.9 pF) and at fast_hot (code 15, 0.1 pF) keep equal slack

* An off bank's bottom plate floats and is charged only by XN1 leakage. Its shunt
* conductance falls roughly as C/t, so it reaches 0.2 nS about 15 ms after a bank
* is switched off. Power-up with the code already set does not show this.

* switch one unit on T0
XC0A TOP B0 cap_cmim w=7.85u l=7.85u $ unit, 0.094 pF, one step of 6.2 % in capacitance at code 0
XN1B0 B0 T0 M0 VSS sg13_lv_nmos w=1u l=0.5u $ L=0.5u has the lowest on resistance, 17 kohm at slow_cold
XN2B0 M0 T0 VSS VSS sg13_lv_nmos w=1u l=0.13u $ minimum L because the halo raises the threshold, 0.6 nA off leakage at fast_hot against 5 nA at L=0.5u
XPB0 M0 T0 VDD VDD sg13_lv_pmos w=0.3u l=1u $ lifts M0 to VDD when off so XN1B0 sees a negative VGS, long L for low leakage when on

* switch two units on T1
XC1A TOP B1 cap_cmim w=7.85u l=7.85u $ unit
XC1B TOP B1 cap_cmim w=7.85u l=7.85u $ unit
XN1B1 B1 T1 M1 VSS sg13_lv_nmos w=1u l=0.5u $ as XN1B0
XN2B1 M1 T1 VSS VSS sg13_lv_nmos w=1u l=0.13u $ as XN2B0
XPB1 M1 T1 VDD VDD sg13_lv_pmos w=0.3u l=1u $ as XPB0

* switch four units on T2
XC2A TOP B2 cap_cmim w=7.85u l=7.85u $ unit
XC2B TOP B2 cap_cmim w=7.85u l=7.85u $ unit
XC2C TOP B2 cap_cmim w=7.85u l=7.85u $ unit
XC2D TOP B2 cap_cmim w=7.85u l=7.85u $ unit
XN1B2 B2 T2 M2 VSS sg13_lv_nmos w=1u l=0.5u $ as XN1B0
XN2B2 M2 T2 VSS VSS sg13_lv_nmos w=2u l=0.13u $ twice XN2B0 for the larger bank
XPB2 M2 T2 VDD VDD sg13_lv_pmos w=0.3u l=1u $ as XPB0

* switch eight units on T3
XC3A TOP B3 cap_cmim w=7.85u l=7.85u $ unit
XC3B TOP B3 cap_cmim w=7.85u l=7.85u $ unit
XC3C TOP B3 cap_cmim w=7.85u l=7.85u $ unit
XC3D TOP B3 cap_cmim w=7.85u l=7.85u $ unit
XC3E TOP B3 cap_cmim w=7.85u l=7.85u $ unit
XC3F TOP B3 cap_cmim w=7.85u l=7.85u $ unit
XC3G TOP B3 cap_cmim w=7.85u l=7.85u $ unit
XC3H TOP B3 cap_cmim w=7.85u l=7.85u $ unit
XN1B3 B3 T3 M3 VSS sg13_lv_nmos w=1u l=0.5u $ as XN1B0
XN2B3 M3 T3 VSS VSS sg13_lv_nmos w=4u l=0.13u $ four times XN2B0 for the largest bank
XPB3 M3 T3 VDD VDD sg13_lv_pmos w=0.3u l=1u $ as XPB0

.ends capbank
