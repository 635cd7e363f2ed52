* start-up testbench: supply ramped in 100 us

.include ../ip/channel.spice
.include ../ip/nenwakefilter.spice
.param vdd=0.5 code=6

* supply ramp, reference and input source follow it
VDD vdd 0 pwl(0 0 100u {vdd})
BREF vdd ibias i = 10n*v(vdd)/{vdd}
RREF vdd ibias 10G
CREF ibias 0 0.2p
VSRC src 0 pwl(0 0 100u {vdd/2})
RSRC src in 20k

* trim code on static CMOS levels that follow the supply
BT0 t0 0 v = v(vdd)*{floor(code/1)-2*floor(code/2)}
BT1 t1 0 v = v(vdd)*{floor(code/2)-2*floor(code/4)}
BT2 t2 0 v = v(vdd)*{floor(code/4)-2*floor(code/8)}
BT3 t3 0 v = v(vdd)*{floor(code/8)}

XDUT vdd 0 ibias in out vcm t0 t1 t2 t3 nenwakefilter
COUT out 0 0.5p

.control
tran 2u 8m 0 5u uic
let supply_current = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(out) v(vcm) v(xdut.xch.lp) v(xdut.iba) v(xdut.ibb) supply_current
.endc
.end
