* X stage operating point and edge currents of the schematic conveyor at both biases

.param vdd=0.5
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}

* bias currents of CCII A (22 nA) and CCII B (14 nA), with a real output impedance
IBA iba 0 22n
RBA iba 0 10G
IBB ibb 0 14n
RBB ibb 0 10G

* each conveyor as in the follower deck, Z held at VCM
VY y 0 {vdd/2}
XA vdd 0 iba y xa za ccii
XR1 xa vcm 0 rhigh w=0.5u l=599u
VZA za vcm 0
XB vdd 0 ibb y xb zb ccii
XR2 xb vcm 0 rhigh w=0.5u l=629.3u
VZB zb vcm 0

* 100 mV steps up and back down into 10 pF, as in the slew deck
IBSA ibsa 0 22n
RBSA ibsa 0 10G
IBSB ibsb 0 14n
RBSB ibsb 0 10G
VYS ysu 0 dc {vdd/2-0.05} pulse({vdd/2-0.05} {vdd/2+0.05} 100u 1u 1u 300u 1)
RYSA ysu ysa 20k
XSA vdd 0 ibsa ysa xsa zsa ccii
CXSA xsa 0 10p
CZSA zsa 0 10p
XRZSA zsa vcm 0 rhigh w=0.5u l=599u
RYSB ysu ysb 20k
XSB vdd 0 ibsb ysb xsb zsb ccii
CXSB xsb 0 10p
CZSB zsb 0 10p
XRZSB zsb vcm 0 rhigh w=0.5u l=599u

* Devices are probed by name, so this deck runs on the schematic only
* (signoff sim ... xstage --schematic).
.control
set num_threads=1
op
let pair_gm_over_gmb = @n.xa.xm1.nsg13_lv_pmos[gm]/@n.xa.xm1.nsg13_lv_pmos[gmb]
let pair_a_na = @n.xa.xm1.nsg13_lv_pmos[ids]*1e9
let push_a_na = @n.xa.xm3.nsg13_lv_pmos[ids]*1e9
let pull_a_na = @n.xa.xm8.nsg13_lv_nmos[ids]*1e9
let diode_a_na = @n.xa.xm12.nsg13_lv_nmos[ids]*1e9
let pair_b_na = @n.xb.xm1.nsg13_lv_pmos[ids]*1e9
let push_b_na = @n.xb.xm3.nsg13_lv_pmos[ids]*1e9
let pull_b_na = @n.xb.xm8.nsg13_lv_nmos[ids]*1e9
let diode_b_na = @n.xb.xm12.nsg13_lv_nmos[ids]*1e9
let pull_vds_a = @n.xa.xm8.nsg13_lv_nmos[vds]
let pull_vds_b = @n.xb.xm8.nsg13_lv_nmos[vds]
let vb_a = v(xa.vb)
let vb_b = v(xb.vb)
print pair_gm_over_gmb pair_a_na push_a_na pull_a_na diode_a_na pair_b_na push_b_na pull_b_na diode_b_na pull_vds_a pull_vds_b vb_a vb_b

* each edge's peak device current over its quiescent value
save @n.xsa.xm3.nsg13_lv_pmos[ids] @n.xsa.xm8.nsg13_lv_nmos[ids] @n.xsb.xm3.nsg13_lv_pmos[ids] @n.xsb.xm8.nsg13_lv_nmos[ids]
tran 0.1u 700u 0 0.2u
let push_sa = @n.xsa.xm3.nsg13_lv_pmos[ids]
let pull_sa = @n.xsa.xm8.nsg13_lv_nmos[ids]
let push_sb = @n.xsb.xm3.nsg13_lv_pmos[ids]
let pull_sb = @n.xsb.xm8.nsg13_lv_nmos[ids]
meas tran push_quiet_a avg push_sa from=60u to=95u
meas tran pull_quiet_a avg pull_sa from=60u to=95u
meas tran push_max_a max push_sa from=100u to=700u
meas tran pull_max_a max pull_sa from=100u to=700u
meas tran push_quiet_b avg push_sb from=60u to=95u
meas tran pull_quiet_b avg pull_sb from=60u to=95u
meas tran push_max_b max push_sb from=100u to=700u
meas tran pull_max_b max pull_sb from=100u to=700u
let push_peak_over_quiescent_a = push_max_a/push_quiet_a
let pull_peak_over_quiescent_a = pull_max_a/pull_quiet_a
let push_peak_over_quiescent_b = push_max_b/push_quiet_b
let pull_peak_over_quiescent_b = pull_max_b/pull_quiet_b
print push_peak_over_quiescent_a pull_peak_over_quiescent_a push_peak_over_quiescent_b pull_peak_over_quiescent_b
.endc
.end
