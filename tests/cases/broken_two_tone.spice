* Stand-in two-tone top that ngspice cannot elaborate

.subckt nenwakefilter2 VDD VSS IBIAS IN OUT OUT2 VCM T0 T1 T2 T3 T4 T5 T6 T7
XMISSING IN OUT VCM nokit_cell $ refers to a cell that no file defines
ROUT OUT VCM 1meg $ keeps OUT tied
ROUT2 OUT2 VCM 1meg $ keeps OUT2 tied
.ends nenwakefilter2
