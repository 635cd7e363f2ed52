* follower testbench: Y-to-X gain, X-to-Z current gain, offset and Rz at both biases

.param vdd=0.5

* CCII A at 22 nA with R1, CCII B at 14 nA with R2
* The sinks hold literal values because a .param value is rounded to 15 digits,
* which moves the figures in their sixth digit.
.subckt sink_a n
I n 0 22n
.ends sink_a

.subckt sink_b n
I n 0 14n
.ends sink_b

.subckt load_r1 a b sub
XR a b sub rhigh w=0.5u l=599u
.ends load_r1

.subckt load_r2 a b sub
XR a b sub rhigh w=0.5u l=629.3u
.ends load_r2

* conveyor under test, named by the body
.subckt conveyor VDD VSS IB Y X Z
XDUT VDD VSS IB Y X Z ccii
.ends conveyor

.include follower.inc
.end
