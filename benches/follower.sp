* follower testbench: Y-to-X gain and Rz

.param vdd=0.5
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}

* bias current sinks with a real output impedance
IB1 ib1 0 10n
RB1 ib1 0 10G
IB2 ib2 0 10n
RB2 ib2 0 10G

* gain: Y swept through the source impedance, X into R to VCM, Z into C2
VY ysrc 0 {vdd/2}
RY ysrc y 20k
XDUT vdd 0 ib1 y x z ccii
XRX x vcm 0 rhigh w=0.5u l=745u
CZ z 0 10p
XRZ z vcm 0 rhigh w=0.5u l=745u

* Rz: Z held by a swept source, X loaded as above
VY2 y2 0 {vdd/2}
XRZD vdd 0 ib2 y2 x2 z2 ccii
XRX2 x2 vcm 0 rhigh w=0.5u l=745u
VZ z2 0 {vdd/2}

.control
op
print @n.xdut.xm1.nsg13_lv_pmos[gm] @n.xdut.xm1.nsg13_lv_pmos[gmb] @n.xdut.xm1.nsg13_lv_pmos[ids]
let pair_gm_over_gmb = @n.xdut.xm1.nsg13_lv_pmos[gm]/@n.xdut.xm1.nsg13_lv_pmos[gmb]
print pair_gm_over_gmb
let vlow = v(vcm) - 0.05
let vhigh = v(vcm) + 0.05
set sweeplow = "$&vlow"
set sweephigh = "$&vhigh"
dc vy $sweeplow $sweephigh 0.005
meas dc xlow find v(x) at=$sweeplow
meas dc xhigh find v(x) at=$sweephigh
meas dc ylow find v(y) at=$sweeplow
meas dc yhigh find v(y) at=$sweephigh
let follower_gain = (xhigh - xlow)/(yhigh - ylow)
let gain_error_pct = abs(1 - follower_gain)*100
print follower_gain gain_error_pct
dc vz $sweeplow $sweephigh 0.005
meas dc izlow find i(vz) at=$sweeplow
meas dc izhigh find i(vz) at=$sweephigh
let rz_mohm = abs(0.1/(izhigh - izlow))/1e6
let rz_over_r = rz_mohm/2.41
print rz_mohm rz_over_r
.endc
.end
