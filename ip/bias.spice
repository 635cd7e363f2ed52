* nenwakefilter bias cell
.subckt bias VDD VSS IBIAS IBA0 IBB0 IBA1 IBB1 VCM

* sink the reference
XMREF IBIAS IBIAS VSS VSS sg13_lv_nmos w=2.5u l=40u ng=5 $ five fingers of 0.5u/40u, 100 um2 for about 1.1 % sigma

* mirror the reference into the conveyor pins
* CCII A takes 2.2 x IBIAS for the faster follower, CCII B takes 1.4 x IBIAS to drive R2 at fast_hot.
XMA0 IBA0 IBIAS VSS VSS sg13_lv_nmos w=5.5u l=40u ng=11 $ eleven fingers, 22 nA
XMB0 IBB0 IBIAS VSS VSS sg13_lv_nmos w=3.5u l=40u ng=7 $ seven fingers, 14 nA

* mirror half the currents into the 2 kHz channel
XMA1 IBA1 IBIAS VSS VSS sg13_lv_nmos w=2.5u l=40u ng=5 $ five fingers, 10 nA of the 11 nA
XMA1A IBA1 IBIAS NA1 VSS sg13_lv_nmos w=0.5u l=40u ng=1 $ upper finger of a stacked pair, the pair gives half a finger, 1 nA
XMA1B NA1 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=40u ng=1 $ lower finger, bulks at VSS so the pair acts as one finger of twice the length
XMB1 IBB1 IBIAS VSS VSS sg13_lv_nmos w=1.5u l=40u ng=3 $ three fingers, 6 nA of the 7 nA
XMB1A IBB1 IBIAS NB1 VSS sg13_lv_nmos w=0.5u l=40u ng=1 $ upper finger of a stacked pair, the pair gives half a finger, 1 nA
XMB1B NB1 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=40u ng=1 $ lower finger, bulks at VSS so the pair acts as one finger of twice the length

* split the supply
* The stack carries only 12 pA at slow_cold (1.2 Gohm at VCM). Keep the DC load
* of VCM under a few pA and balance its load capacitance between VDD and VSS.
XMUP VCM VCM VDD VDD sg13_lv_pmos w=1u l=20u $ W/L 1/20 holds the stack to 7.3 nA at fast_hot, 20 um2 for matching
XMLO VSS VSS VCM VCM sg13_lv_pmos w=1u l=20u $ copy of XMUP in its own n-well

* decouple VCM to both rails
XCUP VCM VDD cap_cmim w=57.7u l=57.7u $ 5 pF, puts the VCM corner near 380 Hz at tt
XCLO VCM VSS cap_cmim w=57.7u l=57.7u $ 5 pF, equal to XCUP so VCM follows VDD/2 during a supply ramp

.ends bias
