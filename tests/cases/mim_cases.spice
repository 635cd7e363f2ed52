* MIM area cases, top first so that a cell is used before it is defined

.subckt pair_top A B
XL1 A B leaf
XL2 A B leaf
XD A B cap_cmim w=10u l=20u
XR A B VSS rhigh w=0.5u l=100u
.ends pair_top

.subckt leaf A B
XC1 A B cap_cmim w=10u l=10u $ 100 um2
XC2 A B cap_cmim w=5u
+ l=4u
XN A B B B sg13_lv_nmos w=1u l=1u
.ends leaf
