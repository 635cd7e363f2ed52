* Bulk-driven CCII+ with class-AB X stage

.subckt ccii VDD VSS IB Y X Z

* bias from the IB current
XMB1 IB IB VDD IB sg13_lv_pmos w=1.5u l=4u     $ IB diode, bulk at its gate so its well sits near the pair's bulk level
XMJ  S  IB VDD IB sg13_lv_pmos w=3u l=4u       $ 2 x IB, the pull-stage reference J
XMC  C  IB VDD IB sg13_lv_pmos w=1.5u l=4u     $ 1 x IB for the cascode bias
XMCD C  C  VSS VSS sg13_lv_nmos w=0.3u l=40u   $ weak diode, puts the cascode sources near 0.1 V

* non-tailed bulk-driven pair
XM1 E IB VDD Y sg13_lv_pmos w=6.75u l=4u       $ 4.5 x IB, pair current set by noise
XM2 D IB VDD X sg13_lv_pmos w=6.75u l=4u       $ matches M1, own well at X

* NMOS mirror load, error forms at E
XM6 D D VSS VSS sg13_lv_nmos w=2u l=8u         $ diode on the X side
XM7 E D VSS VSS sg13_lv_nmos w=2u l=8u         $ matches M6, long for gain and offset

* push devices driven from E, bulks at X
XM3 X E VDD X sg13_lv_pmos w=16u l=8u          $ push, gate-bulk area is the Miller split
XM4 Z E VDD X sg13_lv_pmos w=16u l=8u          $ Z copy of M3, long for Rz
XM5 R E VDD X sg13_lv_pmos w=3.2u l=8u         $ replica of M3 at one fifth

* pull drive, J minus the push replica
XM10 R R VSS VSS sg13_lv_nmos w=1u l=8u        $ replica current diode
XM11 S R VSS VSS sg13_lv_nmos w=1u l=8u        $ subtracts the replica from J
XM12 S S VSS VSS sg13_lv_nmos w=1u l=8u        $ carries J minus replica
XM8  P8 S VSS VSS sg13_lv_nmos w=5u l=8u       $ pull, 5 x M12
XM8C X  C P8  VSS sg13_lv_nmos w=10u l=8u      $ cascode keeps M8 at the same drain voltage as M9
XM9  P9 S VSS VSS sg13_lv_nmos w=5u l=8u       $ Z copy of M8
XM9C Z  C P9  VSS sg13_lv_nmos w=10u l=8u      $ cascode, the NMOS alone gives only 2 V of Early voltage

* estimated wire loads
XWE E VSS cparasitic c=5f
XWX X VSS cparasitic c=8f
XWZ Z VSS cparasitic c=8f

.ends ccii
