* nenwakefilter top

.subckt nenwakefilter VDD VSS IBIAS IN OUT VCM T0 T1 T2 T3
XBIAS VDD VSS IBIAS IBA IBB IBA1 IBB1 VCM bias
XCH VDD VSS IN OUT VCM IBA IBB T0 T1 T2 T3 channel

* estimated wire loads
XWIBA IBA VSS cparasitic c=10f
XWIBB IBB VSS cparasitic c=10f
XWVCM VCM VSS cparasitic c=20f
.ends nenwakefilter
