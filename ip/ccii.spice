* Bulk-driven CCII+ with class-AB X stage

.subckt ccii VDD VSS IB Y X Z

* mid-supply well bias for the bias devices
* The bias devices sit in a well at about VDD/2, the pair's bulk level, so the
* pair carries a fixed multiple of IB at every corner. With their bulk at IB the
* pair current moved by a factor of 2.9 between slow_cold and fast_hot. Tying
* the well to Y instead makes the pair current ignore Y, and E then moves
* against a fixed D, which costs 1.9 % of follower gain.
XMVU VB VB VDD VDD sg13_lv_pmos w=1u l=20u     $ upper diode of the divider, W/L 1/20 as in the VCM stack
XMVL VSS VSS VB VB sg13_lv_pmos w=1u l=20u     $ lower diode, own well at VB shared with the bias devices

* bias from the IB current
XMB1 IB IB VDD VB sg13_lv_pmos w=2.1u l=5.6u   $ IB diode, matched to the pair by bulk level and length
XMJ  S  IB VDD VB sg13_lv_pmos w=6u l=5.6u     $ 2.87 x IB, the pull reference J
XMC  C  IB VDD VB sg13_lv_pmos w=2.1u l=5.6u   $ 1 x IB for the cascode bias
XMCD C  C  VSS VSS sg13_lv_nmos w=0.3u l=20u   $ weak diode, keeps the cascodes' sources near 0.1 V at every corner

* non-tailed bulk-driven pair
XM1 E IB VDD Y sg13_lv_pmos w=7.7u l=5.6u      $ 3.67 x IB, 51 nA a side in CCII B at 14 nA for the noise budget, 43 um2 for matching
XM2 D IB VDD X sg13_lv_pmos w=7.7u l=5.6u      $ matches M1, own well at X

* NMOS mirror load, error forms at E
XM6 D D VSS VSS sg13_lv_nmos w=3.2u l=51.2u    $ diode on the X side, W/L 1/16 lifts D toward E, 164 um2 because the mirror leads the offset spread
XM7 E D VSS VSS sg13_lv_nmos w=3.2u l=51.2u    $ matches M6

* push devices driven from E, bulks at X
XM3 X E VDD X sg13_lv_pmos w=25.8u l=9.9u ng=2 $ push, W/L 2.6 centres E between its limits at slow_cold and fast_hot, gate-bulk area is the Miller split against the mirror pole
XM4 Z E VDD X sg13_lv_pmos w=25.8u l=9.9u ng=2 $ Z copy of M3, long for Rz
XM5 R E VDD X sg13_lv_pmos w=8.2u l=3.9u        $ push replica, W/L of M3 over K=1.25, short for less Miller area

* pull drive, J minus the push replica, mirrored N=6 times
* The NMOS devices keep W/L at 1/8 or below. At ff and 70 C a wider device
* carries nanoamperes near VGS=0 and the mirrors lose their ratio.
XM10 R R VSS VSS sg13_lv_nmos w=1.5u l=12u     $ replica current diode, 18 um2 because the subtraction magnifies its mismatch
XM11 S R VSS VSS sg13_lv_nmos w=1.5u l=12u     $ subtracts the replica from J, matches M10
XM12 S S VSS VSS sg13_lv_nmos w=0.5u l=4u      $ carries J minus replica, one finger of M8
XM8  P8 S VSS VSS sg13_lv_nmos w=3u l=4u ng=6  $ pull, six fingers of M12, ceiling 6 x J
XM8C X  C P8  VSS sg13_lv_nmos w=10u l=8u      $ cascode keeps M8 at the same drain voltage as M9
XM9  P9 S VSS VSS sg13_lv_nmos w=3u l=4u ng=6  $ Z copy of M8
XM9C Z  C P9  VSS sg13_lv_nmos w=10u l=8u      $ cascode, the NMOS alone gives only 2 V of Early voltage

.ends ccii
