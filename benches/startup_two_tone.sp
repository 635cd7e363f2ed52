* start-up testbench of the two-tone top: supply ramped in 100 us

.include ../ip/channel.spice
.include ../ip/channel2k.spice
.include ../ip/nenwakefilter2.spice
.param vdd=0.5 code=6 code2=6

* supply ramp, reference and input source follow it
VDD vdd 0 pwl(0 0 100u {vdd})
BREF vdd ibias i = 10n*v(vdd)/{vdd}
RREF vdd ibias 10G
CREF ibias 0 0.2p
VSRC src 0 pwl(0 0 100u {vdd/2})
RSRC src in 20k

* trim codes on static CMOS levels that follow the supply
BT0 t0 0 v = v(vdd)*{floor(code/1)-2*floor(code/2)}
BT1 t1 0 v = v(vdd)*{floor(code/2)-2*floor(code/4)}
BT2 t2 0 v = v(vdd)*{floor(code/4)-2*floor(code/8)}
BT3 t3 0 v = v(vdd)*{floor(code/8)}
BT4 t4 0 v = v(vdd)*{floor(code2/1)-2*floor(code2/2)}
BT5 t5 0 v = v(vdd)*{floor(code2/2)-2*floor(code2/4)}
BT6 t6 0 v = v(vdd)*{floor(code2/4)-2*floor(code2/8)}
BT7 t7 0 v = v(vdd)*{floor(code2/8)}

XDUT vdd 0 ibias in out out2 vcm t0 t1 t2 t3 t4 t5 t6 t7 nenwakefilter2
COUT out 0 0.5p
COUT2 out2 0 0.5p

.control
tran 2u 8m 0 5u uic
let supply_current = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup_two_tone.dat v(out) v(out2) v(vcm) v(xdut.xch.lp) v(xdut.xch2.lp) v(xdut.iba) v(xdut.ibb) v(xdut.iba1) v(xdut.ibb1) supply_current
.endc
.end
