* Stand-in channel that ngspice cannot elaborate

.subckt nenwakefilter VDD VSS IBIAS IN OUT VCM T0 T1 T2 T3
XMISSING IN OUT VCM nokit_cell $ refers to a cell that no file defines
ROUT OUT VCM 1meg $ keeps OUT tied
.ends nenwakefilter
