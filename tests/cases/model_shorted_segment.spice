* 2 kHz channel whose first R2 segment ends on LP instead of a node of its own

.subckt channel2k VDD VSS IN OUT VCM IBA IBB T0 T1 T2 T3
XR1A IN R1M VSS rhigh w=0.5u l=611.7u
XR1B R1M XA VSS rhigh w=0.5u l=611.7u
XA VDD VSS IBA LP XA OUT ccii
XR2A OUT LP VSS rhigh w=0.5u l=617.7u
XR2B LP XB VSS rhigh w=0.5u l=617.7u
XB VDD VSS IBB VCM XB LP ccii
XC1S1 OUT VDD VSS T0 T1 T2 T3 capbank
XC2S1 LP VDD VSS T0 T1 T2 T3 capbank
.ends channel2k
