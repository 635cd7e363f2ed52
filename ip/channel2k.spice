* nenwakefilter 2 kHz band-pass channel

.subckt channel2k VDD VSS IN OUT VCM IBA IBB T0 T1 T2 T3

* input resistor and summing conveyor
* Each resistor is two segments of about its 4 kHz counterpart, so the ratio
* between the channels is set by matching and not by the rhigh head resistance.
* The segments are 0.1 % shorter than the 4 kHz ones, because ccii_half loads
* OUT and LP differently and the shared slice base centres only one channel.
XR1A IN R1M VSS rhigh w=0.5u l=598.4u        $ first half of R1
XR1B R1M XA VSS rhigh w=0.5u l=598.4u        $ second half, R1 = 3.87 Mohm for half the f0 at the same capacitors
XA VDD VSS IBA LP XA OUT ccii_half             $ 11 nA from IBA1, the half-width conveyor keeps R/Rz and about the 4 kHz share of the X junctions in beta

* damping resistor and integrating conveyor
XR2A OUT R2M VSS rhigh w=0.5u l=628.67u      $ first half of R2, shortened with R1
XR2B R2M XB VSS rhigh w=0.5u l=628.67u      $ second half, keeps R2/R1 at 1.05 as in the 4 kHz channel
XB VDD VSS IBB VCM XB LP ccii_half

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
XWR1M R1M VSS cparasitic c=5f                  $ link between the R1 segments
XWR2M R2M VSS cparasitic c=5f                  $ link between the R2 segments
XWLP LP VSS cparasitic c=75f                   $ runs to the five slices of C2 and to CCII A, 15 fF a slice
XWOUT OUT VSS cparasitic c=190f                $ runs along the twenty slices of C1, 9.5 fF a slice

.ends channel2k
