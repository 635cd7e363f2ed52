* slew testbench: 100 mV steps into 10 pF in both edge orders

.param vdd=0.5
VDD vdd 0 {vdd}

* bias current sinks with a real output impedance
IB1 ib1 0 10n
RB1 ib1 0 10G
IB2 ib2 0 10n
RB2 ib2 0 10G
VCM vcm 0 {vdd/2}

* order up: Y steps up at 100 us and back down at 400 us
VYU ysu 0 dc {vdd/2-0.05} pulse({vdd/2-0.05} {vdd/2+0.05} 100u 1u 1u 300u 1)
RYU ysu y_up 20k
XUP vdd 0 ib1 y_up x_up z_up ccii
CXU x_up 0 10p
CZU z_up 0 10p
XRZU z_up vcm 0 rhigh w=0.5u l=745u

* order down: Y steps down at 100 us and back up at 400 us
VYD ysd 0 dc {vdd/2+0.05} pulse({vdd/2+0.05} {vdd/2-0.05} 100u 1u 1u 300u 1)
RYD ysd y_down 20k
XDOWN vdd 0 ib2 y_down x_down z_down ccii
CXD x_down 0 10p
CZD z_down 0 10p
XRZD z_down vcm 0 rhigh w=0.5u l=745u

.control
tran 0.1u 700u 0 0.2u
set wr_singlescale
set wr_vecnames
wrdata slew.dat v(y_up) v(x_up) v(y_down) v(x_down)
.endc
.end
