* slew testbench: 100 mV steps into 10 pF in both edge orders, both conveyor biases

.param vdd=0.5
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}

* bias currents of CCII A (22 nA) and CCII B (14 nA), with a real output impedance
IBUA ibua 0 22n
RBUA ibua 0 10G
IBDA ibda 0 22n
RBDA ibda 0 10G
IBUB ibub 0 14n
RBUB ibub 0 10G
IBDB ibdb 0 14n
RBDB ibdb 0 10G

* order up: Y steps up at 100 us and back down at 400 us
VYU ysu 0 dc {vdd/2-0.05} pulse({vdd/2-0.05} {vdd/2+0.05} 100u 1u 1u 300u 1)
* order down: Y steps down at 100 us and back up at 400 us
VYD ysd 0 dc {vdd/2+0.05} pulse({vdd/2+0.05} {vdd/2-0.05} 100u 1u 1u 300u 1)

* CCII A bias
RYUA ysu y_up_a 20k
XUPA vdd 0 ibua y_up_a x_up_a z_up_a ccii
CXUA x_up_a cua 10p
VCXUA cua 0 0
CZUA z_up_a 0 10p
XRZUA z_up_a vcm 0 rhigh w=0.5u l=599u
RYDA ysd y_down_a 20k
XDNA vdd 0 ibda y_down_a x_down_a z_down_a ccii
CXDA x_down_a cda 10p
VCXDA cda 0 0
CZDA z_down_a 0 10p
XRZDA z_down_a vcm 0 rhigh w=0.5u l=599u

* CCII B bias
RYUB ysu y_up_b 20k
XUPB vdd 0 ibub y_up_b x_up_b z_up_b ccii
CXUB x_up_b cub 10p
VCXUB cub 0 0
CZUB z_up_b 0 10p
XRZUB z_up_b vcm 0 rhigh w=0.5u l=599u
RYDB ysd y_down_b 20k
XDNB vdd 0 ibdb y_down_b x_down_b z_down_b ccii
CXDB x_down_b cdb 10p
VCXDB cdb 0 0
CZDB z_down_b 0 10p
XRZDB z_down_b vcm 0 rhigh w=0.5u l=599u

* The X port's current is the current into the 10 pF, through VCX*.

.control
set num_threads=1
option method=gear reltol=1e-4
tran 0.1u 700u 0 0.2u
let load_up_a = i(vcxua)
let load_down_a = i(vcxda)
let load_up_b = i(vcxub)
let load_down_b = i(vcxdb)
set wr_singlescale
set wr_vecnames
wrdata slew.dat v(y_up_a) v(x_up_a) v(y_down_a) v(x_down_a) v(y_up_b) v(x_up_b) v(y_down_b) v(x_down_b) load_up_a load_down_a load_up_b load_down_b
.endc
.end
