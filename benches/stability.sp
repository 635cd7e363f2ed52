* follower stability testbench

.param vdd=0.5
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}

* bias current sinks with a real output impedance
IB1 ib1 0 10n
RB1 ib1 0 10G
IB2 ib2 0 10n
RB2 ib2 0 10G

* step: 5 mV on Y with a 1 us edge, X into R and 10 pF, Z into C2
VY ysrc 0 dc {vdd/2} pulse({vdd/2} {vdd/2+5m} 100u 1u 1u 1 2)
RY ysrc y 20k
XDUT vdd 0 ib1 y x z ccii
XRX x vcm 0 rhigh w=0.5u l=745u
CX x 0 10p
CZ z 0 10p
XRZ z vcm 0 rhigh w=0.5u l=745u

* delay: X loaded by R alone, as in the filter
VY2 ysrc2 0 dc {vdd/2} ac 1
RY2 ysrc2 y2 20k
XDLY vdd 0 ib2 y2 x2 z2 ccii
XRX2 x2 vcm 0 rhigh w=0.5u l=745u
CZ2 z2 0 10p
XRZ2 z2 vcm 0 rhigh w=0.5u l=745u

.control
tran 0.2u 600u
meas tran xstart find v(x) at=95u
meas tran xfinal avg v(x) from=500u to=600u
meas tran xpeak max v(x) from=100u to=500u
let overshoot_pct = 100*(xpeak - xfinal)/(xfinal - xstart)
print overshoot_pct
ac dec 20 100 1meg
let phase = cph(v(x2)/v(y2))
meas ac phase4k find phase at=4k
meas ac gain4k find vm(x2) at=4k
let delay_4k_us = -phase4k/(2*pi*4000)*1e6
print delay_4k_us
.endc
.end
