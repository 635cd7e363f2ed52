* nenwakefilter band-pass channel

.subckt channel VDD VSS IN OUT VCM IBA IBB T0 T1 T2 T3

* input resistor and summing conveyor
XR1 IN XA VSS rhigh w=0.5u l=599u              $ 1.94 Mohm, near the low end of the rhigh range for Rz margin
XA VDD VSS IBA LP XA OUT ccii

* damping resistor and integrating conveyor
XR2 OUT XB VSS rhigh w=0.5u l=629.3u            $ 1.05 R1, centres the gain at f0 on the middle of its spread over corners and crossings
XB VDD VSS IBB VCM XB LP ccii

* C1 on OUT, twenty slices
XC1S1 OUT VDD VSS T0 T1 T2 T3 capbank
XC1S2 OUT VDD VSS T0 T1 T2 T3 capbank
XC1S3 OUT VDD VSS T0 T1 T2 T3 capbank
XC1S4 OUT VDD VSS T0 T1 T2 T3 capbank
XC1S5 OUT VDD VSS T0 T1 T2 T3 capbank
XC1S6 OUT VDD VSS T0 T1 T2 T3 capbank
XC1S7 OUT VDD VSS T0 T1 T2 T3 capbank
XC1S8 OUT VDD VSS T0 T1 T2 T3 capbank
XC1S9 OUT VDD VSS T0 T1 T2 T3 capbank
XC1S10 OUT VDD VSS T0 T1 T2 T3 capbank
XC1S11 OUT VDD VSS T0 T1 T2 T3 capbank
XC1S12 OUT VDD VSS T0 T1 T2 T3 capbank
XC1S13 OUT VDD VSS T0 T1 T2 T3 capbank
XC1S14 OUT VDD VSS T0 T1 T2 T3 capbank
XC1S15 OUT VDD VSS T0 T1 T2 T3 capbank
XC1S16 OUT VDD VSS T0 T1 T2 T3 capbank
XC1S17 OUT VDD VSS T0 T1 T2 T3 capbank
XC1S18 OUT VDD VSS T0 T1 T2 T3 capbank
XC1S19 OUT VDD VSS T0 T1 T2 T3 capbank
XC1S20 OUT VDD VSS T0 T1 T2 T3 capbank

* C2 on LP, five slices
XC2S1 LP VDD VSS T0 T1 T2 T3 capbank
XC2S2 LP VDD VSS T0 T1 T2 T3 capbank
XC2S3 LP VDD VSS T0 T1 T2 T3 capbank
XC2S4 LP VDD VSS T0 T1 T2 T3 capbank
XC2S5 LP VDD VSS T0 T1 T2 T3 capbank

* estimated wire loads
XWIN IN VSS cparasitic c=20f
XWXA XA VSS cparasitic c=15f
XWXB XB VSS cparasitic c=15f
XWLP LP VSS cparasitic c=75f                   $ runs to the five slices of C2 and to CCII A, 15 fF a slice
XWOUT OUT VSS cparasitic c=190f                $ runs along the twenty slices of C1, 9.5 fF a slice

.ends channel
