* follower testbench of the 2 kHz channel's conveyors

.param vdd=0.5

* CCII A at 11 nA, CCII B at 7 nA
.subckt sink_a n
I n 0 11n
.ends sink_a

.subckt sink_b n
I n 0 7n
.ends sink_b

* R1 and R2 of the 2 kHz channel, each two segments
.subckt load_r1 a b sub
XRA a m sub rhigh w=0.5u l=598.4u
XRB m b sub rhigh w=0.5u l=598.4u
.ends load_r1

.subckt load_r2 a b sub
XRA a m sub rhigh w=0.5u l=628.67u
XRB m b sub rhigh w=0.5u l=628.67u
.ends load_r2

* the 2 kHz channel's own conveyor
.subckt conveyor VDD VSS IB Y X Z
XDUT VDD VSS IB Y X Z ccii_half
.ends conveyor

.include follower.inc
.end
