* Half-current CCII+ for the 2 kHz channel

.subckt ccii_half VDD VSS IB Y X Z

* Each device has half the W/L of its ccii counterpart, so current densities
* and node voltages stay as in ccii while the wells at X take about half the
* junction current. The push pair keeps 0.71 of ccii's gate area, because its
* gate-to-well capacitance is the loop's only Miller capacitance and half of it
* gives 35 % overshoot into 10 pF.

* mid-supply well bias for the bias devices
XMVU VB VB VDD VDD sg13_lv_pmos w=0.5u l=20u    $ half of ccii's divider diode
XMVL VSS VSS VB VB sg13_lv_pmos w=0.5u l=20u    $ lower diode, own well at VB shared with the bias devices

* bias from the IB current
XMB1 IB IB VDD VB sg13_lv_pmos w=1.485u l=7.92u $ IB diode, same L as the pair for the 3.67 ratio
XMJ  S  IB VDD VB sg13_lv_pmos w=4.245u l=7.92u $ 2.87 x IB, the pull reference J, L with the pair
XMC  C  IB VDD VB sg13_lv_pmos w=1.485u l=7.92u $ 1 x IB for the cascode bias
XMCD C  C  VSS VSS sg13_lv_nmos w=0.3u l=40u    $ twice ccii's L keeps the cascodes' sources near 0.1 V at half the current

* non-tailed bulk-driven pair
XM1 E IB VDD Y sg13_lv_pmos w=5.445u l=7.92u    $ 3.67 x IB, W/sqrt2 and L*sqrt2 keep ccii's 43 um2 for matching
XM2 D IB VDD X sg13_lv_pmos w=5.445u l=7.92u    $ matches M1, own well at X

* NMOS mirror load, error forms at E
XM6 D D VSS VSS sg13_lv_nmos w=1.6u l=51.2u     $ diode on the X side, half of ccii's W keeps D and the mirror pole, 82 um2
XM7 E D VSS VSS sg13_lv_nmos w=1.6u l=51.2u     $ matches M6

* push devices driven from E, bulks at X
XM3 X E VDD X sg13_lv_pmos w=14.2u l=12.9u ng=2 $ push, 0.55 of ccii's W for the junction at X, 0.71 of its gate area for the Miller split, E 5 to 7 mV lower
XM4 Z E VDD X sg13_lv_pmos w=14.2u l=12.9u ng=2 $ Z copy of M3, long for Rz
XM5 R E VDD X sg13_lv_pmos w=4.1u l=4.65u       $ push replica, W/L of M3 over K=1.25, short for less Miller area

* pull drive, J minus the push replica, mirrored N=6 times
* M12 is a stacked pair of M8's fingers, which carries half a finger's current
* at a finger's VGS. A single device of half the W/L sits 10 to 13 mV lower
* because of the narrow-width and halo shifts of the LV NMOS.
XM10 R R VSS VSS sg13_lv_nmos w=1.06u l=17u     $ replica current diode, keeps ccii's 18 um2 because the subtraction magnifies its mismatch
XM11 S R VSS VSS sg13_lv_nmos w=1.06u l=17u     $ subtracts the replica from J, matches M10
XM12A S S N12 VSS sg13_lv_nmos w=0.5u l=4u      $ upper finger of the stack
XM12B N12 S VSS VSS sg13_lv_nmos w=0.5u l=4u    $ lower finger, the pair acts as one finger of twice the length
XM8  P8 S VSS VSS sg13_lv_nmos w=1.5u l=4u ng=3 $ pull, three fingers, six times the stack, ceiling 6 x J
XM8C X  C P8  VSS sg13_lv_nmos w=5u l=8u        $ cascode keeps M8 at the same drain voltage as M9
XM9  P9 S VSS VSS sg13_lv_nmos w=1.5u l=4u ng=3 $ Z copy of M8
XM9C Z  C P9  VSS sg13_lv_nmos w=5u l=8u        $ cascode, the NMOS alone gives only 2 V of Early voltage

.ends ccii_half
