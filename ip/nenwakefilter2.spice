* nenwakefilter two-tone top

.subckt nenwakefilter2 VDD VSS IBIAS IN OUT OUT2 VCM T0 T1 T2 T3 T4 T5 T6 T7
XBIAS VDD VSS IBIAS IBA IBB IBA1 IBB1 VCM bias

* 4 kHz channel on T0 to T3
XCH VDD VSS IN OUT VCM IBA IBB T0 T1 T2 T3 channel

* 2 kHz channel on T4 to T7
XCH2 VDD VSS IN OUT2 VCM IBA1 IBB1 T4 T5 T6 T7 channel2k

* estimated wire loads
XWIBA IBA VSS cparasitic c=10f
XWIBB IBB VSS cparasitic c=10f
XWIBA1 IBA1 VSS cparasitic c=10f
XWIBB1 IBB1 VSS cparasitic c=10f
XWVCM VCM VSS cparasitic c=40f                 $ runs to Y of both CCII B, twice the one-channel run
.ends nenwakefilter2
