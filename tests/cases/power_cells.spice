* cells as signoff writes them
.subckt ccii VDD VSS IB Y X Z
X0 VSS VSS VSS VSS sg13_lv_nmos w=10u l=2u
X1 VDD e X X sg13_lv_pmos w=10.2u l=7.8u
.ends ccii
.subckt bias VDD VSS IBIAS IBA0 IBB0 IBA1 IBB1 VCM
XMREF IBIAS IBIAS VSS VSS sg13_lv_nmos w=2.5u l=40u ng=5
.ends bias
