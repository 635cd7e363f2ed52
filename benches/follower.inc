* follower testbench body
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}

* bias currents of CCII A and CCII B, with a real output impedance
XIBGA ibga sink_a
RBGA ibga 0 10G
XIBZA ibza sink_a
RBZA ibza 0 10G
XIBGB ibgb sink_b
RBGB ibgb 0 10G
XIBZB ibzb sink_b
RBZB ibzb 0 10G

* gain: Y swept through the source impedance, X into its filter resistor to VCM, Z into C2
VY ysrc 0 {vdd/2}
RYA ysrc ya 20k
XGA vdd 0 ibga ya xa za conveyor
XR1 xa vcm 0 load_r1
CZA za 0 10p
XRZA za vcm 0 load_r1
RYB ysrc yb 20k
XGB vdd 0 ibgb yb xb zb conveyor
XR2 xb vcm 0 load_r2
CZB zb 0 10p
XRZB zb vcm 0 load_r1

* current gain: Y swept as above, X current through a sense source, Z held at VCM
XIBCA ibca sink_a
RBCA ibca 0 10G
XIBCB ibcb sink_b
RBCB ibcb 0 10G
RYCA ysrc yca 20k
XCA vdd 0 ibca yca xca zca conveyor
VXCA xca xcal 0
XR1C xcal vcm 0 load_r1
VZCA zca vcm 0
RYCB ysrc ycb 20k
XCB vdd 0 ibcb ycb xcb zcb conveyor
VXCB xcb xcbl 0
XR2C xcbl vcm 0 load_r2
VZCB zcb vcm 0

* Rz: Z held by a swept source, X loaded as above
VYZ yz 0 {vdd/2}
VZ zz 0 {vdd/2}
XZA vdd 0 ibza yz xza zz conveyor
XR1Z xza vcm 0 load_r1
XZB vdd 0 ibzb yz xzb zzb conveyor
XR2Z xzb vcm 0 load_r2
VZB zzb zz 0

* R1 and R2 alone at this corner, 0.1 V across
VRS rs 0 0.1
XR1S rs 0 0 load_r1
XR2S rs rs2 0 load_r2
VR2S rs2 0 0

.control
set num_threads=1
op

* offset and the filter resistors at this corner
let offset_a_mv = (v(xa)-v(ya))*1000
let offset_b_mv = (v(xb)-v(yb))*1000
let r1_mohm = 0.1/abs(i(vrs)+i(vr2s))/1e6
let r2_mohm = 0.1/abs(i(vr2s))/1e6
print offset_a_mv offset_b_mv r1_mohm r2_mohm
let vlow = v(vcm) - 0.05
let vhigh = v(vcm) + 0.05
set sweeplow = "$&vlow"
set sweephigh = "$&vhigh"

* follower gain over +-50 mV
dc vy $sweeplow $sweephigh 0.005
meas dc xalow find v(xa) at=$sweeplow
meas dc xahigh find v(xa) at=$sweephigh
meas dc yalow find v(ya) at=$sweeplow
meas dc yahigh find v(ya) at=$sweephigh
meas dc xblow find v(xb) at=$sweeplow
meas dc xbhigh find v(xb) at=$sweephigh
meas dc yblow find v(yb) at=$sweeplow
meas dc ybhigh find v(yb) at=$sweephigh
let gain_error_a_pct = abs(1 - (xahigh - xalow)/(yahigh - yalow))*100
let gain_error_b_pct = abs(1 - (xbhigh - xblow)/(ybhigh - yblow))*100
let gain_error_pct = max(gain_error_a_pct, gain_error_b_pct)
print gain_error_a_pct gain_error_b_pct gain_error_pct

* X-to-Z current gain over the same sweep, both currents leaving their ports
meas dc ixalow find i(vxca) at=$sweeplow
meas dc ixahigh find i(vxca) at=$sweephigh
meas dc izcalow find i(vzca) at=$sweeplow
meas dc izcahigh find i(vzca) at=$sweephigh
meas dc ixblow find i(vxcb) at=$sweeplow
meas dc ixbhigh find i(vxcb) at=$sweephigh
meas dc izcblow find i(vzcb) at=$sweeplow
meas dc izcbhigh find i(vzcb) at=$sweephigh
let beta_a = (izcahigh - izcalow)/(ixahigh - ixalow)
let beta_b = (izcbhigh - izcblow)/(ixbhigh - ixblow)
let beta_error_pct = max(abs(1 - beta_a), abs(1 - beta_b))*100
print beta_a beta_b beta_error_pct

* Rz over +-50 mV, in units of each conveyor's own filter resistor
dc vz $sweeplow $sweephigh 0.005
meas dc izalow find i(vz) at=$sweeplow
meas dc izahigh find i(vz) at=$sweephigh
meas dc izblow find i(vzb) at=$sweeplow
meas dc izbhigh find i(vzb) at=$sweephigh
let rz_a_mohm = abs(0.1/((izahigh - izbhigh) - (izalow - izblow)))/1e6
let rz_b_mohm = abs(0.1/(izbhigh - izblow))/1e6
let rz_a_over_r = rz_a_mohm/op1.r1_mohm
let rz_b_over_r = rz_b_mohm/op1.r2_mohm
print rz_a_mohm rz_b_mohm rz_a_over_r rz_b_over_r
.endc
