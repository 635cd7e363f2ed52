* nenwakefilter bias cell
.subckt bias VDD VSS IBIAS IBA0 IBB0 IBA1 IBB1 VCM

* sink the reference
XMREF IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.5u l=40u $ W/L 1/80 puts VGS at 0.15 to 0.27 V, inside the pin range, and 20 um2 gives about 2.5 % sigma

* mirror the reference into the conveyor pins
XMA0 IBA0 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=40u $ copy of XMREF
XMB0 IBB0 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=40u $ copy of XMREF
XMA1 IBA1 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=40u $ copy of XMREF, second channel
XMB1 IBB1 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=40u $ copy of XMREF, second channel

* split the supply
* The stack carries only 12 pA at slow_cold (1.2 Gohm at VCM). Keep the DC load
* of VCM under a few pA and balance its load capacitance between VDD and VSS.
XMUP VCM VCM VDD VDD sg13_lv_pmos w=1u l=20u $ W/L 1/20 holds the stack to 7.3 nA at fast_hot, 20 um2 for matching
XMLO VSS VSS VCM VCM sg13_lv_pmos w=1u l=20u $ copy of XMUP in its own n-well

* decouple VCM to both rails
XCUP VCM VDD cap_cmim w=57.7u l=57.7u $ 5 pF, puts the VCM corner near 380 Hz at tt
XCLO VCM VSS cap_cmim w=57.7u l=57.7u $ 5 pF, equal to XCUP so VCM follows VDD/2 during a supply ramp

.ends bias
