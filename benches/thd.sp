* distortion testbench: 100 mVpp tone at f0

.include ../ip/channel.spice
.include ../ip/nenwakefilter.spice
.include top_tb.inc
.param vdd=0.5 code=6 tone=4000

* source returned to VSS through 20 kohm, its DC set from VCM after a first op
VSRC src 0 dc {vdd/2} sin({vdd/2} 0.05 {tone})
RSRC src in 20k

.control
option method=gear reltol=1e-4
op
let vin_dc = v(vcm)
set vin_value = "$&vin_dc"
alter @vsrc[sin] = [ $vin_value 0.05 4000 ]
tran 1u 6m 0 1u
set wr_singlescale
set wr_vecnames
linearize v(out) v(xdut.xch.lp) v(xdut.xch.xa)
wrdata thd.dat v(out) v(xdut.xch.lp) v(xdut.xch.xa)
echo "f0 = 4000" > thd.param
.endc
.end
