* follower stability testbench: step overshoot, closed-loop peaking and delay at both biases

.param vdd=0.5
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}

* bias currents of CCII A (22 nA) and CCII B (14 nA), with a real output impedance
IBSA ibsa 0 22n
RBSA ibsa 0 10G
IBSB ibsb 0 14n
RBSB ibsb 0 10G
IBRA ibra 0 22n
RBRA ibra 0 10G
IBRB ibrb 0 14n
RBRB ibrb 0 10G
IBCA ibca 0 22n
RBCA ibca 0 10G
IBCB ibcb 0 14n
RBCB ibcb 0 10G

* step: 5 mV on Y with a 1 us edge, X into R and 10 pF, Z into C2
VYS yss 0 dc {vdd/2} pulse({vdd/2} {vdd/2+5m} 100u 1u 1u 1 2)
RYSA yss ysa 20k
XSA vdd 0 ibsa ysa xsa zsa ccii
XRSA xsa vcm 0 rhigh w=0.5u l=599u
CXSA xsa 0 10p
CZSA zsa 0 10p
XRZSA zsa vcm 0 rhigh w=0.5u l=599u
RYSB yss ysb 20k
XSB vdd 0 ibsb ysb xsb zsb ccii
XRSB xsb vcm 0 rhigh w=0.5u l=629.3u
CXSB xsb 0 10p
CZSB zsb 0 10p
XRZSB zsb vcm 0 rhigh w=0.5u l=599u

* AC: X loaded by R alone, as in the filter, and by R with 10 pF
VYA ysac 0 dc {vdd/2} ac 1
RYRA ysac yra 20k
XRA vdd 0 ibra yra xra zra ccii
XRRA xra vcm 0 rhigh w=0.5u l=599u
CZRA zra 0 10p
XRZRA zra vcm 0 rhigh w=0.5u l=599u
RYRB ysac yrb 20k
XRB vdd 0 ibrb yrb xrb zrb ccii
XRRB xrb vcm 0 rhigh w=0.5u l=629.3u
CZRB zrb 0 10p
XRZRB zrb vcm 0 rhigh w=0.5u l=599u
RYCA ysac yca 20k
XCA vdd 0 ibca yca xca zca ccii
XRCA xca vcm 0 rhigh w=0.5u l=599u
CXCA xca 0 10p
CZCA zca 0 10p
XRZCA zca vcm 0 rhigh w=0.5u l=599u
RYCB ysac ycb 20k
XCB vdd 0 ibcb ycb xcb zcb ccii
XRCB xcb vcm 0 rhigh w=0.5u l=629.3u
CXCB xcb 0 10p
CZCB zcb 0 10p
XRZCB zcb vcm 0 rhigh w=0.5u l=599u

.control
set num_threads=1
option method=gear reltol=1e-4

* step overshoot
tran 0.2u 600u
meas tran xsastart find v(xsa) at=95u
meas tran xsafinal avg v(xsa) from=500u to=600u
meas tran xsapeak max v(xsa) from=100u to=500u
meas tran xsbstart find v(xsb) at=95u
meas tran xsbfinal avg v(xsb) from=500u to=600u
meas tran xsbpeak max v(xsb) from=100u to=500u
let overshoot_a_pct = 100*(xsapeak - xsafinal)/(xsafinal - xsastart)
let overshoot_b_pct = 100*(xsbpeak - xsbfinal)/(xsbfinal - xsbstart)
let overshoot_pct = max(overshoot_a_pct, overshoot_b_pct)
print overshoot_a_pct overshoot_b_pct overshoot_pct

* delay at 4 kHz and closed-loop peaking and bandwidth, Y to X
ac dec 40 100 10meg
let phase_a = cph(v(xra)/v(yra))
let phase_b = cph(v(xrb)/v(yrb))
meas ac phase_a_4k find phase_a at=4k
meas ac phase_b_4k find phase_b at=4k
let delay_a_us = -phase_a_4k/(2*pi*4000)*1e6
let delay_b_us = -phase_b_4k/(2*pi*4000)*1e6
let gain_ra = vdb(xra) - vdb(yra)
let gain_rb = vdb(xrb) - vdb(yrb)
let gain_ca = vdb(xca) - vdb(yca)
let gain_cb = vdb(xcb) - vdb(ycb)
meas ac dc_ra find gain_ra at=100
meas ac dc_rb find gain_rb at=100
meas ac dc_ca find gain_ca at=100
meas ac dc_cb find gain_cb at=100
meas ac max_ra max gain_ra
meas ac max_rb max gain_rb
meas ac max_ca max gain_ca
meas ac max_cb max gain_cb
let peak_r_a_db = max_ra - dc_ra
let peak_r_b_db = max_rb - dc_rb
let peak_c_a_db = max_ca - dc_ca
let peak_c_b_db = max_cb - dc_cb
let edge_ra = dc_ra - 3
let edge_rb = dc_rb - 3
let edge_ca = dc_ca - 3
let edge_cb = dc_cb - 3
meas ac bw_ra when gain_ra=$&edge_ra fall=last
meas ac bw_rb when gain_rb=$&edge_rb fall=last
meas ac bw_ca when gain_ca=$&edge_ca fall=last
meas ac bw_cb when gain_cb=$&edge_cb fall=last
let bw_r_a_khz = bw_ra/1e3
let bw_r_b_khz = bw_rb/1e3
let bw_c_a_khz = bw_ca/1e3
let bw_c_b_khz = bw_cb/1e3
print delay_a_us delay_b_us peak_r_a_db peak_r_b_db peak_c_a_db peak_c_b_db bw_r_a_khz bw_r_b_khz bw_c_a_khz bw_c_b_khz
.endc
.end
