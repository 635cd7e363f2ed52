* Channel with the Y and X ports of CCII B swapped

.subckt channel VDD VSS IN OUT VCM IBA IBB T0 T1 T2 T3
XR1 IN XA VSS rhigh w=0.5u l=745u
XA VDD VSS IBA LP XA OUT ccii
XR2 OUT XB VSS rhigh w=0.5u l=791u
XB VDD VSS IBB XB VCM LP ccii
XC1S1 OUT VDD VSS T0 T1 T2 T3 capbank
XC2S1 LP VDD VSS T0 T1 T2 T3 capbank
.ends channel
